import math

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import extract as extraction

KNOWN = {
    "afol": 0.994, "rfol": 400.0, "mirror": 0.99, "gs": 3e-9, "rl": 880e3, "rc": 2.2e6, "rsh0": 2.95e6,
    "rsh1": 2.2e6, "rsh2": 1.66e6, "go7": 1.5e-9, "cout": 0.3e-12, "fboost": 210e3,
    "vgs1": 0.33, "vsg3": 0.5, "cm_gain": 2000.0, "cm_pole": 10.0, "cm_offset": 1e-4,
    "k2": 0.01, "k3": -0.02, "vsd7_min": 0.1, "vedge": 0.03, "irest": 2.8e-6,
    "ib": 1.05e-6, "i3fix": 0.45e-6, "isteer_max": 1.1e-6,
    "vs_min": 0.04, "vs_width": 0.07, "vds1_min": 0.15, "vds1_width": 0.05,
}
STRINGS = (99e3, 313.5e3, 990e3)
VDD = 1.8
VOCM = 0.9


def step(x, width):
    return 0.5 + 0.5*np.tanh(x/width)


def synthetic():
    """Block results of a circuit that behaves exactly as the model with KNOWN parameters."""
    p = KNOWN
    admittance = [2/r + p["gs"] for r in STRINGS]
    gfol = 1/p["rfol"]
    out = 0.9
    i7 = out*(1/p["rl"] + p["go7"]) - p["go7"]*VDD
    i3 = i7/p["mirror"]
    steer = i3 - p["i3fix"]
    block = {"vdd": VDD, "vocm": VOCM, "op_outp": out, "op_outn": out,
             "op_vcm": VOCM + p["cm_offset"] - steer*p["rl"]*p["mirror"]/p["cm_gain"],
             "op_vcmfb": 1.1, "op_idd": 2*p["ib"] + p["irest"] + 2*i3 + 2*i7,
             "op_inp": 0.9, "op_sp": p["afol"]*0.9 - p["vgs1"], "op_xp": VDD - p["vsg3"],
             "pd_idd": 21e-9}

    low = p["cm_gain"]/(1 + p["cm_gain"])
    high = 1/(1 + 1j*5e3/(p["cm_gain"]*p["cm_pole"]))
    block.update(cm_h_lo_re=low, cm_h_lo_im=0.0, cm_h_hi_re=high.real, cm_h_hi_im=high.imag,
                 cm_f_lo=10.0, cm_f_hi=5e3)

    vs = 1/(gfol + admittance[2])
    block.update(inj_vs_re=vs, inj_vs_im=0.0, inj_i_re=-p["mirror"]*gfol*vs, inj_i_im=0.0)
    vs = p["afol"]*gfol/(gfol + p["gs"])
    block.update(cmin_vs_re=vs, cmin_i_re=p["mirror"]*p["gs"]*vs)
    for coarse, y in enumerate(admittance):
        vs = 0.5*p["afol"]/(1 + p["rfol"]*y)
        block[f"gm{coarse}_vs_re"] = vs
        block[f"gm{coarse}_i_re"] = p["mirror"]*y*vs
    lag = block["gm0_i_re"]/(1 + 1j*100e3/p["fboost"])
    block.update(gm0_lo_re=block["gm0_i_re"], gm0_lo_im=0.0, gm0_hi_re=lag.real, gm0_hi_im=lag.imag,
                 gm_f_hi=100e3)

    conductance = 1/p["rc"]
    block["load0_re"] = 0.5/p["rl"] + conductance
    for fine in range(1, 4):
        conductance += 1/p[f"rsh{fine - 1}"]
        block[f"load{fine}_re"] = 0.5/p["rl"] + conductance
    block.update(load_cm_re=1/p["rl"], load_cm_on_re=1/p["rl"] + p["go7"],
                 load0_im=2*math.pi*100e3*0.5*p["cout"], load_f_hi=100e3)

    vid = np.arange(-0.06, 0.0601, 0.002)
    signal = p["mirror"]*admittance[0]*p["afol"]*vid/(2*(1 + p["rfol"]*admittance[0]))
    current = signal/p["mirror"]

    def side(i):
        return p["mirror"]*(i3 + i + p["k2"]*i**2/i3 + p["k3"]*i**3/i3**2) - i7

    sweep = np.column_stack([vid, side(current), side(-current)])

    # bias currents, as the holds and the core's supply see them
    def hold(i):
        return p["mirror"]*i + p["go7"]*(VDD - out) - out/p["rl"]

    low, high = p["i3fix"], p["i3fix"] + p["isteer_max"]
    block.update(cmfb_lo=0.001, cmfb_hi=1.7, rail_lo_ip=hold(low), rail_lo_in=hold(low),
                 rail_hi_ip=hold(high), rail_hi_in=hold(high), off_ip=hold(low), off_in=hold(low),
                 off_idd_core=2*p["ib"] + 2*low + 2*(p["mirror"]*low + p["go7"]*(VDD - out)), cm_step=0.01)

    # common-mode sweeps: the sink's share of I2 at S, and M1's step on the follower
    vs0 = p["afol"]*0.9 - p["vgs1"]
    vcm = np.arange(0.2, 1.7001, 0.02)
    v_s = p["afol"]*vcm - p["vgs1"]
    share = step(v_s - p["vs_min"], p["vs_width"])
    m3 = np.maximum(share*(i3 + p["ib"]) - p["ib"], 0) + p["gs"]*(v_s - vs0)
    common = np.column_stack([vcm, v_s, v_s, hold(m3), hold(m3)])
    level = np.arange(0.88, 1.7001, 0.01)
    vds1 = VDD - p["vsg3"] - p["afol"]*level + p["vgs1"]
    follower = p["rfol"]/step(vds1 - p["vds1_min"], p["vds1_width"])
    difference = p["mirror"]*p["afol"]*0.01*admittance[0]/(1 + admittance[0]*follower)
    stepped = np.column_stack([level, hold(i3) + difference/2, hold(i3) - difference/2])

    volts = np.arange(out, VDD + 1e-9, 0.001)
    network = -(volts - out)/p["rl"]
    push = i7*step(VDD - volts - p["vsd7_min"], p["vedge"])/step(VDD - out - p["vsd7_min"], p["vedge"])
    headroom = np.column_stack([volts, network + push, network])
    return block, sweep, headroom, common, stepped


