"""Disable and enable figures of the output current against the dis pin."""

import numpy as np

from .errors import MeasurementError
from .settling import _trace, mean, window

# Before each edge, and at the end of the enable
PRE_WINDOW = 1e-6
FINAL_WINDOW = 5e-6
FINAL_DRIFT_LSB = 0.05

DARK_LSB = 1.0
SETTLE_LSB = 0.5


def crossing(t, v, level, t_start, rising):
    """First time after t_start at which v passes level in the given direction, interpolated."""
    t, v = _trace(t, v)
    after = np.nonzero(t >= t_start)[0]
    if after.size < 2:
        raise MeasurementError(f"no samples after {t_start:.6g} s")
    k0 = after[0]
    above = v[k0:] > level
    passed = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if not passed.size:
        raise MeasurementError(f"v does not {'rise' if rising else 'fall'} through {level:.6g} after {t_start:.6g} s")
    k = k0 + passed[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def figures(t, dis, iout, vdd, lsb):
    """Figures of one disable and the enable that follows, in s and LSB.

    dis_dark_s runs from dis passing vdd/2 upwards to the instant after which
    the output stays at or under 1 LSB until the enable. dis_peak_lsb is the
    output's rise above its mean over the microsecond before the disable, up to
    the enable. en_settle_s runs from dis passing vdd/2 downwards to the last
    instant farther than 0.5 LSB from the final current, the mean over the last
    5 us, and en_peak_lsb is the largest excess over that final current.
    """
    t, iout = _trace(t, iout)
    _, dis = _trace(t, dis)
    if not (vdd > 0 and lsb > 0):
        raise MeasurementError(f"vdd {vdd} V and lsb {lsb} A must be positive")
    level = vdd / 2
    t_disable = crossing(t, dis, level, t[0], rising=True)
    t_enable = crossing(t, dis, level, t_disable, rising=False)
    t_end = float(t[-1])
    if t_end - t_enable < 2 * FINAL_WINDOW:
        raise MeasurementError(f"trace ends {t_end - t_enable:.3g} s after the enable, too short to settle")

    before = mean(t, iout, t_disable - PRE_WINDOW, t_disable)
    times, off = window(t, iout, t_disable, t_enable)
    lit = np.nonzero(off > DARK_LSB * lsb)[0]
    dark = float(times[lit[-1] + 1] - t_disable) if lit.size and lit[-1] + 1 < times.size else 0.0
    if lit.size and (lit[-1] + 1 == times.size or dark > (t_enable - t_disable) / 2):
        raise MeasurementError("the output is still above 1 LSB in the second half of the standby")
    peak_off = (float(np.max(off)) - before) / lsb

    _, end = window(t, iout, t_end - FINAL_WINDOW, t_end)
    final = mean(t, iout, t_end - FINAL_WINDOW, t_end)
    if abs(end[-1] - end[0]) > FINAL_DRIFT_LSB * lsb:
        raise MeasurementError(f"still moving by {abs(end[-1] - end[0]) / lsb:.3g} LSB over the final window")
    times, on = window(t, iout, t_enable, t_end)
    outside = np.nonzero(np.abs(on - final) > SETTLE_LSB * lsb)[0]
    settle = float(times[outside[-1]] - t_enable) if outside.size else 0.0
    peak_on = max(0.0, (float(np.max(on)) - final) / lsb)

    return {"dis_dark_s": dark, "dis_peak_lsb": max(0.0, peak_off), "en_settle_s": settle,
            "en_peak_lsb": peak_on, "before_lsb": before / lsb, "final_lsb": final / lsb}


def combined(results, dark_code):
    """Row figures over the codes: the dark time at dark_code, the worst of each other figure."""
    if dark_code not in results:
        raise MeasurementError(f"no run at code {dark_code}")
    return {
        "dis_dark_ns": results[dark_code]["dis_dark_s"] * 1e9,
        "dis_peak_lsb": max(result["dis_peak_lsb"] for result in results.values()),
        "en_settle_us": max(result["en_settle_s"] for result in results.values()) * 1e6,
        "en_peak_lsb": max(result["en_peak_lsb"] for result in results.values()),
    }
