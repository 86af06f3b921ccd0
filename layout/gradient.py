#!/usr/bin/env python3
"""Boundary DNL and INL of the dnl bench under threshold gradients across the drawn array."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS user property of a device instance: the merged netlist's device of each finger, by x
OWNER_PROPERTY = 1
DUMMY = "dummy"
GATE_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0)}

# Source devices have their source terminal on the supply; cascodes get no offset
SUPPLY = "vdd"
UNARY = re.compile(r"xsource(\d+)")
UNARY_CELLS = 63

# Slots whose centroids lie within this many um in y share a row
ROW_TOLERANCE = 1.0

# Threshold gradients in mV, positions in mm from the array's centre
SLOPE = 2.0
BOWL_DEPTH = 2.0
BOWL_RADIUS = 1.0
GRADIENTS = {
    "none": lambda x, y: 0.0,
    "x": lambda x, y: SLOPE * x,
    "y": lambda x, y: SLOPE * y,
    "bowl": lambda x, y: BOWL_DEPTH * (x * x + y * y) / BOWL_RADIUS ** 2,
}
CASES = [("none", "baseline"), ("x", "drawn"), ("x", "raster"), ("y", "drawn"), ("y", "raster"),
         ("bowl", "drawn"), ("bowl", "raster")]
FIGURES = ("boundary_dnl_lsb", "inl_boundary_lsb")

# Unit source finger as in the dnl bench, at a fraction of the reference current, with its
# source-drain voltage near the design's Vov + 0.15 V
UNIT_FINGER = "w=1.4u l=4.65u ng=1"
UNIT_CURRENT = 15.625e-6 / 16
UNIT_VOLTAGE = 0.6

CONFIG = "signoff/isacarry.toml"
LIMITS = "signoff/isacarry.limits.toml"
NETLIST_VARIABLE = "array_netlist"


class GradientError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    x: float
    y: float
    cell: int = -1


@dataclass(frozen=True)
class Array:
    fingers: list
    gates: list


def gate_areas(layout, cell_index, layers):
    """Gate area boxes of a cell in its own coordinates, um, in increasing x."""
    cell = layout.cell(cell_index)
    active = db.Region(cell.begin_shapes_rec(layers["Activ"]))
    poly = db.Region(cell.begin_shapes_rec(layers["GatPoly"]))
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in (active & poly).merged().each()]
    return sorted(boxes, key=lambda box: (box.center().x, box.center().y))


def read_array(gds, cell_name=None):
    """Fingers of every instance that names its devices, in the top cell's um."""
    layout = db.Layout()
    layout.read(str(gds))
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise GradientError(f"{gds}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GradientError(f"{gds}: {len(tops)} top cells, name one")
        top = tops[0]
    layers = {}
    for name, (number, datatype) in GATE_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise GradientError(f"{gds}: no {name} layer ({number}/{datatype})")
        layers[name] = index

    fingers = []
    gates = []
    areas = {}
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        cell_index = iterator.inst_cell().cell_index()
        transformation = iterator.dtrans() * iterator.inst_dtrans()
        if cell_index not in areas:
            areas[cell_index] = gate_areas(layout, cell_index, layers)
        gates.append((cell_index, [transformation * area for area in areas[cell_index]]))
        value = instance.property(OWNER_PROPERTY)
        if value is not None:
            where = f"{gds}: instance of {iterator.inst_cell().name} at {transformation.disp}"
            if instance.is_regular_array() and instance.na * instance.nb > 1:
                raise GradientError(f"{where}: an array instance cannot name its devices")
            if not isinstance(value, str) or not value.split():
                raise GradientError(f"{where}: property {OWNER_PROPERTY} is {value!r}, not a list of device names")
            owners = value.split()
            if len(owners) != len(areas[cell_index]):
                raise GradientError(f"{where}: property {OWNER_PROPERTY} names {len(owners)} fingers, "
                                    f"the cell draws {len(areas[cell_index])}")
            for owner, area in zip(owners, gates[-1][1]):
                fingers.append(Finger(owner, area.center().x, area.center().y, cell_index))
        iterator.next()
    if not fingers:
        raise GradientError(f"{gds}: no instance carries property {OWNER_PROPERTY}")
    return Array(fingers, gates)


def frame(array, sources):
    """Centre and size in um of the gate areas of every instance of the source devices' cells.

    Dummy slots are drawn with the same cells, so the frame is that of the slots, dummies included.
    """
    cells = {finger.cell for fingers in sources.values() for finger in fingers}
    box = db.DBox()
    for cell_index, areas in array.gates:
        if cell_index in cells:
            for area in areas:
                box += area
    return (box.center().x, box.center().y), (box.width(), box.height())


def source_fingers(array, devices):
    """Fingers of each source device; cascodes and dummy fingers left out."""
    placed = {}
    for finger in array.fingers:
        if finger.device == DUMMY:
            continue
        if finger.device not in devices:
            raise GradientError(f"the GDS names {finger.device}, which the netlist does not hold")
        placed.setdefault(finger.device, []).append(finger)
    for name in placed:
        if len(devices[name]["nets"]) != 4:
            raise GradientError(f"the GDS names {name}, which is not a transistor")
    sources = {name: fingers for name, fingers in placed.items() if devices[name]["nets"][2] == SUPPLY}
    unplaced = sorted(name for name, device in devices.items()
                      if len(device["nets"]) == 4 and device["nets"][2] == SUPPLY and name not in placed)
    if unplaced:
        raise GradientError(f"source devices without fingers in the GDS: {', '.join(unplaced)}")
    return sources


def unary_cells(sources):
    numbers = {}
    for name in sources:
        match = UNARY.fullmatch(name)
        if match:
            numbers[int(match.group(1))] = name
    if sorted(numbers) != list(range(1, UNARY_CELLS + 1)):
        raise GradientError(f"the GDS places unary sources {sorted(numbers)}, not 1 to {UNARY_CELLS}")
    return [numbers[k] for k in range(1, UNARY_CELLS + 1)]


def centroid(fingers):
    return (sum(f.x for f in fingers) / len(fingers), sum(f.y for f in fingers) / len(fingers))


def raster_order(slots):
    """Slot names in rows from the bottom, each row from the left."""
    by_height = sorted(slots, key=lambda name: centroid(slots[name])[1])
    rows = []
    for name in by_height:
        y = centroid(slots[name])[1]
        if rows and y - rows[-1][0] <= ROW_TOLERANCE:
            rows[-1][1].append(name)
        else:
            rows.append((y, [name]))
    return [name for _, row in rows for name in sorted(row, key=lambda name: centroid(slots[name])[0])]


def placements(sources, unary, order):
    """Finger positions each source device takes: drawn, or the unary cells in raster order."""
    if order in ("drawn", "baseline"):
        return dict(sources)
    if order != "raster":
        raise GradientError(f"unknown order {order}")
    slots = raster_order({name: sources[name] for name in unary})
    moved = dict(sources)
    for cell, slot in zip(unary, slots):
        moved[cell] = sources[slot]
    return moved


def offsets(positions, gradient, centre):
    """Threshold shift of each device in mV, the mean over its fingers.

    A positive shift is a threshold that grows in magnitude, which for a PMOS is its gate raised by
    the same voltage. The fingers are averaged rather than their centroid, since the replica's two
    halves sit on opposite sides of the centre, where a bowl is not linear.
    """
    function = GRADIENTS[gradient]
    shifts = {}
    for name, fingers in positions.items():
        values = [function((f.x - centre[0]) / 1000, (f.y - centre[1]) / 1000) for f in fingers]
        shifts[name] = sum(values) / len(values)
    return shifts


def read_netlist(path):
    """Lines of a netlist with continuations joined, and its devices by name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    devices = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        while fields and "=" in fields[-1]:
            fields.pop()
        name = fields[0]
        if name in devices:
            raise GradientError(f"{path}: two devices named {name}")
        devices[name] = {"line": index, "nets": fields[1:-1], "model": fields[-1]}
    if not devices:
        raise GradientError(f"{path}: no devices")
    return lines, devices


def multipliers(shifts, sensitivity):
    """Multiplier of each device whose current moves as a threshold shift would move it.

    signoff takes no voltage source into an extracted netlist, so a device's shift enters as its
    multiplier, 1 - (gm/Id) shift, with gm/Id of a unit finger at its operating point.
    """
    return {name: 1.0 - sensitivity * shift * 1e-3 for name, shift in shifts.items()}


def write_netlist(lines, devices, factors, path, title):
    """Copy of the netlist with each listed device's multiplier scaled."""
    lines = list(lines)
    for name, factor in factors.items():
        fields = lines[devices[name]["line"]].split()
        given = [k for k, field in enumerate(fields) if field.lower().startswith("m=")]
        if given:
            k = given[0]
            fields[k] = f"m={float(fields[k][2:]) * factor:.9f}"
        else:
            fields.append(f"m={factor:.9f}")
        lines[devices[name]["line"]] = " ".join(fields)
    Path(path).write_text(f"* {title}\n" + "\n".join(lines) + "\n")


def corner(name, limits=LIMITS):
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise GradientError(f"{limits}: no corner {name}")


def unit_sensitivity(folder, typical):
    """gm/Id in 1/V of a unit source finger at the unit current, from a gate sweep in ngspice."""
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOShv.lib").exists():
        raise GradientError(f"no kit models under {models}: set PDK_ROOT")
    supply = typical["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "unit_finger.sp"
    deck.write_text("\n".join([
        "Unit source finger at the typical corner",
        f".lib {models}/models/cornerMOShv.lib mos_{typical['process']}",
        f".temp {typical['temp']}",
        f"vsource source 0 {supply}",
        f"vdrain drain 0 {supply - UNIT_VOLTAGE}",
        f"vgate gate 0 {supply}",
        f"xunit drain gate source source sg13_hv_pmos {UNIT_FINGER}",
        ".control",
        f"pre_osdi {models}/osdi/psp103.osdi",
        "set wr_singlescale",
        f"dc vgate {supply - 0.8} {supply - 1.6} -0.0005",
        "let current = abs(i(vdrain))",
        "wrdata unit_finger.txt current",
        ".endc",
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    table = folder / "unit_finger.txt"
    if result.returncode != 0 or not table.exists():
        raise GradientError(f"the unit finger's gate sweep failed, see {deck}")
    points = []
    for line in table.read_text().splitlines():
        gate, current = (float(field) for field in line.split())
        points.append((supply - gate, current))
    points.sort()
    for (v1, i1), (v2, i2) in zip(points, points[1:]):
        if i1 <= UNIT_CURRENT < i2:
            return math.log(i2 / i1) / (v2 - v1)
    raise GradientError(f"the unit finger's gate sweep never reaches {UNIT_CURRENT:.4g} A")


def read_figures(folder):
    """The dnl bench's figures from its run folder, after checking that it drew no mismatch."""
    runs = sorted((folder / "spec" / "dnl").glob("*/"))
    if len(runs) != 1:
        raise GradientError(f"{folder}: {len(runs)} dnl runs, not one")
    deck = runs[0] / "run.sp"
    if not deck.exists() or "_mismatch" in deck.read_text():
        raise GradientError(f"{deck}: missing, or it loads mismatch models")
    post = runs[0] / "post.log"
    figures = {}
    if post.exists():
        for line in post.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise GradientError(f"{post}: no {', '.join(missing)}")
    return figures


def command(netlist, folder):
    return ["signoff", "sim", CONFIG, "dnl", "--corner", "typ", "--samples", "0", "-j", "1",
            "-D", f"{NETLIST_VARIABLE}={netlist}", "--out", str(folder)]


def simulate(netlist, folder):
    start = time.monotonic()
    result = subprocess.run(command(netlist, folder), capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, seconds, f"signoff sim exited {result.returncode}, see {folder}.log"
    try:
        return read_figures(folder), seconds, None
    except GradientError as error:
        return None, seconds, str(error)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path, help="the array's merged netlist")
    parser.add_argument("--cell", help="the array's cell, if the GDS has several top cells")
    parser.add_argument("--out", type=Path, default=Path("build/gradient"))
    parser.add_argument("--record", type=Path, default=Path("runs/gradient.txt"))
    parser.add_argument("--commit", required=True, help="commit stamp of the record")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one core each")
    parser.add_argument("--netlists-only", action="store_true", help="write the netlists and stop")
    options = parser.parse_args(arguments)

    try:
        array = read_array(options.gds, options.cell)
        lines, devices = read_netlist(options.netlist)
        sources = source_fingers(array, devices)
        unary = unary_cells(sources)
        centre, size = frame(array, sources)
        sensitivity = unit_sensitivity(options.out, corner("typ"))
    except GradientError as error:
        sys.exit(f"gradient.py: {error}")
    others = sorted(set(sources) - set(unary))
    print(f"{len(sources)} source devices, {len(unary)} of them unary; gm/Id of a unit finger {sensitivity:.3f} /V")

    # netlists
    runs = []
    for gradient, order in CASES:
        name = f"{gradient}_{order}"
        shifts = offsets(placements(sources, unary, order), gradient, centre)
        netlist = options.out / f"{name}.spice"
        write_netlist(lines, devices, multipliers(shifts, sensitivity), netlist,
                      f"{options.netlist} under the threshold gradient {gradient}, {order} order, "
                      f"generated by layout/gradient.py")
        largest = max(abs(shift) for shift in shifts.values())
        print(f"{netlist}: {len(shifts)} sources, shifts up to {largest:.3f} mV")
        runs.append((gradient, order, netlist, options.out / name))
    if options.netlists_only:
        return

    # runs, a core each
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda run: simulate(run[2], run[3]), runs))

    width, height = size
    invocation = ["python3", "layout/gradient.py", str(options.gds), str(options.netlist), "--out", str(options.out)]
    record = [f"# make gradient at commit {options.commit}"]
    if not others:
        record.append("# made on the unary-only array: its GDS holds neither the binary cells nor the replica, "
                      "which stay schematics without a shift")
    record += [
        f"# {' '.join(invocation)}, then for each case NAME: "
        + " ".join(command(options.out / "NAME.spice", options.out / "NAME")),
        f"# source slots {width:.1f} by {height:.1f} um with the dummies, centre at "
        f"({centre[0]:.2f}, {centre[1]:.2f}) um in the array's cell",
        f"# threshold shift in mV with x and y in mm from the centre: none 0, x {SLOPE:g} x, y {SLOPE:g} y, "
        f"bowl {BOWL_DEPTH:g} (x^2 + y^2) / {BOWL_RADIUS:g}^2",
        "# a positive shift grows |Vth| of the PMOS source, as its gate raised by the shift would, "
        "each device taking the mean over its fingers",
        "# signoff takes no voltage source into an extracted netlist, so each source's multiplier m becomes "
        f"1 - (gm/Id) shift, gm/Id {sensitivity:.3f} /V of a unit finger at the unit current",
        f"# raster order: unary cells 1 to {UNARY_CELLS} in turn in the unary slots by rows from the bottom, "
        "each row from the left, other sources where drawn",
        "# typical corner, no mismatch, boundary DNL and INL in LSB as the dnl bench printed them",
    ]
    if others:
        record.append(f"# sources besides the unary cells: {' '.join(others)}")
    table = [["gradient", "order", *FIGURES]]
    failures = []
    for (gradient, order, _, _), (figures, seconds, error) in zip(runs, results):
        print(f"{gradient} {order}: {seconds:.0f} s")
        if error:
            failures.append(f"{gradient} {order}: {error}")
            table.append([gradient, order, "none", "none"])
        else:
            table.append([gradient, order, *(f"{figures[name]:.4f}" for name in FIGURES)])
    widths = [max(len(row[k]) for row in table) for k in range(len(table[0]))]
    record += ["  ".join(cell.ljust(size) for cell, size in zip(row, widths)).rstrip() for row in table]
    record += [f"# failed: {failure}" for failure in failures]
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text("\n".join(record) + "\n")
    print(options.record.read_text(), end="")
    if failures:
        sys.exit(f"gradient.py: {len(failures)} of {len(runs)} runs failed")


if __name__ == "__main__":
    main()
