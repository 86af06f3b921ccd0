"""The post scripts end to end, on case tables in a run folder of their own."""

import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES
from isacarry import schedule
from isacarry.data import read_table
from isacarry.linearity import NOMINAL_LSB

TYPICAL = {"SIGNOFF_TEMP": "27"}

# Case generator, for the levels that it put into func_clean.txt
_specification = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(_specification)
_specification.loader.exec_module(make_cases)
SLOW = {"SIGNOFF_TEMP": "-40"}


def assert_failed_without_figures(result):
    assert result.returncode != 0
    assert result.figures == {}
    assert result.stderr.strip()


# dnl

SOLVED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.fixture
def solved_log(tmp_path):
    """The run log of a sweep whose every operating point gmin stepping solved."""
    (tmp_path / "run.log").write_text(SOLVED * 128)


def test_dnl_half_steps(run_post, solved_log):
    result = run_post("dnl_post.py", "dnl_half_steps.txt", "dnl.txt")
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"boundary_dnl_lsb", "inl_boundary_lsb"}

    # Half-LSB steps in a staircase of 1.002 LSB per code
    assert result.figures["boundary_dnl_lsb"] == pytest.approx(0.5 / 1.002, abs=0.01)
    assert result.figures["inl_boundary_lsb"] == pytest.approx(0.5 / 1.002, abs=0.01)


