#!/usr/bin/env python3
"""Code error of the whole DAC over the func bench's slots."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, linearity, report, schedule, settling  # noqa: E402
from isacarry.readings import read_run, unsettled_note  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402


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
    readings = read_run(t, i, arguments.reset_time, slots, temperature)

    codes = [reading.code for reading in readings]
    currents = [reading.current for reading in readings]
    inl = linearity.inl(codes, currents)

    # Slot table
    report.note("code    end (ns)   current (uA)   INL (LSB)   tail (LSB)")
    for reading, error in zip(readings, inl):
        status = "" if reading.settled else "   unsettled"
        report.note(f"{reading.code:4d}  {reading.t_end * 1e9:10.1f}  {reading.current * 1e6:13.5f}"
                    f"  {error:+10.4f}  {reading.tail / NOMINAL_LSB:11.4f}{status}")

    unsettled = unsettled_note(readings)
    if unsettled:
        report.note(f"{unsettled}, so no code_error_lsb")
    else:
        report.figure("code_error_lsb", max(abs(error) for error in inl))

    # Largest spike at a code change, from each reading to the next slot
    spikes = [(settling.spike(t, i, slot.t_edge, slot.t_end, before.current, after.current), before, after)
              for slot, before, after in zip(slots, readings, readings[1:])]
    largest, before, after = max(spikes, key=lambda entry: abs(entry[0]))
    report.note(f"# largest spike {largest / NOMINAL_LSB:+.1f} LSB at {before.code} to {after.code}")
    report.figure("spike_lsb", abs(largest) / NOMINAL_LSB)

    by_code = {reading.code: reading for reading in readings}
    for code, name in ((0, "code_0_lsb"), (1, "code_1_lsb")):
        if by_code[code].settled:
            report.figure(name, by_code[code].current / NOMINAL_LSB)


if __name__ == "__main__":
    bench.run(main, "func_post")
