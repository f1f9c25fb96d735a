"""Phase margin from Middlebrook double injection at a series resistor."""

import argparse
import math
import os

import numpy as np

from . import wrdata
from .cli import number_argument, run
from .wrdata import MeasureError

# largest |Im/Re| of the break resistance taken from the voltage run
RESISTANCE_PHASE_LIMIT = 0.01

# largest |phase of T| (degrees) at the lowest frequency
START_PHASE_LIMIT = 120

# the crossing is interpolated, so the sweep must be dense
MIN_POINTS_PER_DECADE = 10


def read_nodes(path):
    table = wrdata.read(path)
    if len(table.names) != 2:
        raise MeasureError(f"{path}: holds {len(table.names)} vectors, expected v(a) and v(b)")
    for name in table.names:
        if not table.is_complex(name):
            raise MeasureError(f"{path}: {name} is not complex; write it from an AC run")
    if np.any(table.scale <= 0) or np.any(np.diff(table.scale) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    decades = np.log10(table.scale[-1] / table.scale[0])
    if len(table) - 1 < MIN_POINTS_PER_DECADE * decades:
        raise MeasureError(f"{path}: too few samples, {len(table)} points over {decades:.3g} decades "
                           f"(at least {MIN_POINTS_PER_DECADE} a decade)")
    return table.scale, table.vector(table.names[0]), table.vector(table.names[1])


def break_resistance(frequency, node_a, node_b, injected):
    # At the lowest frequency the gates at b draw nothing, so the whole
    # injected current returns through R.
    impedance = (node_b[0] - node_a[0]) / injected
    resistance = impedance.real
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"break resistance from the voltage run is {resistance:.4g} ohm at "
                           f"{frequency[0]:.4g} Hz; it must be positive (is the source from a to b?)")
    if abs(impedance.imag) > RESISTANCE_PHASE_LIMIT * resistance:
        raise MeasureError(f"break impedance {impedance:.4g} ohm at {frequency[0]:.4g} Hz is not "
                           "nearly real; start the sweep lower")
    return resistance


def loop_gain(voltage_run, current_run, injected):
    frequency, a_voltage, b_voltage = voltage_run
    frequency_i, a_current, b_current = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-6, atol=0):
        raise MeasureError("the voltage and current runs have different frequencies")
    resistance = break_resistance(frequency, a_voltage, b_voltage, injected)

    # We take the injection point at b, with R on the driving side. The
    # series source of injected * R then sits between b and a' (the far end
    # of R from a), and v(a') = v(b) - injected * R. T_v = -v(a')/v(b) and
    # T_i = -i_return/i_forward, so T is positive at low frequency in a
    # negative-feedback loop.
    with np.errstate(divide="ignore", invalid="ignore"):
        returned = b_voltage - injected * resistance
        t_voltage = -returned / b_voltage

        # current run: i_return flows through R into b, i_forward into the gates
        returned_current = (a_current - b_current) / resistance
        forward_current = returned_current + injected
        t_current = -returned_current / forward_current

        loop = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is not finite at some frequency")
    return frequency, loop, resistance


def crossings(frequency, loop):
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # reference the phase to the lowest frequency, where T is near 0 degrees
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise MeasureError(f"T has {phase[0]:.1f} degrees at the lowest frequency ({frequency[0]:.4g} Hz), "
                           "where a negative-feedback loop sits near 0; check the source directions and "
                           "the node order, or start the sweep lower")
    log_frequency = np.log10(frequency)

    found = []
    for k in range(len(frequency) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            crossing = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
            crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
            found.append((180 + crossing_phase, 10 ** crossing))
    if not found:
        raise MeasureError(f"|T| never falls through 1 between {frequency[0]:.4g} Hz and "
                           f"{frequency[-1]:.4g} Hz (|T| runs from {abs(loop[0]):.4g} to {abs(loop[-1]):.4g})")
    return found


def phase_margin(voltage_path, current_path, injected):
    frequency, loop, resistance = loop_gain(read_nodes(voltage_path), read_nodes(current_path), injected)
    margin, unity = min(crossings(frequency, loop))
    return margin, unity, resistance


def parse_loop(text, folder):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise MeasureError(f"loop {text!r} is not NAME:VOLTAGE_FILE:CURRENT_FILE")
    name, voltage, current = parts
    return name, os.path.join(folder, voltage), os.path.join(folder, current)


def parse_group(text, names):
    name, _, members = text.partition(":")
    members = members.split(",") if members else list(names)
    if not name or not all(members):
        raise MeasureError(f"group {text!r} is not NAME or NAME:LOOP,LOOP")
    for member in members:
        if member not in names:
            raise MeasureError(f"group {name} names loop {member}, which is not given")
    return name, members


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop",
                                     description="Phase margin by double injection across a series resistor.")
    parser.add_argument("--voltage", help="AC run with the floating source from a to b: frequency, v(a), v(b)")
    parser.add_argument("--current", help="AC run with the source from ground into b: frequency, v(a), v(b)")
    parser.add_argument("--name", default="pm_deg", help="figure name for --voltage and --current")
    parser.add_argument("--loop", action="append", default=[], metavar="NAME:VOLTAGE_FILE:CURRENT_FILE",
                        help="another loop; repeat for more")
    parser.add_argument("--dir", default="", help="folder of relative file names")
    parser.add_argument("--inject", type=number_argument, default=1.0, help="AC magnitude of both sources (A)")
    parser.add_argument("--smallest", action="append", default=[], metavar="NAME[:LOOP,LOOP]",
                        help="also print the smallest margin of these loops (default all) under NAME")
    options = parser.parse_args(arguments)
    if not options.inject > 0:
        raise MeasureError("--inject must be positive")

    loops = [parse_loop(text, options.dir) for text in options.loop]
    if options.voltage or options.current:
        if not (options.voltage and options.current):
            raise MeasureError("give both --voltage and --current")
        loops.insert(0, parse_loop(f"{options.name}:{options.voltage}:{options.current}", options.dir))
    if not loops:
        raise MeasureError("no loop given; use --voltage and --current, or --loop")
    names = [name for name, _, _ in loops]
    if len(set(names)) != len(names):
        raise MeasureError("loop names repeat")
    groups = [parse_group(text, names) for text in options.smallest]

    figures = []
    margins = {}
    for name, voltage_path, current_path in loops:
        margin, unity, _ = phase_margin(voltage_path, current_path, options.inject)
        margins[name] = margin
        figures += [(name, margin), (f"{name}_ugf_hz", unity)]
    for group, members in groups:
        figures.append((group, min(margins[member] for member in members)))
    return figures


if __name__ == "__main__":
    raise SystemExit(run("measure.loop", main))
