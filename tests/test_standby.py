import math

import numpy as np
import pytest

from isacarry import standby
from isacarry.errors import MeasurementError
from isacarry.linearity import NOMINAL_LSB

LSB = NOMINAL_LSB
VDD = 3.0
EDGE = 2e-9
LEAD = 5e-6
QUIET = 30e-6
LEVEL = 1000
SETTLE_FACTOR = math.log(2 * LEVEL)

# A short schedule for the splitting, the standby first as in the bench
SHORT = (100e-6, 1e-6, 3e-6)


def trace(widths=standby.WIDTHS, quiet=QUIET, level_lsb=LEVEL, dark_tau=30e-9, rise_taus=None, bumps=None,
          returns=None, off_bump_lsb=0.0):
    """dis pulsing through each width with 2 ns edges and the output of a known return after each.

    The output turns off 10 ns after dis passes half its swing and decays with
    dark_tau. From the enable it rises from zero to the event's return, by
    default level_lsb, with the event's time constant, and a Gaussian bump of
    the event's height sits 20 us after it.
    """
    rise_taus = rise_taus or [1e-6] * len(widths)
    bumps = bumps or [0.0] * len(widths)
    returns = returns or [level_lsb] * len(widths)
    quiet = np.broadcast_to(quiet, len(widths))
    rises = LEAD + np.concatenate([[0], np.cumsum(np.add(widths, quiet))[:-1]])
    falls = rises + np.asarray(widths)
    end = falls[-1] + quiet[-1]

    pieces = [np.arange(0, end, 20e-9), [end]]
    for rise, fall in zip(rises, falls):
        pieces += [np.arange(rise - 20e-9, rise + 1e-6, 0.5e-9), np.arange(fall - 20e-9, fall + 50e-9, 0.5e-9)]
    t = np.unique(np.round(np.concatenate(pieces), 13))
    t = t[t <= end]

    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    corners.append((end + 1, 0.0))
    dis = np.interp(t, *zip(*corners))

    iout = np.full_like(t, float(level_lsb))
    for rise, fall, tau, back in zip(rises, falls, rise_taus, returns):
        off, on = rise + EDGE / 2 + 10e-9, fall + EDGE / 2
        during = (t >= off) & (t < on)
        iout[during] = level_lsb * np.exp(-(t[during] - off) / dark_tau)
        after = t >= on
        iout[after] = back * (1 - np.exp(-(t[after] - on) / tau))
    iout *= LSB
    for fall, bump in zip(falls, bumps):
        iout += bump * LSB * np.exp(-((t - (fall + EDGE / 2 + 20e-6)) / 0.5e-6) ** 2)
    iout += off_bump_lsb * LSB * np.exp(-((t - (rises[0] + EDGE / 2 + 5e-9)) / 1e-9) ** 2)
    return t, dis, iout


# one standby

