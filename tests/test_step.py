import math

import numpy as np
import pytest

from isacarry import step
from isacarry.errors import MeasurementError

T_STEP = 1e-6
T_STOP = 11e-6


def trace(response, points=20001):
    t = np.linspace(0, T_STOP, points)
    v = np.where(t < T_STEP, 1.8, 1.8 - 0.02 * response(np.maximum(t - T_STEP, 0)))
    return t, v


def first_order(tau):
    return lambda s: 1 - np.exp(-s / tau)


def second_order(zeta, omega):
    damped = omega * math.sqrt(1 - zeta**2)
    phase = math.acos(zeta)
    return lambda s: 1 - np.exp(-zeta * omega * s) * np.sin(damped * s + phase) / math.sqrt(1 - zeta**2)


def test_first_order_has_no_overshoot_and_settles_in_4_6_tau():
    t, v = trace(first_order(0.5e-6))
    figures = step.step_response(t, v, T_STEP, T_STOP)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ringing_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_s"] == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_second_order_overshoot_and_ringing():
    zeta = 0.5
    t, v = trace(second_order(zeta, 2 * math.pi * 1e6))
    figures = step.step_response(t, v, T_STEP, T_STOP)
    decay = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert figures["overshoot_pct"] == pytest.approx(100 * decay, rel=0.01)
    assert figures["ringing_pct"] == pytest.approx(100 * decay**2, rel=0.02)


def test_trace_still_moving_has_no_figures():
    t, v = trace(first_order(5e-6))
    with pytest.raises(MeasurementError, match="still moving"):
        step.step_response(t, v, T_STEP, T_STOP)


def test_flat_trace_has_no_step():
    t = np.linspace(0, T_STOP, 1001)
    with pytest.raises(MeasurementError, match="no step"):
        step.step_response(t, np.full_like(t, 1.8), T_STEP, T_STOP)


def test_start_time_to_band():
    t = np.linspace(0, T_STOP, 20001)
    i = np.where(t < T_STEP, 0, 1e-3 * (1 - np.exp(-np.maximum(t - T_STEP, 0) / 0.5e-6)))
    start, final = step.last_outside(t, i, T_STEP, T_STOP, 0.5e-6, 0.5e-6 / 1.024)
    assert final == pytest.approx(1e-3, rel=1e-6)
    assert start == pytest.approx(0.5e-6 * math.log(1e-3 / (0.5e-6 / 1.024)), rel=0.01)


def test_start_outside_band_at_the_end_has_no_figure():
    t = np.linspace(0, T_STOP, 20001)
    i = np.where(t < 10.8e-6, 1e-3, 1.01e-3)
    with pytest.raises(MeasurementError):
        step.last_outside(t, i, T_STEP, T_STOP, 0.5e-6, 0.5e-6)
