import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import gain_change, wrdata
from measure.cli import run

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e3
AMPLITUDE_IN = 0.02
OMEGA = 2 * np.pi * FREQUENCY
CHANGE = 1.25e-3


def waveform(path, gain_before=20.0, gain_after=-5.0, tau=2e-6, cm_step=0.03, cm_tau=5e-6,
             glitches=(), lag=0.3, end=3.5e-3, step=0.5e-6, cm_sign=1.0):
    """A 1 kHz sine whose gain changes at CHANGE and settles exponentially, with an output
    lagging by lag radians, a common-mode kick, and glitches given as (time, volts, width)."""
    time = np.arange(0, end + step / 2, step)
    signal_in = AMPLITUDE_IN * np.sin(OMEGA * time)
    before, after = 10 ** (gain_before / 20), 10 ** (gain_after / 20)
    since = np.clip(time - CHANGE, 0, None)
    blend = np.where(time < CHANGE, 0.0, 1 - np.exp(-since / tau))
    gain = before + (after - before) * blend
    differential = 0.002 + gain * AMPLITUDE_IN * np.sin(OMEGA * time - lag)
    for instant, height, width in glitches:
        differential = differential + height * np.exp(-((time - instant) / width) ** 2)
    common = 0.9 + np.where(time < CHANGE, 0.0, cm_sign * cm_step * np.exp(-since / cm_tau))
    wrdata.write(path, "time", time, {"v(inp)-v(inn)": signal_in, "v(outp)-v(outn)": differential,
                                      "(v(outp)+v(outn))/2": common})
    return path


