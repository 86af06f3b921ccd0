"""The compiled cell model alone in ngspice, at code 1023 into the next stage and into a forced output."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import model_deck
from isacarry.cell_model import BINARY, CELL_VOLTAGE, UNARY
from isacarry.linearity import NOMINAL_LSB

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# Nominal cells of 16 LSB and of 1, 2, 4 and 8 LSB
CURRENT = np.array([16] * UNARY + [2**n for n in range(BINARY)]) * NOMINAL_LSB
FULL_SCALE = 1023 * NOMINAL_LSB


@pytest.fixture
def spice(tmp_path, monkeypatch):
    """Run a deck of the model alone in a folder of its own, returning the values it printed."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "osdi" / "psp103.osdi").is_file(), f"no IHP SG13G2 kit under PDK_ROOT ({kit})"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit / 'osdi' / 'psp103.osdi'}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    def run(body, code, conductance):
        lines = [
            "Isacarry cell model alone",
            ".temp 27",
            ".param vdd=3.3",
            ".param vddd=1.2",
            *model_deck.SUPPLIES,
            f"vcode code 0 {code}",
            model_deck.include(model_deck.CORE_INPUTS),
            *model_deck.model_cells("iout", CURRENT, np.full(CURRENT.size, conductance)),
            *body(kit),
            ".control",
            f"pre_osdi {model_deck.model_library()}",
            "op",
            "let load_current = i(vsense)",
            "let supply_current = -i(vdd)",
            "let output_voltage = v(iout)",
            "print load_current supply_current output_voltage",
            ".endc",
            ".end",
        ]
        log = model_deck.run(tmp_path / "alone.sp", lines)
        return {name: float(value) for name, value in VALUE.findall(log)}

    return run


def next_stage(kit):
    return [f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt", model_deck.include(model_deck.LOAD)]


def test_full_scale_into_the_next_stage(spice):
    values = spice(next_stage, 1023, 2e-9)

    # Sourced into the load and drawn from vdd, 0.999 mA less the small pull of G0 away from V0
    assert values["load_current"] > 0
    assert values["load_current"] == pytest.approx(FULL_SCALE, rel=2e-5)
    assert values["supply_current"] == pytest.approx(values["load_current"], rel=1e-6)
    assert 0.8 < values["output_voltage"] < 1.2


def test_code_zero_into_the_next_stage(spice):
    values = spice(next_stage, 0, 2e-9)
    assert abs(values["load_current"]) < 1e-12


def test_higher_output_sources_less(spice):
    def forced(_kit):
        return ["vsense iout 0 1.5"]

    # 67 cells of 0.1 uS each, 0.5 V above V0
    values = spice(forced, 1023, 1e-7)
    assert values["load_current"] == pytest.approx(FULL_SCALE - 67 * 1e-7 * (1.5 - CELL_VOLTAGE), rel=1e-6)
