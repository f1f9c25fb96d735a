"""Runs of the model bench's decks in a run folder."""

import os
import shutil
import subprocess

from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model")

# ngspice keeps going after some of these, so the log is searched for them
LOG_ERRORS = ("Error", "error:", "singular matrix", "Timestep too small", "doAnalyses")


def link(directory, name, target):
    path = os.path.join(directory, name)
    if os.path.islink(path) or os.path.exists(path):
        os.unlink(path)
    os.symlink(os.path.abspath(target), path)


def model_card(params):
    return " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))


def prepare(directory, corner=None, netlist=None, params=None, osdi=None):
    """Link the project, the corner's header, the netlist and the compiled model into the run
    folder under the names that the decks include, and write the model card."""
    link(directory, "project", ROOT)
    for name, target, missing in (("corner.spice", corner, "no such file"),
                                  ("netlist.spice", netlist, "no such file"),
                                  ("dewpa.osdi", osdi, "no compiled model; run make model")):
        if target is None:
            continue
        if not os.path.isfile(target):
            raise MeasureError(f"{target}: {missing}")
        link(directory, name, target)
    if params is not None:
        with open(os.path.join(directory, "card.spice"), "w") as handle:
            handle.write(f".model dewpa_model dewpa_va {model_card(params)}\n")


def write_conditions(directory, vdd, temp):
    """corner.spice for the decks that run the model alone, off signoff's corners."""
    path = os.path.join(directory, "corner.spice")
    if os.path.islink(path):
        os.unlink(path)
    with open(path, "w") as handle:
        handle.write(f".param vdd={vdd:.9g}\n.temp {temp:.9g}\n")


def simulate(directory, name):
    """Run model/NAME.sp in the run folder, and return its log."""
    source = os.path.join(DECKS, f"{name}.sp")
    if not os.path.isfile(source):
        raise MeasureError(f"{source}: no such deck")
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    shutil.copyfile(source, deck)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    for marker in LOG_ERRORS:
        if marker in text:
            raise MeasureError(f"{log}: ngspice reports '{marker}'")
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    return log
