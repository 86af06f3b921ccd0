"""Whole-circuit timing of the func and carry benches."""

import pytest

from isacarry import MeasurementError, schedule


def test_first_func_slot_follows_reset_by_two_clocks():
    slots = schedule.func_slots()
    assert slots[0].code == 1023
    assert slots[0].t_apply == pytest.approx(1.0e-6, abs=1e-15)
    assert slots[0].t_edge == pytest.approx(1.030e-6, abs=1e-15)


def test_func_slot_order_and_lengths():
    slots = schedule.func_slots()
    assert [slot.code for slot in slots] == [1023, 1022, 1008, 1007, 513, 512, 511, 256, 255,
                                             32, 31, 17, 16, 15, 3, 2, 1]
    assert [round(slot.length * 1e9) for slot in slots] == [40] * 14 + [200] * 3
    for previous, slot in zip(slots, slots[1:]):
        assert slot.t_edge == pytest.approx(previous.t_end, abs=1e-15)


def test_codes_change_on_falling_edges_and_slots_start_on_rising_edges():
    for slot in schedule.func_slots(1.5e-6):
        assert schedule.on_falling_edge(slot.t_apply)
        assert not schedule.on_falling_edge(slot.t_edge)
        assert schedule.on_falling_edge(slot.t_edge - schedule.CLOCK_FIRST_RISE)


def test_func_ends_after_the_last_slot():
    assert schedule.func_slots()[-1].t_end == pytest.approx(2.190e-6, abs=1e-15)
    assert schedule.func_stop_time() == pytest.approx(2.195e-6, abs=1e-15)
    assert schedule.func_zero_window() == pytest.approx((0.995e-6, 1.0e-6), abs=1e-15)


def test_later_reset_moves_every_slot():
    early = schedule.func_slots(1.0e-6)
    late = schedule.func_slots(1.5e-6)
    for a, b in zip(early, late):
        assert b.t_edge - a.t_edge == pytest.approx(0.5e-6, abs=1e-15)


def test_reset_off_the_clock_grid_fails():
    with pytest.raises(MeasurementError, match="falling clock edge"):
        schedule.func_slots(1.01e-6)


def test_carry_edges():
    first, up, back = schedule.carry_slots()
    assert (first.code, up.code, back.code) == (511, 512, 511)
    assert first.t_edge == pytest.approx(1.030e-6, abs=1e-15)
    assert up.t_edge == pytest.approx(1.430e-6, abs=1e-15)
    assert back.t_edge == pytest.approx(1.630e-6, abs=1e-15)
    assert back.t_end == pytest.approx(1.830e-6, abs=1e-15)
    assert up.t_apply == pytest.approx(1.400e-6, abs=1e-15)
    assert schedule.SETTLE_BAND == pytest.approx(0.48828e-6, rel=1e-4)
