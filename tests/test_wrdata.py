import math
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


# files written by ngspice from cases/wrdata_probe.sp

def test_transient_columns():
    table = wrdata.read(CASES / "wrdata_tran.txt")
    assert table.scale_name == "time"
    assert table.names == ["v(a)", "v(b)-v(a)"]
    assert not table.is_complex("v(a)")
    time = table.scale
    assert time[0] == 0 and time[-1] == pytest.approx(2e-3)
    assert np.allclose(table.vector("v(a)"), np.sin(2 * np.pi * 1e3 * time), atol=1e-6)


def test_complex_columns():
    table = wrdata.read(CASES / "wrdata_ac.txt")
    assert table.scale_name == "frequency"
    assert table.names == ["v(a)", "v(b)"]
    assert table.is_complex("v(b)")
    # first row: RC low pass, 1k into 100n parallel 10k, at 10 Hz
    s = 2j * math.pi * 10
    divider = 1 / (1 + 1e3 * (1 / 10e3 + s * 100e-9))
    assert table.vector("v(b)")[0] == pytest.approx(divider, rel=1e-6)
    assert table.vector("v(a)")[0] == pytest.approx(1)


def test_real_and_complex_mixed():
    table = wrdata.read(CASES / "wrdata_ac_real.txt")
    assert table.names == ["gain", "v(b)"]
    assert not table.is_complex("gain")
    assert table.is_complex("v(b)")
    assert np.allclose(table.vector("gain"), np.abs(table.vector("v(b)")), rtol=1e-6)


def test_write_and_read_back(tmp_path):
    path = tmp_path / "back.txt"
    wrdata.write(path, "frequency", [1.0, 10.0], {"v(a)": np.array([1 + 2j, 3 - 1j]), "m": [0.5, -2.0]})
    table = wrdata.read(path)
    assert table.names == ["v(a)", "m"]
    assert np.allclose(table.vector("v(a)"), [1 + 2j, 3 - 1j])
    assert np.allclose(table.vector("m"), [0.5, -2.0])


# broken files

HEADER = " time v(out)\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (HEADER, "data rows"),
    (HEADER + " 0 1\n", "data rows"),
    (" 0 1\n 1 2\n", "no header"),
    (HEADER + " 0 1\n 1\n", "line 3 has 1 fields"),
    (HEADER + " 0 1\n 1 2 3\n", "line 3 has 3 fields"),
    (HEADER + " 0 1\n 1 abc\n", "not a number"),
    (HEADER + " 0 1\n 1 nan\n", "non-finite"),
    (HEADER + " 0 1\n 1 inf\n", "non-finite"),
    (" time\n 0\n 1\n", "no vector"),
    (" time a b a\n 0 1 2 3\n 1 1 2 3\n", "appears twice"),
    (" time a a a\n 0 1 2 3\n 1 1 2 3\n", "3 adjacent"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        wrdata.read(path)


def test_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")
