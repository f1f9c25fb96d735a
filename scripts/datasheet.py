#!/usr/bin/env python3
"""Datasheet plots and characteristics table from a whole sign-off run (make datasheet)."""

import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import records, wrdata  # noqa: E402

CORNERS = ["tt", "ss_0c_1v62", "ss_85c_1v62", "ff_85c_1v62", "ff_0c_1v98"]
CODES = range(11)
RUN = "signoff run signoff/dewpa.toml"
TRANSISTORS = "extracted cells"

# datasheet rows: label, spec row, symbol for the unit, source
CHARACTERISTICS = [
    ("Gain error, worst code at 1 kHz", "gain_error", "dB", TRANSISTORS),
    ("Gain error, worst code, under mismatch", "gain_error_mismatch", "dB", TRANSISTORS),
    ("Smallest step", "step_min", "dB", TRANSISTORS),
    ("Smallest step under mismatch", "step_min_mismatch", "dB", TRANSISTORS),
    ("Largest step", "step_max", "dB", TRANSISTORS),
    ("Largest step under mismatch", "step_max_mismatch", "dB", TRANSISTORS),
    ("-3 dB bandwidth at +20 dB", "bandwidth", "kHz", TRANSISTORS),
    ("Input noise, 0.5 Hz to 1 kHz, +20 dB", "noise", "µVrms", TRANSISTORS),
    ("THD, +20 dB, 400 mVpp output", "thd_max_gain", "dBc", TRANSISTORS),
    ("THD, -5 dB, 400 mVpp input", "thd_min_gain", "dBc", TRANSISTORS),
    ("CMFB phase margin, every code", "cmfb_phase_margin", "°", TRANSISTORS),
    ("Boost loop phase margin, every code", "boost_phase_margin", "°", TRANSISTORS),
    ("Output common mode after a supply ramp, error", "startup_common_mode", "mV", TRANSISTORS),
    ("Gain at the reset code after a supply ramp, error", "startup_gain", "dB", TRANSISTORS),
    ("Supply current, 1.8 V, 27 C", "supply_current", "µA", TRANSISTORS),
    ("Whole circuit, codes 0 to 10 through the pins, gain error", "walk_all_codes", "dB", TRANSISTORS),
    ("Whole circuit, reset then code changes, gain error", "steps_every_corner", "dB", TRANSISTORS),
    ("Model gain against the transistors", "model_agreement", "dB", "model and extracted cells"),
    ("Model gain error", "model_gain_error", "dB", "model"),
]

# rows of the project's own beyond the specification
MODES = [
    ("Power-down supply current, 1.8 V, 27 C", "power_down_current", "nA", TRANSISTORS),
    ("Power-down supply current", "power_down_current_corners", "nA", TRANSISTORS),
    ("Wake-up from pd, codes 0 and 10", "wake_time", "µs", TRANSISTORS),
    ("Wake-up after a supply ramp with pd held high", "wake_time_after_ramp", "µs", TRANSISTORS),
    ("Output offset, codes 0 and 10 (limit at 3 sigma)", "output_offset", "mV", TRANSISTORS),
    ("PSRR at 100 Hz, input referred", "psrr_100hz", "dB", TRANSISTORS),
    ("PSRR at 10 kHz, input referred", "psrr_10khz", "dB", TRANSISTORS),
    ("CMRR at 50 Hz, input referred", "cmrr_50hz", "dB", TRANSISTORS),
    ("Settling to 1 % after a code change", "gain_change_settling", "µs", TRANSISTORS),
    ("Output common-mode step after a code change", "gain_change_common_mode", "mV", TRANSISTORS),
    ("Glitch after a gain_load edge without a code change", "gain_load_glitch", "mV", TRANSISTORS),
]

