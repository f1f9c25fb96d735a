"""Long records on the Verilog-A model: THD against amplitude, a long spectrum, gain against input common mode."""

import argparse
import glob
import os
import re
import sys

import numpy as np

from model import decks

from . import wrdata
from .model import FIGURE, MeasureError, read_figures
from .thd import thd
from .waveform import resample, strictly_increasing

FREQUENCY = 1e3
AMPLITUDES_VPP = [0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6]
THD_CODES = [10, 0]
SPECTRUM_PERIODS = 64
SPECTRUM_POINTS = 1024
INPUT_CM = [round(0.6 + 0.05*index, 2) for index in range(13)]

# points run on the transistors by make records-check
CHECK_VPP = [0.2, 0.8, 1.6]
CHECK_CM = [0.6, 0.7, 0.9, 1.2]
RUN_FOLDER = re.compile(r"^tt_(.+)$")

TRANSISTOR_TEXT = [
    "``make records-check`` runs the same records again and puts transistor points beside the",
    "model's, in the columns marked \"transistors\". They come from the decks of the ``thd_high``",
    "and ``gain`` testbenches, run at tt on the whole circuit with the extracted core through",
    "``signoff sim ... --at`` as the benches ``thd_record`` and ``gain_record``, which no row",
    "judges. THD is taken at 0.2, 0.8 and 1.6 Vpp output (the input peak is the output's half",
    "amplitude over the nominal gain), and gain at input common modes of 0.6, 0.7, 0.9 and 1.2 V.",
    "The runs are in ``build/records/check/``.",
]

THD_TEXT = [
    "THD (harmonics 2 to 9) of the differential output at 1 kHz, over the last four of six",
    "periods, at +20 dB (code 10) and -5 dB (code 0). The amplitude is the output's, peak to",
    "peak, and the input is set from the nominal gain. At code 0 an output of 0.8 Vpp or more",
    "needs 1.4 Vpp or more at the input, so the low input of each crest takes S down to where",
    "the I2 sink leaves saturation, and at 1.6 Vpp M3 runs out of current. The model's input",
    "range (vs_min, vs_width, vds1_min, vds1_width, ib, i3fix, isteer_max) is extracted by the",
    "``model`` bench from input common-mode sweeps and bias points of the extracted core.",
    "Data: ``build/records/thd_amplitude.txt``.",
]

THD_CHECK_TEXT = [
    "At code 0 the model follows the transistors to the edge of the input range, where the",
    "sink's triode edge and then M3's cut-off set the distortion. At code 10 the model reads",
    "below the transistors, and the gap grows with the amplitude. Two causes were found. The",
    "boost loop's gain falls with frequency, so at 1 kHz the follower distorts more than in the",
    "DC sweep that gives k3. A one-off run of the thd_high deck at 100 Hz read -76.0 dBc at",
    "0.8 Vpp and -59.7 dBc at 1.6 Vpp, about 2.5 dB under the 1 kHz figures. The rest is static",
    "and grows faster than the third order: at 1.6 Vpp the signal current is 0.8 µA against",
    "I3 = 1 µA, beyond the held-output sweep (about 0.6 µA), so the cubic current curve of the",
    "model (k2, k3) misses the higher-order terms as M3 nears cut-off. Neither is a small",
    "continuous-time addition to the model, so the miss stands. The load resistors and M7 are",
    "not the cause: with M7 off the load current is linear to 2e-7 of its slope per V², and",
    "M7's own current moves by 1.2 nA per V of output.",
]

GAIN_TEXT = [
    "Gain at 1 kHz against the input common mode, with the output reference at 0.9 V. The",
    "model's edges come from vs_min and vs_width (the I2 sink leaving saturation as S falls,",
    "which adds a conductance at S and raises the gain at R_S = 1 M) and from vds1_min and",
    "vds1_width (M1 leaving saturation as the input rises), all extracted.",
    "Data: ``build/records/gain_input_cm.txt``.",
]

