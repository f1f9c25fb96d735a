from pathlib import Path

import pytest

from scripts import net_capacitance

CASE = Path(__file__).parent / "cases" / "wiring.spice"


def test_known_loads():
    sums = net_capacitance.totals(CASE.read_text().splitlines())
    assert sums["outp"] == pytest.approx(35e-15)
    assert sums["outn"] == pytest.approx(22.5e-15)
    assert sums["x"] == pytest.approx(22.5e-15)


def test_limit_catches_the_larger_output_in_either_order(capsys):
    assert net_capacitance.main([str(CASE), "--net", "outp", "--net", "outn", "--max-ff", "30"]) == 1
    assert net_capacitance.main([str(CASE), "--net", "outn", "--net", "outp", "--max-ff", "30"]) == 1
    assert net_capacitance.main([str(CASE), "--net", "outn", "--net", "outp", "--max-ff", "40"]) == 0
    assert "outp_wiring_ff = 35.00" in capsys.readouterr().out


def test_suffixes():
    assert net_capacitance.value("1.5p") == pytest.approx(1.5e-12)
    assert net_capacitance.value("2.5fF") == pytest.approx(2.5e-15)
    assert net_capacitance.value("3e-15") == pytest.approx(3e-15)
    assert net_capacitance.value("1meg") == pytest.approx(1e6)


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 outp vss ten_femto\n")
    with pytest.raises(ValueError):
        net_capacitance.totals(bad.read_text().splitlines())


def test_short_capacitor_line_fails():
    with pytest.raises(ValueError):
        net_capacitance.totals(["Cw0 outp 1f"])


def test_absent_net_fails():
    assert net_capacitance.main([str(CASE), "--net", "outq"]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        net_capacitance.main([str(tmp_path / "none.spice"), "--net", "outp"])
