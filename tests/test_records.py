import os

import pytest

from measure import records
from measure.wrdata import MeasureError


def thd_run(root, folder, code, amp, thd):
    path = root / folder / "spec" / "thd_record" / f"tt_amp_{amp}_code_{code}.0"
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"thd_dbc = {thd}\nfund_v = 0.1\n")


def gain_run(root, level, gains):
    path = root / "gain" / "spec" / "gain_record" / f"tt_vcm_in_{level}"
    path.mkdir(parents=True)
    (path / "run.log").write_text("".join(f"gain_db_{code} = {value}\n" for code, value in gains.items()))


def test_run_folder_names_are_read():
    assert records.run_values("x/tt_amp_0.04_code_10.0") == {"amp": 0.04, "code": 10.0}
    assert records.run_values("x/tt_vcm_in_0.6") == {"vcm_in": 0.6}
    with pytest.raises(MeasureError):
        records.run_values("x/ss_amp")


def test_transistor_points_are_keyed_by_output_amplitude(tmp_path):
    for amp, thd in ((0.01, -98.0), (0.04, -73.0), (0.08, -57.0)):
        thd_run(tmp_path, "thd_code10", 10, amp, thd)
    for amp, thd in ((0.177828, -97.0), (0.711312, -55.0), (1.42262, -17.0)):
        thd_run(tmp_path, "thd_code0", 0, amp, thd)
    found = records.transistor_thd(tmp_path)
    assert found[(10, 0.8)] == -73.0
    assert found[(0, 1.6)] == -17.0


def test_missing_transistor_point_fails(tmp_path):
    thd_run(tmp_path, "thd_code10", 10, 0.01, -98.0)
    with pytest.raises(MeasureError, match="no thd_record run"):
        records.transistor_thd(tmp_path)


def test_gain_points_and_a_cut_log(tmp_path):
    for level in records.CHECK_CM:
        gain_run(tmp_path, level, {0: -4.97, 10: 19.93})
    assert records.transistor_gain(tmp_path)[(10, 0.6)] == 19.93
    (tmp_path / "gain" / "spec" / "gain_record" / "tt_vcm_in_0.7" / "run.log").write_text("gain_db_0 = -4.97\n")
    with pytest.raises(MeasureError, match="gain_db_10"):
        records.transistor_gain(tmp_path)


def foreach_values(deck, variable):
    with open(os.path.join(records.decks.DECKS, deck)) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["foreach", variable]:
                return words[2:]
    raise AssertionError(f"{deck} has no foreach {variable}")


def test_record_decks_run_the_points_that_are_read():
    assert foreach_values("thd_amplitude.sp", "vpp") == [f"{vpp:g}" for vpp in records.AMPLITUDES_VPP]
    assert foreach_values("thd_amplitude.sp", "code") == [str(code) for code in records.THD_CODES]
    assert foreach_values("gain_input_cm.sp", "code") == [str(code) for code in records.THD_CODES]
    assert foreach_values("gain_input_cm.sp", "index") == [str(index) for index in range(len(records.INPUT_CM))]


def test_missing_record_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records.decks, "simulate", lambda directory, name: None)
    with pytest.raises(MeasureError, match="thd_10_0.05.txt"):
        records.thd_amplitude(str(tmp_path))