GAIN_CHECK_TEXT = [
    "At code 10 and 1.2 V the transistors lose about 0.014 dB against 0.9 V and the model",
    "almost nothing. M1's Vds is then about 0.31 V, and the early drop of its loop gain",
    "there is shallower than the logistic edge that the model fits to the steep part of the",
    "curve, near 0.1 V to 0.2 V of Vds.",
]


def read_params(path):
    names = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                names.append(match.group(1))
    if not names:
        raise MeasureError(f"{path}: no parameters")
    return read_figures(path, names)


def nominal_gain(code):
    return 10**((-5 + 2.5*min(code, 10))/20)


def thd_amplitude(directory):
    decks.simulate(directory, "thd_amplitude")
    table = np.zeros((len(AMPLITUDES_VPP), 1 + len(THD_CODES)))
    table[:, 0] = AMPLITUDES_VPP
    for column, code in enumerate(THD_CODES, start=1):
        for index in range(len(AMPLITUDES_VPP)):
            data = wrdata.read(os.path.join(directory, f"thd_{code}_{AMPLITUDES_VPP[index]:g}.txt"))
            signal = data.vector(data.names[0])
            table[index, column] = thd(data.scale, signal, FREQUENCY, 4)[0]
    header = "amplitude_vpp " + " ".join(f"thd_dbc_code{code}" for code in THD_CODES)
    np.savetxt(os.path.join(directory, "thd_amplitude.txt"), table, fmt="%.6g", header=header, comments="")
    return table


def spectrum(directory):
    decks.simulate(directory, "spectrum")
    data = wrdata.read(os.path.join(directory, "spectrum_wave.txt"))
    time, signal = strictly_increasing(data.scale, data.vector(data.names[0]))
    start = time[-1] - SPECTRUM_PERIODS/FREQUENCY
    count = SPECTRUM_PERIODS*SPECTRUM_POINTS
    uniform, _ = resample(time, signal, start, time[-1], count, FREQUENCY)
    magnitude = np.abs(np.fft.rfft(uniform))*2/count
    fundamental = magnitude[SPECTRUM_PERIODS]
    if not fundamental > 0:
        raise MeasureError("the spectrum's fundamental is zero")
    with np.errstate(divide="ignore"):
        level = 20*np.log10(np.maximum(magnitude, 1e-30)/fundamental)
    frequency = np.arange(len(magnitude))*FREQUENCY/SPECTRUM_PERIODS
    np.savetxt(os.path.join(directory, "spectrum.txt"), np.column_stack([frequency, level]), fmt="%.6g",
               header="frequency_hz level_dbc", comments="")
    harmonics = {h: level[h*SPECTRUM_PERIODS] for h in range(2, 10)}
    total = 10*np.log10(sum(10**(value/10) for value in harmonics.values()))
    others = [value for bin_, value in enumerate(level[1:], start=1) if bin_ % SPECTRUM_PERIODS]
    return {"fundamental_v": fundamental, "thd_dbc": total, "h2_dbc": harmonics[2], "h3_dbc": harmonics[3],
            "floor_dbc": float(np.median(others))}


def gain_input_cm(directory):
    log = decks.simulate(directory, "gain_input_cm")
    names = [f"gain_{code}_{index}" for code in THD_CODES for index in range(len(INPUT_CM))]
    values = read_figures(log, names)
    table = np.zeros((len(INPUT_CM), 1 + len(THD_CODES)))
    table[:, 0] = INPUT_CM
    for column, code in enumerate(THD_CODES, start=1):
        for index in range(len(INPUT_CM)):
            table[index, column] = values[f"gain_{code}_{index}"]
    header = "input_cm_v " + " ".join(f"gain_db_code{code}" for code in THD_CODES)
    np.savetxt(os.path.join(directory, "gain_input_cm.txt"), table, fmt="%.6g", header=header, comments="")
    return table