def measure(arguments, capsys):
    code = run("measure.gain_change", gain_change.main, [str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def failure(arguments, capsys):
    code, figures, err = measure(arguments, capsys)
    assert code != 0
    assert figures == {}
    return err


# fit windows end before the glitches of the edge tests
BASE = ["--freq", FREQUENCY, "--change", "1.25m:1.3m:2.4m:-5"]


def test_settling_of_an_exponential(tmp_path, capsys):
    # code 10 to 0 at a crest: the error starts near 16 times the settled amplitude and
    # decays with tau = 2 us, about 14.7 us to 1 %
    path = waveform(tmp_path / "wave.txt")
    code, figures, err = measure(["--file", path] + BASE, capsys)
    assert code == 0, err
    assert figures["gain_db_0"] == pytest.approx(-5.0, abs=1e-3)
    before, after = 10.0, 10 ** (-5 / 20)
    since = np.linspace(0, 50e-6, 500001)
    error = (before - after) * np.exp(-since / 2e-6) * np.abs(np.sin(OMEGA * (CHANGE + since) - 0.3))
    expected = since[np.flatnonzero(error > 0.01 * after)[-1]]
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.1)
    assert figures["settle_us_0"] == figures["settle_us"]


def test_phase_lag_is_not_error(tmp_path, capsys):
    # a settled output that lags by 30 degrees must read as settled at once
    path = waveform(tmp_path / "wave.txt", gain_before=-5.0, lag=np.pi / 6, cm_step=0.0)
    code, figures, err = measure(["--file", path] + BASE, capsys)
    assert code == 0, err
    assert figures["settle_us"] == 0.0
    assert figures["cm_settle_us"] == 0.0


def test_common_mode_step_and_settling(tmp_path, capsys):
    # 30 mV decaying with 5 us reaches 1 mV after 5 us * ln(30)
    for sign in (1.0, -1.0):
        path = waveform(tmp_path / "wave.txt", cm_sign=sign)
        code, figures, err = measure(["--file", path] + BASE, capsys)
        assert code == 0, err
        assert figures["cm_step_mv"] == pytest.approx(30.0, rel=1e-3)
        assert figures["cm_settle_us"] == pytest.approx(5 * np.log(30), abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_changes(tmp_path, capsys, order):
    # a fall to -5 dB and a rise to +20 dB, both at crests, with 2 us and 6 us in either order
    taus = [2e-6, 6e-6]
    taus = [taus[k] for k in order]
    time = np.arange(0, 6.5e-3 + 0.25e-6, 0.5e-6)
    signal_in = AMPLITUDE_IN * np.sin(OMEGA * time)
    low, high = 10 ** (-5 / 20), 10.0
    gain = np.full_like(time, high)
    down = time >= 1.25e-3 - 1e-12
    gain[down] = low + (high - low) * np.exp(-(time[down] - 1.25e-3) / taus[0])
    up = time >= 4.25e-3 - 1e-12
    gain[up] = high + (low - high) * np.exp(-(time[up] - 4.25e-3) / taus[1])
    common = 0.9 + np.zeros_like(time)
    common[down] += 0.01 * np.exp(-(time[down] - 1.25e-3) / 5e-6)
    common[up] -= 0.04 * np.exp(-(time[up] - 4.25e-3) / 5e-6)
    path = tmp_path / "two.txt"
    wrdata.write(path, "time", time, {"in": signal_in, "out": gain * signal_in, "cm": common})
    code, figures, err = measure(["--file", path, "--freq", FREQUENCY, "--change", "1.25m:1.5m:2.6m:-5",
                                "--change", "4.25m:4.5m:5.6m:20"], capsys)
    assert code == 0, err
    expected = [taus[0] * np.log((high - low) / low / 0.01), taus[1] * np.log((high - low) / high / 0.01)]
    assert figures["settle_us_0"] == pytest.approx(expected[0] * 1e6, rel=0.02)
    assert figures["settle_us_1"] == pytest.approx(expected[1] * 1e6, rel=0.02)
    assert figures["settle_us"] == pytest.approx(max(expected) * 1e6, rel=0.02)
    assert figures["cm_step_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["cm_step_mv_0"] == pytest.approx(10.0, rel=1e-3)


def test_edge_glitch(tmp_path, capsys):
    # glitches of 3 mV and -5 mV 2 us after two edges with no gain change, and 1 mV while held
    glitches = [(2.602e-3, 3e-3, 1e-6), (2.802e-3, -5e-3, 1e-6), (3.002e-3, 1e-3, 1e-6)]
    path = waveform(tmp_path / "wave.txt", glitches=glitches)
    code, figures, err = measure(["--file", path] + BASE + ["--edge", "2.6m:1.3m:2.4m:-5", "--edge",
                                                          "2.8m:1.3m:2.4m:-5", "--held", "3.0m:1.3m:2.4m:-5"],
                               capsys)
    assert code == 0, err
    assert figures["glitch_mv_0"] == pytest.approx(3.0, rel=1e-3)
    assert figures["glitch_mv_1"] == pytest.approx(5.0, rel=1e-3)
    assert figures["glitch_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["held_glitch_mv"] == pytest.approx(1.0, rel=1e-3)


def test_edge_glitch_in_either_order(tmp_path, capsys):
    glitches = [(2.602e-3, -5e-3, 1e-6), (2.802e-3, 3e-3, 1e-6)]
    path = waveform(tmp_path / "wave.txt", glitches=glitches)
    code, figures, err = measure(["--file", path] + BASE + ["--edge", "2.6m:1.3m:2.4m:-5", "--edge",
                                                          "2.8m:1.3m:2.4m:-5"], capsys)
    assert code == 0, err
    assert figures["glitch_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["glitch_mv_1"] == pytest.approx(3.0, rel=1e-3)


def test_glitch_outside_its_span(tmp_path, capsys):
    # a glitch 40 us after the edge lies beyond the 20 us span
    path = waveform(tmp_path / "wave.txt", glitches=[(2.64e-3, 3e-3, 1e-6)])
    code, figures, err = measure(["--file", path] + BASE + ["--edge", "2.6m:1.3m:2.4m:-5"], capsys)
    assert code == 0, err
    assert figures["glitch_mv"] < 0.01


def test_gain_that_did_not_change(tmp_path, capsys):
    # the decoder never loaded: the gain stays at +20 dB where -5 dB is expected
    path = waveform(tmp_path / "wave.txt", gain_after=20.0)
    assert "not within 1.0 dB of -5" in failure(["--file", path] + BASE, capsys)


def test_still_settling_at_the_window_end(tmp_path, capsys):
    path = waveform(tmp_path / "wave.txt", tau=400e-6)
    assert "still outside the band" in failure(["--file", path, "--freq", FREQUENCY, "--tolerance", "30",
                                                "--change", "1.25m:1.3m:2.4m:-5"], capsys)


@pytest.mark.parametrize("event, message", [
    ("1.25m:2.25m:3.25m", "TIME:START:STOP:NOMINAL_DB"),
    ("1.25m:3.25m:2.25m:-5", "STOP after START"),
    ("1.25m:1m:2m:-5", "must start after it"),
    ("1.25m:2.25m:4m:-5", "outside the data"),
    ("1.25m:1.3m:2.4m:0", "not within 1.0 dB of 0"),
])
def test_bad_change(tmp_path, capsys, event, message):
    path = waveform(tmp_path / "wave.txt")
    assert message in failure(["--file", path, "--freq", FREQUENCY, "--change", event], capsys)


def test_no_change_given(tmp_path, capsys):
    path = waveform(tmp_path / "wave.txt")
    assert "at least one --change" in failure(["--file", path, "--freq", FREQUENCY], capsys)


def test_two_vectors(tmp_path, capsys):
    path = tmp_path / "two.txt"
    time = np.linspace(0, 3.5e-3, 8000)
    wrdata.write(path, "time", time, {"in": np.sin(OMEGA * time), "out": np.sin(OMEGA * time)})
    assert "expected input, differential and common-mode" in failure(["--file", path] + BASE, capsys)


@pytest.mark.parametrize("text", ["", " time a b c\n", " time a b c\n 0 1 2 3\n 1 2 x 3\n"])
def test_garbled(tmp_path, capsys, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert "bad.txt" in failure(["--file", path] + BASE, capsys)


def test_ngspice_case():
    # tests/cases/gain_change_rc.sp: a 1 kHz sine whose gain steps from 1 to 0.3 at a crest,
    # through an RC of 10 us, so 10 us * ln(0.7 / 0.003) to 1 %; and a 20 mV, 1 us kick of
    # the common mode through 5 us, which peaks at 20 mV * (1 - exp(-0.2))
    done = subprocess.run([sys.executable, "-m", "measure.gain_change", "--file",
                           str(CASES / "gain_change_rc.txt"), "--freq", "1e3",
                           "--change", "1.25m:1.5m:2.5m:-10.46"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["settle_us"] == pytest.approx(10 * np.log(0.7 / 0.003), abs=1.0)
    peak = 20 * (1 - np.exp(-0.2))
    assert figures["cm_step_mv"] == pytest.approx(peak, rel=0.02)
    assert figures["cm_settle_us"] == pytest.approx(1 + 5 * np.log(peak), abs=0.2)


def test_command_line_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.gain_change", "--file", str(tmp_path / "absent.txt"),
                           "--freq", "1e3", "--change", "1.25m:2.25m:3.25m:-5"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr
