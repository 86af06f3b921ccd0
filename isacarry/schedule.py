"""Whole-circuit timing shared by the stimulus generator and the post scripts."""

from typing import NamedTuple

from .errors import MeasurementError
from .linearity import NOMINAL_LSB

# Clock and stimulus sources
CLOCK_PERIOD = 20e-9
CLOCK_FIRST_RISE = 10e-9
SOURCE_RESISTANCE = 50.0
SOURCE_EDGE = 0.1e-9

# Input register at t_apply + 10 ns, output register one period later
LATENCY = 30e-9

# Reset and read windows
RESET_TIME = 1e-6
READ_WINDOW = 5e-9

# Times are compared with this slack, since they come back from SPICE tables as floats
TIME_TOLERANCE = 1e-15

# func: codes from the top down, then low codes slowed by their own current into the load
SHORT_SLOT = 40e-9
LONG_SLOT = 200e-9
FUNC_SHORT_CODES = (1023, 1022, 1008, 1007, 513, 512, 511, 256, 255, 32, 31, 17, 16, 15)
FUNC_LONG_CODES = (3, 2, 1)

# typ: full scale, then both sides of every segment boundary from the top down
TYP_CODES = (1023,) + tuple(code for k in range(63, 0, -1) for code in (16 * k, 16 * k - 1))

# carry: 511 out of reset, up to 512, back to 511
CARRY_RESET_TIME = 1e-6
CARRY_LOW = 511
CARRY_HIGH = 512
CARRY_UP_EDGE = 1.430e-6
CARRY_BACK_EDGE = 1.630e-6
CARRY_STOP = 1.830e-6
SETTLE_BAND = 0.5 * NOMINAL_LSB


class Slot(NamedTuple):
    """One code held from the output register's edge t_edge for length seconds."""

    code: int
    t_edge: float
    length: float

    @property
    def t_apply(self):
        return self.t_edge - LATENCY

    @property
    def t_end(self):
        return self.t_edge + self.length


def on_falling_edge(t):
    """True when t is a falling clock edge, where code and rst_n may change."""
    periods = t / CLOCK_PERIOD
    return abs(periods - round(periods)) * CLOCK_PERIOD < TIME_TOLERANCE


def _check_apply_time(t):
    if not on_falling_edge(t):
        raise MeasurementError(f"{t:.4g} s is not a falling clock edge (a multiple of 20 ns)")


def func_slots(reset_time=RESET_TIME):
    """The func slots in visiting order, the first code applied as rst_n is released."""
    _check_apply_time(reset_time)
    slots = []
    t_edge = round(reset_time + LATENCY, 15)
    for code in FUNC_SHORT_CODES + FUNC_LONG_CODES:
        length = SHORT_SLOT if code in FUNC_SHORT_CODES else LONG_SLOT
        slots.append(Slot(code, t_edge, length))
        t_edge = round(t_edge + length, 15)
    return slots


def typ_slots(reset_time=RESET_TIME):
    """The make typ slots, 40 ns each, the first code applied as rst_n is released."""
    _check_apply_time(reset_time)
    first_edge = reset_time + LATENCY
    return [Slot(code, round(first_edge + index * SHORT_SLOT, 15), SHORT_SLOT)
            for index, code in enumerate(TYP_CODES)]


def func_zero_window(reset_time=RESET_TIME):
    """Start and end of the code 0 read, the last 5 ns of reset."""
    _check_apply_time(reset_time)
    return reset_time - READ_WINDOW, reset_time


def func_stop_time(reset_time=RESET_TIME):
    """Earliest end of the func run, 5 ns after the last slot."""
    return func_slots(reset_time)[-1].t_end + READ_WINDOW


def carry_slots():
    """511 from reset, 512 and 511 again, each slot ending at the next edge."""
    first_edge = round(CARRY_RESET_TIME + LATENCY, 15)
    slots = [
        Slot(CARRY_LOW, first_edge, round(CARRY_UP_EDGE - first_edge, 15)),
        Slot(CARRY_HIGH, CARRY_UP_EDGE, round(CARRY_BACK_EDGE - CARRY_UP_EDGE, 15)),
        Slot(CARRY_LOW, CARRY_BACK_EDGE, round(CARRY_STOP - CARRY_BACK_EDGE, 15)),
    ]
    for slot in slots:
        _check_apply_time(slot.t_apply)
    return slots
