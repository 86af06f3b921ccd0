"""Overshoot, ringing and settling of a step response."""

import numpy as np

from .errors import MeasurementError
from .settling import window

SETTLE_BAND = 0.01
FINAL_WINDOW = 0.5e-6


def step_response(t, v, t_step, t_stop, final_window=FINAL_WINDOW, band=SETTLE_BAND):
    """Figures of the response to a step at t_step, settled by t_stop.

    The trace is normalised to run from 0 before the step to 1 at its end. The
    overshoot is the largest excursion past 1, the ringing the largest
    excursion back below 1 after the response first reaches 1, both in per cent
    of the step. The settling time runs from t_step to the last sample outside
    the band. A trace that still moves by more than the band over the final
    window has no figures.
    """
    _, before = window(t, v, t_step - final_window, t_step)
    end_times, end = window(t, v, t_stop - final_window, t_stop)
    initial = float(np.mean(before))
    final = float(np.mean(end))
    step = final - initial
    if step == 0:
        raise MeasurementError(f"no step between {t_step:.6g} and {t_stop:.6g} s")

    drift = abs(end[-1] - end[0]) / abs(step)
    if drift > band:
        raise MeasurementError(
            f"still moving by {drift*100:.2g} % of the step over {end_times[0]:.6g} .. {t_stop:.6g} s")

    times, values = window(t, v, t_step, t_stop)
    x = (values - initial) / step

    overshoot = max(0.0, float(np.max(x)) - 1)
    reached = np.nonzero(x >= 1)[0]
    ringing = max(0.0, 1 - float(np.min(x[reached[0]:]))) if reached.size else 0.0

    outside = np.nonzero(np.abs(x - 1) > band)[0]
    settle = times[outside[-1]] - t_step if outside.size else 0.0
    return {"overshoot_pct": overshoot * 100, "ringing_pct": ringing * 100, "settle_s": settle,
            "initial": initial, "final": final}


def last_outside(t, i, t_start, t_stop, final_window, tolerance):
    """Time from t_start to the last sample farther than tolerance from the final mean."""
    _, end = window(t, i, t_stop - final_window, t_stop)
    final = float(np.mean(end))
    if abs(end[-1] - end[0]) > tolerance:
        raise MeasurementError(f"still moving by {abs(end[-1] - end[0]):.3g} at {t_stop:.6g} s")
    times, values = window(t, i, t_start, t_stop)
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size and times[outside[-1]] >= t_stop - final_window:
        raise MeasurementError(f"outside the band within the final window, at {times[outside[-1]]:.6g} s")
    return (times[outside[-1]] - t_start if outside.size else 0.0), final
