"""Parameters of the Verilog-A model from block runs, and the model against the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from .wrdata import MeasureError

NOMINAL_DB = [-5 + 2.5*code for code in range(11)]

# block results that the extraction reads, all in SI units
BLOCK_NAMES = [
    "vdd", "vocm", "op_outp", "op_outn", "op_vcm", "op_vcmfb", "op_idd", "op_inp", "op_sp", "op_xp",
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

# Result files

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The named 'name = number' lines of a file; every name must be there, once, and finite."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is {value}")
            if name in values and values[name] != value:
                raise MeasureError(f"{path}: {name} is given twice")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_curve(path, columns):
    """Rows of numbers written by wrdata, with a header line of vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 9 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected at least 9 finite rows of {columns} columns, got {data.shape}")
    return data


# Extraction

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


# Decks

def bench_circuit(header, netlist, signal=0):
    return f"""\
.include {header}
.include {netlist}
.options itl1=2000
vsupply vdd 0 {{vdd}}
iref vdd ibias 0.5u
vref vocm 0 dc 0.9 ac 0
vcmin cmin 0 dc 0.9 ac 0
vd vd 0 dc 0 ac {signal}
esrcp inp cmin vd 0 0.5
esrcn inn cmin vd 0 -0.5
"""


def block_deck(header, netlist):
    """Core, bias and CMFB. Resistors of 1 ohm or 1 Tohm close or open the holds."""
    return f"""\
Dewpa blocks for the model: core with its bias and CMFB
{bench_circuit(header, netlist)}
xbias vdd 0 ibias vbn vbnc vbp vbpc_bias dewpa_bias
xcmfb vdd 0 vocm vcm vcmfb_ota vbn vbnc dewpa_cmfb
xcore vddcore 0 inp inn outp outn vcm vcmfb vbn vbnc vbp vbpc rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 dewpa_core
vcore vdd vddcore 0

* loop closed
rcmfb vcmfb_ota vcmfb 1
rbpc vbpc_bias vbpc 1

* holds, open
vholdcm hcm 0 dc 1.08
rholdcm hcm vcmfb 1e12
vholdp hp 0 dc 0.9 ac 0
rholdp hp outp 1e12
vholdn hn 0 dc 0.9 ac 0
rholdn hn outn 1e12
vholdbpc hbpc 0 dc {{vdd}}
rholdbpc hbpc vbpc 1e12

* forced current into S
iinjp 0 xcore.sp dc 0 ac 0
iinjn xcore.sn 0 dc 0 ac 0

vsel1 rs_sel1 0 0
vsel0 rs_sel0 0 {{vdd}}
ven2 sh_en2 0 0
ven1 sh_en1 0 0
ven0 sh_en0 0 0

.nodeset v(xcore.xp)={{vdd - 0.55}} v(xcore.xn)={{vdd - 0.55}}
.nodeset v(xcore.g3p)={{vdd - 0.55}} v(xcore.g3n)={{vdd - 0.55}}
.nodeset v(xcore.sp)=0.55 v(xcore.sn)=0.55
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9 v(vcmfb)=1.08

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* closed loop at R_S = 100 k, fine setting 0. Each plot is printed before the next
* analysis replaces it, and values used later are kept as variables.
op
let vdd = v(vdd)
let vocm = v(vocm)
let op_outp = v(outp)
let op_outn = v(outn)
let op_vcm = v(vcm)
let op_vcmfb = v(vcmfb)
let op_idd = -i(vsupply)
let op_inp = v(inp)
let op_sp = v(xcore.sp)
let op_xp = v(xcore.xp)
print vdd vocm op_outp op_outn op_vcm op_vcmfb op_idd op_inp op_sp op_xp
set supply = "$&vdd"
set hold_p = "$&op_outp"
set hold_n = "$&op_outn"
set hold_cm = "$&op_vcmfb"
let vocm_high = vdd - 0.2
set vocm_high = "$&vocm_high"
let cm_stop = vdd - 0.1
set cm_stop = "$&cm_stop"
let cm_start = op_inp - op_sp - 0.02
set cm_start = "$&cm_start"

* common-mode loop, closed-loop response to vocm
alter vref acmag = 1
ac lin 1 10 10
let cm_h_lo_re = real(0.5*(v(outp) + v(outn)))
let cm_h_lo_im = imag(0.5*(v(outp) + v(outn)))
let cm_f_lo = 10
print cm_h_lo_re cm_h_lo_im cm_f_lo
ac lin 1 5k 5k
let cm_h_hi_re = real(0.5*(v(outp) + v(outn)))
let cm_h_hi_im = imag(0.5*(v(outp) + v(outn)))
let cm_f_hi = 5000
print cm_h_hi_re cm_h_hi_im cm_f_hi
alter vref acmag = 0

* limits of the CMFB amplifier's output, with vocm far below and far above the outputs
alter vref dc = 0.2
op
let cmfb_lo = v(vcmfb)
print cmfb_lo
set cmfb_lo = "$&cmfb_lo"
alter vref dc = $vocm_high
op
let cmfb_hi = v(vcmfb)
print cmfb_hi
set cmfb_hi = "$&cmfb_hi"
alter vref dc = 0.9

* outputs and vcmfb held at their closed-loop values
alter vholdp dc = $hold_p
alter vholdn dc = $hold_n
alter vholdcm dc = $hold_cm
alter rholdp = 1
alter rholdn = 1
alter rholdcm = 1
alter rcmfb = 1e12

* bias currents: the core's supply with the steering off, then I3 at the CMFB's limits
alter vholdcm dc = 0
op
let off_idd_core = i(vcore)
let off_ip = i(vholdp)
let off_in = i(vholdn)
print off_idd_core off_ip off_in
alter vholdcm dc = $cmfb_lo
op
let rail_lo_ip = i(vholdp)
let rail_lo_in = i(vholdn)
print rail_lo_ip rail_lo_in
alter vholdcm dc = $cmfb_hi
op
let rail_hi_ip = i(vholdp)
let rail_hi_in = i(vholdn)
print rail_hi_ip rail_hi_in
alter vholdcm dc = $hold_cm

* input common mode at R_S = 100 k, at rest from S near 0 V, then above 0.9 V with a step
* across the inputs. Points where M3 is off converge slowly, so the first sweep starts where
* S is just below ground and is the coarser.
let cm_step = 0.01
print cm_step
dc vcmin $cm_start $cm_stop 0.03
wrdata common.txt v(xcore.sp) v(xcore.sn) i(vholdp) i(vholdn)
alter vd dc = 0.01
dc vcmin 0.88 $cm_stop 0.01
wrdata common_step.txt i(vholdp) i(vholdn)
alter vd dc = 0
alter vcmin dc = 0.9

* differential current into S, inputs at rest, R_S = 1 M
alter vsel0 dc = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac lin 1 1k 1k
let inj_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let inj_vs_im = imag(0.5*(v(xcore.sp) - v(xcore.sn)))
let inj_i_re = real(0.5*(i(vholdp) - i(vholdn)))
let inj_i_im = imag(0.5*(i(vholdp) - i(vholdn)))
print inj_vs_re inj_vs_im inj_i_re inj_i_im
alter iinjp acmag = 0
alter iinjn acmag = 0

* input common mode, for the conductance at S
alter vcmin acmag = 1
ac lin 1 1k 1k
let cmin_vs_re = real(0.5*(v(xcore.sp) + v(xcore.sn)))
let cmin_i_re = real(0.5*(i(vholdp) + i(vholdn)))
print cmin_vs_re cmin_i_re
alter vcmin acmag = 0

* transconductance of each coarse setting
alter vd acmag = 1
ac lin 1 1k 1k
let gm2_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm2_i_re = real(0.5*(i(vholdp) - i(vholdn)))
print gm2_vs_re gm2_i_re
alter vsel1 dc = $supply
ac lin 1 1k 1k
let gm1_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm1_i_re = real(0.5*(i(vholdp) - i(vholdn)))
print gm1_vs_re gm1_i_re
alter vsel1 dc = 0
alter vsel0 dc = $supply
ac lin 1 1k 1k
let gm0_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm0_i_re = real(0.5*(i(vholdp) - i(vholdn)))
let gm0_lo_re = gm0_i_re
let gm0_lo_im = imag(0.5*(i(vholdp) - i(vholdn)))
print gm0_vs_re gm0_i_re gm0_lo_re gm0_lo_im
ac lin 1 100k 100k
let gm0_hi_re = real(0.5*(i(vholdp) - i(vholdn)))
let gm0_hi_im = imag(0.5*(i(vholdp) - i(vholdn)))
let gm_f_hi = 100e3
print gm0_hi_re gm0_hi_im gm_f_hi
alter vd acmag = 0

* signal-current curve at R_S = 100 k, outputs held. Every point of a DC sweep with the holds
* in place takes hundreds of iterations at ss_0c_1v62, so the steps are no finer than the fit needs.
dc vd -0.06 0.06 0.003
let i_outp = i(vholdp)
let i_outn = i(vholdn)
wrdata sweep.txt i_outp i_outn

* output headroom, with M7 on and off
dc vholdp $hold_p $supply 0.005
let i_on = i(vholdp)
wrdata headroom_on.txt i_on
alter rbpc = 1e12
alter rholdbpc = 1
dc vholdp $hold_p $supply 0.005
let i_off = i(vholdp)
wrdata headroom_off.txt i_off

* load with M7 off: common mode, then each fine setting
alter vholdp acmag = 1
alter vholdn acmag = 1
ac lin 1 1k 1k
let load_cm_re = -real(i(vholdp))
print load_cm_re
alter vholdn acphase = 180
alter vholdp acmag = 0.5
alter vholdn acmag = 0.5
ac lin 1 100k 100k
let load0_im = -imag(i(vholdp))
let load_f_hi = 100e3
print load0_im load_f_hi
ac lin 1 1k 1k
let load0_re = -real(i(vholdp))
print load0_re
alter ven0 dc = $supply
ac lin 1 1k 1k
let load1_re = -real(i(vholdp))
print load1_re
alter ven1 dc = $supply
ac lin 1 1k 1k
let load2_re = -real(i(vholdp))
print load2_re
alter ven2 dc = $supply
ac lin 1 1k 1k
let load3_re = -real(i(vholdp))
print load3_re

* common mode with M7 on, for its output conductance
alter ven0 dc = 0
alter ven1 dc = 0
alter ven2 dc = 0
alter rbpc = 1
alter rholdbpc = 1e12
alter vholdn acphase = 0
alter vholdp acmag = 1
alter vholdn acmag = 1
ac lin 1 1k 1k
let load_cm_on_re = -real(i(vholdp))
print load_cm_on_re
.endc
.end
"""


