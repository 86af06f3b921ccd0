"""Tests of layout/gradient.py on known centroids and on small GDS files drawn here."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gradient.py"

specification = importlib.util.spec_from_file_location("gradient", SCRIPT)
gradient = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gradient)

Finger = gradient.Finger
GradientError = gradient.GradientError

NETLIST = """\
.subckt block vdd vbp vbc u1 u2
xcascodea u1 vbc sa vdd sg13_hv_pmos w=2.5u l=1u ng=2
xsourcea sa vbp vdd vdd sg13_hv_pmos w=2.8u l=4.65u ng=2
xsourceb sb vbp vdd vdd sg13_hv_pmos w=1.4u l=4.65u ng=1 m=2
C1 vbp vdd 1f
.ends block
"""


def devices(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(NETLIST)
    return gradient.read_netlist(path)


def draw(path, owners, finger_cell="fingers", offset=(10.0, 20.0)):
    """A top cell with one instance of a two-finger cell, its property 1 set to owners unless None."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    fingers = layout.create_cell(finger_cell)
    fingers.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 6, 1))
    for left in (1, 4):
        fingers.shapes(layout.layer(5, 0)).insert(db.DBox(left, -0.3, left + 1, 1.3))
    instance = db.DCellInstArray(fingers.cell_index(), db.DTrans(*offset))
    if owners is None:
        top.insert(instance)
    else:
        top.insert(instance, layout.properties_id([[gradient.OWNER_PROPERTY, owners]]))
    layout.write(str(path))
    return path


# Offsets

def test_linear_gradients_in_both_signs():
    centre = (1000.0, 2000.0)
    positions = {"right": [Finger("right", 1500.0, 2000.0)], "left": [Finger("left", 750.0, 2000.0)],
                 "above": [Finger("above", 1000.0, 2250.0)], "below": [Finger("below", 1000.0, 1000.0)]}
    along_x = gradient.offsets(positions, "x", centre)
    along_y = gradient.offsets(positions, "y", centre)
    assert along_x["right"] == pytest.approx(1.0)
    assert along_x["left"] == pytest.approx(-0.5)
    assert along_x["above"] == pytest.approx(0.0)
    assert along_y["above"] == pytest.approx(0.5)
    assert along_y["below"] == pytest.approx(-2.0)
    assert set(gradient.offsets(positions, "none", centre).values()) == {0.0}


def test_bowl_over_split_device():
    centre = (0.0, 0.0)
    positions = {"edge": [Finger("edge", 600.0, 800.0)], "half": [Finger("half", 0.0, -500.0)],
                 "split": [Finger("split", -1000.0, 0.0), Finger("split", 1000.0, 0.0)]}
    bowl = gradient.offsets(positions, "bowl", centre)
    assert bowl["edge"] == pytest.approx(2.0)
    assert bowl["half"] == pytest.approx(0.5)

    # halves on both sides of the centre average their shifts, not their positions
    assert bowl["split"] == pytest.approx(2.0)
    assert gradient.offsets(positions, "x", centre)["split"] == pytest.approx(0.0)


def test_larger_threshold_gives_less_current():
    factors = gradient.multipliers({"slow": 1.0, "fast": -1.0}, 4.0)
    assert factors["slow"] == pytest.approx(0.996)
    assert factors["fast"] == pytest.approx(1.004)


def test_netlist_copy_scales_only_the_listed_devices(tmp_path):
    lines, found = devices(tmp_path)
    path = tmp_path / "copy.spice"
    gradient.write_netlist(lines, found, {"xsourcea": 0.99, "xsourceb": 1.01}, path, "test copy")
    _, copied = gradient.read_netlist(path)
    text = {line.split()[0]: line for line in path.read_text().splitlines() if line.startswith("x")}
    assert text["xsourcea"].endswith(" m=0.990000000")
    assert " m=2.020000000" in text["xsourceb"] and " m=2 " not in text["xsourceb"] + " "
    assert "m=" not in text["xcascodea"]
    assert copied["xsourcea"]["nets"] == found["xsourcea"]["nets"]