@pytest.mark.parametrize("case, boundary, sign", [
    pytest.param("dnl_larger_first.txt", "255 to 256", "+", id="larger_first"),
    pytest.param("dnl_larger_second.txt", "271 to 272", "-", id="larger_second"),
])
def test_dnl_names_the_worst_boundary(run_post, solved_log, case, boundary, sign):
    result = run_post("dnl_post.py", case, "dnl.txt")
    assert result.returncode == 0, result.stderr
    assert result.figures["boundary_dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert f"worst boundary {boundary} with DNL {sign}0.49" in result.stdout


def test_dnl_fails_on_an_operating_point_from_the_transient_fallback(run_post, tmp_path):
    (tmp_path / "run.log").write_text(SOLVED * 127 + "Transient op started\nTransient op finished successfully\n")
    result = run_post("dnl_post.py", "dnl_half_steps.txt", "dnl.txt")
    assert_failed_without_figures(result)
    assert "transient fallback" in result.stderr


def test_dnl_fails_without_its_run_log(run_post):
    assert_failed_without_figures(run_post("dnl_post.py", "dnl_half_steps.txt", "dnl.txt"))


def test_dnl_garbled(run_post, solved_log):
    result = run_post("dnl_post.py", "dnl_garbled.txt", "dnl.txt")
    assert_failed_without_figures(result)
    assert "line 41" in result.stderr


def test_dnl_missing(run_post):
    assert_failed_without_figures(run_post("dnl_post.py"))


def test_dnl_missing_boundary_code(run_post, solved_log, tmp_path):
    lines = (CASES / "dnl_half_steps.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(" 5.12000000e+02")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "dnl.txt").write_text("\n".join(kept) + "\n")
    assert_failed_without_figures(run_post("dnl_post.py"))


# func

def test_func_clean(run_post):
    result = run_post("func_post.py", "func_clean.txt", "func.txt", environment=TYPICAL)
    assert result.returncode == 0, result.stderr

    # 0.30 LSB put in at code 512, against an endpoint LSB of 1.002 nominal LSB
    assert result.figures["code_error_lsb"] == pytest.approx(0.30 / 1.002, abs=0.002)
    assert result.figures["code_0_lsb"] == pytest.approx(0.02, abs=0.001)
    assert result.figures["code_1_lsb"] == pytest.approx(1.022, abs=0.001)
    assert "unsettled" not in result.stdout


def test_func_code_15_tail_at_the_slow_corner(run_post):
    # 0.6 LSB left at the end of the code 15 slot, on a 10 ns tail
    result = run_post("func_post.py", "func_code15_tail.txt", "func.txt", environment=SLOW)
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb" not in result.figures
    unsettled = [line for line in result.stdout.splitlines() if line.startswith("unsettled")]
    assert len(unsettled) == 1
    assert "code 15 ending at 1590 ns" in unsettled[0]
    assert result.figures["code_0_lsb"] == pytest.approx(0.02, abs=0.001)


def write_func_with_reset_tail(tmp_path, tail):
    """func_clean.txt with tail(t) added to the current before rst_n is released."""
    table = read_table(CASES / "func_clean.txt", ["time", "iout"])
    t = table["time"]
    i = table["iout"] + np.where(t <= 1e-6, tail(t), 0.0)
    rows = [" time            iout"] + [f" {a: .8e} {b: .8e}" for a, b in zip(t, i)]
    (tmp_path / "func.txt").write_text("\n".join(rows) + "\n")


def test_func_code_0_still_discharging(run_post, tmp_path):
    # The load still carries 45 fC / t when code 0 is read, 68 ns after its current stopped
    write_func_with_reset_tail(tmp_path, lambda t: 45e-15 / np.maximum(t - (1e-6 - 68e-9), 1e-9))
    result = run_post("func_post.py", environment=TYPICAL)
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb" not in result.figures
    assert "code_0_lsb" not in result.figures
    assert "code 0 ending at 1000 ns" in result.stdout


def test_func_code_0_leakage_with_solver_noise(run_post, tmp_path):
    # Code 0 moved from 0.02 LSB down to 3 pA of leakage, with 1 pA of jitter between steps.
    # Its own tau would be milliseconds, so only the current floor keeps it from failing.
    noise = np.random.default_rng(5)
    offset = 0.02 * NOMINAL_LSB
    write_func_with_reset_tail(tmp_path, lambda t: 3e-12 - offset + 1e-12 * noise.standard_normal(t.shape))
    result = run_post("func_post.py", environment=TYPICAL)
    assert result.returncode == 0, result.stderr
    assert result.figures["code_0_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert "code_error_lsb" in result.figures


def test_func_later_reset(run_post):
    result = run_post("func_post.py", "func_late_reset.txt", "func.txt",
                      arguments=["--reset-time", "1.5e-6"], environment=TYPICAL)
    assert result.returncode == 0, result.stderr
    assert result.figures["code_error_lsb"] == pytest.approx(0.30 / 1.002, abs=0.002)


def test_func_wrong_reset_time_gives_no_figure(run_post):
    result = run_post("func_post.py", "func_late_reset.txt", "func.txt", environment=TYPICAL)
    assert "code_error_lsb" not in result.figures


def test_func_reset_off_the_clock_grid(run_post):
    result = run_post("func_post.py", "func_clean.txt", "func.txt",
                      arguments=["--reset-time", "1.01e-6"], environment=TYPICAL)
    assert_failed_without_figures(result)


def test_func_garbled(run_post):
    result = run_post("func_post.py", "func_garbled.txt", "func.txt", environment=TYPICAL)
    assert_failed_without_figures(result)
    assert "line 301" in result.stderr


def test_func_missing(run_post):
    assert_failed_without_figures(run_post("func_post.py", environment=TYPICAL))


def test_func_cut_short(run_post, tmp_path):
    lines = (CASES / "func_clean.txt").read_text().splitlines()
    (tmp_path / "func.txt").write_text("\n".join(lines[:-40]) + "\n")
    result = run_post("func_post.py", environment=TYPICAL)
    assert_failed_without_figures(result)
    assert "before 2195 ns" in result.stderr


@pytest.mark.parametrize("environment", [
    pytest.param({}, id="unset"),
    pytest.param({"SIGNOFF_TEMP": ""}, id="empty"),
    pytest.param({"SIGNOFF_TEMP": "cold"}, id="word"),
])
def test_func_needs_the_temperature(run_post, environment):
    result = run_post("func_post.py", "func_clean.txt", "func.txt", environment=environment)
    assert_failed_without_figures(result)
    assert "SIGNOFF_TEMP" in result.stderr


# carry

def test_carry_clean(run_post):
    result = run_post("carry_post.py", "carry_clean.txt", "carry.txt")
    assert result.returncode == 0, result.stderr

    # 3 ns late, then tau 3 ns up and 4 ns back, 1 LSB each way
    assert result.figures["settle_ns"] == pytest.approx(3 + 3 * math.log(2), abs=0.01)
    assert result.figures["settle_back_ns"] == pytest.approx(3 + 4 * math.log(2), abs=0.01)

    # Triangle of 5 fC, less 1 LSB for 3 ns of delay and 3 ns of tau
    assert result.figures["glitch_fc"] == pytest.approx(5 - 0.9765625 * 6, abs=0.01)


def test_carry_back_step_that_never_settles(run_post):
    result = run_post("carry_post.py", "carry_unsettled_back.txt", "carry.txt")
    assert result.returncode == 0, result.stderr
    assert "settle_back_ns" not in result.figures
    assert result.figures["settle_ns"] == pytest.approx(3 + 3 * math.log(2), abs=0.01)
    assert "glitch_fc" in result.figures


def test_carry_garbled(run_post):
    result = run_post("carry_post.py", "carry_garbled.txt", "carry.txt")
    assert_failed_without_figures(result)
    assert "line 501" in result.stderr


def test_carry_missing(run_post):
    assert_failed_without_figures(run_post("carry_post.py"))


# Run folder

@pytest.mark.parametrize("script", ["dnl_post.py", "func_post.py", "carry_post.py"])
def test_run_folder_must_be_set(run_post, script):
    result = run_post(script, folder=False, environment=TYPICAL)
    assert_failed_without_figures(result)
    assert "SIGNOFF_DIR" in result.stderr


# func against static operating points

def write_static(folder, offsets=None, drop=None):
    codes = [0] + [slot.code for slot in schedule.func_slots()]
    rows = [(code, make_cases.level(code) + (offsets or {}).get(code, 0.0) * NOMINAL_LSB)
            for code in codes if code != drop]
    lines = [" code iout"] + [f" {code:.10e} {current:.10e}" for code, current in rows]
    (folder / "static.txt").write_text("\n".join(lines) + "\n")


def compare(run_post, tmp_path):
    folder = str(tmp_path)
    return run_post("compare_static.py", "func_clean.txt", "func.txt",
                    arguments=(folder, folder, "--temperature", "27"), folder=False)


def test_static_agreement(run_post, tmp_path):
    write_static(tmp_path)
    result = compare(run_post, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["agreement_lsb"] < 0.01


@pytest.mark.parametrize("offsets", [
    pytest.param({512: 0.08, 256: -0.04}, id="larger_first"),
    pytest.param({512: 0.04, 256: -0.08}, id="larger_second"),
])
def test_static_disagreement(run_post, tmp_path, offsets):
    write_static(tmp_path, offsets)
    result = compare(run_post, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["agreement_lsb"] == pytest.approx(0.08, abs=0.005)
    assert "outside 0.05 LSB" in result.stdout


def test_static_missing_code(run_post, tmp_path):
    write_static(tmp_path, drop=513)
    assert_failed_without_figures(compare(run_post, tmp_path))
