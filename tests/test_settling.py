"""Settling time, glitch area, load time constant and the settled test."""

import math

import numpy as np
import pytest

from isacarry import MeasurementError
from isacarry.linearity import NOMINAL_LSB
from isacarry.settling import (final_current, glitch_area, load_tau, mean, remaining_error, settling_time, slot_settled,
                               spike)

LSB = NOMINAL_LSB
BAND = 0.5 * LSB
EDGE = 100e-9
LEVEL = 500 * LSB


def first_order(step, tau, delay=0.0, length=300e-9, dt=0.01e-9):
    t = np.arange(0.0, length + dt / 2, dt)
    elapsed = np.maximum(t - EDGE - delay, 0.0)
    i = LEVEL + step * (1.0 - np.exp(-elapsed / tau))
    i[t < EDGE] = LEVEL
    return t, i


def triangle(t, height, centre, half_width):
    """Triangle of the given height in A, centred centre after the edge."""
    return height * np.clip(1.0 - np.abs(t - EDGE - centre) / half_width, 0.0, None)


# Settling (R3)

@pytest.mark.parametrize("step", [LSB, -LSB])
def test_first_order_step_settles_at_tau_ln2(step):
    t, i = first_order(step, 3e-9)
    assert settling_time(t, i, EDGE, BAND) == pytest.approx(3e-9 * math.log(2), abs=0.01e-9)


@pytest.mark.parametrize("step", [LSB, -LSB])
def test_larger_step_settles_later(step):
    t, i = first_order(8 * step, 3e-9, delay=2e-9)
    assert settling_time(t, i, EDGE, BAND) == pytest.approx(2e-9 + 3e-9 * math.log(16), abs=0.01e-9)


@pytest.mark.parametrize("step", [LSB, -LSB])
@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_dip_that_reenters_the_band_at_12_ns(step, direction):
    # The step is inside the band after 0.7 ns, and the dip is outside it from 8 to 12 ns
    t, i = first_order(step, 1e-9)
    i = i + triangle(t, direction * LSB, 10e-9, 4e-9)
    assert settling_time(t, i, EDGE, BAND) == pytest.approx(12e-9, abs=0.01e-9)


def test_trace_already_in_the_band_settles_at_once():
    t, i = first_order(0.2 * LSB, 3e-9)
    assert settling_time(t, i, EDGE, BAND) == 0.0


def test_ringing_to_the_end_has_no_settling_time():
    t, i = first_order(LSB, 3e-9)
    # Period 4 ns, at a crest on the last sample
    i = i + LSB * np.cos(2 * math.pi * (t - t[-1]) / 4e-9)
    assert settling_time(t, i, EDGE, BAND) is None


def test_ramp_to_the_end_has_no_settling_time():
    t, i = first_order(LSB, 3e-9)
    i = i + LSB * np.maximum(t - 250e-9, 0.0) / 1e-9
    assert settling_time(t, i, EDGE, BAND) is None


def test_window_is_cut_at_t_stop():
    t, i = first_order(LSB, 3e-9)
    i = i + LSB * np.maximum(t - 250e-9, 0.0) / 1e-9
    value = settling_time(t, i, EDGE, BAND, t_stop=EDGE + 120e-9)
    assert value == pytest.approx(3e-9 * math.log(2), abs=0.01e-9)


def test_final_value_is_a_time_mean():
    # Dense samples after 1 ns must not outweigh the sparse ones before it
    t = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 2.0]) * 1e-9
    i = np.array([1.0, 1.0, 3.0, 3.0, 3.0, 3.0, 3.0]) * LSB
    assert mean(t, i, 0.0, 2e-9) == pytest.approx(1.95 * LSB, rel=1e-9)
    assert np.mean(i) == pytest.approx(17 / 7 * LSB)


def test_short_window_fails():
    t, i = first_order(LSB, 3e-9, length=199e-9)
    with pytest.raises(MeasurementError, match="at least 100 ns"):
        settling_time(t, i, EDGE, BAND)


def test_time_that_does_not_increase_fails():
    t, i = first_order(LSB, 3e-9)
    t[5000] = t[4999]
    with pytest.raises(MeasurementError, match="does not increase"):
        settling_time(t, i, EDGE, BAND)


def test_nan_fails():
    t, i = first_order(LSB, 3e-9)
    i[7000] = float("nan")
    with pytest.raises(MeasurementError, match="NaN"):
        settling_time(t, i, EDGE, BAND)


# Final current

def test_final_current_is_the_mean_of_the_last_5_us():
    t = np.linspace(0, 20e-6, 2001)
    i = LEVEL + 0.04 * LSB * np.clip((t - 15e-6) / 5e-6, 0, 1)
    assert final_current(t, i, 20e-6, LSB) == pytest.approx(LEVEL + 0.02 * LSB, rel=1e-9)


def test_final_current_still_moving_fails():
    t = np.linspace(0, 20e-6, 2001)
    i = LEVEL + 0.06 * LSB * np.clip((t - 15e-6) / 5e-6, 0, 1)
    with pytest.raises(MeasurementError, match="still moving by 0.06 LSB"):
        final_current(t, i, 20e-6, LSB)


def test_final_current_past_the_trace_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError, match="window needs"):
        final_current(t, np.full_like(t, LEVEL), 25e-6, LSB)


# Glitch area

def test_glitch_of_a_triangle():
    t, i = first_order(LSB, 1e-12)
    i = i + triangle(t, 10e-6, 2e-9, 1e-9)
    area = glitch_area(t, i, EDGE, LEVEL, LEVEL + LSB, EDGE + 100e-9)
    assert area == pytest.approx(10e-15, abs=0.01e-15)


