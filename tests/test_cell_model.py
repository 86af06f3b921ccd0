"""Cell parameters, the model's agreement figures and the yield figures on cases with known answers."""

import numpy as np
import pytest

from isacarry import MeasurementError
from isacarry.cell_model import (CELL_COUNT, CELL_VOLTAGE, LOW_VOLTAGE, full_scale_check, inl_error, parameters,
                                 summed_current, yield_figures)
from isacarry.linearity import NOMINAL_LSB

CODES = np.arange(1024)
SWEEP_CODES = np.arange(0, 1024, 33)


def cells(current=15.625e-6, conductance=1e-9):
    return np.full(CELL_COUNT, current), np.full(CELL_COUNT, conductance)


def staircase(codes, extra=None):
    """1 LSB per code, with extra LSB at the given codes."""
    currents = np.asarray(codes, dtype=float) * NOMINAL_LSB
    for code, size in (extra or {}).items():
        currents[np.flatnonzero(np.asarray(codes) == code)] += size * NOMINAL_LSB
    return currents


# cell parameters

def test_parameters_from_two_voltages():
    current = np.linspace(15e-6, 16e-6, CELL_COUNT)
    conductance = np.linspace(1e-10, 3e-9, CELL_COUNT)
    low = current + conductance * (CELL_VOLTAGE - LOW_VOLTAGE)
    found_current, found_conductance = parameters(current, low)
    assert found_current == pytest.approx(current, rel=1e-12)
    assert found_conductance == pytest.approx(conductance, rel=1e-6)


def test_parameters_reject_a_cell_that_rises_with_voltage():
    high, _ = cells()
    low = high.copy()
    low[64] -= 1e-12
    with pytest.raises(MeasurementError, match="cell b1 sources more"):
        parameters(high, low)


@pytest.mark.parametrize("high, low, message", [
    pytest.param(np.full(CELL_COUNT - 1, 15e-6), np.full(CELL_COUNT - 1, 15e-6), "66 values", id="short"),
    pytest.param(np.full(CELL_COUNT, np.nan), np.full(CELL_COUNT, 15e-6), "NaN", id="nan"),
    pytest.param(np.full(CELL_COUNT, -15e-6), np.full(CELL_COUNT, -15e-6), "cell u1 sources -1.5e-05",
                 id="negative"),
])
def test_parameters_reject_garbled_data(high, low, message):
    with pytest.raises(MeasurementError, match=message):
        parameters(high, low)


# full scale

def test_summed_current_follows_the_output_voltage():
    current, conductance = cells(15e-6, 2e-8)

    # 1.34 uA less with the output 1 V above CELL_VOLTAGE, and as much more 1 V below
    assert summed_current(current, conductance, CELL_VOLTAGE + 1) == pytest.approx(CELL_COUNT * (15e-6 - 2e-8))
    assert summed_current(current, conductance, CELL_VOLTAGE - 1) == pytest.approx(CELL_COUNT * (15e-6 + 2e-8))


def test_full_scale_check():
    current, conductance = cells()
    summed = CELL_COUNT * 15.625e-6
    assert full_scale_check(current, conductance, CELL_VOLTAGE, summed) == pytest.approx(0, abs=1e-15)
    assert full_scale_check(current, conductance, CELL_VOLTAGE, summed / 1.001) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(MeasurementError, match="not a positive current"):
        full_scale_check(current, conductance, CELL_VOLTAGE, 0.0)


# INL against the core

@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_inl_error_takes_the_largest_difference(first, second):
    core = staircase(SWEEP_CODES, {495: 0.2})
    model = staircase(SWEEP_CODES, {495: 0.2 + first, 627: second})
    assert inl_error(SWEEP_CODES, core, model) == pytest.approx(0.5, abs=1e-9)
    assert inl_error(SWEEP_CODES, model, core) == pytest.approx(0.5, abs=1e-9)


def test_inl_error_ignores_gain_and_offset():
    core = staircase(SWEEP_CODES, {330: 0.25})
    model = 1.03 * core + 2e-9
    assert inl_error(SWEEP_CODES, core, model) == pytest.approx(0, abs=1e-9)


def test_inl_error_needs_the_endpoints():
    codes = SWEEP_CODES[:-1]
    with pytest.raises(MeasurementError, match="missing code 1023"):
        inl_error(codes, staircase(codes), staircase(codes))


# yield figures

def test_ideal_staircase():
    figures = yield_figures(CODES, staircase(CODES))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert (figures["inl_pass"], figures["inl_half_pass"], figures["monotonic"]) == (1, 1, 1)
    assert figures["first_falling_code"] is None


@pytest.mark.parametrize("bow, inl_pass, half_pass", [(0.75, 1, 0), (-0.75, 1, 0), (1.2, 0, 0), (0.4, 1, 1)])
def test_bowed_staircase(bow, inl_pass, half_pass):
    # A parabola through both endpoints, largest at code 511.5
    bend = bow * (1 - ((CODES - 511.5) / 511.5) ** 2)
    figures = yield_figures(CODES, (CODES + bend) * NOMINAL_LSB)
    assert figures["inl_lsb"] == pytest.approx(abs(bow), abs=1e-3)
    assert figures["worst_code"] in (511, 512)
    assert (figures["inl_pass"], figures["inl_half_pass"], figures["monotonic"]) == (inl_pass, half_pass, 1)


def test_swapped_first_codes_are_not_monotonic():
    currents = staircase(CODES)
    currents[[1, 2]] = currents[[2, 1]]
    figures = yield_figures(CODES, currents)
    assert figures["monotonic"] == 0
    assert figures["first_falling_code"] == 2


def test_flat_step_is_not_monotonic():
    currents = staircase(CODES)
    currents[512] = currents[511]
    figures = yield_figures(CODES, currents)
    assert figures["monotonic"] == 0
    assert figures["first_falling_code"] == 512


def test_codes_in_any_order():
    order = np.random.default_rng(5).permutation(1024)
    currents = staircase(CODES)
    currents[[1, 2]] = currents[[2, 1]]
    figures = yield_figures(CODES[order], currents[order])
    assert figures["monotonic"] == 0
    assert figures["first_falling_code"] == 2


@pytest.mark.parametrize("codes, message", [
    pytest.param(CODES[:-1], "1023 codes", id="missing"),
    pytest.param(np.concatenate([CODES[:-1], [5]]), "code 5 given more than once", id="repeated"),
])
def test_yield_figures_need_every_code(codes, message):
    with pytest.raises(MeasurementError, match=message):
        yield_figures(codes, staircase(codes))


def test_yield_figures_reject_nan():
    currents = staircase(CODES)
    currents[700] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        yield_figures(CODES, currents)
