"""Error handling and figure printing shared by the measure scripts."""

import argparse
import math
import re
import sys

from .wrdata import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """A number with an optional SPICE scale suffix (2m, 1k, 1.5meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def number_argument(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def emit(figures):
    # Print nothing unless every figure is a finite number.
    for name, value in figures:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
    for name, value in figures:
        print(f"{name} = {value:.9g}")


def run(program, main, arguments=None):
    try:
        figures = main(arguments)
        emit(figures)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
