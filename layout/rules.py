"""Measures the kit's rule LU.b and its wide-metal spacing rules on a drawn GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LATCHUP_REACH = 20.0

# Rule, metal, line wider than, parallel run above, least space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
METAL_LAYERS = [f"{metal}.drawing" for metal in dict.fromkeys(rule[1] for rule in WIDE_SPACING)]
RULE_LAYERS = LATCHUP_LAYERS + METAL_LAYERS + ["IND.drawing"]

# Inscribed polygon, so the reach errs short by under 8 nm and never passes a far N+ area
CIRCLE_VERTICES = 128


class CannotJudge(Exception):
    pass


@dataclass
class Result:
    rule: str
    summary: str
    violations: list = field(default_factory=list)


def default_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_table(path):
    """Layer name such as Metal2.drawing to (GDS layer, datatype), from the kit's KLayout table."""
    if path is None:
        raise CannotJudge("PDK_ROOT is not set, so the kit's layer table cannot be found")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotJudge(f"cannot read the kit's layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))

    # A layer is missing when the kit's table lacks a name that a rule reads, or when the
    # cell draws on a layer that the table does not know (check_layers). A file written
    # with another layer map would otherwise leave the rules nothing to see and pass.
    absent = [name for name in RULE_LAYERS if name not in table]
    if absent:
        raise CannotJudge(f"the kit's layer table {path} names no {', '.join(absent)}")
    return table


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotJudge(f"cannot read {path}: {error}")

    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise CannotJudge(f"{path} has top cells {', '.join(tops) or 'none'}, name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise CannotJudge(f"{path} holds no cell {name}")
    if cell.bbox().empty():
        raise CannotJudge(f"cell {name} in {path} is empty")
    return layout, cell


def check_layers(layout, cell, table):
    known = set(table.values())
    for index in layout.layer_indexes():
        if cell.bbox(index).empty():
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known:
            raise CannotJudge(f"cell {cell.name} draws on {info.layer}/{info.datatype}, "
                              "which the kit's layer table does not name")


def region(layout, cell, table, name):
    layer, datatype = table[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(point.x - edge.p1.x, point.y - edge.p1.y)
    along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def polygon_distance(first, second):
    # Disjoint polygons are nearest at a vertex of one and an edge of the other
    best = math.inf
    for one, other in ((first, second), (second, first)):
        edges = list(other.each_edge())
        for corner in one.each_edge():
            for edge in edges:
                best = min(best, point_to_edge(corner.p1, edge))
    return best


def latchup(layout, cell, table):
    dbu = layout.dbu
    active = region(layout, cell, table, "Activ.drawing")
    p_implant = region(layout, cell, table, "pSD.drawing")
    n_block = region(layout, cell, table, "nSD.block")
    nwell = region(layout, cell, table, "NWell.drawing")
    pwell_block = region(layout, cell, table, "PWell.block")

    # Substrate and active kinds as the kit's deck derives them
    substrate = db.Region(cell.bbox()) - nwell - pwell_block
    n_active = (active - p_implant - n_block) & substrate
    ties = active & p_implant & substrate
    if n_active.is_empty():
        return Result("LU.b", f"no N+ area outside an NWell in {cell.name}, "
                              "so LU.b has nothing to measure")

    # Reach of every tie
    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * step / CIRCLE_VERTICES)),
                 int(radius * math.sin(2 * math.pi * step / CIRCLE_VERTICES)))
        for step in range(CIRCLE_VERTICES)
    ])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    # Parts of N+ beyond reach
    result = Result("LU.b", "")
    tie_shapes = list(ties.each())
    for area in n_active.each():
        beyond = db.Region(area) - reach
        if beyond.is_empty():
            continue
        if tie_shapes:
            nearest = min(polygon_distance(area, tie) for tie in tie_shapes) * dbu
            distance = f"the area's nearest substrate tie is {nearest:.3f} um away"
        else:
            distance = f"{cell.name} has no substrate tie"
        for part in beyond.each():
            result.violations.append(
                f"LU.b violation: N+ area beyond {LATCHUP_REACH:g} um of every substrate tie at "
                f"{place(part.bbox(), dbu)}, {distance}")

    areas = n_active.count()
    if result.violations:
        result.summary = (f"violated at {count(len(result.violations), 'place')}, "
                          f"{count(areas, 'N+ area')} outside an NWell")
    else:
        result.summary = (f"met, {count(areas, 'N+ area')} outside an NWell, none beyond "
                          f"{LATCHUP_REACH:g} um of a substrate tie")
    return result


