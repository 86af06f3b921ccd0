"""Tests of layout/rules.py on small GDS files drawn here."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

if rules.default_layer_table() is None:
    pytest.fail("PDK_ROOT is not set, and the rule script reads the kit's layer table", pytrace=False)
TABLE = rules.read_layer_table(rules.default_layer_table())
KIT_RULES = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
             / "rule_decks" / "sg13g2_tech_default.json")


def draw(path, shapes, cell="block"):
    """Write a GDS with boxes given in um, keyed by the kit's layer names or (layer, datatype)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        layer = layout.layer(*(TABLE[name] if isinstance(name, str) else name))
        for box in boxes:
            top.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = rules.main([str(argument) for argument in arguments])
    return status, capsys.readouterr().out


def violations(output):
    return [line for line in output.splitlines() if " violation: " in line]


def two_lines(layer, width, space, length):
    """Two parallel lines along x, the lower one from y = 0."""
    return {layer: [(0, 0, length, width), (0, width + space, length, 2 * width + space)]}


# Latch-up

def test_n_active_25_um_from_the_nearest_tie(tmp_path, capsys):
    gds = draw(tmp_path / "far.gds", {
        "Activ.drawing": [(0, 0, 2, 2), (27, 0, 29, 2)],
        "pSD.drawing": [(-0.5, -0.5, 2.5, 2.5)],
    })
    status, output = run(capsys, gds)
    assert status == 1
    assert violations(output) == [
        "LU.b violation: N+ area beyond 20 um of every substrate tie at "
        "(27.000, 0.000) to (29.000, 2.000) um, "
        "the area's nearest substrate tie is 25.000 um away"]


def test_n_active_partly_beyond_reach(tmp_path, capsys):
    gds = draw(tmp_path / "long.gds", {
        "Activ.drawing": [(0, 0, 2, 2), (12, 0, 30, 2)],
        "pSD.drawing": [(-0.5, -0.5, 2.5, 2.5)],
    })
    status, output = run(capsys, gds)
    assert status == 1
    assert violations(output) == [
        "LU.b violation: N+ area beyond 20 um of every substrate tie at "
        "(22.000, 0.000) to (30.000, 2.000) um, "
        "the area's nearest substrate tie is 10.000 um away"]


def test_n_active_with_no_tie_at_all(tmp_path, capsys):
    gds = draw(tmp_path / "untied.gds", {"Activ.drawing": [(0, 0, 2, 2)]})
    status, output = run(capsys, gds)
    assert status == 1
    assert "block has no substrate tie" in output


def test_n_active_within_reach_of_a_tie(tmp_path, capsys):
    gds = draw(tmp_path / "near.gds", {
        "Activ.drawing": [(0, 0, 2, 2), (17, 0, 19, 2)],
        "pSD.drawing": [(-0.5, -0.5, 2.5, 2.5)],
    })
    status, output = run(capsys, gds)
    assert status == 0
    assert violations(output) == []
    assert "LU.b   met, 1 N+ area outside an NWell, none beyond 20 um of a substrate tie" in output


def test_a_cell_of_pmos_in_nwell_has_nothing_for_latchup(tmp_path, capsys):
    gds = draw(tmp_path / "pmos.gds", {
        "NWell.drawing": [(0, 0, 60, 10)],
        "Activ.drawing": [(2, 2, 8, 8), (50, 2, 58, 8), (-5, -5, -3, 15)],
        "pSD.drawing": [(1.5, 1.5, 8.5, 8.5), (-5.5, -5.5, -2.5, 15.5)],
    })
    status, output = run(capsys, gds)
    assert status == 0
    assert "LU.b   no N+ area outside an NWell in block, so LU.b has nothing to measure" in output


def test_n_active_in_a_child_cell_is_placed_in_the_top_cell(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    active, implant = layout.layer(*TABLE["Activ.drawing"]), layout.layer(*TABLE["pSD.drawing"])
    top.shapes(active).insert(db.DBox(0, 0, 2, 2))
    top.shapes(implant).insert(db.DBox(-0.5, -0.5, 2.5, 2.5))
    child.shapes(active).insert(db.DBox(0, 0, 2, 2))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 5))))
    layout.write(str(tmp_path / "nested.gds"))
    status, output = run(capsys, tmp_path / "nested.gds", "--cell", "top")
    assert status == 1
    assert "at (30.000, 5.000) to (32.000, 7.000) um" in violations(output)[0]


# Wide-metal spacing, one violating and one legal space for each width class

SPACING_CASES = [
    # rule, layer, line width, violating space, legal space, run (um)
    ("M1.e", "Metal1.drawing", 0.4, 0.2, 0.22, 2),
    ("M2.e", "Metal2.drawing", 0.5, 0.2, 0.24, 2),
    ("M3.e", "Metal3.drawing", 0.5, 0.22, 0.24, 2),
    ("M5.e", "Metal5.drawing", 0.5, 0.22, 0.24, 2),
    ("M1.f", "Metal1.drawing", 12, 0.5, 0.6, 12),
    ("M2.f", "Metal2.drawing", 12, 0.5, 0.6, 12),
    ("M4.f", "Metal4.drawing", 12, 0.5, 0.6, 12),
    ("TM2.bR", "TopMetal2.drawing", 6, 4, 5, 60),
]


@pytest.mark.parametrize("rule, layer, width, space, legal, run_length", SPACING_CASES,
                         ids=[case[0] for case in SPACING_CASES])
