import math

import numpy as np
import pytest

from isacarry import brownout
from isacarry.errors import MeasurementError
from isacarry.linearity import NOMINAL_LSB

VDD = 3.3
FULL_VDDD = 1.2
START = 5e-6
TRIP = 0.9
RELEASE = 0.95
CODE_CURRENT = 1023 * NOMINAL_LSB * 1.001
TAU = 100e-9
SLOWEST = "1000us"
RAMPS = {"1us": 1e-6, "100us": 100e-6, "1000us": 1e-3}


def grid(end, event):
    """Samples every 1/2000 of the trace, and every nanosecond from 1 us before event to 2 us after it."""
    times = np.concatenate([np.linspace(0, end, 2001), np.arange(event - 1e-6, event + 2e-6, 1e-9)])
    return np.unique(np.round(times, 12))


def passing(ramp, level):
    return START + ramp * (FULL_VDDD - level) / FULL_VDDD


def fall_table(ramp, dark_delay, hold_edge=10e-9):
    """vddd falling linearly, hold rising over hold_edge and the output decaying with TAU.

    Hold passes vdd/2 as vddd passes TRIP, and the output reaches 1 LSB
    dark_delay later.
    """
    t = grid(START + 1.1 * ramp + 5e-6, passing(ramp, TRIP))
    vddd = np.interp(t, [0, START, START + ramp], [FULL_VDDD, FULL_VDDD, 0])
    hold = VDD * np.clip((t - passing(ramp, TRIP)) / hold_edge + 0.5, 0, 1)
    dark = passing(ramp, TRIP) + dark_delay
    off = dark - TAU * math.log(CODE_CURRENT / NOMINAL_LSB)
    iout = CODE_CURRENT * np.exp(-np.maximum(t - off, 0) / TAU)
    return {"time": t, "vdd": np.full_like(t, VDD), "vddd": vddd, "hold": hold, "iout": iout}


def rise_table(hold_edge=100e-6, end_current=CODE_CURRENT, faults=0, bump_lsb=0.0, creep_lsb=0.0):
    """vddd rising over 1 ms from 0, hold falling through vdd/2 at RELEASE.

    The output returns to end_current as hold falls, with a Gaussian bump of
    bump_lsb 5 us later, and creeps by creep_lsb over the last 30 us.
    """
    ramp = 1e-3
    released = START + ramp * RELEASE / FULL_VDDD
    end = START + ramp + 30e-6
    t = np.unique(np.concatenate([grid(end, released), np.arange(released, released + 20e-6, 10e-9)]))
    vddd = np.interp(t, [0, START, START + ramp], [0, 0, FULL_VDDD])
    hold = VDD * np.clip(0.5 - (t - released) / hold_edge, 0, 1)
    iout = np.where(t < released, 0.003e-6, end_current)
    iout = iout + bump_lsb * NOMINAL_LSB * np.exp(-((t - released - 5e-6) / 1e-6) ** 2)
    iout = iout + creep_lsb * NOMINAL_LSB * np.clip((t - end + 30e-6) / 30e-6, 0, 1)
    return {"time": t, "vdd": np.full_like(t, VDD), "vddd": vddd, "hold": hold, "iout": iout,
            "faults": np.full_like(t, faults)}


def falls(dark_delays, slow_hold_edge=100e-6):
    tables = {}
    for name, ramp in RAMPS.items():
        edge = slow_hold_edge if name == SLOWEST else 10e-9
        tables[name] = fall_table(ramp, dark_delays[name], edge)
    return tables


# last_crossing

def test_crossing_of_a_line_is_exact():
    t = np.linspace(0, 1, 11)
    assert brownout.last_crossing(t, 1 - t, 0.25, falling=True) == pytest.approx(0.75, abs=1e-12)
    assert brownout.last_crossing(t, t, 0.25, falling=False) == pytest.approx(0.25, abs=1e-12)


def test_crossing_is_the_last_one():
    t = np.linspace(0, 4, 401)
    glitch = np.interp(t, [0, 1, 1.5, 2, 3, 4], [0, 0, 2, 0, 0, 2])
    assert brownout.last_crossing(t, glitch, 1, falling=False) == pytest.approx(3.5, abs=1e-9)


def test_crossing_in_the_wrong_direction_has_no_time():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="already"):
        brownout.last_crossing(t, t, 0.25, falling=True)
    with pytest.raises(MeasurementError, match="by 1 s"):
        brownout.last_crossing(t, t, 2, falling=False)


def test_crossing_of_a_garbled_trace_has_no_time():
    t = np.linspace(0, 1, 11)
    v = 1 - t
    v[4] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        brownout.last_crossing(t, v, 0.25, falling=True)
    with pytest.raises(MeasurementError, match="increase"):
        brownout.last_crossing(t[::-1], 1 - t, 0.25, falling=True)


# figures

DELAYS = {"1us": 0.4e-6, "100us": 0.15e-6, "1000us": 0.05e-6}


def test_figures_of_known_falls_and_rise():
    results = brownout.figures(falls(DELAYS), SLOWEST, rise_table())

    # A slow hold edge puts vdd or 0 in place of vdd/2 about 60 mV off
    assert results["hold_trip_v"] == pytest.approx(TRIP, abs=1e-3)
    assert results["release_v"] == pytest.approx(RELEASE, abs=1e-3)

    # vddd where the output reaches 1 LSB, which 2 LSB or 0.5 LSB would move by 69 ns
    slope = FULL_VDDD / RAMPS[SLOWEST]
    assert results["trip_v"] == pytest.approx(TRIP - slope * DELAYS[SLOWEST], abs=2e-6)
    for name, delay in DELAYS.items():
        assert results["falls"][name]["dark_s"] == pytest.approx(delay, abs=2e-9)

    assert results["worst"] == "1us"
    assert results["dark_s"] == pytest.approx(0.4e-6, abs=2e-9)


