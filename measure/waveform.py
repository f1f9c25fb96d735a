"""Helpers for transient data: uniform resampling and sine fits."""

import numpy as np
from scipy.interpolate import CubicSpline

from .wrdata import MeasureError

# raw points needed per period; the ninth harmonic needs more than 18
MIN_SAMPLES_PER_PERIOD = 20


def strictly_increasing(time, *signals):
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time runs backwards")
    # ngspice can write a breakpoint twice, so keep the later copy
    keep = np.append(steps > 0, True)
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def resample(time, signal, start, stop, count, frequency):
    """Spline the raw points over [start, stop] onto count uniform points (stop excluded)."""
    inside = (time >= start) & (time <= stop)
    periods = (stop - start) * frequency
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"too few samples: {np.count_nonzero(inside)} points over {periods:.3g} periods "
                           f"from {start:.6g} s to {stop:.6g} s, at least {MIN_SAMPLES_PER_PERIOD} a period needed")

    # one raw point either side keeps the spline honest at the window edges
    first = max(np.argmax(inside) - 1, 0)
    last = min(len(time) - 1 - np.argmax(inside[::-1]) + 1, len(time) - 1)
    spline = CubicSpline(time[first:last + 1], signal[first:last + 1])
    grid = start + (stop - start) * np.arange(count) / count
    return spline(grid), grid


def fit_sine(time, signal, frequency):
    """Least-squares amplitude and phase of a sine of known frequency, with offset."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)