def test_space_beside_a_wide_line(tmp_path, capsys, rule, layer, width, space, legal, run_length):
    gds = draw(tmp_path / "close.gds", two_lines(layer, width, space, run_length))
    status, output = run(capsys, gds)
    assert status == 1
    assert [line.split()[0] for line in violations(output)] == [rule]
    place = f"at (0.000, {width:.3f}) to ({run_length:.3f}, {width + space:.3f}) um"
    assert f"space {space:.3f} um" in output and place in output

    gds = draw(tmp_path / "legal.gds", two_lines(layer, width, legal, run_length))
    status, output = run(capsys, gds)
    assert status == 0
    assert violations(output) == []


def test_narrow_line_beside_a_wide_one(tmp_path, capsys):
    gds = draw(tmp_path / "mixed.gds", {"Metal2.drawing": [(0, 0, 2, 0.5), (0, 0.72, 2, 0.92)]})
    status, output = run(capsys, gds)
    assert status == 1
    assert violations(output) == [
        "M2.e violation: space 0.220 um beside Metal2 wider than 0.39 um over a 2.000 um run "
        "at (0.000, 0.500) to (2.000, 0.720) um"]


def test_wide_stub_on_a_narrow_line(tmp_path, capsys):
    stub = [(0, 0, 4, 0.2), (0, 0, 1.5, 0.5), (0, 0.72, 4, 0.92)]
    gds = draw(tmp_path / "stub.gds", {"Metal2.drawing": stub})
    status, output = run(capsys, gds)
    assert status == 1
    assert [line.split()[0] for line in violations(output)] == ["M2.e"]
    assert "over a 1.500 um run" in output


@pytest.mark.parametrize("layer, width, space, run_length", [
    ("Metal2.drawing", 0.5, 0.22, 1.0),
    ("Metal1.drawing", 12, 0.5, 10),
    ("TopMetal2.drawing", 6, 4, 50),
], ids=["M2.e", "M1.f", "TM2.bR"])
def test_run_not_above_the_limit(tmp_path, capsys, layer, width, space, run_length):
    gds = draw(tmp_path / "short.gds", two_lines(layer, width, space, run_length))
    status, output = run(capsys, gds)
    assert status == 0
    assert violations(output) == []


def test_lines_not_wider_than_the_limit(tmp_path, capsys):
    gds = draw(tmp_path / "narrow.gds", two_lines("Metal2.drawing", 0.39, 0.22, 5))
    status, output = run(capsys, gds)
    assert status == 0
    assert "M2.e   met, no Metal2 line wider than 0.39 um" in output


def test_wide_top_metal_over_an_inductor(tmp_path, capsys):
    shapes = two_lines("TopMetal2.drawing", 6, 4, 60)
    shapes["IND.drawing"] = [(-1, -1, 61, 17)]
    status, output = run(capsys, draw(tmp_path / "inductor.gds", shapes))
    assert status == 0
    assert violations(output) == []


# Files that cannot be judged

def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n")
    status, output = run(capsys, path)
    assert status == 2 and output.startswith("cannot judge: cannot read")


def test_missing_file(tmp_path, capsys):
    status, output = run(capsys, tmp_path / "absent.gds")
    assert status == 2 and output.startswith("cannot judge")


def test_empty_cell(tmp_path, capsys):
    status, output = run(capsys, draw(tmp_path / "empty.gds", {}))
    assert status == 2 and "cell block" in output and "is empty" in output


def test_unknown_cell(tmp_path, capsys):
    gds = draw(tmp_path / "one.gds", two_lines("Metal2.drawing", 0.5, 0.3, 2))
    status, output = run(capsys, gds, "--cell", "isa_unary_array")
    assert status == 2 and "holds no cell isa_unary_array" in output


def test_layer_that_the_kit_does_not_name(tmp_path, capsys):
    gds = draw(tmp_path / "foreign.gds", {"Metal2.drawing": [(0, 0, 2, 0.5)], (999, 0): [(0, 0, 1, 1)]})
    status, output = run(capsys, gds)
    assert status == 2 and "draws on 999/0" in output


def test_layer_table_without_a_rule_layer(tmp_path, capsys):
    text = rules.default_layer_table().read_text()
    table = tmp_path / "table.lyp"
    table.write_text(text.replace("<name>Metal2.drawing</name>", "<name>Metal2.unnamed</name>", 1))
    gds = draw(tmp_path / "lines.gds", two_lines("Metal2.drawing", 0.5, 0.3, 2))
    status, output = run(capsys, gds, "--layer-table", table)
    assert status == 2 and "names no Metal2.drawing" in output


# The script's numbers and the command line

def test_numbers_match_the_kit_rule_deck():
    kit = json.loads(KIT_RULES.read_text())["drc_rules"]
    assert rules.LATCHUP_REACH == kit["LU_b"]
    for name, metal, width, run_length, space in rules.WIDE_SPACING:
        key = {"M1": "M1", "TM2": "TM2"}.get(name.split(".")[0], "Mn") + "_" + name.split(".")[1]
        assert (width, run_length, space) == (kit[key + "_w"], kit[key + "_cr"], kit[key]), name


def test_command_line_exit_status(tmp_path):
    gds = draw(tmp_path / "close.gds", two_lines("Metal2.drawing", 0.5, 0.2, 2))
    finished = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--cell", "block"],
                              capture_output=True, text=True)
    assert finished.returncode == 1
    assert finished.stdout.splitlines()[-1] == "block: M2.e violated"
