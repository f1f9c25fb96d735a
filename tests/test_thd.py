import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import thd, wrdata
from measure.cli import run

ROOT = Path(__file__).parent.parent
FREQUENCY = 1e3
HARMONICS = {2: 0.01, 3: 0.003, 9: 0.002}


def expected_thd(harmonics, fundamental):
    return 20 * np.log10(np.sqrt(sum(a ** 2 for a in harmonics.values())) / fundamental)


def uneven_time(periods, per_period, seed=1):
    # ngspice-like steps: uneven, with a repeated breakpoint
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, periods * per_period) / (per_period * FREQUENCY)
    time = np.concatenate([[0], np.cumsum(steps)])
    time *= periods / FREQUENCY / time[-1]
    return np.insert(time, 100, time[100])


def write_signal(path, time, signal, name="v(outp)-v(outn)"):
    wrdata.write(path, "time", time, {name: signal})


def settled_signal(time, fundamental=0.2, harmonics=HARMONICS, settle=2e-3):
    phase = 2 * np.pi * FREQUENCY * time
    signal = 0.05 + fundamental * np.sin(phase + 0.3)
    for order, amplitude in harmonics.items():
        signal = signal + amplitude * np.sin(order * phase + 0.1 * order)
    # harmonics 10 and 11 lie outside the sum
    signal = signal + 0.01 * np.sin(10 * phase) + 0.01 * np.sin(11 * phase)
    # start-up: a strong second harmonic that dies before the last periods
    signal = signal + np.where(time < settle, 0.05 * np.sin(2 * phase), 0)
    return signal


def measure(arguments, capsys):
    code = run("measure.thd", thd.main, [str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def test_known_thd(tmp_path, capsys):
    path = tmp_path / "thd.txt"
    time = uneven_time(7, 400)
    write_signal(path, time, settled_signal(time))
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY, "--periods", 4], capsys)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(expected_thd(HARMONICS, 0.2), abs=0.001)
    assert figures["fund_v"] == pytest.approx(0.2, rel=1e-4)


def test_last_periods_only(tmp_path, capsys):
    # with the start-up inside the window the result rises by about 6.6 dB
    path = tmp_path / "thd.txt"
    time = uneven_time(7, 400)
    write_signal(path, time, settled_signal(time, settle=4e-3))
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY, "--periods", 4], capsys)
    assert code == 0
    assert figures["thd_dbc"] > expected_thd(HARMONICS, 0.2) + 3


def test_name_and_vector(tmp_path, capsys):
    path = tmp_path / "two.txt"
    time = uneven_time(5, 400)
    wrdata.write(path, "time", time, {"v(inp)": 0 * time, "v(out)": settled_signal(time, fundamental=0.4)})
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY, "--periods", 2,
                                "--vector", "v(out)", "--name", "thd_low"], capsys)
    assert code == 0
    assert set(figures) == {"thd_low", "fund_v"}
    assert figures["thd_low"] == pytest.approx(expected_thd(HARMONICS, 0.4), abs=0.001)


def failure(arguments, capsys):
    code, figures, err = measure(arguments, capsys)
    assert code != 0
    assert figures == {}
    return err


def test_too_few_periods(tmp_path, capsys):
    path = tmp_path / "short.txt"
    time = uneven_time(3, 400)
    write_signal(path, time, settled_signal(time))
    err = failure(["--file", path, "--freq", FREQUENCY, "--periods", 4], capsys)
    assert "too few periods" in err


def test_too_few_samples(tmp_path, capsys):
    path = tmp_path / "sparse.txt"
    time = np.linspace(0, 5e-3, 51)
    write_signal(path, time, settled_signal(time))
    err = failure(["--file", path, "--freq", FREQUENCY, "--periods", 4], capsys)
    assert "too few samples" in err


def test_several_vectors(tmp_path, capsys):
    path = tmp_path / "two.txt"
    time = uneven_time(5, 100)
    wrdata.write(path, "time", time, {"a": time, "b": time})
    assert "--vector" in failure(["--file", path, "--freq", FREQUENCY], capsys)


def test_complex_data(tmp_path, capsys):
    path = tmp_path / "ac.txt"
    wrdata.write(path, "frequency", [1, 2, 3], {"v(out)": np.array([1j, 2j, 3j])})
    assert "complex" in failure(["--file", path, "--freq", FREQUENCY, "--periods", 1], capsys)


def test_time_backwards(tmp_path, capsys):
    path = tmp_path / "back.txt"
    time = uneven_time(5, 100)
    time[50], time[51] = time[51], time[50]
    write_signal(path, time, settled_signal(time))
    assert "backwards" in failure(["--file", path, "--freq", FREQUENCY], capsys)


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1\n 1 zz\n"])
def test_garbled(tmp_path, capsys, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert "bad.txt" in failure(["--file", path, "--freq", FREQUENCY], capsys)


def test_command_line(tmp_path):
    path = tmp_path / "thd.txt"
    time = uneven_time(6, 300)
    write_signal(path, time, settled_signal(time))
    done = subprocess.run([sys.executable, "-m", "measure.thd", "--file", str(path), "--freq", "1e3",
                           "--periods", "4"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("thd_dbc = ") and lines[1].startswith("fund_v = ")

    done = subprocess.run([sys.executable, "-m", "measure.thd", "--file", str(tmp_path / "absent.txt"),
                           "--freq", "1e3"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr
