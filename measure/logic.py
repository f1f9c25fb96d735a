"""Decoder bench: the RTL in Icarus driving the behavioural model, and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wrdata
from .cli import run
from .segments import window_gain
from .waveform import strictly_increasing
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dewpa_decoder.sv"
COSIM_WRAPPER = ROOT / "tb" / "dewpa_decoder_cosim.sv"
RESET_TESTBENCH = ROOT / "tb" / "dewpa_decoder_reset_tb.sv"
DECK = ROOT / "benches" / "logic.sp"
MODEL = ROOT / "build" / "model" / "dewpa.osdi"

FREQUENCY = 1e3
STATE_LENGTH = 1.5e-3
# a little over one period, so rounding never leaves the fit short of one
WINDOW_START = 0.45e-3
EDGE = 100e-9
# A gain within 1 dB of its nominal is at least 1.5 dB from either neighbour (2.5 dB steps)
TOLERANCE_DB = 1.0
# controls are read this long after an rst_n fall, past the 100 ns bridge edges
RESET_SAMPLE_DELAY = 2e-6
# In power-down the outputs fall to vss through R_L. The model leaves them at zero, and
# 10 mV leaves room for the circuit's leakage into 900 k.
POWER_DOWN_LIMIT = 10e-3

# event times within a state
LOAD_RISE = 0.05e-3
LOAD_FALL = 0.10e-3
RESET_EDGE = 0.15e-3
PD_EDGE = 0.15e-3
PINS_MOVE = 0.20e-3

# ngspice runs on with a warning when d_cosim finds no Verilog ports, so that counts too
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)|mismatched XSPICE/co-simulator|Icarus shim failed|"
                           r"could not|cannot open|can't open", re.IGNORECASE)

PINS = ["gain_code3", "gain_code2", "gain_code1", "gain_code0", "gain_load", "rst_n", "pd"]
CONTROLS = ["rs_sel1", "rs_sel0", "sh_en2", "sh_en1", "sh_en0"]


@dataclass
class State:
    name: str
    code: int          # on the code pins from the start of the state
    load: str          # low, pulse, high or fall
    reset: str         # high, low, fall or rise
    expect: int        # code in the latches, whose gain the amplifier must show when running
    moved: int = None  # code put on the pins once gain_load is low again
    pd: str = "low"    # low, high, rise or fall

    @property
    def powered_down(self):
        return self.pd in ("high", "rise")


def sequence():
    states = [
        State("power-up reset, code 10 on the pins", 10, "low", "low", 0),
        State("reset released, gain_load low", 10, "low", "rise", 0),
    ]
    for code in range(16):
        states.append(State(f"code {code} loaded, pins move to {15 - code}", code, "pulse", "high",
                            min(code, 10), moved=15 - code))
    states += [
        State("gain_load high, code 3", 3, "high", "high", 3),
        State("gain_load high, pins move to code 8", 8, "high", "high", 8),
        State("gain_load falls, pins move to code 1", 8, "fall", "high", 8, moved=1),
        State("code 10 loaded, pins move to code 5", 10, "pulse", "high", 10, moved=5),
        State("rst_n falls in the hold", 5, "low", "fall", 0),
        State("gain_load pulse with code 7 while rst_n is low", 7, "pulse", "low", 0),
        State("reset released, gain_load low, code 12 on the pins", 12, "low", "rise", 0),
        State("code 6 loaded after reset, pins move to code 13", 6, "pulse", "high", 6, moved=13),
        State("code 12 loaded, pins move to code 2", 12, "pulse", "high", 10, moved=2),
        State("code 4 loaded, pd rises, pins move to code 9", 4, "pulse", "high", 4, moved=9, pd="rise"),
        State("pd falls, code 9 on the pins", 9, "low", "high", 4, pd="fall"),
        State("code 8 loaded, pd rises", 8, "pulse", "high", 8, pd="rise"),
        State("rst_n falls during pd", 8, "low", "fall", 0, pd="high"),
        State("rst_n rises during pd", 8, "low", "rise", 0, pd="high"),
        State("pd falls after reset, code 8 on the pins", 8, "low", "high", 0, pd="fall"),
        State("code 3 loaded, pd rises", 3, "pulse", "high", 3, pd="rise"),
        State("gain_load pulse with code 6 during pd, pins move to code 11", 6, "pulse", "high", 6, moved=11,
              pd="high"),
        State("pd falls, code 11 on the pins", 11, "low", "high", 6, pd="fall"),
    ]
    return states


def nominal_db(code):
    return -5.0 + 2.5 * code


def control_pattern(code):
    """rs_sel1, rs_sel0, sh_en2, sh_en1, sh_en0 of the code table."""
    distance = 10 - min(code, 10)
    rs_sel = {0: (0, 1), 1: (1, 0), 2: (0, 0)}[distance // 4]
    sh_en = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}[distance % 4]
    return rs_sel + sh_en


def code_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def pin_changes(states):
    """Change times of each pin as (time, level) lists, levels 0 or 1, starting at t = 0."""
    changes = {pin: [] for pin in PINS}
    level = {}

    def put(pin, time, value):
        if level.get(pin) != value:
            changes[pin].append((time, value))
            level[pin] = value

    for index, state in enumerate(states):
        start = index * STATE_LENGTH
        for pin, bit in zip(PINS[:4], code_bits(state.code)):
            put(pin, start, bit)
        if state.load == "low":
            put("gain_load", start, 0)
        elif state.load == "pulse":
            put("gain_load", start, 0)
            put("gain_load", start + LOAD_RISE, 1)
            put("gain_load", start + LOAD_FALL, 0)
        elif state.load == "high":
            put("gain_load", start + LOAD_RISE, 1)
        elif state.load == "fall":
            put("gain_load", start + LOAD_FALL, 0)
        else:
            raise MeasureError(f"state {state.name!r}: unknown gain_load action {state.load!r}")
        if state.reset in ("high", "low"):
            put("rst_n", start, 1 if state.reset == "high" else 0)
        elif state.reset in ("fall", "rise"):
            put("rst_n", start + RESET_EDGE, 1 if state.reset == "rise" else 0)
        else:
            raise MeasureError(f"state {state.name!r}: unknown rst_n action {state.reset!r}")
        if state.pd in ("low", "high"):
            put("pd", start, 1 if state.pd == "high" else 0)
        elif state.pd in ("rise", "fall"):
            put("pd", start + PD_EDGE, 1 if state.pd == "rise" else 0)
        else:
            raise MeasureError(f"state {state.name!r}: unknown pd action {state.pd!r}")
        if state.moved is not None:
            for pin, bit in zip(PINS[:4], code_bits(state.moved)):
                put(pin, start + PINS_MOVE, bit)
    return changes


def pwl(changes):
    """PWL points with EDGE-long ramps between 0 and vdd."""
    time, level = changes[0]
    if time != 0:
        raise MeasureError("every pin needs a level at t = 0")
    points = [(0.0, level)]
    for time, level in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return " ".join(f"{time:.9g} {'{vdd}' if level else '0'}" for time, level in points)


def write_stimulus(path, states):
    stop = len(states) * STATE_LENGTH
    lines = ["* decoder pin waveforms and run length, written by measure.logic"]
    for pin, changes in pin_changes(states).items():
        lines.append(f"v{pin} {pin} 0 pwl({pwl(changes)})")
    lines.append(f".tran 1u {stop:.9g} 0 2u")
    path.write_text("\n".join(lines) + "\n")
    return stop


def reset_edges(states):
    return [index * STATE_LENGTH + RESET_EDGE for index, state in enumerate(states) if state.reset == "fall"]


def run_tool(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    return result


def compile_verilog(sources, target, folder):
    result = run_tool(["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources],
                      folder, target.stem + "_iverilog.log")
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed on {', '.join(source.name for source in sources)}:\n"
                           f"{result.stderr.strip()}")


def reset_unknowns(folder):
    """Unknown output bits that the Icarus reset test counted."""
    target = folder / "reset_tb.vvp"
    compile_verilog([RESET_TESTBENCH, RTL], target, folder)
    result = run_tool(["vvp", "-n", str(target)], folder, "reset_tb.log")
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    samples = re.findall(r"^samples = (\d+)$", result.stdout, re.MULTILINE)
    if len(counts) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise MeasureError(f"reset test printed no count of unknown outputs (exit {result.returncode}):\n"
                           f"{(result.stdout + result.stderr).strip()}")
    unknowns = int(counts[0])
    # the testbench ends in $fatal exactly when it counted unknowns
    if (result.returncode != 0) != (unknowns > 0):
        raise MeasureError(f"reset test exit {result.returncode} with {unknowns} unknown outputs:\n"
                           f"{(result.stdout + result.stderr).strip()}")
    return unknowns


def simulate(folder, states):
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL} is missing; make model builds it")
    compile_verilog([COSIM_WRAPPER, RTL], folder / "decoder.vvp", folder)
    link = folder / "dewpa.osdi"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(MODEL)
    stop = write_stimulus(folder / "stimulus.spice", states)
    shutil.copyfile(DECK, folder / "logic.sp")
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()

    result = run_tool(["ngspice", "-b", "logic.sp"], folder, "ngspice.log")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}), see {folder / 'ngspice.log'}:\n"
                           + "\n".join(errors[:10]))
    table = wrdata.read(str(wave))
    if table.scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{wave}: ends at {table.scale[-1]:.6g} s, before {stop:.6g} s")
    return table


def check(table, states, report):
    vectors = ["vin", "vout", "v(outp)", "v(outn)", "v(vdd)"] + [f"v({name})" for name in CONTROLS]
    time, signal_in, signal_out, out_p, out_n, supply, *controls = strictly_increasing(
        table.scale, *(table.vector(name) for name in vectors))

    def pattern_at(instant):
        vdd = float(np.interp(instant, time, supply))
        levels = [float(np.interp(instant, time, control)) / vdd for control in controls]
        return tuple(1 if level > 0.9 else 0 if level < 0.1 else None for level in levels)

    failures = 0
    checks = 0
    for index, state in enumerate(states):
        start = index * STATE_LENGTH + WINDOW_START
        stop = (index + 1) * STATE_LENGTH
        checks += 1
        if state.powered_down:
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 2:
                raise MeasureError(f"state {index}: no samples in its window")
            level = float(np.max(np.maximum(np.abs(out_p[inside]), np.abs(out_n[inside]))))
            passed = level <= POWER_DOWN_LIMIT
            failures += not passed
            report(f"{'pass' if passed else 'FAIL'}  {index:2d} {state.name}: outputs within "
                   f"{level * 1e3:.3f} mV of vss, at most {POWER_DOWN_LIMIT * 1e3:g} mV in power-down")
            continue
        gain = window_gain(time, signal_in, signal_out, FREQUENCY, start, stop)
        error = gain - nominal_db(state.expect)
        passed = abs(error) <= TOLERANCE_DB
        failures += not passed
        report(f"{'pass' if passed else 'FAIL'}  {index:2d} {state.name}: {gain:7.3f} dB, "
               f"code {state.expect} is {nominal_db(state.expect):5.1f} dB")

    # the controls must reach code 0 at once when rst_n falls
    for edge in reset_edges(states):
        found = pattern_at(edge + RESET_SAMPLE_DELAY)
        passed = found == control_pattern(0)
        checks += 1
        failures += not passed
        shown = "".join("x" if level is None else str(level) for level in found)
        report(f"{'pass' if passed else 'FAIL'}  controls {RESET_SAMPLE_DELAY * 1e6:g} us after rst_n falls "
               f"at {edge * 1e3:.3f} ms: {shown}, code 0 is "
               f"{''.join(str(level) for level in control_pattern(0))}")
    return failures, checks


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic",
                                     description="Decoder RTL with the amplifier model, and the reset test.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        raise MeasureError("give --dir or set SIGNOFF_DIR")
    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    unknowns = reset_unknowns(folder)
    states = sequence()
    table = simulate(folder, states)
    with open(folder / "checks.txt", "w") as listing:
        def report(line):
            listing.write(line + "\n")
            print(line)
        failures, checks = check(table, states, report)
    return [("failures", failures), ("checks", checks), ("unknown_outputs", unknowns)]


if __name__ == "__main__":
    raise SystemExit(run("measure.logic", main))
