"""Parameters of the Verilog-A model from block runs on the transistors."""

import math

import numpy as np

from measure.wrdata import MeasureError

# block results that the extraction reads, all in SI units
BLOCK_NAMES = [
    "vdd", "vocm", "op_outp", "op_outn", "op_vcm", "op_vcmfb", "op_idd", "op_inp", "op_sp", "op_xp",
    "pd_idd",
    "cm_h_lo_re", "cm_h_lo_im", "cm_h_hi_re", "cm_h_hi_im", "cm_f_lo", "cm_f_hi",
    "inj_vs_re", "inj_vs_im", "inj_i_re", "inj_i_im",
    "cmin_vs_re", "cmin_i_re",
    "gm0_vs_re", "gm0_i_re", "gm1_vs_re", "gm1_i_re", "gm2_vs_re", "gm2_i_re",
    "gm0_hi_re", "gm0_hi_im", "gm0_lo_re", "gm0_lo_im", "gm_f_hi",
    "load_cm_re", "load_cm_on_re",
    "load0_re", "load0_im", "load1_re", "load2_re", "load3_re", "load_f_hi",
    "cmfb_lo", "cmfb_hi", "rail_lo_ip", "rail_lo_in", "rail_hi_ip", "rail_hi_in",
    "off_idd_core", "off_ip", "off_in", "cm_step",
]

# input common-mode sweeps: fit limits on the sink's share and on M1's transconductance
SINK_FIT = (1e-3, 0.1)
FOLLOWER_FIT = (0.02, 0.98)


