#!/usr/bin/env python3
"""Draw the datasheet plots from the testbench runs (make plots)."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import wrdata  # noqa: E402


def plot_response(folder, output):
    paths = sorted(glob.glob(os.path.join(folder, "response_*.txt")),
                   key=lambda path: int(re.findall(r"(\d+)\.txt$", path)[0]))
    if len(paths) != 11:
        raise SystemExit(f"{folder}: expected 11 response files, found {len(paths)}")
    figure, axes = plt.subplots(figsize=(6, 4))
    for path in paths:
        code = int(re.findall(r"(\d+)\.txt$", path)[0])
        table = wrdata.read(path)
        gain = table.vector(table.names[0])
        axes.semilogx(table.scale, 20*np.log10(np.abs(gain)), linewidth=1, label=f"{code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-25, 25)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(title="code", fontsize=6, ncol=2, loc="lower left")
    axes.set_title("Gain of every code, schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_walk(path, output):
    table = wrdata.read(path)
    names = table.names
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(table.scale*1e3, table.vector(names[1]), linewidth=0.4, label="output")
    axes.plot(table.scale*1e3, table.vector(names[0]), linewidth=0.4, label="input")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Codes 0 to 10 loaded through the pins, schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain-run", required=True, help="folder of a gain testbench run")
    parser.add_argument("--walk-run", required=True, help="folder of a walk testbench run")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    plot_response(arguments.gain_run, os.path.join(arguments.out, "gain_response.png"))
    plot_walk(os.path.join(arguments.walk_run, "wave.txt"), os.path.join(arguments.out, "walk.png"))


if __name__ == "__main__":
    main()