def parallel_run(edge, other):
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = sorted(((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
                  for point in (other.p1, other.p2))
    return min(ends[1], length) - max(ends[0], 0.0)


def wide_spacing(layout, cell, table, rule):
    name, metal, width, run, space = rule
    dbu = layout.dbu
    lines = region(layout, cell, table, f"{metal}.drawing")
    if lines.is_empty():
        return Result(name, f"no {metal} in {cell.name}, so {name} has nothing to measure")

    # Parts wider than the rule's width
    candidates = lines
    if metal == "TopMetal2":
        # Lines over an inductor are not wide lines for TM2.bR, as in the kit's deck
        candidates = lines - region(layout, cell, table, "IND.drawing")
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return Result(name, f"met, no {metal} line wider than {width:g} um")
    wide_edges = wide.edges() & lines.edges()

    # Every narrow space, then those beside a wide part over the run. Checking the metal
    # against itself keeps two wide lines as a pair, which a check of the metal against its
    # wide part alone loses where their edges coincide.
    run_limit = round(run / dbu)
    pairs = lines.space_check(round(space / dbu), False, db.Region.Euclidian, None, run_limit + 1, None)
    result = Result(name, "")
    found = set()
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            beside = [part for part in (db.Edges([edge]) & wide_edges).each()
                      if parallel_run(part, other) > run_limit]
            if not beside:
                continue
            part = max(beside, key=lambda part: parallel_run(part, other))
            violation = db.EdgePair(part, other)
            box = violation.bbox()
            if (box.left, box.bottom, box.right, box.top) in found:
                break
            found.add((box.left, box.bottom, box.right, box.top))
            result.violations.append((
                (box.bottom, box.left),
                f"{name} violation: space {violation.distance() * dbu:.3f} um beside {metal} "
                f"wider than {width:g} um over a {parallel_run(part, other) * dbu:.3f} um run "
                f"at {place(box, dbu)}"))
            break
    result.violations = [text for _, text in sorted(result.violations)]

    if result.violations:
        result.summary = f"violated at {count(len(result.violations), 'place')}, least space {space:g} um"
    else:
        keep = "keeps" if wide.count() == 1 else "keep"
        result.summary = (f"met, {count(wide.count(), metal + ' part')} wider than {width:g} um "
                          f"{keep} {space:g} um over runs above {run:g} um")
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS. "
                    "Exit status 0 when every rule is met, 1 when one is violated, 2 when the "
                    "file cannot be judged.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to measure, with its hierarchy (default: the only top cell)")
    parser.add_argument("--layer-table", type=Path, default=default_layer_table(),
                        help="the kit's KLayout layer table (default: sg13g2.lyp under $PDK_ROOT)")
    options = parser.parse_args(arguments)

    try:
        table = read_layer_table(options.layer_table)
        layout, cell = read_cell(options.gds, options.cell)
        check_layers(layout, cell, table)
        results = [latchup(layout, cell, table)]
        results += [wide_spacing(layout, cell, table, rule) for rule in WIDE_SPACING]
    except CannotJudge as problem:
        print(f"cannot judge: {problem}")
        return 2

    for result in results:
        for violation in result.violations:
            print(violation)
    for result in results:
        print(f"{result.rule:<7}{result.summary}")

    violated = [result.rule for result in results if result.violations]
    if violated:
        print(f"{cell.name}: {', '.join(violated)} violated")
        return 1
    print(f"{cell.name}: no violation of LU.b or the wide-metal spacing rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
