"""The model bench: block runs, the model's parameters, and the model against the transistors."""

import argparse
import math
import os
import re
import sys

import numpy as np

from model import decks
from model.extract import BLOCK_NAMES, extract

from .wrdata import MeasureError

NOMINAL_DB = [-5 + 2.5*code for code in range(11)]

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


# Running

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
    osdi = os.path.abspath(options.osdi)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi}: no compiled model; run make model")
    directory = os.path.abspath(options.dir)

    decks.prepare(directory, corner=options.header, netlist=options.netlist, osdi=osdi)
    decks.simulate(directory, "blocks")
    params = extract_from_runs(directory)
    decks.prepare(directory, params=params)
    model_log = decks.simulate(directory, "gain")
    circuit_log = decks.simulate(directory, "circuit")

    model = read_gains(model_log)
    circuit = read_gains(circuit_log)
    with open(os.path.join(directory, "params.txt"), "w") as handle:
        for name, value in sorted(params.items()):
            handle.write(f"{name} = {value:.9g}\n")
    if options.params:
        with open(options.params, "w") as handle:
            handle.write(decks.model_card(params) + "\n")
    for code in range(11):
        print(f"code {code}: model {model[code]:.4f} dB, transistors {circuit[code]:.4f} dB")
    figures = [(f"param_{name}", value) for name, value in sorted(params.items())]
    figures.append(("gain_error_db", float(np.max(np.abs(model - NOMINAL_DB)))))
    figures.append(("gain_delta_db", float(np.max(np.abs(model - circuit)))))
    return figures


if __name__ == "__main__":
    from .cli import run
    sys.exit(run("measure.model", main))
