#!/usr/bin/env python3
"""INL and monotonicity of one mismatch draw over all 1024 codes, from the model with this draw's cell data."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_deck  # noqa: E402
from isacarry import bench, data, linearity, report  # noqa: E402
from isacarry.cell_model import (CELL_VOLTAGE, LOW_VOLTAGE, UNARY, cell_names, parameters,  # noqa: E402
                                 yield_figures)
from isacarry.errors import MeasurementError  # noqa: E402


def cell_deck(header, netlist):
    names = cell_names()
    unary = " ".join(names[:UNARY])
    binary = " ".join(names[UNARY:])
    step = CELL_VOLTAGE - LOW_VOLTAGE
    return [
        "Isacarry cell currents of one mismatch draw, drains held at the load's voltage",
        model_deck.include(header),
        model_deck.include(netlist),
        "",
        "* KLU with a 1 TOhm shunt on every node and gmin stepping from zero, as in the dnl bench",
        ".option klu rshunt=1e12 noopiter gminfactor=3",
        "",
        *model_deck.SUPPLIES,
        "",
        *model_deck.BENCH_REFERENCE,
        "",
        *model_deck.ENABLED,
        "",
        "* bias and current cells",
        "xbias vdd vddd 0 iref dis vbp vbc hold run park isa_bias",
        f"xarray vdd vbp vbc iref {unary} {binary} isa_unary_array",
        "",
        "* drains held through one ammeter each",
        f"vdrain drain 0 {CELL_VOLTAGE:g}",
        *(f"v{name} {name} drain 0" for name in names),
        "",
        ".control",
        f"dc vdrain {LOW_VOLTAGE:g} {CELL_VOLTAGE:g} {step:g}",
        "let drain_voltage = v(drain)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata cells.txt drain_voltage " + " ".join(f"i(v{name})" for name in names),
        ".endc",
        "",
        ".end",
    ]


def load_models(header):
    """The header without the kit's libraries other than its hv MOS models, which the load needs alone.

    Parsing the other libraries would take about as long as the model's whole sweep.
    """
    lines = header.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"\.(lib|include)\b", line, re.IGNORECASE)]
    models = [line for line in lines if re.match(r"\.lib\s.*cornerMOShv\.lib\s", line, re.IGNORECASE)]
    if len(models) != 1:
        raise MeasurementError(f"{header} holds {len(models)} .lib lines of the hv MOS models, one expected")
    return models + kept


def model_deck_lines(models, library, current, conductance):
    return [
        "Isacarry model over all 1024 codes into the next stage",
        model_deck.include(models),
        "",
        *model_deck.SUPPLIES,
        "",
        "* driver inputs from the code, through 50 Ohm",
        "vcode code 0 0",
        model_deck.include(model_deck.CORE_INPUTS),
        "",
        "* cells with this draw's data",
        *model_deck.model_cells("iout", current, conductance),
        "",
        "* next stage",
        model_deck.include(model_deck.LOAD),
        "",
        ".control",
        f"pre_osdi {library}",
        f"dc vcode 0 {linearity.CODES - 1} 1",
        "let model_current = i(vsense)",
        "set wr_singlescale",
        "set wr_vecnames",
        "setscale code",
        "wrdata model.txt model_current",
        ".endc",
        "",
        ".end",
    ]


def main():
    folder = bench.run_folder()
    header = model_deck.signoff_file("SIGNOFF_HEADER")
    netlist = model_deck.signoff_file("SIGNOFF_NETLIST")
    library = model_deck.model_library()

    # Cell data of this draw
    model_deck.run(folder / "cells.sp", cell_deck(header, netlist))
    columns = ["drain_voltage"] + [f"i(v{name})" for name in cell_names()]
    cells = data.read_table(folder / "cells.txt", columns, min_rows=2)
    voltages = cells["drain_voltage"]
    if len(voltages) != 2 or abs(voltages[0] - LOW_VOLTAGE) > 1e-9 or abs(voltages[1] - CELL_VOLTAGE) > 1e-9:
        raise MeasurementError(
            f"cells.txt holds drains at {voltages.tolist()} V, not {LOW_VOLTAGE} and {CELL_VOLTAGE} V")
    low = [cells[f"i(v{name})"][0] for name in cell_names()]
    high = [cells[f"i(v{name})"][1] for name in cell_names()]
    current, conductance = parameters(high, low)

    # Model over all codes
    models = folder / "load_models.spice"
    models.write_text("\n".join(load_models(header)) + "\n")
    model_deck.run(folder / "model.sp", model_deck_lines(models, library, current, conductance))
    sweep = data.read_table(folder / "model.txt", ["code", "model_current"], min_rows=linearity.CODES)
    figures = yield_figures(sweep["code"], sweep["model_current"])

    report.note(f"# worst INL {figures['inl_lsb']:.4f} LSB at code {figures['worst_code']}")
    if figures["first_falling_code"] is not None:
        report.note(f"# the step into code {figures['first_falling_code']} is not positive")
    for name in ("inl_lsb", "inl_pass", "inl_half_pass", "monotonic"):
        report.figure(name, figures[name])


if __name__ == "__main__":
    bench.run(main, "yield")