def run_values(folder):
    """Parameter values of a signoff sim run from its folder's name (tt_amp_0.04_code_10.0)."""
    match = RUN_FOLDER.match(os.path.basename(folder))
    words = match.group(1).split("_") if match else []
    values = {}
    index = 0
    while index < len(words) - 1:
        name = words[index]
        # parameter names may hold underscores; the value is the first word that is a number
        for end in range(index + 1, len(words)):
            try:
                values[name] = float(words[end])
                index = end + 1
                break
            except ValueError:
                name += "_" + words[end]
        else:
            break
    if not values:
        raise MeasureError(f"{folder}: not a run folder of signoff sim")
    return values


def transistor_thd(directory):
    """THD of the thd_record runs (the thd_high deck) at tt, keyed by (code, output Vpp)."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(directory, "thd_code*", "spec", "thd_record", "tt_*"))):
        values = run_values(folder)
        if "amp" not in values or "code" not in values:
            raise MeasureError(f"{folder}: no amp and code in the run's name")
        code = int(round(values["code"]))
        vpp = round(2*values["amp"]*nominal_gain(code), 2)
        found[(code, vpp)] = read_figures(os.path.join(folder, "post.log"), ["thd_dbc"])["thd_dbc"]
    missing = [(code, vpp) for code in THD_CODES for vpp in CHECK_VPP if (code, vpp) not in found]
    if missing:
        raise MeasureError(f"{directory}: no thd_record run on the transistors for (code, Vpp) {missing}")
    return found


def transistor_gain(directory):
    """Gain of the gain_record runs (the gain deck) at tt, keyed by (code, input common mode)."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(directory, "gain", "spec", "gain_record", "tt_*"))):
        level = round(run_values(folder).get("vcm_in", float("nan")), 2)
        if level not in CHECK_CM:
            raise MeasureError(f"{folder}: input common mode {level} is not a checked point")
        names = [f"gain_db_{code}" for code in THD_CODES]
        figures = read_figures(os.path.join(folder, "run.log"), names)
        for code in THD_CODES:
            found[(code, level)] = figures[f"gain_db_{code}"]
    missing = [(code, level) for code in THD_CODES for level in CHECK_CM if (code, level) not in found]
    if missing:
        raise MeasureError(f"{directory}: no gain run on the transistors for (code, input CM) {missing}")
    return found


def differences(model, measured, unit, digits, where):
    """One sentence per code on the model's difference from the transistors, largest first."""
    lines = []
    for code in THD_CODES:
        gaps = [(model[key] - value, key[1]) for key, value in measured.items() if key[0] == code]
        low, high = min(gaps), max(gaps)
        lines.append(f"At code {code} the model minus the transistors runs from {low[0]:+.{digits}f} {unit}"
                     f" (at {low[1]:g} {where}) to {high[0]:+.{digits}f} {unit} (at {high[1]:g} {where}).")
    return lines


def beside(table, measured, first, first_format, unit, digits, where):
    """Rows of a record's table at codes 10 and 0, with the transistor points beside the model's
    where measured holds them, and the lines that compare the two."""
    rows = []
    for row in table:
        cells = [first_format.format(row[0])]
        for column, code in enumerate(THD_CODES, start=1):
            cells.append(f"{row[column]:.{digits}f}")
            if measured is not None:
                value = measured.get((code, round(row[0], 2)))
                cells.append("" if value is None else f"{value:.{digits}f}")
        rows.append(cells)
    header = [first]
    for code in THD_CODES:
        header.append(f"model, code {code} ({unit})")
        if measured is not None:
            header.append(f"transistors, code {code} ({unit})")
    if measured is None:
        return header, rows, []
    model = {(code, round(row[0], 2)): row[column] for row in table for column, code in enumerate(THD_CODES, 1)}
    return header, rows, [""] + differences(model, measured, "dB", digits, where)


