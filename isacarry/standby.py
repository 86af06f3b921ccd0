"""Disable and enable figures of the output current against the dis pin."""

import numpy as np

from .errors import MeasurementError
from .settling import FINAL_WINDOW, _trace, final_current, mean, window

# Disables of the standby bench in the order of its trace, the 1 ms standby first
WIDTHS = (1e-3, 20e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6)

# A pulse of dis may differ from its planned width by 1 ns and 1 %
WIDTH_TOLERANCE = 1e-9
WIDTH_SHARE = 0.01

# Before the disable, and ahead of the next pulse's edge
PRE_WINDOW = 1e-6
EDGE_GUARD = 10e-9

DARK_LSB = 1.0
SETTLE_LSB = 0.5

# Each enable must bring the output back to its current before the first disable within this
# much, so that a stuck output cannot pass for a settled one
RETURN_LSB = 0.5


def width_name(seconds):
    """A width as the bench plans it, such as 300 ns, 1 us or 1 ms."""
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale * (1 - 1e-9):
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds * 1e9:.4g} ns"


def pulses(t, dis, level, widths):
    """Rising and falling instants of each pulse of dis through level, checked against widths.

    dis must start and end below level and hold one pulse for each planned
    width, in the same order.
    """
    t, dis = _trace(t, dis)
    high = dis > level
    if high[0] or high[-1]:
        raise MeasurementError(f"dis must start and end under {level:.6g} V")
    changes = np.nonzero(high[1:] != high[:-1])[0]
    instants = [float(t[k] + (level - dis[k]) * (t[k + 1] - t[k]) / (dis[k + 1] - dis[k])) for k in changes]
    found = list(zip(instants[0::2], instants[1::2]))
    if len(found) != len(widths):
        raise MeasurementError(f"dis holds {len(found)} pulses, {len(widths)} planned")
    for number, ((rise, fall), width) in enumerate(zip(found, widths), start=1):
        if abs(fall - rise - width) > WIDTH_TOLERANCE + WIDTH_SHARE * width:
            raise MeasurementError(f"pulse {number} of dis is {(fall - rise) * 1e9:.4g} ns wide, "
                                   f"{width_name(width)} planned")
    return found


def disable(t, iout, t_disable, t_enable, lsb):
    """Dark time in s and rise in LSB while the output turns off, and the current before.

    The dark time runs from t_disable to the instant after which the output
    stays at or under 1 LSB until t_enable. The rise is taken above the mean
    over the microsecond before t_disable.
    """
    before = mean(t, iout, t_disable - PRE_WINDOW, t_disable)
    times, off = window(t, iout, t_disable, t_enable)
    lit = np.nonzero(off > DARK_LSB * lsb)[0]
    dark = float(times[lit[-1] + 1] - t_disable) if lit.size and lit[-1] + 1 < times.size else 0.0
    if lit.size and (lit[-1] + 1 == times.size or dark > (t_enable - t_disable) / 2):
        raise MeasurementError("the output is still above 1 LSB in the second half of the standby")
    rise = (float(np.max(off)) - before) / lsb
    return {"dis_dark_s": dark, "dis_peak_lsb": max(0.0, rise), "before_lsb": before / lsb}


def turn_off(t, iout, t_disable, t_stop, lsb):
    """First instant after t_disable at which the output is at or under 1 LSB, and its rise before then.

    A short disable may still be turning the output off when dis falls, so its
    rise is taken up to that instant, above the mean over the microsecond
    before t_disable. The instant is None when the output never goes dark
    before t_stop, and the rise is then taken over the whole interval.
    """
    before = mean(t, iout, t_disable - PRE_WINDOW, t_disable)
    times, off = window(t, iout, t_disable, t_stop)
    dark = np.nonzero(off <= DARK_LSB * lsb)[0]
    if dark.size:
        return float(times[dark[0]]), max(0.0, (float(np.max(off[:dark[0] + 1])) - before) / lsb)
    return None, max(0.0, (float(np.max(off)) - before) / lsb)


def enable(t, iout, t_enable, t_stop, lsb, t_peak=None):
    """Settling time in s and excess in LSB of the return from t_enable, against the final current at t_stop.

    The settling time runs to the last sample farther than 0.5 LSB from the
    final current, and the excess is the largest rise above it from t_peak,
    which defaults to t_enable.
    """
    if t_stop - t_enable < 2 * FINAL_WINDOW:
        raise MeasurementError(f"only {(t_stop - t_enable) * 1e6:.3g} us after the enable at {t_enable:.6g} s, "
                               "too short to settle")
    final = final_current(t, iout, t_stop, lsb)
    times, on = window(t, iout, t_enable, t_stop)
    outside = np.nonzero(np.abs(on - final) > SETTLE_LSB * lsb)[0]
    settle = float(times[outside[-1]] - t_enable) if outside.size else 0.0
    _, returning = window(t, iout, max(t_enable, t_peak if t_peak is not None else t_enable), t_stop)
    excess = (float(np.max(returning)) - final) / lsb
    return {"en_settle_s": settle, "en_peak_lsb": max(0.0, excess), "final_lsb": final / lsb}


def figures(t, dis, iout, vdd, lsb, widths=WIDTHS):
    """Figures of one code's trace, which holds a disable of each width, in s and LSB.

    Each event runs from a pulse's fall to the next pulse, or to the end of the
    trace, and must end at the current before the first pulse. The worst event
    gives en_settle_s and en_peak_lsb. A disable shorter than the turn-off is
    still turning the output off when dis falls, so its excess over the final
    current is taken from the instant the output is dark, and its rise before
    then counts towards dis_peak_lsb. The dark time comes from the widest pulse.
    """
    t, iout = _trace(t, iout)
    _, dis = _trace(t, dis)
    if not (vdd > 0 and lsb > 0):
        raise MeasurementError(f"vdd {vdd} V and lsb {lsb} A must be positive")
    found = pulses(t, dis, vdd / 2, widths)

    events = []
    for number, ((rise, fall), width) in enumerate(zip(found, widths)):
        stop = found[number + 1][0] - EDGE_GUARD if number + 1 < len(found) else float(t[-1])
        try:
            dark, rise_lsb = turn_off(t, iout, rise, stop, lsb)
            event = enable(t, iout, fall, stop, lsb, t_peak=dark)
        except MeasurementError as error:
            raise MeasurementError(f"{width_name(width)} disable: {error}") from None
        events.append({"width_s": width, "off_peak_lsb": rise_lsb, **event})

    before = mean(t, iout, found[0][0] - PRE_WINDOW, found[0][0])
    for event in events:
        if abs(event["final_lsb"] * lsb - before) > RETURN_LSB * lsb:
            raise MeasurementError(f"{width_name(event['width_s'])} disable: the output returns to "
                                   f"{event['final_lsb']:.2f} LSB from {before / lsb:.2f} LSB before the first disable")

    widest = int(np.argmax(widths))
    rise, fall = found[widest]
    result = disable(t, iout, rise, fall, lsb)
    result["dis_peak_lsb"] = max([result["dis_peak_lsb"]] + [event["off_peak_lsb"] for event in events])
    result.update({
        "standby_s": widths[widest],
        "en_settle_s": max(event["en_settle_s"] for event in events),
        "en_peak_lsb": max(event["en_peak_lsb"] for event in events),
        "events": events,
    })
    return result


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
