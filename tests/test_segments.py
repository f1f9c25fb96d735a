import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import segments, wrdata
from measure.cli import run

ROOT = Path(__file__).parent.parent
FREQUENCY = 1e3
AMPLITUDE_IN = 0.01


def gain_steps(path, gains_db, step=5e-3, per_period=200, seed=2):
    """Input sine and an output whose gain changes every step seconds."""
    generator = np.random.default_rng(seed)
    count = int(len(gains_db) * step * FREQUENCY * per_period)
    time = np.sort(generator.uniform(0, len(gains_db) * step, count))
    time = np.concatenate([[0], time, [len(gains_db) * step]])
    phase = 2 * np.pi * FREQUENCY * time
    signal_in = 0.002 + AMPLITUDE_IN * np.sin(phase)
    index = np.minimum((time // step).astype(int), len(gains_db) - 1)
    gain = 10 ** (np.array(gains_db)[index] / 20)
    # inverted, delayed output on a common-mode offset
    signal_out = -0.03 - gain * AMPLITUDE_IN * np.sin(phase - 0.4)
    wrdata.write(path, "time", time, {"v(inp)-v(inn)": signal_in, "v(outp)-v(outn)": signal_out})


def measure(arguments, capsys):
    code = run("measure.segments", segments.main, [str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def windows(*items):
    arguments = []
    for start, stop, nominal in items:
        arguments += ["--window", f"{start}:{stop}:{nominal}"]
    return arguments


def test_known_gains(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    gain_steps(path, [20.0, -5.0, 7.5])
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY, "--name", "gain_error_db"]
                               + windows((1e-3, 4.5e-3, 20), (6e-3, 9e-3, -5), (11e-3, 14.5e-3, 7.5)), capsys)
    assert code == 0
    assert figures["gain_db_0"] == pytest.approx(20.0, abs=1e-3)
    assert figures["gain_db_1"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["gain_db_2"] == pytest.approx(7.5, abs=1e-3)
    assert figures["gain_error_db"] < 2e-3


def test_spice_suffixes(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    gain_steps(path, [20.0, -5.0])
    code, figures, _ = measure(["--file", path, "--freq", "1k", "--window", "1m:4.5m:20",
                                "--window", "6m:9m:-5.5"], capsys)
    assert code == 0
    assert figures["gain_db_1"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=2e-3)


def test_window_edges(tmp_path, capsys):
    # a window that strays half a period into the next step is off by more than 0.5 dB
    path = tmp_path / "steps.txt"
    gain_steps(path, [10.0, 0.0])
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY]
                               + windows((2e-3, 5e-3, 10), (3e-3, 5.5e-3, 10)), capsys)
    assert code == 0
    assert figures["gain_db_0"] == pytest.approx(10.0, abs=1e-3)
    assert figures["gain_db_1"] < 9.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_error_in_either_order(tmp_path, capsys, order):
    # errors of +0.3 dB and -0.1 dB
    path = tmp_path / "steps.txt"
    gain_steps(path, [10.3, 4.9])
    items = [(1e-3, 4e-3, 10.0), (6e-3, 9e-3, 5.0)]
    items = [items[k] for k in order]
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY] + windows(*items), capsys)
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=2e-3)
    gains = [10.3, 4.9]
    assert figures["gain_db_0"] == pytest.approx(gains[order[0]], abs=1e-3)
    assert figures["gain_db_1"] == pytest.approx(gains[order[1]], abs=1e-3)


def test_error_below_nominal(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    gain_steps(path, [9.6])
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY] + windows((1e-3, 4e-3, 10.0)), capsys)
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(0.4, abs=2e-3)


def failure(arguments, capsys):
    code, figures, err = measure(arguments, capsys)
    assert code != 0
    assert figures == {}
    return err


@pytest.mark.parametrize("window, message", [
    ((1e-3, 6e-3, 0), "outside the data"),
    ((1e-3, 1.5e-3, 0), "too few periods"),
    ((3e-3, 1e-3, 0), "STOP after START"),
    (("1m", "2x", 0), "START:STOP:NOMINAL_DB"),
])
def test_bad_window(tmp_path, capsys, window, message):
    path = tmp_path / "steps.txt"
    gain_steps(path, [0.0])
    assert message in failure(["--file", path, "--freq", FREQUENCY] + windows(window), capsys)


def test_window_text(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    gain_steps(path, [0.0])
    assert "START:STOP" in failure(["--file", path, "--freq", FREQUENCY, "--window", "1e-3:2e-3"], capsys)


def test_too_few_samples(tmp_path, capsys):
    path = tmp_path / "sparse.txt"
    gain_steps(path, [0.0], per_period=10)
    assert "too few samples" in failure(["--file", path, "--freq", FREQUENCY]
                                        + windows((1e-3, 4e-3, 0)), capsys)


def test_one_vector(tmp_path, capsys):
    path = tmp_path / "one.txt"
    time = np.linspace(0, 5e-3, 1000)
    wrdata.write(path, "time", time, {"v(out)": np.sin(2 * np.pi * FREQUENCY * time)})
    assert "expected input and output" in failure(["--file", path, "--freq", FREQUENCY]
                                                  + windows((1e-3, 4e-3, 0)), capsys)


def test_no_input_signal(tmp_path, capsys):
    path = tmp_path / "flat.txt"
    time = np.linspace(0, 5e-3, 1000)
    wrdata.write(path, "time", time, {"in": 0 * time, "out": np.sin(2 * np.pi * FREQUENCY * time)})
    assert "no signal" in failure(["--file", path, "--freq", FREQUENCY] + windows((1e-3, 4e-3, 0)), capsys)


@pytest.mark.parametrize("text", ["", " time a b\n", " time a b\n 0 1 2\n 1 2 x\n", " time a b\n 0 1 2\n 1 2\n"])
def test_garbled(tmp_path, capsys, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert "bad.txt" in failure(["--file", path, "--freq", FREQUENCY] + windows((0, 1e-3, 0)), capsys)


def test_command_line(tmp_path):
    path = tmp_path / "steps.txt"
    gain_steps(path, [2.5])
    done = subprocess.run([sys.executable, "-m", "measure.segments", "--file", str(path), "--freq", "1e3",
                           "--window", "1e-3:4e-3:2.5", "--name", "walk_error"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("walk_error = ")
    assert done.stdout.splitlines()[1].startswith("gain_db_0 = ")

    done = subprocess.run([sys.executable, "-m", "measure.segments", "--file", str(tmp_path / "absent.txt"),
                           "--freq", "1e3", "--window", "1e-3:4e-3:2.5"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr


def test_window_to_the_last_sample(tmp_path, capsys):
    # 9 steps of 1 ms end at 9e-3, and "9m" parses as 0.009000000000000001
    path = tmp_path / "steps.txt"
    gain_steps(path, [0.0] * 7 + [6.0, 6.0], step=1e-3)
    code, figures, _ = measure(["--file", path, "--freq", FREQUENCY, "--window", "7m:9m:6"], capsys)
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=2e-3)


def test_window_past_the_last_sample(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    gain_steps(path, [0.0] * 9, step=1e-3)
    assert "outside the data" in failure(["--file", path, "--freq", FREQUENCY, "--window", "7m:9.001m:0"],
                                         capsys)
