import numpy as np
import pytest

from measure import logic
from measure.cli import run

# rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 for codes 0 to 10, from the code table
CODE_TABLE = {
    10: (0, 1, 0, 0, 0), 9: (0, 1, 0, 0, 1), 8: (0, 1, 0, 1, 1), 7: (0, 1, 1, 1, 1),
    6: (1, 0, 0, 0, 0), 5: (1, 0, 0, 0, 1), 4: (1, 0, 0, 1, 1), 3: (1, 0, 1, 1, 1),
    2: (0, 0, 0, 0, 0), 1: (0, 0, 0, 0, 1), 0: (0, 0, 0, 1, 1),
}


def level_at(changes, time):
    level = None
    for change_time, value in changes:
        if change_time <= time:
            level = value
    return level


def latched_code(changes, time, step=1e-6):
    """Replay the pins through reset latches, transparent while gain_load is high."""
    held = None
    for instant in np.arange(0, time + step / 2, step):
        pins = {pin: level_at(changes[pin], instant) for pin in logic.PINS}
        if pins["rst_n"] == 0:
            held = 0
        elif pins["gain_load"] == 1:
            held = sum(pins[pin] << bit for pin, bit in zip(logic.PINS[:4], (3, 2, 1, 0)))
    return held


def test_control_pattern_follows_the_code_table():
    for code in range(16):
        assert logic.control_pattern(code) == CODE_TABLE[min(code, 10)]


def test_sequence_loads_every_code():
    states = logic.sequence()
    loaded = {state.code for state in states if state.load == "pulse" and state.reset == "high"}
    assert loaded == set(range(16))
    assert all(state.expect <= 10 for state in states)


def test_expected_codes_follow_the_pins():
    states = logic.sequence()
    changes = logic.pin_changes(states)
    for index, state in enumerate(states):
        window = index * logic.STATE_LENGTH + logic.WINDOW_START
        assert min(latched_code(changes, window), 10) == state.expect, state.name


def test_pins_hold_still_in_every_window():
    states = logic.sequence()
    changes = logic.pin_changes(states)
    for index in range(len(states)):
        start = index * logic.STATE_LENGTH + logic.WINDOW_START - logic.EDGE
        stop = (index + 1) * logic.STATE_LENGTH
        for pin, points in changes.items():
            assert not any(start < time < stop for time, _ in points), (pin, index)


def test_pwl_times_increase():
    for changes in logic.pin_changes(logic.sequence()).values():
        fields = logic.pwl(changes).split()
        times = [float(field) for field in fields[::2]]
        assert times[0] == 0
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_missing_model_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "absent.osdi")
    assert run("measure.logic", logic.main, ["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "absent.osdi" in err
    assert "failures =" not in out


def test_no_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.MeasureError):
        logic.main([])