def extract(block, sweep, headroom, common, stepped):
    """Model parameters from the block results (a dict of BLOCK_NAMES), the transconductor's DC
    sweep (columns vid, i_outp, i_outn), the output headroom sweep (columns v_out, i_on, i_off)
    and the input common-mode sweeps, at rest (columns v_cm, v_sp, v_sn, i_outp, i_outn) and
    above the operating point with cm_step across the inputs (columns v_cm, i_outp, i_outn)."""
    for name in BLOCK_NAMES:
        if name not in block or not math.isfinite(block[name]):
            raise MeasureError(f"block result {name} is missing")
    params = {}

    # follower and mirror, from a differential current forced into S with the inputs at rest.
    # The string at R_S = 1 M takes a share of it, so the result is refined with Y2 below.
    vs = block["inj_vs_re"]
    current = block["inj_i_re"]
    if vs <= 0:
        raise MeasureError(f"injection into S gave {vs:.4g} V per A, expected a positive resistance")
    admittance_2 = 0.0
    for _ in range(4):
        rfol = 1/(1/vs - admittance_2)
        mirror = -current*rfol/vs
        gs = block["cmin_i_re"]/(mirror*block["cmin_vs_re"])
        admittance_2 = block["gm2_i_re"]/(mirror*block["gm2_vs_re"])
    if rfol <= 0 or not 0.5 < mirror < 2:
        raise MeasureError(f"follower {rfol:.4g} ohm and mirror {mirror:.4g} are out of range")
    params["rfol"] = rfol
    params["mirror"] = mirror
    params["gs"] = max(gs, 0.0)

    # R_S of each coarse setting from the differential transconductance with the outputs held,
    # and the follower's own gain from how far S falls short of the input
    strings = []
    gains = []
    for coarse in range(3):
        admittance = block[f"gm{coarse}_i_re"]/(mirror*block[f"gm{coarse}_vs_re"])
        if admittance <= params["gs"]:
            raise MeasureError(f"coarse setting {coarse}: admittance at S {admittance:.4g} S is not above g_S")
        strings.append(2/(admittance - params["gs"]))
        gains.append(2*block[f"gm{coarse}_vs_re"]*(1 + rfol*admittance))
    params["afol"] = float(np.mean(gains))
    if not 0.9 < params["afol"] < 1.01:
        raise MeasureError(f"follower gain {params['afol']:.4g} is out of range")
    if not strings[0] < strings[1] < strings[2]:
        raise MeasureError(f"R_S does not rise with the coarse setting: {strings}")
    # the switches are folded into the strings, exact for the three decoder states
    params["rs1"] = strings[0]/2
    params["rs2"] = (strings[1] - strings[0])/2
    params["rs3"] = (strings[2] - strings[1])/2
    params["ron_rs0"] = 1.0
    params["ron_rs1"] = 1.0

    # boost loop pole from the phase of the output current at a high frequency
    ratio = complex(block["gm0_hi_re"], block["gm0_hi_im"])/complex(block["gm0_lo_re"], block["gm0_lo_im"])
    phase = -math.atan2(ratio.imag, ratio.real)
    if not 0 < phase < math.pi/2:
        raise MeasureError(f"boost loop phase {math.degrees(phase):.3g} deg at {block['gm_f_hi']:.4g} Hz")
    params["fboost"] = block["gm_f_hi"]/math.tan(phase)

    # load: outputs driven with M7 off, common mode then each fine setting
    rl = 1/block["load_cm_re"]
    conductance = [block[f"load{fine}_re"] - 0.5/rl for fine in range(4)]
    params["rl"] = rl
    params["rc"] = 1/conductance[0]
    for index in range(3):
        step = conductance[index + 1] - conductance[index]
        if step <= 0:
            raise MeasureError(f"shunt {index} adds {step:.4g} S")
        params[f"rsh{index}"] = 1/step
    params["ron_sh"] = 1.0
    params["go7"] = max(block["load_cm_on_re"] - block["load_cm_re"], 0.0)
    params["cout"] = max(block["load0_im"]/(2*math.pi*block["load_f_hi"]*0.5), 0.0)

    # operating point: follower offset, X, supply current and the common-mode offset
    vdd = block["vdd"]
    params["vgs1"] = params["afol"]*block["op_inp"] - block["op_sp"]
    params["vsg3"] = vdd - block["op_xp"]
    i7 = 0.5*(block["op_outp"] + block["op_outn"])*(1/rl + params["go7"]) - params["go7"]*vdd
    i3 = i7/mirror

    # I3 of each half with the outputs held, from the current that the holds take
    def held_i3(current, side):
        vout = block[f"op_out{side}"]
        return (current + vout/rl - params["go7"]*(vdd - vout))/mirror

    # bias currents: Ib from the core's own supply with the steering off, then I3 at the
    # lowest and highest output of the CMFB amplifier
    off = [held_i3(block["off_ip"], "p"), held_i3(block["off_in"], "n")]
    m7 = sum(mirror*i + params["go7"]*(vdd - block[f"op_out{side}"]) for i, side in zip(off, "pn"))
    params["ib"] = 0.5*(block["off_idd_core"] - sum(off) - m7)
    low = 0.5*(held_i3(block["rail_lo_ip"], "p") + held_i3(block["rail_lo_in"], "n"))
    high = 0.5*(held_i3(block["rail_hi_ip"], "p") + held_i3(block["rail_hi_in"], "n"))
    if not block["cmfb_lo"] < block["op_vcmfb"] < block["cmfb_hi"]:
        raise MeasureError(f"vcmfb {block['op_vcmfb']:.4g} V is not between the CMFB amplifier's limits "
                           f"{block['cmfb_lo']:.4g} V and {block['cmfb_hi']:.4g} V")
    if not 0 < low < i3 < high:
        raise MeasureError(f"I3 {i3:.4g} A is not between its steering limits {low:.4g} A and {high:.4g} A")
    if not 0 < params["ib"] < 4*i3:
        raise MeasureError(f"Ib {params['ib']:.4g} A from the core's supply is out of range")
    params["i3fix"] = low
    params["isteer_max"] = high - low
    params["irest"] = block["op_idd"] - 2*params["ib"] - 2*i3 - 2*i7
    if params["irest"] < 0:
        raise MeasureError(f"supply current {block['op_idd']:.4g} A is below the branches' own")

    # CMFB: DC loop gain and pole from the closed-loop response to vocm
    low = complex(block["cm_h_lo_re"], block["cm_h_lo_im"])
    high = complex(block["cm_h_hi_re"], block["cm_h_hi_im"])
    error = max(1 - abs(low), 1e-5)
    params["cm_gain"] = abs(low)/error
    corner_phase = -math.atan2(high.imag, high.real)
    if not 0 < corner_phase < math.pi/2:
        raise MeasureError(f"CMFB phase {math.degrees(corner_phase):.3g} deg at {block['cm_f_hi']:.4g} Hz")
    params["cm_pole"] = block["cm_f_hi"]/math.tan(corner_phase)/params["cm_gain"]
    steer = i3 - params["i3fix"]
    params["cm_offset"] = (block["op_vcm"] - block["vocm"]) + steer*rl*mirror/params["cm_gain"]

    # signal-current curve: odd and even terms of the held-output sweep at R_S = 100 k
    vid = sweep[:, 0]
    difference = sweep[:, 1] - sweep[:, 2]
    total = sweep[:, 1] + sweep[:, 2]
    odd = np.polyfit(vid, difference, 5)
    even = np.polyfit(vid, total, 4)
    g1, g3 = odd[-2], odd[-4]
    c2 = even[-3]
    if g1 <= 0 or i3 <= 0:
        raise MeasureError(f"sweep slope {g1:.4g} S and I3 {i3:.4g} A must be positive")
    params["k3"] = 4*mirror**2*i3**2*g3/g1**3
    params["k2"] = 2*c2*mirror*i3/g1**2

    # output headroom: where M7's own current falls to half, and how sharply
    level = headroom[:, 1] - headroom[:, 2]
    share = level/level[0]
    if share[-1] > 0.1:
        raise MeasureError("the output headroom sweep never takes M7 below 10 % of its current")
    crossings = {}
    for fraction in (0.9, 0.5, 0.1):
        index = int(np.argmax(share < fraction))
        v0, v1, s0, s1 = headroom[index - 1, 0], headroom[index, 0], share[index - 1], share[index]
        crossings[fraction] = v0 + (fraction - s0)*(v1 - v0)/(s1 - s0)
    params["vsd7_min"] = vdd - crossings[0.5]
    params["vedge"] = max((crossings[0.1] - crossings[0.9])/(2*math.atanh(0.8)), 1e-3)

    params.update(input_range(block, params, i3, held_i3, common, stepped))

    # supply current in power-down
    if not 0 < block["pd_idd"] < block["op_idd"]:
        raise MeasureError(f"supply current in power-down {block['pd_idd']:.4g} A is not between zero "
                           f"and the running {block['op_idd']:.4g} A")
    params["idd_pd"] = block["pd_idd"]
    return params