DECODER = [
    ("Failed checks, self-checking bench", "logic_failures", "", "RTL (Icarus) and model",
     "nominal model, 1.8 V"),
    ("Checks made", "logic_checks", "", "RTL (Icarus) and model", "nominal model, 1.8 V"),
    ("Unknown outputs after reset", "logic_reset_unknowns", "", "RTL (Icarus)", "logic levels"),
    ("Router violations", "flow_route_violations", "", "routed decoder", "routed layout"),
    ("Setup slack", "flow_setup_slack_slow", "ns", "routed decoder", "ss, 100 C, 1.60 V library"),
    ("Hold slack", "flow_hold_slack_slow", "ns", "routed decoder",
     "ss, 100 C, 1.60 V library, buf_1 drive"),
    ("Setup slack", "flow_setup_slack_fast", "ns", "routed decoder", "ff, -40 C, 1.95 V library"),
    ("Hold slack", "flow_hold_slack_fast", "ns", "routed decoder",
     "ff, -40 C, 1.95 V library, buf_1 drive"),
    ("Timing derate, early and late", "flow_derate", "%", "routed decoder", "both libraries"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing; run '{RUN}' first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {record['row']} at {record['where']} "
                                     f"has no number ({record['value']!r})") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_limits(*paths):
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                limits[row["name"]] = row
    return limits


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def number(value):
    if value == int(value) and abs(value) < 1e6 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 3)}f}"


def spread(entries, limit):
    # min, typical and max; typical is tt, at its worst code where the row takes one a code,
    # and a row judged over mismatch samples has none
    typical = [value for where, value in entries
               if (where == "tt" or where.startswith("tt code=")) and "sample" not in where]
    low = min(entries, key=lambda entry: entry[1])
    high = max(entries, key=lambda entry: entry[1])
    if "min" in limit and "max" in limit:
        return low, None, high
    worst = min if "min" in limit else max
    return low, (worst(typical) if typical else None), high


def conditions(entries):
    places = sorted({re.sub(r" (sample \d+|code=\d+)$", "", where) for where, _ in entries})
    samples = {match.group(1) for where, _ in entries if (match := re.search(r" sample (\d+)$", where))}
    if samples:
        codes = sorted({int(match.group(1)) for where, _ in entries if (match := re.search(r"code=(\d+)", where))})
        at_codes = f", codes {' and '.join(map(str, codes))}" if codes else ""
        return f"{len(samples)} mismatch samples at tt{at_codes}"
    if places == ["tt"]:
        return "tt only"
    if len(places) == len(CORNERS):
        codes = {where.split("code=")[1] for where, _ in entries if "code=" in where}
        return f"5 corners, {len(codes)} codes" if codes else "5 corners"
    return ", ".join(places)


def characteristics_table(values, limits, rows, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Parameter", "     - Specification", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Over", "     - Source", "     - Row"]
    for label, name, unit, source, *over in rows:
        if name not in values:
            raise DatasheetError(f"row {name} has no figure in the run")
        low, typical, high = spread(values[name], limits[name])
        cells = [number(low[1]), number(typical) if typical is not None else "", number(high[1])]
        if len(values[name]) == 1:
            cells = ["", cells[1], ""]
        lines += [f"   * - {label}", f"     - {limit_text(limits[name])}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {unit}", f"     - {over[0] if over else conditions(values[name])}",
                  f"     - {source}", f"     - ``{name}``"]
    return lines


def offset_table(values):
    # mean and sigma of the output offset from the row's mean - 3 sigma and mean + 3 sigma
    bounds = {}
    for where, value in values.get("output_offset", []):
        match = re.fullmatch(r"tt code=(\d+), 3sigma of (\d+) samples", where)
        if not match:
            raise DatasheetError(f"output_offset: unexpected place {where!r}")
        bounds.setdefault((int(match.group(1)), int(match.group(2))), []).append(value)
    if not bounds:
        raise DatasheetError("row output_offset has no figure in the run")
    lines = [".. list-table:: Output offset over fixed-seed mismatch samples at tt (mV)",
             "   :header-rows: 1", "", "   * - Code", "     - Samples", "     - Mean", "     - Sigma",
             "     - Mean - 3 sigma", "     - Mean + 3 sigma"]
    for (code, count), pair in sorted(bounds.items()):
        if len(pair) != 2:
            raise DatasheetError(f"output_offset at code {code}: {len(pair)} bounds, expected 2")
        low, high = sorted(pair)
        lines += [f"   * - {code}", f"     - {count}", f"     - {number((low + high) / 2)}",
                  f"     - {number((high - low) / 6)}", f"     - {number(low)}", f"     - {number(high)}"]
    return lines


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing; run '{RUN}' first")
    return folder


def code_gains(folder):
    path = os.path.join(folder, "run.log")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*gain_db_(\d+)\s*=\s*(\S+)", line)
            if match:
                found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(CODES):
        raise DatasheetError(f"{path}: gains of codes {sorted(found)}, expected 0 to 10")
    return np.array([found[code] for code in CODES])


