"""Settling and glitches of a sine through gain changes, against the fitted settled waveform."""

import argparse
import math

import numpy as np

from . import wrdata
from .cli import number_argument, run, spice_number
from .segments import POINTS_PER_PERIOD, window_gain
from .waveform import fit_sine, resample, strictly_increasing
from .wrdata import MeasureError


def parse_event(text):
    parts = text.split(":")
    try:
        instant, start, stop, nominal = (spice_number(part) for part in parts)
    except ValueError:
        raise MeasureError(f"event {text!r} is not TIME:START:STOP:NOMINAL_DB") from None
    if not all(math.isfinite(value) for value in (instant, start, stop, nominal)) or stop <= start:
        raise MeasureError(f"event {text!r} needs finite values and STOP after START")
    return instant, start, stop, nominal


def settled_wave(time, signal, frequency, start, stop):
    """The sine and offset fitted over [start, stop], as a function of time."""
    periods = (stop - start) * frequency
    count = max(int(round(periods * POINTS_PER_PERIOD)), 16)
    uniform, grid = resample(time, signal, start, stop, count, frequency)
    amplitude, phase, offset = fit_sine(grid, uniform, frequency)
    omega = 2 * np.pi * frequency

    def wave(at):
        return amplitude * np.sin(omega * at + phase) + offset

    return amplitude, wave


def leave_time(time, error, band, instant, stop):
    """Time from instant until error last lies outside +-band, up to stop (0 if it never leaves)."""
    inside = (time >= instant) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {instant:.6g} s and {stop:.6g} s")
    times = time[inside]
    outside = np.abs(error[inside]) > band
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == len(times) - 1:
        raise MeasureError(f"still outside the band at {stop:.6g} s, the end of its fit window")

    # crossing back into the band, between the last sample outside and the next
    before, after = abs(error[inside][last]), abs(error[inside][last + 1])
    share = (before - band) / (before - after)
    return times[last] + share * (times[last + 1] - times[last]) - instant


def check_window(time, instant, start, stop):
    if not time[0] <= start or not stop <= time[-1]:
        raise MeasureError(f"fit window {start:.6g} s to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"event at {instant:.6g} s lies outside the data")


def check_gain(time, signal_in, signal_out, frequency, start, stop, nominal, tolerance):
    gain = window_gain(time, signal_in, signal_out, frequency, start, stop)
    if abs(gain - nominal) > tolerance:
        raise MeasureError(f"gain {gain:.3f} dB from {start:.6g} s to {stop:.6g} s, "
                           f"not within {tolerance} dB of {nominal} dB")
    return gain


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.gain_change",
                                     description="Settling after gain changes and glitches of gain_load edges.")
    parser.add_argument("--file", required=True, help="wrdata file of time, input, differential and common-mode output")
    parser.add_argument("--freq", type=number_argument, required=True, help="signal frequency (Hz)")
    parser.add_argument("--change", action="append", default=[], metavar="TIME:START:STOP:NOMINAL_DB",
                        help="a gain change at TIME, settled over START to STOP at the nominal gain")
    parser.add_argument("--edge", action="append", default=[], metavar="TIME:START:STOP:NOMINAL_DB",
                        help="a gain_load edge with no code change at TIME, the gain fitted over START to STOP")
    parser.add_argument("--held", action="append", default=[], metavar="TIME:START:STOP:NOMINAL_DB",
                        help="code pins that change at TIME while the latches hold")
    parser.add_argument("--span", type=number_argument, default=20e-6,
                        help="time after an edge in which its glitch is sought (s)")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, a share of the settled amplitude")
    parser.add_argument("--cm-band", type=number_argument, default=1e-3, help="common-mode settling band (V)")
    parser.add_argument("--tolerance", type=float, default=1.0,
                        help="largest distance of a fitted gain from its nominal (dB)")
    options = parser.parse_args(arguments)
    if not options.freq > 0:
        raise MeasureError("--freq must be positive")
    if not options.change:
        raise MeasureError("give at least one --change")
    if not options.span > 0 or not 0 < options.band < 1 or not options.cm_band > 0:
        raise MeasureError("--span, --band and --cm-band must be positive, --band below 1")
    changes = [parse_event(text) for text in options.change]
    edges = [parse_event(text) for text in options.edge]
    helds = [parse_event(text) for text in options.held]

    table = wrdata.read(options.file)
    if len(table.names) != 3:
        raise MeasureError(f"{options.file}: holds {len(table.names)} vectors, expected input, "
                           "differential and common-mode output")
    for name in table.names:
        if table.is_complex(name):
            raise MeasureError(f"{options.file}: {name} is complex, a transient is expected")
    time, signal_in, differential, common = strictly_increasing(table.scale, *(table.vector(name)
                                                                                for name in table.names))

    figures = []
    settle, step, cm_settle = [], [], []
    for index, (instant, start, stop, nominal) in enumerate(changes):
        check_window(time, instant, start, stop)
        if start <= instant:
            raise MeasureError(f"change at {instant:.6g} s: its fit window must start after it")
        gain = check_gain(time, signal_in, differential, options.freq, start, stop, nominal, options.tolerance)
        amplitude, wave = settled_wave(time, differential, options.freq, start, stop)
        _, cm_wave = settled_wave(time, common, options.freq, start, stop)
        settle.append(leave_time(time, differential - wave(time), options.band * amplitude, instant, stop))
        cm_error = common - cm_wave(time)
        inside = (time >= instant) & (time <= stop)
        step.append(float(np.max(np.abs(cm_error[inside]))))
        cm_settle.append(leave_time(time, cm_error, options.cm_band, instant, stop))
        figures += [(f"gain_db_{index}", gain), (f"settle_us_{index}", settle[-1] * 1e6),
                    (f"cm_step_mv_{index}", step[-1] * 1e3), (f"cm_settle_us_{index}", cm_settle[-1] * 1e6)]

    def glitches(events, name):
        found = []
        for index, (instant, start, stop, nominal) in enumerate(events):
            check_window(time, instant, start, stop)
            if instant + options.span > time[-1]:
                raise MeasureError(f"{name} at {instant:.6g} s: the data end before its span does")
            check_gain(time, signal_in, differential, options.freq, start, stop, nominal, options.tolerance)
            _, wave = settled_wave(time, differential, options.freq, start, stop)
            near = (time >= instant) & (time <= instant + options.span)
            found.append(float(np.max(np.abs(differential[near] - wave(time[near])))))
            figures.append((f"{name}_mv_{index}", found[-1] * 1e3))
        return found

    edge_glitches = glitches(edges, "glitch")
    held_glitches = glitches(helds, "held_glitch")

    summary = [("settle_us", max(settle) * 1e6), ("cm_step_mv", max(step) * 1e3),
               ("cm_settle_us", max(cm_settle) * 1e6)]
    if edge_glitches:
        summary.append(("glitch_mv", max(edge_glitches) * 1e3))
    if held_glitches:
        summary.append(("held_glitch_mv", max(held_glitches) * 1e3))
    return summary + figures


if __name__ == "__main__":
    raise SystemExit(run("measure.gain_change", main))