def test_glitch_of_an_inverted_triangle():
    t, i = first_order(-LSB, 1e-12)
    i = i + triangle(t, -10e-6, 2e-9, 1e-9)
    area = glitch_area(t, i, EDGE, LEVEL, LEVEL - LSB, EDGE + 100e-9)
    assert area == pytest.approx(-10e-15, abs=0.01e-15)


@pytest.mark.parametrize("step", [LSB, -LSB])
def test_glitch_of_a_late_step(step):
    # A step 3 ns late in both directions leaves -step x 3 ns, with no triangle
    t, i = first_order(step, 1e-12, delay=3e-9)
    area = glitch_area(t, i, EDGE, LEVEL, LEVEL + step, EDGE + 100e-9)
    assert area == pytest.approx(-step * 3e-9, abs=0.01e-15)


def test_glitch_before_the_edge_counts_against_i_before():
    t, i = first_order(LSB, 1e-12)
    i = i + triangle(t, 4e-6, -5e-9, 1e-9)
    assert glitch_area(t, i, EDGE, LEVEL, LEVEL + LSB, EDGE + 100e-9) == pytest.approx(0.0, abs=0.01e-15)
    area = glitch_area(t, i, EDGE, LEVEL, LEVEL + LSB, EDGE + 100e-9, t_start=EDGE - 10e-9)
    assert area == pytest.approx(4e-15, abs=0.01e-15)


def test_glitch_window_outside_the_trace_fails():
    t, i = first_order(LSB, 3e-9)
    with pytest.raises(MeasurementError, match="window needs"):
        glitch_area(t, i, EDGE, LEVEL, LEVEL + LSB, 400e-9)


# Load time constant

def test_load_tau_at_1_uA_and_27_C():
    # 1.5 x 25.865 mV x 1.5 pF / 1 uA
    assert load_tau(1e-6, 27) == pytest.approx(58.19e-9, rel=1e-3)


def test_load_tau_scales_with_current_and_kelvin():
    assert load_tau(15e-6, 27) == pytest.approx(load_tau(1e-6, 27) / 15, rel=1e-12)
    assert load_tau(1e-6, 95) / load_tau(1e-6, -40) == pytest.approx(368.15 / 233.15, rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_load_tau_needs_a_positive_current(current):
    with pytest.raises(MeasurementError):
        load_tau(current, 27)


# Settled test (R15)

SLOT_END = 240e-9


def tail(left, tau, length=40e-9, dt=0.05e-9):
    """Exponential tail with left amps of error at the end of a slot."""
    t = np.arange(SLOT_END - length, SLOT_END + dt / 2, dt)
    return t, LEVEL + left * np.exp(-(t - SLOT_END) / tau)


def test_46_ns_tail_with_04_lsb_left_is_rejected():
    t, i = tail(0.4 * LSB, 46e-9)

    # A bare limit on the movement over the last 5 ns would pass it
    assert i[np.searchsorted(t, SLOT_END - 5e-9)] - i[-1] < 0.05 * LSB

    assert not slot_settled(t, i, SLOT_END, 46e-9, LSB)
    assert not slot_settled(t, i, SLOT_END, load_tau(LSB, 95), LSB)

    # The fitted slope is the one at the middle of the last 5 ns
    expected = 0.4 * LSB * math.exp(2.5 / 46)
    assert remaining_error(t, i, SLOT_END, 46e-9) == pytest.approx(expected, rel=0.01)


def test_decay_of_45_fC_over_t_is_rejected():
    # Read 68 ns after the current stops, with 0.68 LSB still flowing
    t = np.arange(30e-9, 68e-9 + 0.025e-9, 0.05e-9)
    i = 45e-15 / t
    assert i[-1] == pytest.approx(0.678 * LSB, rel=0.01)
    assert not slot_settled(t, i, 68e-9, load_tau(i[-1], 27), LSB)


def test_settled_tail_is_accepted():
    t, i = tail(0.01 * LSB, 46e-9)
    assert slot_settled(t, i, SLOT_END, 46e-9, LSB)


def test_settled_test_rejects_rising_and_falling_tails_alike():
    for sign in (1.0, -1.0):
        t, i = tail(sign * 0.1 * LSB, 10e-9)
        assert not slot_settled(t, i, SLOT_END, 10e-9, LSB)
        assert slot_settled(t, i, SLOT_END, 2e-9, LSB)


def test_slope_uses_the_last_5_ns_only():
    t, i = tail(0.0, 10e-9)
    i = i + LSB * np.maximum(SLOT_END - 6e-9 - t, 0.0) / 1e-9
    assert slot_settled(t, i, SLOT_END, 100e-9, LSB)


def test_settled_test_needs_a_positive_tau():
    t, i = tail(0.0, 10e-9)
    with pytest.raises(MeasurementError):
        slot_settled(t, i, SLOT_END, 0.0, LSB)


def test_spike_above_and_below_the_step():
    t = np.arange(0.0, 300e-9 + 0.005e-9, 0.01e-9)
    step = np.where(t < EDGE, LEVEL, LEVEL + 16 * LSB)
    up = step + triangle(t, 6 * LSB, 3e-9, 1e-9)
    down = step - triangle(t, 10 * LSB, 1e-9, 0.5e-9) - 16 * LSB * (t >= EDGE)
    assert spike(t, up, EDGE, 300e-9, LEVEL, LEVEL + 16 * LSB) == pytest.approx(6 * LSB, rel=1e-3)
    assert spike(t, down, EDGE, 300e-9, LEVEL, LEVEL) == pytest.approx(-10 * LSB, rel=1e-3)


def test_spike_of_a_clean_step_is_zero():
    t, i = first_order(16 * LSB, 2e-9)
    assert spike(t, i, EDGE, 300e-9, LEVEL, LEVEL + 16 * LSB) == pytest.approx(0, abs=1e-3 * LSB)
