"""Endpoint INL, DNL and the worst pickers on staircases with known errors."""

import numpy as np
import pytest

from conftest import CASES
from isacarry import MeasurementError
from isacarry.data import read_table
from isacarry.linearity import (BOUNDARY_CODES, NOMINAL_LSB, boundary_dnl, dnl, endpoint_lsb, inl,
                                worst, worst_index)

# A tolerance well under a factor of 2 of the half-LSB steps below
TOLERANCE = 0.01


def staircase(extra_steps, codes=range(1024)):
    """Ideal currents of 1 LSB per code, with extra LSB on the step into each given code."""
    codes = np.array(list(codes))
    currents = np.array([(code + sum(s for upper, s in extra_steps.items() if code >= upper)) * NOMINAL_LSB
                         for code in codes])
    return codes, currents


def boundary_of(upper):
    return int(np.flatnonzero(BOUNDARY_CODES == upper)[0])


def test_boundary_codes():
    assert BOUNDARY_CODES[0] == 16 and BOUNDARY_CODES[-1] == 1008 and len(BOUNDARY_CODES) == 63


def test_half_steps_from_the_bench_table():
    table = read_table(CASES / "dnl_half_steps.txt", ["code", "iout"], min_rows=128)
    values = boundary_dnl(table["code"], table["iout"])

    # Gain 1.002 with both extras cancelling, so the endpoint LSB is 1.002 nominal LSB
    assert values[boundary_of(256)] == pytest.approx(0.5 / 1.002, abs=TOLERANCE)
    assert values[boundary_of(768)] == pytest.approx(-0.5 / 1.002, abs=TOLERANCE)
    others = np.delete(values, [boundary_of(256), boundary_of(768)])
    assert np.all(np.abs(others) < 1e-6)


@pytest.mark.parametrize("size", [0.5, -0.5, 1.0, 0.25])
def test_step_size_and_sign_at_its_code(size):
    codes, currents = staircase({512: size, 16: -1.2 * size})
    values = boundary_dnl(codes, currents)
    assert values[boundary_of(512)] == pytest.approx(size, abs=TOLERANCE)
    assert values[boundary_of(16)] == pytest.approx(-1.2 * size, abs=TOLERANCE)
    assert worst_index(values) == boundary_of(16)
    assert worst(values) == pytest.approx(-1.2 * size, abs=TOLERANCE)


def test_half_step_is_not_taken_for_twice_or_half_its_size():
    codes, currents = staircase({256: 0.5, 768: -0.5})
    value = boundary_dnl(codes, currents)[boundary_of(256)]
    assert abs(value - 0.5) < TOLERANCE
    assert abs(value - 1.0) > TOLERANCE and abs(value - 0.25) > TOLERANCE


@pytest.mark.parametrize("case, upper, expected", [
    ("dnl_larger_first.txt", 256, 0.5),
    ("dnl_larger_second.txt", 272, -0.5),
])
def test_worst_of_unequal_neighbours(case, upper, expected):
    table = read_table(CASES / case, ["code", "iout"], min_rows=128)
    values = boundary_dnl(table["code"], table["iout"])
    k = worst_index(values)
    assert BOUNDARY_CODES[k] == upper
    assert worst(values) == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("values, index", [
    ([0.1, -0.3, 0.2], 1),
    ([0.1, 0.2, -0.3], 2),
    ([-0.3, 0.2, 0.1], 0),
    ([0.3, -0.2, 0.1], 0),
    ([0.1, -0.2, 0.3], 2),
])
def test_worst_keeps_sign_and_position(values, index):
    assert worst_index(values) == index
    assert worst(values) == values[index]


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan")])


def test_inl_of_a_raised_middle():
    codes, currents = staircase({256: 0.5, 768: -0.5})
    values = inl(codes, currents)
    assert np.allclose(values[:256], 0.0, atol=1e-9)
    assert np.allclose(values[256:768], 0.5, atol=1e-9)
    assert np.allclose(values[768:], 0.0, atol=1e-9)


def test_inl_uses_the_endpoint_line():
    # Offset and a 3 % gain error are no INL
    codes = np.arange(1024)
    currents = 5e-9 + 1.03 * NOMINAL_LSB * codes
    assert np.allclose(inl(codes, currents), 0.0, atol=1e-9)
    assert endpoint_lsb(codes, currents) == pytest.approx(1.03 * NOMINAL_LSB)


def test_inl_follows_the_given_order():
    codes, currents = staircase({512: 0.4})
    order = np.random.default_rng(7).permutation(1024)
    shuffled = inl(codes[order], currents[order])
    assert np.array_equal(shuffled, inl(codes, currents)[order])

    # Above the step the INL falls linearly from 0.4 LSB to 0 at full scale
    expected = 0.4 * (1023 - 600) / 1023.4
    assert shuffled[np.flatnonzero(codes[order] == 600)[0]] == pytest.approx(expected, abs=1e-9)


def test_dnl_of_chosen_steps():
    codes, currents = staircase({5: 0.5, 900: -0.5})
    assert dnl(codes, currents, [5, 6, 900]) == pytest.approx([0.5, 0.0, -0.5], abs=1e-9)


def test_duplicate_code_fails():
    codes, currents = staircase({})
    with pytest.raises(MeasurementError, match="more than once"):
        inl(np.append(codes, 17), np.append(currents, currents[17]))


def test_missing_boundary_code_fails():
    codes, currents = staircase({})
    keep = codes != 511
    with pytest.raises(MeasurementError, match="missing code 511"):
        boundary_dnl(codes[keep], currents[keep])


def test_missing_endpoint_fails():
    codes, currents = staircase({})
    with pytest.raises(MeasurementError, match="missing code 1023"):
        inl(codes[:-1], currents[:-1])


def test_fractional_or_out_of_range_code_fails():
    with pytest.raises(MeasurementError, match="not an integer"):
        inl([0, 511.5, 1023], [0.0, 0.5e-3, 1e-3])
    with pytest.raises(MeasurementError, match="outside"):
        inl([0, 1024, 1023], [0.0, 0.5e-3, 1e-3])


def test_falling_full_scale_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        inl([0, 1023], [1e-3, 0.0])