def test_return_peak_over_the_final_current():
    results = brownout.figures(falls(DELAYS), SLOWEST, rise_table(bump_lsb=0.3))
    assert results["return_peak_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert results["return_lsb"] == pytest.approx(CODE_CURRENT / NOMINAL_LSB, rel=1e-9)
    flat = brownout.figures(falls(DELAYS), SLOWEST, rise_table())
    assert flat["return_peak_lsb"] == pytest.approx(0, abs=1e-9)


def test_rise_read_from_the_brownout_that_a_fall_leaves():
    # The deck opens the rise at the code with hold low, then drops vddd before the rise
    plain = rise_table(bump_lsb=0.3)
    lead = np.arange(0, START / 2, 0.1e-6)
    opened = {name: np.concatenate([np.full_like(lead, values[0]), values[1:]]) for name, values in plain.items()}
    opened["time"] = np.concatenate([lead, plain["time"][1:] + START / 2])
    opened["vddd"][:len(lead)] = FULL_VDDD
    opened["hold"][:len(lead)] = 0.0
    opened["iout"][:len(lead)] = CODE_CURRENT + 2 * NOMINAL_LSB
    results = brownout.figures(falls(DELAYS), SLOWEST, opened)
    reference = brownout.figures(falls(DELAYS), SLOWEST, plain)
    assert results["return_peak_lsb"] == pytest.approx(reference["return_peak_lsb"], abs=1e-6)
    assert results["release_v"] == pytest.approx(reference["release_v"], abs=1e-6)


def test_rise_still_moving_at_its_end_has_no_figures():
    with pytest.raises(MeasurementError, match="still moving by 0.0833 LSB"):
        brownout.figures(falls(DELAYS), SLOWEST, rise_table(creep_lsb=0.5))


@pytest.mark.parametrize("worst", ["1us", "1000us"])
def test_worst_dark_time_in_either_order(worst):
    delays = {name: 0.1e-6 for name in RAMPS}
    delays[worst] = 0.7e-6
    tables = falls(delays)
    ordered = {name: tables[name] for name in (sorted(RAMPS) if worst == "1us" else reversed(sorted(RAMPS)))}
    results = brownout.figures(ordered, SLOWEST, rise_table())
    assert results["worst"] == worst
    assert results["dark_s"] == pytest.approx(0.7e-6, abs=2e-9)


def test_fall_that_stays_lit_has_no_figures():
    tables = falls(DELAYS)
    tables["100us"]["iout"] = np.full_like(tables["100us"]["iout"], CODE_CURRENT)
    with pytest.raises(MeasurementError, match="not at or under"):
        brownout.figures(tables, SLOWEST, rise_table())


def test_fall_that_starts_off_the_code_has_no_figures():
    tables = falls(DELAYS)
    tables["1us"]["iout"] = tables["1us"]["iout"] / 2
    with pytest.raises(MeasurementError, match="not near code 1023"):
        brownout.figures(tables, SLOWEST, rise_table())


def test_rise_that_misses_the_code_has_no_figures():
    with pytest.raises(MeasurementError, match="the rise ends"):
        brownout.figures(falls(DELAYS), SLOWEST, rise_table(end_current=CODE_CURRENT - NOMINAL_LSB))
    with pytest.raises(MeasurementError, match="latch outputs wrong"):
        brownout.figures(falls(DELAYS), SLOWEST, rise_table(faults=1))


def test_missing_slowest_fall_has_no_figures():
    tables = falls(DELAYS)
    del tables[SLOWEST]
    with pytest.raises(MeasurementError, match="no fall named"):
        brownout.figures(tables, SLOWEST, rise_table())


# post script

def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path):
    for name, table in falls(DELAYS).items():
        write_table(tmp_path / f"brownout_fall_{name}.txt", table)
    write_table(tmp_path / "brownout_rise_1000us.txt", rise_table())
    return tmp_path


def test_post_prints_the_four_figures(run_post, run_folder):
    write_table(run_folder / "brownout_rise_1000us.txt", rise_table(bump_lsb=0.3))
    result = run_post("brownout_post.py")
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"brownout_trip_v", "hold_release_v", "brownout_dark_us",
                                   "brownout_return_peak_lsb"}
    assert result.figures["hold_release_v"] == pytest.approx(RELEASE, abs=1e-3)
    assert result.figures["brownout_dark_us"] == pytest.approx(0.4, abs=0.002)
    assert result.figures["brownout_return_peak_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_post_fails_without_a_fall(run_post, run_folder):
    (run_folder / "brownout_fall_100us.txt").unlink()
    result = run_post("brownout_post.py")
    assert result.returncode != 0
    assert result.figures == {}
    assert "brownout_fall_100us.txt" in result.stderr


def test_post_fails_on_a_garbled_rise(run_post, run_folder):
    path = run_folder / "brownout_rise_1000us.txt"
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = run_post("brownout_post.py")
    assert result.returncode != 0
    assert result.figures == {}
    assert "line 51" in result.stderr
