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


def test_power_down_sequences_are_there():
    states = logic.sequence()
    changes = logic.pin_changes(states)
    assert len(states) == 36
    # pd rises in the hold of code 4 and the macro wakes at code 4 with code 9 on the pins
    held = next(index for index, state in enumerate(states) if state.name.startswith("pd falls, code 9"))
    assert states[held].expect == 4 and states[held - 1].powered_down
    # rst_n falls while pd is high, and the macro wakes at code 0
    reset = next(index for index, state in enumerate(states) if state.name == "rst_n falls during pd")
    edge = reset * logic.STATE_LENGTH + logic.RESET_EDGE
    assert level_at(changes["pd"], edge) == 1 and level_at(changes["rst_n"], edge + logic.EDGE) == 0
    assert states[reset + 2].expect == 0 and not states[reset + 2].powered_down
    # gain_load pulses while pd is high, and the macro wakes at the pins' code
    pulse = next(index for index, state in enumerate(states) if state.name.startswith("gain_load pulse with code 6"))
    rise = pulse * logic.STATE_LENGTH + logic.LOAD_RISE
    assert level_at(changes["pd"], rise) == 1
    assert states[pulse + 1].expect == 6 and not states[pulse + 1].powered_down


def test_pd_follows_each_state():
    states = logic.sequence()
    changes = logic.pin_changes(states)
    for index, state in enumerate(states):
        window = index * logic.STATE_LENGTH + logic.WINDOW_START
        assert level_at(changes["pd"], window) == (1 if state.powered_down else 0), state.name


def synthetic_table(out_p_level, out_n_level, gain_db=-5.0):
    """One running state at code 0 and one in power-down, with the given output levels there."""
    time = np.linspace(0, 2 * logic.STATE_LENGTH, 6001)
    signal_in = 0.02 * np.sin(2 * np.pi * logic.FREQUENCY * time)
    running = time < logic.STATE_LENGTH
    signal_out = np.where(running, 10 ** (gain_db / 20) * signal_in, 0.0)
    out_p = np.where(running, 0.9 + signal_out / 2, out_p_level)
    out_n = np.where(running, 0.9 - signal_out / 2, out_n_level)
    supply = np.full_like(time, 1.8)
    controls = [np.full_like(time, 1.8 * level) for level in logic.control_pattern(0)]
    names = ["vin", "vout", "v(outp)", "v(outn)", "v(vdd)"] + [f"v({name})" for name in logic.CONTROLS]
    vectors = dict(zip(names, [signal_in, signal_out, out_p, out_n, supply] + controls))
    return logic.wrdata.Table("synthetic", "time", time, names, vectors)


def power_down_states():
    return [logic.State("code 0", 0, "low", "high", 0),
            logic.State("pd", 0, "low", "high", 0, pd="high")]


def test_outputs_near_vss_in_power_down_pass():
    lines = []
    assert logic.check(synthetic_table(5e-3, 1e-3), power_down_states(), lines.append) == (0, 2)
    assert "5.000 mV" in lines[1]


def test_an_output_left_up_in_power_down_fails_either_side():
    for levels in ((20e-3, 1e-3), (1e-3, 20e-3), (-20e-3, 0.0)):
        lines = []
        assert logic.check(synthetic_table(*levels), power_down_states(), lines.append) == (1, 2), levels
        assert lines[1].startswith("FAIL") and "20.000 mV" in lines[1]


def test_wrong_gain_while_running_still_fails():
    assert logic.check(synthetic_table(0.0, 0.0, gain_db=-2.5), power_down_states(), lambda line: None) == (1, 2)


def test_unknown_pd_action_is_an_error():
    with pytest.raises(logic.MeasureError, match="pd action"):
        logic.pin_changes([logic.State("bad", 0, "low", "high", 0, pd="pulse")])


def test_reset_test_counts_an_unknown_sleep_n(tmp_path, monkeypatch):
    # sleep_n made to depend on a code pin, which is unknown at first, so the count must rise
    text = logic.RTL.read_text()
    assert "assign sleep_n = ~pd;" in text
    mutant = tmp_path / "dewpa_decoder.sv"
    mutant.write_text(text.replace("assign sleep_n = ~pd;", "assign sleep_n = ~pd ^ gain_code[0];"))
    monkeypatch.setattr(logic, "RTL", mutant)
    assert logic.reset_unknowns(tmp_path) > 0
