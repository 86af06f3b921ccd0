#!/usr/bin/env python3
"""Code error of the whole DAC over the func bench's slots."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, linearity, report, schedule, settling  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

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
    current = settling.mean(t, i, t_end - schedule.READ_WINDOW, t_end)
    tau = settling.load_tau(max(current, TAU_CURRENT_FLOOR), temperature)
    return Reading(code, t_end, current, settling.remaining_error(t, i, t_end, tau),
                   settling.slot_settled(t, i, t_end, tau, NOMINAL_LSB))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset-time", type=float, default=schedule.RESET_TIME,
                        help="release of rst_n in seconds (default 1e-6)")
    arguments = parser.parse_args()

    folder = bench.run_folder()
    temperature = bench.environment_number("SIGNOFF_TEMP")
    slots = schedule.func_slots(arguments.reset_time)
    table = data.read_table(folder / "func.txt", ["time", "iout"], min_rows=2)
    t = table["time"]
    i = table["iout"]
    stop = schedule.func_stop_time(arguments.reset_time)
    if t[-1] < stop - schedule.TIME_TOLERANCE:
        raise MeasurementError(f"func.txt ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.0f} ns")

    # Code 0 from the end of reset, then every slot
    _, reset_end = schedule.func_zero_window(arguments.reset_time)
    readings = [read(t, i, 0, reset_end, temperature)]
    readings += [read(t, i, slot.code, slot.t_end, temperature) for slot in slots]

    codes = [reading.code for reading in readings]
    currents = [reading.current for reading in readings]
    inl = linearity.inl(codes, currents)

    # Slot table
    report.note("code    end (ns)   current (uA)   INL (LSB)   tail (LSB)")
    for reading, error in zip(readings, inl):
        status = "" if reading.settled else "   unsettled"
        report.note(f"{reading.code:4d}  {reading.t_end * 1e9:10.1f}  {reading.current * 1e6:13.5f}"
                    f"  {error:+10.4f}  {reading.tail / NOMINAL_LSB:11.4f}{status}")

    unsettled = [reading for reading in readings if not reading.settled]
    if unsettled:
        listed = ", ".join(
            f"code {reading.code} ending at {reading.t_end * 1e9:.0f} ns with a tail of "
            f"{reading.tail / NOMINAL_LSB:.3f} LSB" for reading in unsettled)
        report.note(f"unsettled against 0.05 LSB, so no code_error_lsb: {listed}")
    else:
        report.figure("code_error_lsb", max(abs(error) for error in inl))

    by_code = {reading.code: reading for reading in readings}
    for code, name in ((0, "code_0_lsb"), (1, "code_1_lsb")):
        if by_code[code].settled:
            report.figure(name, by_code[code].current / NOMINAL_LSB)


if __name__ == "__main__":
    bench.run(main, "func_post")