def test_known_parameters_come_back():
    params = extraction.extract(*synthetic())
    for name, value in KNOWN.items():
        tolerance = 0.03 if name in ("vsd7_min", "vedge") else 1e-3
        assert params[name] == pytest.approx(value, rel=tolerance, abs=1e-15), name
    # the switches are folded into the strings
    assert 2*params["rs1"] == pytest.approx(STRINGS[0], rel=1e-4)
    assert 2*(params["rs1"] + params["rs2"]) == pytest.approx(STRINGS[1], rel=1e-4)
    assert 2*(params["rs1"] + params["rs2"] + params["rs3"]) == pytest.approx(STRINGS[2], rel=1e-4)


def test_swapped_injection_sign_fails():
    block, sweep, headroom, common, stepped = synthetic()
    block["inj_vs_re"] = -block["inj_vs_re"]
    with pytest.raises(MeasureError):
        extraction.extract(block, sweep, headroom, common, stepped)


def test_swapped_steering_limits_fail():
    block, sweep, headroom, common, stepped = synthetic()
    block["rail_lo_ip"], block["rail_hi_ip"] = block["rail_hi_ip"], block["rail_lo_ip"]
    block["rail_lo_in"], block["rail_hi_in"] = block["rail_hi_in"], block["rail_lo_in"]
    with pytest.raises(MeasureError, match="steering limits"):
        extraction.extract(block, sweep, headroom, common, stepped)


def test_swapped_common_mode_step_fails():
    block, sweep, headroom, common, stepped = synthetic()
    block["cm_step"] = -block["cm_step"]
    with pytest.raises(MeasureError, match="step across the inputs"):
        extraction.extract(block, sweep, headroom, common, stepped)


def test_doubled_core_supply_moves_ib():
    block, sweep, headroom, common, stepped = synthetic()
    block["off_idd_core"] += 2*KNOWN["ib"]
    params = extraction.extract(block, sweep, headroom, common, stepped)
    assert params["ib"] == pytest.approx(2*KNOWN["ib"], rel=1e-6)


def test_sweep_short_of_the_sink_edge_fails():
    block, sweep, headroom, common, stepped = synthetic()
    with pytest.raises(MeasureError, match="I2 sink"):
        extraction.extract(block, sweep, headroom, common[common[:, 0] > 0.75], stepped)


def test_sweep_short_of_m1_edge_fails():
    block, sweep, headroom, common, stepped = synthetic()
    with pytest.raises(MeasureError, match="M1"):
        extraction.extract(block, sweep, headroom, common, stepped[stepped[:, 0] < 1.2])


def test_missing_block_result_fails():
    block, sweep, headroom, common, stepped = synthetic()
    del block["load2_re"]
    with pytest.raises(MeasureError, match="load2_re"):
        extraction.extract(block, sweep, headroom, common, stepped)


def test_power_down_current_is_taken():
    block, sweep, headroom, common, stepped = synthetic()
    assert extraction.extract(block, sweep, headroom, common, stepped)["idd_pd"] == pytest.approx(21e-9)


def test_power_down_current_above_running_fails():
    block, sweep, headroom, common, stepped = synthetic()
    block["pd_idd"] = 2*block["op_idd"]
    with pytest.raises(MeasureError, match="power-down"):
        extraction.extract(block, sweep, headroom, common, stepped)
    block["pd_idd"] = -1e-9
    with pytest.raises(MeasureError, match="power-down"):
        extraction.extract(block, sweep, headroom, common, stepped)
