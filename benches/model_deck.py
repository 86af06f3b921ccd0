"""Deck parts of the model and yield benches, and an ngspice run that fails on any error in its log."""

import os
import re
import subprocess
from pathlib import Path

from isacarry.cell_model import CELL_VOLTAGE, cell_names, driver_inputs
from isacarry.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MODEL_LIBRARY = ROOT / "build" / "model" / "isa_cell.osdi"
LOAD = ROOT / "benches" / "load.sp"
CORE_INPUTS = ROOT / "benches" / "stimulus" / "core_inputs.sp"
LATCH_CHECK = ROOT / "benches" / "stimulus" / "latch_check.sp"
TOP_LEVEL = ROOT / "cells" / "isa_dac.sp"

SUPPLIES = [
    "* supplies",
    "vdd vdd 0 {vdd}",
    "vddd vddd 0 {vddd}",
]

BENCH_REFERENCE = [
    "* bench reference",
    "iref iref 0 15.625u",
    "rref iref 0 100meg",
    "cref iref 0 1p",
]

ENABLED = [
    "* enabled, dis low through 50 Ohm",
    "vdis disdrive 0 0",
    "rdis disdrive dis 50",
]

# Lines of an ngspice log that void the run. Singular-matrix warnings while gmin steps are not among them.
ERROR = re.compile(r"^.*(\berror\b|fatal|simulation\(s\) aborted|timestep too small|out of bounds|"
                   r"no simulations run|not available or has zero length|cannot|unable to open).*$",
                   re.IGNORECASE | re.MULTILINE)


def signoff_file(name):
    """A file that signoff names in the environment variable name."""
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} names {path}, which is not a file")
    return path


def model_library():
    """The compiled cell model, which make model-compile writes."""
    if not MODEL_LIBRARY.is_file():
        raise MeasurementError(f"{MODEL_LIBRARY.relative_to(ROOT)} is missing, run make model-compile first")
    return MODEL_LIBRARY


def include(path):
    return f'.include "{path}"'


def top_level():
    """The isa_dac subcircuit without its includes of the blocks, which the signoff netlist holds."""
    lines = TOP_LEVEL.read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include")]


def model_cells(output, current=None, conductance=None):
    """The model card and one cell instance per driver input, with I0 and G0 when given."""
    lines = [".model cell isa_cell threshold={vddd/2}"]
    for k, (name, control) in enumerate(zip(cell_names(), driver_inputs())):
        line = f"n{name} vdd {output} {control} cell"
        if current is not None:
            line += f" i0={current[k]:.12g} g0={conductance[k]:.12g} v0={CELL_VOLTAGE:g}"
        lines.append(line)
    return lines


def run(deck, lines):
    """Write the deck, run ngspice on it in its folder and return the log's text."""
    deck = Path(deck)
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    error = ERROR.search(text)
    if error:
        raise MeasurementError(f"ngspice on {deck.name}: '{error.group(0).strip()}', see {log}")
    if completed.returncode != 0:
        raise MeasurementError(f"ngspice on {deck.name} ended with status {completed.returncode}, see {log}")
    return text
