"""Trip, release, dark time and return of the brownout guard from vddd ramps at code 1023."""

import numpy as np

from .errors import MeasurementError
from .linearity import NOMINAL_LSB
from .settling import _trace, final_current

FULL_SCALE_CODES = 1023

# Share of the nominal code-1023 current that the output must be within before a fall
FULL_SCALE_TOLERANCE = 0.02

# The rise must end back at the code-1023 current of the falls within this much
CODE_TOLERANCE = 0.5 * NOMINAL_LSB


def last_crossing(t, v, level, falling):
    """Time after which v stays at or beyond level, interpolated between samples.

    A falling trace must end at or under the level and a rising one at or
    over it. Neither may start there, since then no crossing was seen.
    """
    t, v = _trace(t, v)
    beyond = v <= level if falling else v >= level
    way = "under" if falling else "over"
    if beyond[0]:
        raise MeasurementError(f"already at or {way} {level:.6g} at {t[0]:.6g} s")
    if not beyond[-1]:
        raise MeasurementError(f"not at or {way} {level:.6g} by {t[-1]:.6g} s")

    before = int(np.nonzero(~beyond)[0][-1])
    after = before + 1
    share = (v[before] - level) / (v[before] - v[after])
    return float(t[before] + share * (t[after] - t[before]))


def hold_crossing(table, rising):
    """Time at which hold passes half of vdd for the last time."""
    half = table["vdd"] / 2
    return last_crossing(table["time"], table["hold"] - half, 0.0, falling=not rising)


def vddd_at(table, time):
    return float(np.interp(time, table["time"], table["vddd"]))


def start_current(table):
    """The output at code 1023 before vddd moves, checked against the nominal."""
    current = float(table["iout"][0])
    share = current / (FULL_SCALE_CODES * NOMINAL_LSB) - 1
    if abs(share) > FULL_SCALE_TOLERANCE:
        raise MeasurementError(f"output starts at {current*1e6:.3f} uA, not near code 1023")
    return current


def fall(table, trip_v):
    """Dark time of one fall, from vddd passing trip_v to the output at or under 1 LSB."""
    start_current(table)
    dark = last_crossing(table["time"], table["iout"], NOMINAL_LSB, falling=True)
    passing = last_crossing(table["time"], table["vddd"], trip_v, falling=True)
    return {"dark_s": dark - passing, "dark_v": vddd_at(table, dark)}


def figures(falls, slowest, rise):
    """Trip, release, worst dark time and return peak from the fall tables by name and the rise table.

    The trip that the dark times count from is the vddd at which hold rises on
    the slowest fall, the detector's quasi-static trip. The return's peak is
    the output's largest excess over its final current on the rise, the mean
    over the last 5 us, counted from the last sample with vddd at zero.
    """
    if slowest not in falls:
        raise MeasurementError(f"no fall named {slowest} among {sorted(falls)}")
    trip_v = vddd_at(falls[slowest], hold_crossing(falls[slowest], rising=True))
    results = {name: fall(table, trip_v) for name, table in falls.items()}
    worst = max(results, key=lambda name: results[name]["dark_s"])

    # The rise may open with vddd falling from its full value, so it is read from its last zero
    if np.any(rise["vddd"] <= 0.0):
        start = float(rise["time"][np.flatnonzero(rise["vddd"] <= 0.0)[-1]])
        rise = {name: values[rise["time"] >= start] for name, values in rise.items()}

    # Back at the code after the rise
    release_v = vddd_at(rise, hold_crossing(rise, rising=False))
    code_current = start_current(falls[slowest])
    end_current = final_current(rise["time"], rise["iout"], float(rise["time"][-1]), NOMINAL_LSB)
    if abs(end_current - code_current) > CODE_TOLERANCE:
        raise MeasurementError(f"the rise ends at {end_current*1e6:.3f} uA against "
                               f"{code_current*1e6:.3f} uA before the falls")
    wrong = float(rise["faults"][-1])
    if wrong > 0.5:
        raise MeasurementError(f"{wrong:.0f} latch outputs wrong at the end of the rise")
    return_peak = (float(np.max(rise["iout"])) - end_current) / NOMINAL_LSB

    return {"hold_trip_v": trip_v, "trip_v": results[slowest]["dark_v"], "release_v": release_v,
            "worst": worst, "dark_s": results[worst]["dark_s"], "falls": results,
            "return_lsb": end_current / NOMINAL_LSB, "return_peak_lsb": return_peak}
