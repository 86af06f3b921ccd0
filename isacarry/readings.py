"""Slot readings of the whole-circuit transients."""

from typing import NamedTuple

from . import schedule, settling
from .linearity import NOMINAL_LSB

# Floor the current at 0.05 LSB when taking tau. The code 0 read carries only
# leakage, whose tau would be seconds and would fail on solver noise, while a
# discharge of the load, which falls as n Vt C / t, still fails the test
# whenever more than 0.05 LSB of it is left.
TAU_CURRENT_FLOOR = 0.05 * NOMINAL_LSB


class Reading(NamedTuple):
    code: int
    t_end: float
    current: float
    tail: float
    settled: bool


def read(t, i, code, t_end, temperature):
    """The mean over the last 5 ns before t_end, and whether the slot had settled there."""
    current = settling.mean(t, i, t_end - schedule.READ_WINDOW, t_end)
    tau = settling.load_tau(max(current, TAU_CURRENT_FLOOR), temperature)
    return Reading(code, t_end, current, settling.remaining_error(t, i, t_end, tau),
                   settling.slot_settled(t, i, t_end, tau, NOMINAL_LSB))


def read_run(t, i, reset_time, slots, temperature):
    """Code 0 from the end of reset, then every slot in order."""
    _, reset_end = schedule.func_zero_window(reset_time)
    readings = [read(t, i, 0, reset_end, temperature)]
    readings += [read(t, i, slot.code, slot.t_end, temperature) for slot in slots]
    return readings


def unsettled_note(readings):
    """A plain line naming each unsettled reading, or None when all settled."""
    unsettled = [reading for reading in readings if not reading.settled]
    if not unsettled:
        return None
    listed = ", ".join(
        f"code {reading.code} ending at {reading.t_end * 1e9:.0f} ns with a tail of "
        f"{reading.tail / NOMINAL_LSB:.3f} LSB" for reading in unsettled)
    return f"unsettled against 0.05 LSB: {listed}"