def logistic_fit(x, share, what):
    """Centre and width of 0.5 + 0.5*tanh((x - centre)/width) through the given shares."""
    if len(x) < 4:
        raise MeasureError(f"{what}: {len(x)} points in the fitted range, at least 4 needed")
    slope, intercept = np.polyfit(x, np.arctanh(2*share - 1), 1)
    if slope <= 0:
        raise MeasureError(f"{what}: the share falls as the headroom grows")
    return -intercept/slope, 1/slope


def input_range(block, params, i3, held_i3, common, stepped):
    """The I2 sink's and M1's edges from the input common-mode sweeps at R_S = 100 k."""
    vcm, v_sp, v_sn = common[:, 0], common[:, 1], common[:, 2]
    if not np.all(np.diff(vcm) > 0) or not vcm[0] < block["op_inp"] < vcm[-1]:
        raise MeasureError("the common-mode sweep does not rise through the operating point")
    if not np.all(np.diff(stepped[:, 0]) > 0) or not stepped[0, 0] <= block["op_inp"] < stepped[-1, 0]:
        raise MeasureError("the stepped common-mode sweep does not rise through the operating point")
    out = {}

    # sink: share of I2 = I3 + Ib that is left, after the linear conductance at S
    vs0 = params["afol"]*block["op_inp"] - params["vgs1"]
    x, shares = [], []
    for v_s, column, side in ((v_sp, 3, "p"), (v_sn, 4, "n")):
        current = held_i3(common[:, column], side) - params["gs"]*(v_s - vs0)
        share = (current + params["ib"])/(i3 + params["ib"])
        keep = (v_s < vs0) & (1 - share > SINK_FIT[0]) & (current > SINK_FIT[1]*i3)
        x += list(v_s[keep])
        shares += list(share[keep])
    out["vs_min"], out["vs_width"] = logistic_fit(np.array(x), np.array(shares), "I2 sink")

    # M1: the drop of the differential transconductance above the operating point is the
    # follower's resistance rfol/f growing, with f a step in M1's Vds of the model's form
    step = block["cm_step"]
    if step <= 0:
        raise MeasureError(f"common-mode sweep step across the inputs {step:.4g} V")
    level = stepped[:, 0]
    offset = np.interp(level, vcm, common[:, 3] - common[:, 4])
    gm = (stepped[:, 1] - stepped[:, 2] - offset)/step
    gm_rest = float(np.interp(block["op_inp"], level, gm))
    if gm_rest <= 0:
        raise MeasureError(f"transconductance {gm_rest:.4g} S at rest, expected positive")
    relative = gm/gm_rest
    admittance = block["gm0_i_re"]/(params["mirror"]*block["gm0_vs_re"])
    vds1 = block["vdd"] - params["vsg3"] - params["afol"]*level + params["vgs1"]
    keep = (relative > FOLLOWER_FIT[0]) & (relative < FOLLOWER_FIT[1])
    resistance = ((1 + admittance*params["rfol"])/relative[keep] - 1)/admittance
    vds1_rest = block["vdd"] - params["vsg3"] - params["afol"]*block["op_inp"] + params["vgs1"]
    rest = 1.0
    for _ in range(4):
        share = np.clip(params["rfol"]*rest/resistance, 1e-12, 1 - 1e-12)
        out["vds1_min"], out["vds1_width"] = logistic_fit(vds1[keep], share, "M1")
        rest = 0.5 + 0.5*math.tanh((vds1_rest - out["vds1_min"])/out["vds1_width"])
    # rfol is the resistance at rest, the model's parameter the one with M1 fully on
    out["rfol"] = params["rfol"]*rest
    return out