# Raster order

def test_raster_order_rows_from_the_bottom():
    slots = {"c": [Finger("c", 10.0, 0.3)], "a": [Finger("a", 50.0, 0.0)], "e": [Finger("e", 30.0, 8.4)],
             "b": [Finger("b", 30.0, -0.2)], "d": [Finger("d", 50.0, 8.6)], "f": [Finger("f", 10.0, 8.4)]}
    assert gradient.raster_order(slots) == ["c", "b", "a", "f", "e", "d"]


def test_raster_reassigns_unary_cells_only():
    drawn = {"xsource1": [Finger("xsource1", 20.0, 10.0)], "xsource2": [Finger("xsource2", 0.0, 0.0)],
             "xsource3": [Finger("xsource3", 10.0, 0.0)], "xsource4": [Finger("xsource4", 0.0, 10.0)],
             "xbinary": [Finger("xbinary", 10.0, 10.0)]}
    unary = ["xsource1", "xsource2", "xsource3", "xsource4"]
    moved = gradient.placements(drawn, unary, "raster")
    assert moved["xsource1"] == drawn["xsource2"]
    assert moved["xsource2"] == drawn["xsource3"]
    assert moved["xsource3"] == drawn["xsource4"]
    assert moved["xsource4"] == drawn["xsource1"]
    assert moved["xbinary"] == drawn["xbinary"]
    assert gradient.placements(drawn, unary, "drawn") == drawn


# GDS

def test_fingers_placed_in_the_top_cell(tmp_path):
    array = gradient.read_array(draw(tmp_path / "good.gds", "xsourcea xsourceb"))
    assert [(f.device, f.x, f.y) for f in array.fingers] == [("xsourcea", 11.5, 20.5), ("xsourceb", 14.5, 20.5)]
    _, found = devices(tmp_path)
    sources = gradient.source_fingers(array, found)
    assert sorted(sources) == ["xsourcea", "xsourceb"]
    centre, size = gradient.frame(array, sources)
    assert centre == pytest.approx((13.0, 20.5))
    assert size == pytest.approx((4.0, 1.0))


def test_source_without_fingers_fails(tmp_path):
    array = gradient.read_array(draw(tmp_path / "short.gds", "xsourcea xsourcea"))
    _, found = devices(tmp_path)
    with pytest.raises(GradientError, match="without fingers in the GDS: xsourceb"):
        gradient.source_fingers(array, found)


def test_missing_property_fails(tmp_path):
    with pytest.raises(GradientError, match="no instance carries property"):
        gradient.read_array(draw(tmp_path / "bare.gds", None))


@pytest.mark.parametrize("owners", ["xsourcea", "xsourcea xsourcea xsourceb", "", 7])
def test_garbled_property_fails(tmp_path, owners):
    with pytest.raises(GradientError, match="property 1"):
        gradient.read_array(draw(tmp_path / "garbled.gds", owners))


def test_unknown_device_fails(tmp_path):
    array = gradient.read_array(draw(tmp_path / "unknown.gds", "xsourcea xsourcez"))
    _, found = devices(tmp_path)
    with pytest.raises(GradientError, match="xsourcez"):
        gradient.source_fingers(array, found)


def test_run_without_figures_fails(tmp_path):
    run = tmp_path / "spec" / "dnl" / "typ"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(".lib cornerMOShv.lib mos_tt\n")
    (run / "post.log").write_text("boundary_dnl_lsb = 0.01\n")
    with pytest.raises(GradientError, match="inl_boundary_lsb"):
        gradient.read_figures(tmp_path)
    (run / "post.log").write_text("boundary_dnl_lsb = 0.01\ninl_boundary_lsb = 0.02\n")
    assert gradient.read_figures(tmp_path) == {"boundary_dnl_lsb": 0.01, "inl_boundary_lsb": 0.02}
    (run / "run.sp").write_text(".lib cornerMOShv.lib mos_tt_mismatch\n")
    with pytest.raises(GradientError, match="mismatch"):
        gradient.read_figures(tmp_path)
