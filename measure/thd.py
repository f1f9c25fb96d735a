"""THD of the last whole periods of a transient."""

import argparse

import numpy as np

from . import wrdata
from .cli import number_argument, run
from .waveform import resample, strictly_increasing
from .wrdata import MeasureError

POINTS_PER_PERIOD = 512
HARMONICS = range(2, 10)


def thd(time, signal, frequency, periods):
    time, signal = strictly_increasing(time, signal)
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    # data of exactly N periods can miss by a rounding error
    if start < time[0] - 1e-6 * period:
        covered = (time[-1] - time[0]) * frequency
        raise MeasureError(f"too few periods: the data cover {covered:.3g}, {periods} needed")
    start = max(start, time[0])

    uniform, _ = resample(time, signal, start, stop, periods * POINTS_PER_PERIOD, frequency)
    spectrum = np.abs(np.fft.rfft(uniform)) * 2 / len(uniform)
    fundamental = spectrum[periods]
    harmonics = np.array([spectrum[h * periods] for h in HARMONICS])
    if not fundamental > 0:
        raise MeasureError("the fundamental is zero")
    with np.errstate(divide="ignore"):
        ratio = 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / fundamental)
    return float(ratio), float(fundamental)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd",
                                     description="THD (harmonics 2 to 9) of a differential signal.")
    parser.add_argument("--file", required=True, help="wrdata file of time and one signal")
    parser.add_argument("--freq", type=number_argument, required=True, help="fundamental frequency (Hz)")
    parser.add_argument("--periods", type=int, default=4, help="whole periods at the end to analyse")
    parser.add_argument("--vector", help="vector to analyse when the file holds several")
    parser.add_argument("--name", default="thd_dbc", help="figure name for the THD")
    parser.add_argument("--fund-name", default="fund_v", help="figure name for the fundamental amplitude")
    options = parser.parse_args(arguments)
    if not options.freq > 0 or options.periods < 1:
        raise MeasureError("--freq must be positive and --periods at least 1")

    table = wrdata.read(options.file)
    if options.vector:
        name = options.vector
    elif len(table.names) == 1:
        name = table.names[0]
    else:
        raise MeasureError(f"{options.file}: holds {len(table.names)} vectors; choose one with --vector")
    if table.is_complex(name):
        raise MeasureError(f"{options.file}: {name} is complex, a transient is expected")

    ratio, fundamental = thd(table.scale, table.vector(name), options.freq, options.periods)
    return [(options.name, ratio), (options.fund_name, fundamental)]


if __name__ == "__main__":
    raise SystemExit(run("measure.thd", main))
