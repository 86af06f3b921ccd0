#!/usr/bin/env python3
"""DNL and INL of the whole DAC with its logic at both sides of every segment boundary."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, linearity, report, schedule  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.readings import read_run, unsettled_note  # noqa: E402


def main():
    folder = bench.run_folder()
    temperature = bench.environment_number("SIGNOFF_TEMP")
    slots = schedule.typ_slots()
    table = data.read_table(folder / "typ.txt", ["time", "iout"], min_rows=2)
    t = table["time"]
    i = table["iout"]
    stop = slots[-1].t_end
    if t[-1] < stop - schedule.TIME_TOLERANCE:
        raise MeasurementError(f"typ.txt ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.0f} ns")

    readings = read_run(t, i, schedule.RESET_TIME, slots, temperature)
    codes = [reading.code for reading in readings]
    currents = [reading.current for reading in readings]
    inl = dict(zip(codes, linearity.inl(codes, currents)))
    dnl = linearity.boundary_dnl(codes, currents)

    # Boundary table
    report.note("boundary   DNL (LSB)   INL below (LSB)   INL above (LSB)")
    for k, step in enumerate(dnl, start=1):
        report.note(f"{16 * k - 1:4d}-{16 * k:<4d}  {step:+10.4f}  {inl[16 * k - 1]:+16.4f}"
                    f"  {inl[16 * k]:+16.4f}")

    unsettled = unsettled_note(readings)
    if unsettled:
        report.note(f"{unsettled}, so no figures")
        return
    worst_step = linearity.worst_index(dnl)
    report.note(f"worst boundary {16 * worst_step + 15}-{16 * worst_step + 16}")
    report.figure("boundary_dnl_lsb", abs(dnl[worst_step]))
    report.figure("inl_boundary_lsb", max(abs(value) for value in inl.values()))


if __name__ == "__main__":
    bench.run(main, "typ_post")
