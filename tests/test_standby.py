import math

import numpy as np
import pytest

from isacarry import standby
from isacarry.errors import MeasurementError

LSB = 0.9766e-6
VDD = 3.0
T_DISABLE = 5e-6
T_ENABLE = 100e-6
T_END = 140e-6
EDGE = 2e-9


def trace(before_lsb=1000, dark_tau=30e-9, rise_tau=1e-6, off_bump_lsb=0.0, on_bump_lsb=0.0):
    t = np.unique(np.concatenate([np.linspace(0, T_END, 200001),
                                  np.linspace(T_DISABLE - 20e-9, T_DISABLE + 2e-6, 20001)]))
    dis = np.interp(t, [0, T_DISABLE, T_DISABLE + EDGE, T_ENABLE, T_ENABLE + EDGE, T_END],
                    [0, 0, VDD, VDD, 0, 0])
    start = T_DISABLE + EDGE / 2 + 10e-9
    iout = np.where(t < start, 1.0, np.exp(-np.maximum(t - start, 0) / dark_tau))
    on = t > T_ENABLE + EDGE / 2
    iout = np.where(on, 1 - np.exp(-np.maximum(t - T_ENABLE - EDGE / 2, 0) / rise_tau), iout)
    iout = iout * before_lsb * LSB
    iout += off_bump_lsb * LSB * np.exp(-((t - (T_DISABLE + EDGE / 2 + 5e-9)) / 1e-9) ** 2)
    iout += on_bump_lsb * LSB * np.exp(-((t - (T_ENABLE + 30e-6)) / 0.5e-6) ** 2)
    return t, dis, iout


def test_dark_time_and_settling_of_exponentials():
    t, dis, iout = trace()
    result = standby.figures(t, dis, iout, VDD, LSB)
    assert result["dis_dark_s"] == pytest.approx(10e-9 + 30e-9 * math.log(1000), abs=0.5e-9)
    assert result["en_settle_s"] == pytest.approx(1e-6 * math.log(2000), rel=0.01)
    assert result["before_lsb"] == pytest.approx(1000, rel=1e-6)
    assert result["final_lsb"] == pytest.approx(1000, rel=1e-6)
    assert result["dis_peak_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["en_peak_lsb"] == pytest.approx(0, abs=1e-6)


def test_slower_turn_off_takes_twice_as_long():
    fast = standby.figures(*trace(dark_tau=30e-9), VDD, LSB)
    slow = standby.figures(*trace(dark_tau=60e-9), VDD, LSB)
    assert slow["dis_dark_s"] - 10e-9 == pytest.approx(2 * (fast["dis_dark_s"] - 10e-9), rel=0.01)


def test_bumps_on_both_edges():
    t, dis, iout = trace(off_bump_lsb=0.7, on_bump_lsb=0.3)
    result = standby.figures(t, dis, iout, VDD, LSB)
    assert result["dis_peak_lsb"] == pytest.approx(0.7, abs=0.01)
    assert result["en_peak_lsb"] == pytest.approx(0.3, abs=0.01)


def test_output_never_dark_fails():
    t, dis, iout = trace()
    iout = np.where((t > T_DISABLE) & (t < T_ENABLE), 5 * LSB, iout)
    with pytest.raises(MeasurementError, match="still above 1 LSB in the second half"):
        standby.figures(t, dis, iout, VDD, LSB)


def test_dis_inverted_fails():
    t, dis, iout = trace()
    with pytest.raises(MeasurementError):
        standby.figures(t, VDD - dis, iout, VDD, LSB)


def test_unsettled_end_fails():
    t, dis, iout = trace(rise_tau=20e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        standby.figures(t, dis, iout, VDD, LSB)


def test_garbled_trace_fails():
    t, dis, iout = trace()
    iout[5000] = np.nan
    with pytest.raises(MeasurementError):
        standby.figures(t, dis, iout, VDD, LSB)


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
