import re
from pathlib import Path

import pytest

from measure import model
from measure.cli import run
from measure.wrdata import MeasureError
from model import decks

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK_LINE = re.compile(r"^\s*\.(control|endc)\b", re.IGNORECASE | re.MULTILINE)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="op_idd"):
        model.extract_from_runs(CASES / "model_garbled")


def test_cut_off_runs_fail():
    with pytest.raises(MeasureError, match="no value for"):
        model.extract_from_runs(CASES / "model_missing")


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="rows"):
        model.sweep_curve(CASES / "model_missing")


def test_missing_common_mode_sweep_fails():
    with pytest.raises(MeasureError, match="common.txt: no such file"):
        model.common_curve(CASES / "model_missing")


def test_garbled_common_mode_sweep_fails():
    with pytest.raises(MeasureError, match="common_step.txt"):
        model.common_curve(CASES / "model_garbled")


def test_command_exits_non_zero_without_the_model(tmp_path):
    arguments = ["--dir", str(tmp_path), "--header", str(tmp_path / "h.spice"),
                 "--netlist", str(tmp_path / "n.spice"), "--osdi", str(tmp_path / "none.osdi")]
    assert run("measure.model", model.main, arguments) == 1



def test_garbled_block_figure_fails(tmp_path):
    path = tmp_path / "blocks.log"
    path.write_text("vdd = 1.8\npd_idd = nan\n")
    with pytest.raises(MeasureError, match="pd_idd"):
        model.read_figures(path, ["vdd", "pd_idd"])


def test_missing_header_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="h.spice"):
        decks.prepare(tmp_path, corner=str(tmp_path / "h.spice"))


def test_missing_deck_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="absent.sp"):
        decks.simulate(str(tmp_path), "absent")


def test_model_card_keeps_nine_digits(tmp_path):
    decks.prepare(str(tmp_path), params={"rl": 899931.6849, "afol": 0.99424066612})
    card = (tmp_path / "card.spice").read_text()
    assert card == ".model dewpa_model dewpa_va afol=0.994240666 rl=899931.685\n"


def test_no_python_file_holds_a_deck():
    for path in sorted(ROOT.glob("*/*.py")) + sorted(ROOT.glob("*.py")):
        assert not DECK_LINE.search(path.read_text()), path