def document(path, params_path, corner, outcomes):
    lines = [
        "Records on the behavioural model",
        "================================",
        "",
        ".. Written by ``make records`` or ``make records-check`` (measure/records.py). Edit the script,",
        "   not this file.",
        "",
        "These records run the Verilog-A model (``model/dewpa.va``), not the transistors, because they",
        "are too long for CI. The parameter set is the one that the ``model`` bench extracted from",
        f"block runs on the extracted core at the {corner} corner (``{params_path}``). Every record",
        "drives the model through 10 k per side and loads each output with 1 pF. The data are in",
        "``build/records/``. Run them with::",
        "",
        "    make records",
        "",
    ]
    for title, body in outcomes:
        lines += [title, "-"*len(title), ""] + body + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def table_rst(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("="*width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return out + [rule]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records", description=__doc__)
    parser.add_argument("--params", required=True, help="params.txt of a model bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--osdi", default="build/model/dewpa.osdi")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--transistors", help="folder of the transistor runs of make records-check")
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)
    directory = os.path.abspath(options.out)
    osdi = os.path.abspath(options.osdi)
    params = read_params(options.params)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi}: no compiled model; run make model")
    card = ", ".join(f"{name} = {value:.4g}" for name, value in sorted(params.items()))

    outcomes = [("Parameter set", [f"Extracted at {options.corner} ({options.vdd:g} V, {options.temp:g} C): {card}."])]
    failed = False

    checked = options.transistors is not None
    if checked:
        outcomes.append(("Transistor points", TRANSISTOR_TEXT))

    decks.prepare(directory, params=params, osdi=osdi)
    decks.write_conditions(directory, options.vdd, options.temp)

    def thd_record():
        table = thd_amplitude(directory)
        measured = transistor_thd(options.transistors) if checked else None
        header, rows, compared = beside(table, measured, "output (Vpp)", "{:g}", "dBc", 1, "Vpp")
        return THD_TEXT + (compared + THD_CHECK_TEXT if checked else []) + [""] + table_rst(header, rows)

    def spectrum_record():
        figures = spectrum(directory)
        return [f"Code 10, 400 mVpp at the output, {SPECTRUM_PERIODS} periods of 1 kHz after two to settle, one",
                f"rectangular FFT of {SPECTRUM_PERIODS*SPECTRUM_POINTS} points. Data: ``build/records/spectrum.txt``.",
                "The model's curve holds only the transconductor's distortion, from its sweep with the",
                "outputs held, and the model has neither noise nor mismatch, so the even harmonics and the",
                "floor are numerical. The thd_high testbench reads about 4.5 dB more on the transistors",
                "(see the THD record for the causes).",
                ""] + table_rst(["figure", "value"], [
                    ["fundamental (V)", f"{figures['fundamental_v']:.4f}"],
                    ["THD, harmonics 2 to 9 (dBc)", f"{figures['thd_dbc']:.1f}"],
                    ["second harmonic (dBc)", f"{figures['h2_dbc']:.1f}"],
                    ["third harmonic (dBc)", f"{figures['h3_dbc']:.1f}"],
                    ["median of the other bins (dBc)", f"{figures['floor_dbc']:.1f}"]])

    def gain_record():
        table = gain_input_cm(directory)
        measured = transistor_gain(options.transistors) if checked else None
        header, rows, compared = beside(table, measured, "input common mode (V)", "{:.2f}", "dB", 3, "V")
        return GAIN_TEXT + (compared + GAIN_CHECK_TEXT if checked else []) + [""] + table_rst(header, rows)

    # a record that fails is written down as such, and the others still run
    for title, record in [("THD against amplitude", thd_record), ("Long spectrum", spectrum_record),
                          ("Gain against input common mode", gain_record)]:
        try:
            body = record()
        except MeasureError as error:
            failed = True
            body = [f"The record failed: {error}"]
        outcomes.append((title, body))

    document(options.doc, options.params, options.corner, outcomes)
    if failed:
        raise MeasureError(f"a record failed; see {options.doc}")
    return []


if __name__ == "__main__":
    from .cli import run
    sys.exit(run("measure.records", main))
