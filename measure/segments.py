"""Gain of a transient in time windows, by sine fits to input and output."""

import argparse
import math

import numpy as np

from . import wrdata
from .cli import number_argument, run, spice_number
from .waveform import fit_sine, resample, strictly_increasing
from .wrdata import MeasureError

POINTS_PER_PERIOD = 256


def parse_window(text):
    parts = text.split(":")
    try:
        start, stop, nominal = (spice_number(part) for part in parts)
    except ValueError:
        raise MeasureError(f"window {text!r} is not START:STOP:NOMINAL_DB") from None
    if not (math.isfinite(start) and math.isfinite(stop) and math.isfinite(nominal)) or stop <= start:
        raise MeasureError(f"window {text!r} needs finite values and STOP after START")
    return start, stop, nominal


def window_gain(time, signal_in, signal_out, frequency, start, stop):
    # "9m" parses a hair above the 9 ms that ngspice wrote, so allow rounding at the ends
    slack = 1e-9 * (time[-1] - time[0])
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    periods = (stop - start) * frequency
    if periods < 1:
        raise MeasureError(f"too few periods: window {start:.6g} s to {stop:.6g} s holds {periods:.3g}")
    count = max(int(round(periods * POINTS_PER_PERIOD)), 16)
    uniform_in, grid = resample(time, signal_in, start, stop, count, frequency)
    uniform_out, _ = resample(time, signal_out, start, stop, count, frequency)
    amplitude_in, _, _ = fit_sine(grid, uniform_in, frequency)
    amplitude_out, _, _ = fit_sine(grid, uniform_out, frequency)
    if not amplitude_in > 0 or not amplitude_out > 0:
        raise MeasureError(f"no signal in window {start:.6g} s to {stop:.6g} s")
    return 20 * math.log10(amplitude_out / amplitude_in)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.segments",
                                     description="Gain error over time windows of a transient.")
    parser.add_argument("--file", required=True, help="wrdata file of time, input and output")
    parser.add_argument("--freq", type=number_argument, required=True, help="signal frequency (Hz)")
    parser.add_argument("--window", action="append", required=True, metavar="START:STOP:NOMINAL_DB",
                        help="a time window (s) and its nominal gain; repeat for more")
    parser.add_argument("--input", help="input vector (default: the first)")
    parser.add_argument("--output", help="output vector (default: the second)")
    parser.add_argument("--name", default="gain_error_db", help="figure name for the largest error")
    parser.add_argument("--gain-name", default="gain_db", help="prefix of each window's gain figure")
    options = parser.parse_args(arguments)
    if not options.freq > 0:
        raise MeasureError("--freq must be positive")
    windows = [parse_window(text) for text in options.window]

    table = wrdata.read(options.file)
    if options.input or options.output:
        if not (options.input and options.output):
            raise MeasureError("give both --input and --output, or neither")
        names = [options.input, options.output]
    elif len(table.names) == 2:
        names = table.names
    else:
        raise MeasureError(f"{options.file}: holds {len(table.names)} vectors, expected input and output")
    for name in names:
        if table.is_complex(name):
            raise MeasureError(f"{options.file}: {name} is complex, a transient is expected")
    time, signal_in, signal_out = strictly_increasing(table.scale, table.vector(names[0]),
                                                      table.vector(names[1]))

    gains = [window_gain(time, signal_in, signal_out, options.freq, start, stop)
             for start, stop, _ in windows]
    error = max(abs(gain - nominal) for gain, (_, _, nominal) in zip(gains, windows))
    figures = [(options.name, error)]
    figures += [(f"{options.gain_name}_{index}", gain) for index, gain in enumerate(gains)]
    return figures


if __name__ == "__main__":
    raise SystemExit(run("measure.segments", main))
