#!/usr/bin/env python3
"""Model against the transistor core, with the cell data and both sweeps from one run of one deck."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_deck  # noqa: E402
from isacarry import bench, data, linearity, report  # noqa: E402
from isacarry.cell_model import (BINARY, CELL_COUNT, CELL_VOLTAGE, FULL_SCALE_AGREEMENT, LOW_VOLTAGE,  # noqa: E402
                                 UNARY, cell_names, driver_inputs, full_scale_check, inl_error, parameters)
from isacarry.errors import MeasurementError  # noqa: E402

# Codes 0, 33, 66 .. 1023
CODE_STEP = 33
SWEEP_CODES = list(range(0, linearity.CODES, CODE_STEP))

# Out-side switch of each cell, in the order of cell_names
SWITCHES = [f"xsu{k}" for k in range(1, UNARY + 1)] + [f"xsb{n}" for n in range(BINARY)]

FORCED_FAULTS = re.compile(r"^forced_faults (\S+)\s*$", re.MULTILINE)


def read_switch_currents(vector):
    # The out-side switch of a cell that is on carries the whole cell current, and it is the core's
    # own device, so the cell data share the core's draw. Reading its ids needs isa_switch as a
    # schematic, since an extracted netlist renames its devices.
    lines = [f"let {vector} = vector({CELL_COUNT})"]
    lines += [f"let {vector}[{k}] = @n.xdac.{switch}.xout.nsg13_hv_pmos[ids]" for k, switch in enumerate(SWITCHES)]
    return lines


def deck_lines(header, netlist, library):
    drivers = " ".join(driver_inputs())
    lines = [
        "Isacarry model against the transistor core on one mismatch draw",
        model_deck.include(header),
        model_deck.include(netlist),
        *model_deck.top_level(),
        "",
        "* KLU with a 1 TOhm shunt on every node and gmin stepping from zero, as in the dnl bench",
        ".option klu rshunt=1e12 noopiter gminfactor=3",
        "",
        *model_deck.SUPPLIES,
        "",
        *model_deck.BENCH_REFERENCE,
        "",
        "* driver inputs from the code, through 50 Ohm",
        f"vcode code 0 {linearity.CODES - 1}",
        model_deck.include(model_deck.CORE_INPUTS),
        "",
        *model_deck.ENABLED,
        f"xdac vdd vddd 0 iref dis iout {drivers} isa_dac",
        "",
        "* next stage",
        model_deck.include(model_deck.LOAD),
        "",
        "* latch outputs against their inputs",
        model_deck.include(model_deck.LATCH_CHECK),
        "",
        "* The output is forced through rforce for the cell data, and rforce is opened for the sweep.",
        f"vforce force 0 {CELL_VOLTAGE:g}",
        "rforce iout force 1m",
        "",
        "* model cells on the same driver inputs, into a next stage of their own",
        ".subckt next_stage iout",
        model_deck.include(model_deck.LOAD),
        ".ends next_stage",
        *model_deck.model_cells("modelout"),
        "xmodelload modelout next_stage",
        "",
        ".control",
        f"pre_osdi {library}",
        "",
        f"* cell currents at code 1023, output forced to {CELL_VOLTAGE:g} V and {LOW_VOLTAGE:g} V (plots op1, op2)",
        "op",
        *read_switch_currents("high"),
        f"alter vforce dc = {LOW_VOLTAGE:g}",
        "op",
        *read_switch_currents("low"),
        "let forced_faults = op1.v(faults) + op2.v(faults)",
        "echo forced_faults $&forced_faults",
        "",
        "* cell data",
        "setplot new",
        f"let cell = vector({CELL_COUNT})",
        "let high_current = op1.high",
        "let low_current = op2.low",
        f"let conductance = (low_current - high_current)/{CELL_VOLTAGE - LOW_VOLTAGE:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "setscale cell",
        "wrdata cells.txt high_current low_current",
        "",
        "* model parameters",
    ]
    for k, name in enumerate(cell_names()):
        lines += [
            f"alter n{name} i0 = high_current[{k}]",
            f"alter n{name} g0 = conductance[{k}]",
            f"alter n{name} v0 = {CELL_VOLTAGE:g}",
        ]
    lines += [
        "",
        "* core and model at the same codes from the top down, output released to the next stage",
        "alter rforce = 1e12",
        f"dc vcode {linearity.CODES - 1} 0 {-CODE_STEP}",
        "let core_current = i(vsense)",
        "let model_current = i(v.xmodelload.vsense)",
        "let output_voltage = v(iout)",
        "let latch_faults = v(faults)",
        "setscale code",
        "wrdata sweep.txt core_current model_current output_voltage latch_faults",
        ".endc",
        "",
        ".end",
    ]
    return lines


def main():
    folder = bench.run_folder()
    header = model_deck.signoff_file("SIGNOFF_HEADER")
    netlist = model_deck.signoff_file("SIGNOFF_NETLIST")
    library = model_deck.model_library()

    log = model_deck.run(folder / "model.sp", deck_lines(header, netlist, library))

    # Cell data at code 1023
    faults = FORCED_FAULTS.findall(log)
    if len(faults) != 1 or float(faults[0]) > 0.5:
        raise MeasurementError(f"latch outputs wrong at the forced operating points ({faults}), see model.log")
    cells = data.read_table(folder / "cells.txt", ["cell", "high_current", "low_current"], min_rows=CELL_COUNT)
    if len(cells["cell"]) != CELL_COUNT:
        raise MeasurementError(f"cells.txt has {len(cells['cell'])} cells, {CELL_COUNT} expected")
    current, conductance = parameters(cells["high_current"], cells["low_current"])

    # Core and model at the sweep codes
    names = ["code", "core_current", "model_current", "output_voltage", "latch_faults"]
    sweep = data.read_table(folder / "sweep.txt", names, min_rows=len(SWEEP_CODES))
    codes = sweep["code"]
    if sorted(round(code) for code in codes) != SWEEP_CODES:
        raise MeasurementError(f"sweep.txt holds codes {codes.tolist()}, not 0, 33 .. 1023")
    if max(sweep["latch_faults"]) > 0.5:
        wrong = codes[sweep["latch_faults"] > 0.5]
        raise MeasurementError(f"latch outputs wrong at code {', '.join(str(round(c)) for c in wrong)}")

    # Full scale from the cell data against the core's
    top = int(abs(codes - (linearity.CODES - 1)).argmin())
    fs_check = full_scale_check(current, conductance, sweep["output_voltage"][top], sweep["core_current"][top])

    # INL of both at the same codes
    core_inl = linearity.inl(codes, sweep["core_current"])
    model_inl = linearity.inl(codes, sweep["model_current"])
    worst = linearity.worst_index(model_inl - core_inl)
    report.note(f"# largest INL difference at code {round(codes[worst])}: core {core_inl[worst]:+.4f} LSB, "
                f"model {model_inl[worst]:+.4f} LSB")
    report.note(f"# core INL within {abs(linearity.worst(core_inl)):.4f} LSB over the {len(SWEEP_CODES)} codes")
    report.figure("fs_check", fs_check)
    if fs_check > FULL_SCALE_AGREEMENT:
        raise MeasurementError(
            f"full scale from the cell data departs {fs_check:.3g} from the core's, "
            f"beyond {FULL_SCALE_AGREEMENT:g}, so the cell data and the core are not one draw")
    report.figure("inl_error_lsb", inl_error(codes, sweep["core_current"], sweep["model_current"]))


if __name__ == "__main__":
    bench.run(main, "model")