def circuit_deck(header, netlist, root):
    """The gain bench's circuit: the top level with the benches' own source, pin drivers, load
    and supplies, the code held on the pins."""
    return f"""\
Dewpa gain of every code, whole circuit on transistors
.include {header}
.include {netlist}
.include {root}/spice/dewpa.spice
.include {root}/benches/fixture.spice
.include {root}/benches/supplies.spice
.include {root}/benches/static_code.spice
vd vd 0 dc 0 ac 1
{code_loop("inp", "inn")}
"""


def code_loop(plus, minus):
    return f"""\
.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alterparam code = $code
  reset
  ac lin 1 1k 1k
  let gain_db_$code = db((v(outp) - v(outn))/(v({plus}) - v({minus})))
  print gain_db_$code
end
.endc
.end"""


def model_card(params):
    return " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))


def model_instance(params):
    """The model with the benches' 10 k source resistors, 1 pF loads and the decoder's outputs
    for the code in .param code."""
    return f"""\
rsrcp inp inp_pin 10k
rsrcn inn inn_pin 10k
ndut vdd 0 inp_pin inn_pin outp outn vocm rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 dewpa_model
.model dewpa_model dewpa_va {model_card(params)}
cloadp outp 0 1p
cloadn outn 0 1p
.param distance={{10 - min(code, 10)}}
vsel1 rs_sel1 0 {{vdd*(floor(distance/4) == 1)}}
vsel0 rs_sel0 0 {{vdd*(floor(distance/4) == 0)}}
ven2 sh_en2 0 {{vdd*(distance - 4*floor(distance/4) >= 3)}}
ven1 sh_en1 0 {{vdd*(distance - 4*floor(distance/4) >= 2)}}
ven0 sh_en0 0 {{vdd*(distance - 4*floor(distance/4) >= 1)}}"""


