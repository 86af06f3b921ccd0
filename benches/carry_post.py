#!/usr/bin/env python3
"""Settling and glitch area of the 511-to-512 carry and back."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, report, schedule, settling  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

TRACE_BEFORE = 5e-9
TRACE_AFTER = 40e-9
TRACE_STEP = 0.1e-9


def main():
    table = data.read_table(bench.run_folder() / "carry.txt", ["time", "iout"], min_rows=2)
    t = table["time"]
    i = table["iout"]
    if t[-1] < schedule.CARRY_STOP - schedule.TIME_TOLERANCE:
        raise MeasurementError(
            f"carry.txt ends at {t[-1] * 1e9:.3f} ns, before {schedule.CARRY_STOP * 1e9:.0f} ns")

    _, up, back = schedule.carry_slots()
    low_level = settling.mean(t, i, up.t_edge - schedule.READ_WINDOW, up.t_edge)
    high_level = settling.mean(t, i, up.t_end - schedule.READ_WINDOW, up.t_end)
    settle = settling.settling_time(t, i, up.t_edge, schedule.SETTLE_BAND, t_stop=up.t_end)
    settle_back = settling.settling_time(t, i, back.t_edge, schedule.SETTLE_BAND, t_stop=back.t_end)
    glitch = settling.glitch_area(t, i, up.t_edge, low_level, high_level, up.t_end)
    spike = settling.spike(t, i, up.t_edge, up.t_end, low_level, high_level)

    report.note(f"# code 511 at {low_level * 1e6:.5f} uA, code 512 at {high_level * 1e6:.5f} uA, "
                f"step {(high_level - low_level) / NOMINAL_LSB:+.4f} LSB, largest spike {spike / NOMINAL_LSB:+.2f} LSB")
    for label, value, slot in (("511 to 512", settle, up), ("512 to 511", settle_back, back)):
        if value is None:
            report.note(f"# {label} is still outside the band at {slot.t_end * 1e9:.0f} ns, no settling time")

    if settle is not None:
        report.figure("settle_ns", settle * 1e9)
    if settle_back is not None:
        report.figure("settle_back_ns", settle_back * 1e9)
    report.figure("glitch_fc", glitch * 1e15)
    report.figure("spike_lsb", abs(spike) / NOMINAL_LSB)

    # sampled trace of the carry for the datasheet, in LSB above code 511
    times = numpy.arange(-TRACE_BEFORE, TRACE_AFTER + TRACE_STEP / 2, TRACE_STEP)
    lsb = (numpy.interp(up.t_edge + times, t, i) - low_level) / NOMINAL_LSB
    rows = [f"{moment * 1e9:.2f},{value:.4f}" for moment, value in zip(times, lsb)]
    (bench.run_folder() / "carry_trace.csv").write_text("time_ns,iout_lsb\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    bench.run(main, "carry_post")
