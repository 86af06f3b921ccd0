"""Settling time, glitch area and the settled test of a current trace."""

import math

import numpy as np

from .errors import MeasurementError
from .schedule import READ_WINDOW, TIME_TOLERANCE

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# The load is a diode-connected sg13_hv_nmos beside 1 pF. Sized for 1.0 V at
# 1 mA (about 150 um wide at 1 um), it has a slope factor of 1.35 to 1.43 at
# 1 uA at every corner and about 0.24 pF of its own, and the top level puts
# 0.25 pF of wire on iout. Both constants are rounded up so that tau errs long
# at codes 1 to 3, where the slots are shortest against it. Near 15 uA the
# device leaves weak inversion and tau grows to about 1.6 times this estimate,
# which a 40 ns slot still covers many times over.
LOAD_SLOPE_FACTOR = 1.5
LOAD_CAPACITANCE = 1.5e-12

# Final window and its drift limit
FINAL_WINDOW = 5e-6
FINAL_DRIFT_LSB = 0.05

MIN_SETTLE_WINDOW = 100e-9
SLOPE_WINDOW = 5e-9
SETTLED_FRACTION = 0.05
SLOPE_POINTS = 101


def _trace(t, i):
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.ndim != 1 or t.size != i.size:
        raise MeasurementError(f"time and current must be 1-D of equal length, got {t.shape} and {i.shape}")
    if t.size < 2:
        raise MeasurementError("a trace needs at least two samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(i)):
        raise MeasurementError("NaN or infinite sample in the trace")
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise MeasurementError(f"time does not increase after sample {k} ({t[k]:.6g} s)")
    return t, i


def window(t, i, t_start, t_stop):
    """Samples from t_start to t_stop, with both ends interpolated."""
    t, i = _trace(t, i)
    if not t_stop > t_start:
        raise MeasurementError(f"empty window {t_start:.6g} .. {t_stop:.6g} s")
    if t[0] > t_start + TIME_TOLERANCE or t[-1] < t_stop - TIME_TOLERANCE:
        raise MeasurementError(
            f"trace covers {t[0]:.6g} .. {t[-1]:.6g} s, window needs {t_start:.6g} .. {t_stop:.6g} s")

    ends = np.clip([t_start, t_stop], t[0], t[-1])
    inside = (t > t_start + TIME_TOLERANCE) & (t < t_stop - TIME_TOLERANCE)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    currents = np.concatenate([[np.interp(ends[0], t, i)], i[inside], [np.interp(ends[1], t, i)]])
    return times, currents


def _integral(times, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def mean(t, i, t_start, t_stop):
    """Time-weighted mean from t_start to t_stop, since SPICE steps are uneven."""
    times, currents = window(t, i, t_start, t_stop)
    return float(_integral(times, currents) / (t_stop - t_start))


def final_current(t, i, t_stop, lsb):
    """Mean over the final window up to t_stop, once the current has stopped moving."""
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"LSB {lsb} is not positive")
    t_start = t_stop - FINAL_WINDOW
    times, currents = window(t, i, t_start, t_stop)
    drift = abs(currents[-1] - currents[0])
    if drift > FINAL_DRIFT_LSB * lsb:
        raise MeasurementError(f"still moving by {drift / lsb:.3g} LSB over the final {FINAL_WINDOW * 1e6:g} us "
                               f"before {t_stop:.6g} s")
    return mean(times, currents, t_start, t_stop)


def settling_time(t, i, t_edge, band, t_stop=None):
    """Seconds from t_edge to the last instant outside the band, or None if the end is outside."""
    t, i = _trace(t, i)
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")
    if t_stop is None:
        t_stop = t[-1]
    if t_stop - t_edge < MIN_SETTLE_WINDOW - TIME_TOLERANCE:
        raise MeasurementError(
            f"settling window {(t_stop - t_edge) * 1e9:.4g} ns after the edge, at least 100 ns needed")

    times, currents = window(t, i, t_edge, t_stop)
    final = mean(times, currents, t_stop - READ_WINDOW, t_stop)
    deviation = currents - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k == times.size - 1:
        return None

    # Crossing back into the band, by linear interpolation
    limit = band if deviation[k] > 0 else -band
    fraction = (limit - deviation[k]) / (deviation[k + 1] - deviation[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t_edge)


def glitch_area(t, i, t_edge, i_before, i_after, t_stop, t_start=None):
    """Integral in C of the current's departure from an ideal step at t_edge.

    The integral runs from t_edge to t_stop. Given an earlier t_start, it also
    takes in the departure from i_before ahead of the edge.
    """
    if not t_stop > t_edge:
        raise MeasurementError(f"glitch window ends at {t_stop:.6g} s, not after the edge")
    area = 0.0
    if t_start is not None:
        if t_start > t_edge:
            raise MeasurementError(f"glitch window starts at {t_start:.6g} s, after the edge")
        if t_start < t_edge:
            times, currents = window(t, i, t_start, t_edge)
            area += _integral(times, currents - i_before)
    times, currents = window(t, i, t_edge, t_stop)
    area += _integral(times, currents - i_after)
    return area


def spike(t, i, t_edge, t_stop, i_before, i_after):
    """Largest excursion in A outside the span of the two levels between t_edge and t_stop.

    Positive above the higher level, negative below the lower one, zero when the
    current stays between them.
    """
    _, currents = window(t, i, t_edge, t_stop)
    low, high = min(i_before, i_after), max(i_before, i_after)
    above = float(np.max(currents)) - high
    below = low - float(np.min(currents))
    if above <= 0 and below <= 0:
        return 0.0
    return above if above >= below else -below


def load_tau(current, temperature_c):
    """Time constant n Vt C / I of the load at this current."""
    current = float(current)
    temperature = float(temperature_c) + ZERO_CELSIUS
    if not (math.isfinite(current) and current > 0):
        raise MeasurementError(f"load current {current:.4g} A is not positive")
    if not (math.isfinite(temperature) and temperature > 0):
        raise MeasurementError(f"temperature {temperature_c} C is not physical")
    thermal_voltage = BOLTZMANN * temperature / ELEMENTARY_CHARGE
    return LOAD_SLOPE_FACTOR * thermal_voltage * LOAD_CAPACITANCE / current


def slope(t, i, t_start, t_stop):
    """Least-squares slope in A/s from t_start to t_stop."""
    times, currents = window(t, i, t_start, t_stop)

    # Fit on an even grid, so that dense SPICE steps do not outweigh sparse ones
    grid = np.linspace(t_start, t_stop, SLOPE_POINTS)
    values = np.interp(grid, times, currents)
    centred = grid - grid.mean()
    return float(np.sum(centred * (values - values.mean())) / np.sum(centred * centred))


def remaining_error(t, i, t_end, tau):
    """Error left at t_end in A if the tail decays with time constant tau."""
    if not (math.isfinite(tau) and tau > 0):
        raise MeasurementError(f"time constant {tau} is not positive")
    return abs(slope(t, i, t_end - SLOPE_WINDOW, t_end)) * tau


def slot_settled(t, i, t_end, tau, lsb):
    """True when the slope over the last 5 ns times tau is below 0.05 LSB."""
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"LSB {lsb} is not positive")
    return remaining_error(t, i, t_end, tau) < SETTLED_FRACTION * lsb
