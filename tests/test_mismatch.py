"""Figures of a full sweep on staircases with known errors, their spread, and the run logs they come from."""

import numpy as np
import pytest

from isacarry import MeasurementError
from isacarry.linearity import NOMINAL_LSB
from isacarry.mismatch import check_static, deck_seed, read_figures, sample_runs, spread, sweep_figures

# Well under a factor of 2 of every error placed below
TOLERANCE = 0.01


def staircase(extra_steps, bow=0.0):
    """Currents at all codes, shuffled: 1 LSB a code, extra LSB on the step into each given code,
    and a parabolic bow of the given height at mid-scale."""
    codes = np.random.default_rng(11).permutation(1024)
    extra = np.array([sum(size for upper, size in extra_steps.items() if code >= upper) for code in codes])
    parabola = 4 * bow * codes * (1023 - codes) / 1023**2
    return codes, (codes + extra + parabola) * NOMINAL_LSB


@pytest.mark.parametrize("steps, code, size", [
    ({512: 0.5, 300: -0.3}, 512, 0.5),
    ({512: 0.3, 300: -0.5}, 300, -0.5),
    ({100: 0.25, 700: 0.2}, 100, 0.25),
    ({100: 0.2, 700: 0.25}, 700, 0.25),
])
def test_worst_step_in_both_orders(steps, code, size):
    figures = sweep_figures(*staircase(steps))
    assert figures.dnl_code == code
    assert figures.dnl == pytest.approx(size, abs=TOLERANCE)


def test_boundary_dnl_ignores_steps_inside_a_segment():
    figures = sweep_figures(*staircase({100: 0.8, 256: 0.3}))
    assert (figures.dnl_code, figures.boundary_code) == (100, 256)
    assert figures.dnl == pytest.approx(0.8, abs=TOLERANCE)
    assert figures.boundary_dnl == pytest.approx(0.3, abs=TOLERANCE)


@pytest.mark.parametrize("bow", [0.6, -0.6])
def test_inl_of_a_bow(bow):
    figures = sweep_figures(*staircase({}, bow=bow))
    assert figures.inl == pytest.approx(bow, abs=TOLERANCE)
    assert abs(figures.inl_code - 511.5) <= 1


def test_inl_is_endpoint_so_gain_and_offset_are_none():
    codes, currents = staircase({})
    figures = sweep_figures(codes, 3e-9 + 1.04 * currents)
    assert abs(figures.inl) < 1e-6 and abs(figures.dnl) < 1e-6
    assert figures.monotonic


def test_monotonic_until_a_step_falls():
    figures = sweep_figures(*staircase({600: -0.9}))
    assert figures.monotonic
    assert figures.smallest_step == pytest.approx(0.1, abs=TOLERANCE)

    figures = sweep_figures(*staircase({600: -1.2}))
    assert not figures.monotonic
    assert figures.smallest_step_code == 600
    assert figures.smallest_step == pytest.approx(-0.2, abs=TOLERANCE)


def test_missing_or_repeated_code_fails():
    codes, currents = staircase({})
    keep = codes != 777
    with pytest.raises(MeasurementError, match="missing code 777"):
        sweep_figures(codes[keep], currents[keep])
    with pytest.raises(MeasurementError, match="more than once"):
        sweep_figures(np.append(codes, 5), np.append(currents, currents[0]))


def test_spread():
    values = [0.2, 0.4, 0.6, 0.8, 1.2]
    result = spread(values)
    assert result.count == 5
    assert result.median == pytest.approx(0.6)
    assert result.percentile_95 == pytest.approx(0.8 + 0.8 * 0.4)
    assert result.largest == pytest.approx(1.2)
    assert result.within_one == pytest.approx(0.8)
    assert result.within_half == pytest.approx(0.4)


def test_spread_counts_a_value_on_the_limit_as_within():
    assert spread([0.5, 1.0, 1.5]).within_one == pytest.approx(2 / 3)
    assert spread([0.5, 1.0, 1.5]).within_half == pytest.approx(1 / 3)


@pytest.mark.parametrize("values", [[], [0.3, float("nan")], [0.3, -0.1]])
def test_spread_rejects_bad_values(values):
    with pytest.raises(MeasurementError):
        spread(values)


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("# worst step 511 to 512 with DNL +0.1 LSB\ndnl_lsb = 0.1234\nseed = 3\n")
    assert read_figures(log) == {"dnl_lsb": 0.1234, "seed": 3.0}


@pytest.mark.parametrize("text, message", [
    ("dnl_lsb = 0.1\ndnl_lsb = 0.2\n", "twice"),
    ("dnl_lsb = 0.1x\n", "not a number"),
    ("dnl_lsb = nan\n", "nan"),
])
def test_read_figures_rejects_garbled_logs(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_figures(log)


def test_read_figures_of_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_figures(tmp_path / "post.log")


def test_sample_runs(tmp_path):
    for sample in (1, 2, 3):
        (tmp_path / f"slow_sample_{sample}").mkdir()
    assert [run.name for run in sample_runs(tmp_path, "slow", 3)] == ["slow_sample_1", "slow_sample_2",
                                                                     "slow_sample_3"]
    with pytest.raises(MeasurementError, match="slow_sample_4"):
        sample_runs(tmp_path, "slow", 4)
    with pytest.raises(MeasurementError, match="typ_sample_1"):
        sample_runs(tmp_path, "typ", 1)


def test_deck_seed(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss\n.option seed=12 reltol=1e-4 method=gear\n.option klu rshunt=1e12\n")
    assert deck_seed(tmp_path) == 12
    deck.write_text("* run at ss\n.option reltol=1e-4\n")
    with pytest.raises(MeasurementError, match="0 seed options"):
        deck_seed(tmp_path)


def test_check_static(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    check_static(log)
    log.write_text(log.read_text() + "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasurementError, match="1 operating points"):
        check_static(log)
    with pytest.raises(MeasurementError, match="cannot read"):
        check_static(tmp_path / "missing.log")