def test_dark_time_and_settling_of_exponentials():
    result = standby.figures(*trace(SHORT[:1]), VDD, LSB, widths=SHORT[:1])
    assert result["dis_dark_s"] == pytest.approx(10e-9 + 30e-9 * math.log(LEVEL), abs=0.5e-9)
    assert result["en_settle_s"] == pytest.approx(1e-6 * SETTLE_FACTOR, rel=0.01)
    assert result["before_lsb"] == pytest.approx(LEVEL, rel=1e-6)
    assert result["events"][0]["final_lsb"] == pytest.approx(LEVEL, rel=1e-6)
    assert result["dis_peak_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["en_peak_lsb"] == pytest.approx(0, abs=1e-6)


def test_slower_turn_off_takes_twice_as_long():
    fast = standby.figures(*trace(SHORT[:1], dark_tau=30e-9), VDD, LSB, widths=SHORT[:1])
    slow = standby.figures(*trace(SHORT[:1], dark_tau=60e-9), VDD, LSB, widths=SHORT[:1])
    assert slow["dis_dark_s"] - 10e-9 == pytest.approx(2 * (fast["dis_dark_s"] - 10e-9), rel=0.01)


def test_bumps_on_both_edges():
    t, dis, iout = trace(SHORT[:1], off_bump_lsb=0.7, bumps=[0.3])
    result = standby.figures(t, dis, iout, VDD, LSB, widths=SHORT[:1])
    assert result["dis_peak_lsb"] == pytest.approx(0.7, abs=0.01)
    assert result["en_peak_lsb"] == pytest.approx(0.3, abs=0.01)


def test_output_never_dark_fails():
    t, dis, iout = trace(SHORT[:1])
    iout = np.where((t > LEAD + 10e-9) & (t < LEAD + SHORT[0]), 5 * LSB, iout)
    with pytest.raises(MeasurementError, match="still above 1 LSB in the second half"):
        standby.figures(t, dis, iout, VDD, LSB, widths=SHORT[:1])


# the bench's disables

def test_each_width_has_its_own_event():
    taus = [1.0e-6, 0.5e-6, 0.7e-6, 1.5e-6, 0.6e-6, 0.8e-6, 0.9e-6]
    bumps = [0.1, 0.0, 0.2, 0.05, 0.45, 0.3, 0.15]
    result = standby.figures(*trace(rise_taus=taus, bumps=bumps), VDD, LSB)
    assert [event["width_s"] for event in result["events"]] == list(standby.WIDTHS)
    for event, tau, bump in zip(result["events"], taus, bumps):
        assert event["en_settle_s"] == pytest.approx(tau * SETTLE_FACTOR, rel=0.01)
        assert event["en_peak_lsb"] == pytest.approx(bump, abs=0.01)
        assert event["final_lsb"] == pytest.approx(LEVEL, rel=1e-6)
    assert result["en_settle_s"] == pytest.approx(1.5e-6 * SETTLE_FACTOR, rel=0.01)
    assert result["en_peak_lsb"] == pytest.approx(0.45, abs=0.01)
    assert result["standby_s"] == 1e-3
    assert result["dis_dark_s"] == pytest.approx(10e-9 + 30e-9 * math.log(LEVEL), abs=0.5e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_event_in_either_order(swap):
    slow = (1.5e-6, 0.1)
    high = (0.5e-6, 0.4)
    events = [(1e-6, 0.2), high, slow] if swap else [(1e-6, 0.2), slow, high]
    taus, bumps = zip(*events)
    result = standby.figures(*trace(SHORT, rise_taus=list(taus), bumps=list(bumps)), VDD, LSB, widths=SHORT)
    assert result["en_settle_s"] == pytest.approx(1.5e-6 * SETTLE_FACTOR, rel=0.01)
    assert result["en_peak_lsb"] == pytest.approx(0.4, abs=0.01)


def test_width_names():
    assert [standby.width_name(width) for width in standby.WIDTHS] == [
        "1 ms", "20 ns", "100 ns", "300 ns", "1 us", "3 us", "10 us"]


def test_missing_pulse_fails():
    widths = standby.WIDTHS[:3] + standby.WIDTHS[4:]
    with pytest.raises(MeasurementError, match="dis holds 6 pulses, 7 planned"):
        standby.figures(*trace(widths), VDD, LSB)


def test_pulse_of_the_wrong_width_fails():
    widths = list(standby.WIDTHS)
    widths[3] = 600e-9
    with pytest.raises(MeasurementError, match="pulse 4 of dis is 600 ns wide, 300 ns planned"):
        standby.figures(*trace(widths), VDD, LSB)


def test_quiet_time_too_short_fails():
    quiet = [QUIET] * len(standby.WIDTHS)
    quiet[2] = 8e-6
    with pytest.raises(MeasurementError, match="100 ns disable: only 7.99 us after the enable"):
        standby.figures(*trace(quiet=quiet), VDD, LSB)


def test_unsettled_event_fails():
    taus = [1e-6] * len(standby.WIDTHS)
    taus[5] = 20e-6
    with pytest.raises(MeasurementError, match="3 us disable: still moving"):
        standby.figures(*trace(rise_taus=taus), VDD, LSB)


def test_output_stuck_after_a_short_disable_fails():
    returns = [LEVEL] * len(standby.WIDTHS)
    returns[2] = LEVEL / 2
    with pytest.raises(MeasurementError, match="100 ns disable: the output returns to 500.00 LSB from 1000.00 LSB"):
        standby.figures(*trace(returns=returns), VDD, LSB)


def test_dis_inverted_fails():
    t, dis, iout = trace(SHORT)
    with pytest.raises(MeasurementError, match="start and end under"):
        standby.figures(t, VDD - dis, iout, VDD, LSB, widths=SHORT)


def test_garbled_trace_fails():
    t, dis, iout = trace(SHORT)
    iout[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        standby.figures(t, dis, iout, VDD, LSB, widths=SHORT)


# over the codes

def test_worst_of_the_codes_in_both_orders():
    low = {"dis_dark_s": 100e-9, "dis_peak_lsb": 0.2, "en_settle_s": 3e-6, "en_peak_lsb": 0.1}
    high = {"dis_dark_s": 150e-9, "dis_peak_lsb": 0.4, "en_settle_s": 5e-6, "en_peak_lsb": 0.3}
    for results in ({1023: low, 16: high}, {1023: high, 16: low}):
        figures = standby.combined(results, 1023)
        assert figures["dis_peak_lsb"] == 0.4
        assert figures["en_settle_us"] == pytest.approx(5)
        assert figures["en_peak_lsb"] == 0.3
        assert figures["dis_dark_ns"] == pytest.approx(results[1023]["dis_dark_s"] * 1e9)


def test_missing_code_fails():
    with pytest.raises(MeasurementError, match="no run at code 1023"):
        standby.combined({16: {}}, 1023)


# post script

def write_table(path, t, dis, iout):
    vbp = 1.8 + dis * 0.4
    lines = [" time              dis               vbp               iout"]
    lines += [f" {a:.10e}  {b:.10e}  {c:.10e}  {d:.10e}" for a, b, c, d in zip(t, dis, vbp, iout)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path):
    t, dis, iout = trace(rise_taus=[1e-6, 0.5e-6, 0.7e-6, 1.5e-6, 0.6e-6, 0.8e-6, 0.9e-6],
                         bumps=[0.1, 0.0, 0.2, 0.05, 0.45, 0.3, 0.15])
    write_table(tmp_path / "standby_1023.txt", t, dis, iout)
    t, dis, iout = trace(level_lsb=16, dark_tau=20e-9)
    write_table(tmp_path / "standby_16.txt", t, dis, iout)
    return tmp_path


def test_post_prints_each_width_and_the_figures_once(run_post, run_folder):
    result = run_post("standby_post.py", environment={"SIGNOFF_VDD": str(VDD)})
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"dis_dark_ns", "dis_peak_lsb", "en_settle_us", "en_peak_lsb"}
    assert all(result.stdout.count(f"{name} =") == 1 for name in result.figures)
    assert result.figures["en_settle_us"] == pytest.approx(1.5 * SETTLE_FACTOR, rel=0.01)
    assert result.figures["en_peak_lsb"] == pytest.approx(0.45, abs=0.01)
    assert result.figures["dis_dark_ns"] == pytest.approx(10 + 30 * math.log(LEVEL), abs=0.5)
    for code in (1023, 16):
        for width in standby.WIDTHS:
            assert result.stdout.count(f"# code {code}, {standby.width_name(width)} disable: settled in ") == 1
    assert "# code 1023, 1 us disable: settled in 4.56 us at 1000.00 LSB, 0.450 LSB over on enable" in result.stdout


def test_post_fails_without_a_code(run_post, run_folder):
    (run_folder / "standby_16.txt").unlink()
    result = run_post("standby_post.py", environment={"SIGNOFF_VDD": str(VDD)})
    assert result.returncode != 0
    assert result.figures == {}
    assert "standby_16.txt" in result.stderr


def test_post_fails_on_a_garbled_trace(run_post, run_folder):
    path = run_folder / "standby_1023.txt"
    lines = path.read_text().split("\n")
    lines[70] = lines[70].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = run_post("standby_post.py", environment={"SIGNOFF_VDD": str(VDD)})
    assert result.returncode != 0
    assert result.figures == {}
    assert "line 71" in result.stderr


def kicked_trace(widths, kick_lsb, overshoot_lsb):
    """A kick of kick_lsb 10 to 40 ns after each rise of dis, dark from 50 ns, and a return from 2 us
    after the fall that overshoots by overshoot_lsb 5 us later."""
    edges = []
    start = LEAD
    for width in widths:
        edges.append((start, start + width))
        start += width + QUIET
    end = start
    t = np.unique(np.concatenate([np.arange(0, end, 5e-9), [end]]))
    corners = [(0.0, 0.0)]
    for rise, fall in edges:
        corners += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    corners.append((end + 1, 0.0))
    dis = np.interp(t, *zip(*corners))
    iout = np.full_like(t, float(LEVEL))
    for rise, fall in edges:
        since = t - rise
        iout[(since >= 10e-9) & (since < 40e-9)] = LEVEL + kick_lsb
        iout[(since >= 40e-9) & (t < fall + 2e-6)] = 0.0
        back = t - (fall + 2e-6)
        ramp = back >= 0
        iout[ramp] = LEVEL * (1 - np.exp(-back[ramp] / 0.3e-6)) + overshoot_lsb * np.exp(-((back[ramp] - 5e-6) / 0.5e-6) ** 2)
    return t, dis, iout * LSB


def test_kick_of_a_short_disable_counts_as_turning_off():
    widths = (100e-6, 20e-9)
    t, dis, iout = kicked_trace(widths, kick_lsb=0.6, overshoot_lsb=0.2)
    result = standby.figures(t, dis, iout, VDD, LSB, widths=widths)
    assert result["dis_peak_lsb"] == pytest.approx(0.6, abs=0.01)
    assert result["en_peak_lsb"] == pytest.approx(0.2, abs=0.02)


def test_larger_kick_of_the_short_disable_is_the_worst():
    widths = (100e-6, 20e-9)
    small = standby.figures(*kicked_trace(widths, kick_lsb=0.3, overshoot_lsb=0.1), VDD, LSB, widths=widths)
    large = standby.figures(*kicked_trace(widths, kick_lsb=0.9, overshoot_lsb=0.1), VDD, LSB, widths=widths)
    assert small["dis_peak_lsb"] == pytest.approx(0.3, abs=0.01)
    assert large["dis_peak_lsb"] == pytest.approx(0.9, abs=0.01)