def model_deck(header, osdi, params):
    return f"""\
Dewpa gain of every code, Verilog-A model
{bench_circuit(header, os.devnull, 1)}
.param code=10
{model_instance(params)}
.control
pre_osdi {osdi}
.endc
{code_loop("inp_pin", "inn_pin")}
"""


# Running

def simulate(directory, name, text):
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    for marker in ("Error", "error:", "singular matrix", "Timestep too small", "doAnalyses"):
        if marker in text:
            raise MeasureError(f"{log}: ngspice reports '{marker}'")
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    return log


def read_gains(log):
    values = read_figures(log, [f"gain_db_{code}" for code in range(11)])
    return np.array([values[f"gain_db_{code}"] for code in range(11)])


def headroom_curve(directory):
    on = read_curve(os.path.join(directory, "headroom_on.txt"), 2)
    off = read_curve(os.path.join(directory, "headroom_off.txt"), 2)
    if on.shape != off.shape or not np.allclose(on[:, 0], off[:, 0]):
        raise MeasureError("the two output headroom sweeps do not share their points")
    return np.column_stack([on[:, 0], on[:, 1], off[:, 1]])


def sweep_curve(directory):
    data = read_curve(os.path.join(directory, "sweep.txt"), 3)
    return np.column_stack([data[:, 0], data[:, 1], data[:, 2]])


