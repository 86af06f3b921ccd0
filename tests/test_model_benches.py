"""The model and yield bench commands on missing inputs, and the yield bench's load models."""

import importlib.util

import pytest

from conftest import ROOT
from isacarry import MeasurementError

_specification = importlib.util.spec_from_file_location("yield_bench", ROOT / "benches" / "yield.py")
yield_bench = importlib.util.module_from_spec(_specification)
_specification.loader.exec_module(yield_bench)

KIT = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* slow sample 4
.lib {KIT}/cornerMOSlv.lib mos_ss_mismatch
.lib {KIT}/cornerMOShv.lib mos_ss_mismatch
.lib {KIT}/cornerRES.lib res_wcs_mismatch
.include {KIT}/sg13g2_bondpad.lib
.option seed=4 reltol=1e-4 method=gear
.temp -40
.param vdd=3.0
"""


@pytest.mark.parametrize("script", ["model.py", "yield.py"])
def test_command_without_the_signoff_files(run_post, script):
    result = run_post(script)
    assert result.returncode != 0
    assert result.figures == {}
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_load_models_keep_the_hv_models_and_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    lines = yield_bench.load_models(header)
    assert lines[0] == f".lib {KIT}/cornerMOShv.lib mos_ss_mismatch"
    assert not any("cornerMOSlv" in line or "cornerRES" in line or "bondpad" in line for line in lines)
    assert ".temp -40" in lines and ".param vdd=3.0" in lines and ".option seed=4 reltol=1e-4 method=gear" in lines


def test_load_models_need_the_hv_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("cornerMOShv", "cornerMOSxx"))
    with pytest.raises(MeasurementError, match="0 .lib lines of the hv MOS models"):
        yield_bench.load_models(header)
