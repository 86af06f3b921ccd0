#!/usr/bin/env python3
"""Writes the synthetic bench tables in tests/cases that the tests read."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isacarry import schedule  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

HERE = Path(__file__).resolve().parent
BANNER = "# Written by tests/cases/make_cases.py, do not edit"
LSB = NOMINAL_LSB

# Staircases: gain 1.002 nominal LSB per code above 0.02 LSB at code 0
ZERO_OFFSET = 0.02 * LSB
GAIN = 1.002
STAIRCASE_CODES = [0, 1023] + [code for k in range(1, 64) for code in (16 * k - 1, 16 * k)]

# func: INL put in by hand at a few codes, in nominal LSB
FUNC_INL = {512: 0.30, 511: -0.12, 256: 0.10, 16: -0.05}

# Output delay and time constants of the synthetic DAC
DELAY = 3e-9
FAST_TAU = 2e-9
LOW_CODE_TAU = 15e-9


def write_table(folder, name, header, rows, corrupt=None):
    lines = [BANNER, " ".join(f"{column:<15}" for column in header).rstrip()]
    for row in rows:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    if corrupt is not None:
        index, text = corrupt
        lines[index] = text
    (folder / name).write_text("\n".join(lines) + "\n")


def staircase(extra_steps):
    """Currents of the staircase codes, with extra LSB added to the step into each given code."""
    currents = {}
    for code in STAIRCASE_CODES:
        extra = sum(size for upper, size in extra_steps.items() if code >= upper)
        currents[code] = ZERO_OFFSET + (code * GAIN + extra) * LSB
    return currents


def write_staircase(folder, name, extra_steps, corrupt=None):
    # A fixed shuffle, since a bench may sweep the codes in any order
    order = np.random.default_rng(1023).permutation(len(STAIRCASE_CODES))
    currents = staircase(extra_steps)
    rows = [(STAIRCASE_CODES[k], currents[STAIRCASE_CODES[k]]) for k in order]
    write_table(folder, name, ["code", "iout"], rows, corrupt)


def level(code):
    return ZERO_OFFSET + (code * GAIN + FUNC_INL.get(code, 0.0)) * LSB


def approach(t, t_start, start, end, tau):
    """First-order move from start to end beginning at t_start."""
    elapsed = np.maximum(t - t_start, 0.0)
    return end + (start - end) * np.exp(-elapsed / tau)


def func_grid(reset_time):
    slots = schedule.func_slots(reset_time)
    pieces = [np.arange(0.0, reset_time - 20e-9, 20e-9), np.arange(reset_time - 20e-9, reset_time, 0.25e-9)]
    for slot in slots:
        body = 2e-9 if slot.length > 100e-9 else 1e-9
        pieces.append(slot.t_edge + np.arange(0.0, slot.length - 5e-9, body))
        pieces.append(slot.t_end - 5e-9 + np.arange(0.0, 5e-9, 0.25e-9))
    stop = schedule.func_stop_time(reset_time) + 5e-9
    pieces.append(np.arange(slots[-1].t_end, stop + 0.1e-9, 0.5e-9))
    return np.unique(np.round(np.concatenate(pieces), 15))


def func_trace(reset_time, slow_tail_code=None):
    t = func_grid(reset_time)
    i = np.full(t.shape, level(0))
    previous = level(0)
    for slot in schedule.func_slots(reset_time):
        inside = t >= slot.t_edge
        tau = LOW_CODE_TAU if slot.code in schedule.FUNC_LONG_CODES else FAST_TAU
        start = slot.t_edge + DELAY
        i[inside] = approach(t[inside], start, previous, level(slot.code), tau)
        previous = level(slot.code)

    if slow_tail_code is not None:
        # A 10 ns recovery that leaves 0.6 LSB at the end of its slot and then dies out
        slot = next(slot for slot in schedule.func_slots(reset_time) if slot.code == slow_tail_code)
        start = slot.t_edge + DELAY
        size = 0.6 * LSB / (math.exp(-(slot.t_end - start) / 10e-9) - math.exp(-(slot.t_end - start) / 1e-9))
        elapsed = np.maximum(t - start, 0.0)
        i += size * (np.exp(-elapsed / 10e-9) - np.exp(-elapsed / 1e-9))
    return t, i


def carry_trace(unsettled_back=False):
    _, up, back = schedule.carry_slots()
    pieces = [np.arange(0.0, up.t_edge - 10e-9, 10e-9),
              np.arange(up.t_edge - 10e-9, up.t_edge, 0.5e-9)]
    for slot in (up, back):
        pieces.append(slot.t_edge + np.arange(0.0, 12e-9, 0.05e-9))
        pieces.append(np.arange(slot.t_edge + 12e-9, slot.t_end, 1e-9))
    pieces.append(np.arange(back.t_end - 10e-9, back.t_end + 0.1e-9, 0.25e-9))
    t = np.unique(np.round(np.concatenate(pieces), 15))

    low = ZERO_OFFSET + 511 * LSB
    high = low + LSB
    i = np.full(t.shape, low)
    after_up = t >= up.t_edge
    i[after_up] = approach(t[after_up], up.t_edge + DELAY, low, high, 3e-9)
    after_back = t >= back.t_edge
    i[after_back] = approach(t[after_back], back.t_edge + DELAY, high, low, 4e-9)

    # Triangle of 10 uA from 1 to 2 ns after the up edge, 5 fC
    offset = t - up.t_edge
    i += 10e-6 * np.clip(1.0 - np.abs(offset - 1.5e-9) / 0.5e-9, 0.0, None)

    if unsettled_back:
        # Ramp of 1 LSB/ns over the last 10 ns, so the output never stays in the band
        i += LSB * np.maximum(t - (back.t_end - 10e-9), 0.0) / 1e-9
    return t, i


def main(folder=HERE):
    # Staircases
    write_staircase(folder, "dnl_half_steps.txt", {256: 0.5, 768: -0.5})
    write_staircase(folder, "dnl_larger_first.txt", {256: 0.5, 272: -0.45})
    write_staircase(folder, "dnl_larger_second.txt", {256: 0.45, 272: -0.5})
    write_staircase(folder, "dnl_garbled.txt", {256: 0.5, 768: -0.5}, corrupt=(40, " 5.11000000e+02  4.9917e-04e"))

    # func
    t, i = func_trace(schedule.RESET_TIME)
    write_table(folder, "func_clean.txt", ["time", "iout"], zip(t, i))
    write_table(folder, "func_garbled.txt", ["time", "iout"], zip(t, i), corrupt=(300, " 1.09500000e-06"))
    t, i = func_trace(1.5e-6)
    write_table(folder, "func_late_reset.txt", ["time", "iout"], zip(t, i))
    t, i = func_trace(schedule.RESET_TIME, slow_tail_code=15)
    write_table(folder, "func_code15_tail.txt", ["time", "iout"], zip(t, i))

    # carry
    t, i = carry_trace()
    write_table(folder, "carry_clean.txt", ["time", "iout"], zip(t, i))
    write_table(folder, "carry_garbled.txt", ["time", "iout"], zip(t, i), corrupt=(500, " 1.43200000e-06  nan"))
    t, i = carry_trace(unsettled_back=True)
    write_table(folder, "carry_unsettled_back.txt", ["time", "iout"], zip(t, i))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