def gain_table(spec):
    gains = {corner: code_gains(run_folder(spec, "gain", corner)) for corner in CORNERS}
    lines = [".. list-table:: Gain of each code at 1 kHz (dB)", "   :header-rows: 1", "",
             "   * - Code", "     - Nominal"] + [f"     - {corner}" for corner in CORNERS]
    for code in CODES:
        lines += [f"   * - {code}", f"     - {-5 + 2.5*code:.1f}"]
        lines += [f"     - {gains[corner][code]:.3f}" for corner in CORNERS]
    return lines, gains


def write_table(spec, values, limits, output):
    lines = [f".. Generated by scripts/datasheet.py from '{RUN}' (build/signoff/dewpa); do not edit.", ""]
    lines += characteristics_table(values, limits, CHARACTERISTICS, "Electrical characteristics")
    lines += [""]
    lines += characteristics_table(values, limits, MODES, "Power-down, offset, rejection and gain changes")
    lines += [""]
    lines += offset_table(values)
    lines += [""]
    lines += characteristics_table(values, limits, DECODER, "Decoder")
    lines += [""]
    table, gains = gain_table(spec)
    lines += table + [""]
    with open(output, "w") as handle:
        handle.write("\n".join(line.rstrip() for line in lines))
    return gains


def finish(figure, axes, title, output):
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_response(spec, output):
    folder = run_folder(spec, "gain", "tt")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for code in CODES:
        table = wrdata.read(os.path.join(folder, f"response_{code}.txt"))
        gain = table.vector(table.names[0])
        axes.semilogx(table.scale, 20*np.log10(np.abs(gain)), linewidth=1, label=f"{code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-25, 25)
    axes.legend(title="code", fontsize=6, ncol=2, loc="lower left")
    finish(figure, axes, "Gain of every code, extracted cells, tt", output)


def plot_corner_errors(gains, output):
    nominal = -5 + 2.5*np.array(CODES)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        axes.plot(CODES, gains[corner] - nominal, marker="o", markersize=3, linewidth=1, label=corner)
    axes.axhline(0.5, color="red", linewidth=0.8)
    axes.axhline(-0.5, color="red", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("gain - nominal (dB)")
    axes.set_ylim(-0.6, 0.6)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    finish(figure, axes, "Gain error of every code at 1 kHz, extracted cells", output)


def plot_mismatch(spec, output):
    folders = sorted(glob.glob(os.path.join(spec, "gain", "tt_sample_*")))
    if not folders:
        raise DatasheetError(f"{spec}/gain: no mismatch samples; run '{RUN}' first")
    nominal = -5 + 2.5*np.array(CODES)
    errors = np.concatenate([code_gains(folder) - nominal for folder in folders])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.hist(errors, bins=np.arange(-0.5, 0.501, 0.025), color="tab:blue")
    axes.axvline(0.5, color="red", linewidth=0.8)
    axes.axvline(-0.5, color="red", linewidth=0.8)
    axes.set_xlabel("gain - nominal (dB)")
    axes.set_ylabel("codes")
    finish(figure, axes, f"Gain error of each code over {len(folders)} mismatch samples, tt, "
           "extracted cells", output)


def plot_noise(spec, output):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = wrdata.read(os.path.join(run_folder(spec, "noise", corner), "noise_density.txt"))
        axes.loglog(table.scale, table.vector("inoise_spectrum")*1e9, linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.legend(fontsize=6)
    finish(figure, axes, "Input-referred noise density at +20 dB, extracted cells", output)


def plot_thd(folder, values, output):
    path = os.path.join(folder, "thd_amplitude.txt")
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing; run 'make records-check' first")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    measured = records.transistor_thd(os.path.join(folder, "check"))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for column, name in enumerate(header[1:], start=1):
        code = int(name.split("code")[1])
        line, = axes.plot(data[:, 0]*1e3, data[:, column], linewidth=1, label=f"model, code {code}")
        points = sorted((vpp, thd) for (other, vpp), thd in measured.items() if other == code)
        axes.plot([vpp*1e3 for vpp, _ in points], [thd for _, thd in points], marker="o", linestyle="none",
                  color=line.get_color(), label=f"transistors, code {code}")
    # the rows' own points: 400 mVpp out at code 10, 400 mVpp in (225 mVpp out) at code 0
    for name, vpp, label in [("thd_max_gain", 400, "row thd_max_gain"),
                             ("thd_min_gain", 400*10**(-5/20), "row thd_min_gain")]:
        typical = [value for where, value in values[name] if where == "tt"]
        axes.plot([vpp], typical, marker="x", linestyle="none", markersize=7, label=label)
    axes.axhline(-46, color="red", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("output amplitude (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(fontsize=6)
    finish(figure, axes, "THD at 1 kHz against amplitude, tt: model, and transistors with the core extracted",
           output)


def plot_startup(spec, output):
    table = wrdata.read(os.path.join(run_folder(spec, "startup", "tt"), "ramp.txt"))
    supply, common, differential = (table.vector(name) for name in table.names)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    time = table.scale*1e3
    shown = time <= 2
    time, supply, common, differential = (trace[shown] for trace in (time, supply, common, differential))
    axes.plot(time, supply, linewidth=1, label="vdd")
    axes.plot(time, common, linewidth=1, label="output common mode")
    axes.plot(time, differential, linewidth=0.6, label="differential output")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=6, loc="center right")
    finish(figure, axes, "Start-up from a 100 µs supply ramp, reset code, extracted cells, tt", output)


def plot_wake(spec, output):
    table = wrdata.read(os.path.join(run_folder(spec, "wake", "tt_code_10"), "wake.txt"))
    time = table.vector("from_release")*1e6
    shown = (time >= -10) & (time <= 100)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for name, label in (("v(pd)", "pd"), ("out_cm", "output common mode"), ("out_diff", "differential output")):
        axes.plot(time[shown], table.vector(name)[shown], linewidth=1, label=label)
    axes.set_xlabel("time from pd falling (µs)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=6, loc="center right")
    finish(figure, axes, "Wake-up with 10 mV differential input, code 10, extracted cells, tt", output)


def plot_wave(spec, bench, title, output, zoom=None):
    table = wrdata.read(os.path.join(run_folder(spec, bench, "tt"), "wave.txt"))
    time = table.scale*1e3
    traces = [(table.vector(table.names[1]), "output"), (table.vector(table.names[0]), "input")]
    panels = 2 if zoom else 1
    figure, axes = plt.subplots(1, panels, figsize=(6, 3), squeeze=False,
                                gridspec_kw={"width_ratios": [2, 1][:panels]})
    for axis, window in zip(axes[0], [None, zoom][:panels]):
        shown = slice(None) if window is None else (time >= window[0]) & (time <= window[1])
        for trace, label in traces:
            axis.plot(time[shown], trace[shown], linewidth=0.6, label=label)
        axis.set_xlabel("time (ms)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("differential voltage (V)")
    axes[0][0].legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/dewpa", help="folder of a whole sign-off run")
    parser.add_argument("--records", default="build/records", help="folder of the model's records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--table-only", action="store_true", help="write the table alone")
    arguments = parser.parse_args(arguments)
    spec = os.path.join(arguments.run, "spec")
    try:
        values = read_values(os.path.join(spec, "values.csv"))
        limits = read_limits("signoff/dewpa.limits.toml", "signoff/dewpa.toml")
        os.makedirs(arguments.out, exist_ok=True)
        gains = write_table(spec, values, limits, os.path.join(arguments.out, "characteristics.rst"))
        if arguments.table_only:
            return 0
        plot_response(spec, os.path.join(arguments.out, "gain_response.png"))
        plot_corner_errors(gains, os.path.join(arguments.out, "gain_error_corners.png"))
        plot_mismatch(spec, os.path.join(arguments.out, "gain_error_mismatch.png"))
        plot_noise(spec, os.path.join(arguments.out, "noise_density.png"))
        plot_thd(arguments.records, values, os.path.join(arguments.out, "thd_amplitude.png"))
        plot_startup(spec, os.path.join(arguments.out, "startup.png"))
        plot_wake(spec, os.path.join(arguments.out, "wake.png"))
        # gain_load pulses at 3.04 ms (code 10) and 6.04 ms (code 5)
        plot_wave(spec, "steps", "Reset, then codes 10 and 5 loaded with a signal present, extracted cells, tt",
                  os.path.join(arguments.out, "gain_change.png"), zoom=(5.9, 6.3))
        plot_wave(spec, "walk", "Codes 0 to 10 loaded through the pins, extracted cells, tt",
                  os.path.join(arguments.out, "walk.png"))
    except (DatasheetError, wrdata.MeasureError, records.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