def common_curve(directory):
    rest = read_curve(os.path.join(directory, "common.txt"), 5)
    stepped = read_curve(os.path.join(directory, "common_step.txt"), 3)
    return rest, stepped


def extract_from_runs(directory):
    block = read_figures(os.path.join(directory, "blocks.log"), BLOCK_NAMES)
    return extract(block, sweep_curve(directory), headroom_curve(directory), *common_curve(directory))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--osdi", default="build/model/dewpa.osdi")
    parser.add_argument("--params", help="write the extracted parameters here too")
    options = parser.parse_args(arguments)
    for name in ("dir", "header", "netlist"):
        if not getattr(options, name):
            raise MeasureError(f"--{name} is not given and its SIGNOFF_ variable is not set")
    root = os.getcwd()
    osdi = os.path.abspath(options.osdi)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi}: no compiled model; run make model")
    directory = os.path.abspath(options.dir)

    simulate(directory, "blocks", block_deck(options.header, options.netlist))
    params = extract_from_runs(directory)
    model_log = simulate(directory, "model", model_deck(options.header, osdi, params))
    circuit_log = simulate(directory, "circuit", circuit_deck(options.header, options.netlist, root))

    model = read_gains(model_log)
    circuit = read_gains(circuit_log)
    with open(os.path.join(directory, "params.txt"), "w") as handle:
        for name, value in sorted(params.items()):
            handle.write(f"{name} = {value:.9g}\n")
    if options.params:
        with open(options.params, "w") as handle:
            handle.write(model_card(params) + "\n")
    for code in range(11):
        print(f"code {code}: model {model[code]:.4f} dB, transistors {circuit[code]:.4f} dB")
    figures = [(f"param_{name}", value) for name, value in sorted(params.items())]
    figures.append(("gain_error_db", float(np.max(np.abs(model - NOMINAL_DB)))))
    figures.append(("gain_delta_db", float(np.max(np.abs(model - circuit)))))
    return figures


if __name__ == "__main__":
    from .cli import run
    sys.exit(run("measure.model", main))
