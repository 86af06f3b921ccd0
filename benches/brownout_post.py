#!/usr/bin/env python3
"""Figures of the brownout guard from the brownout deck's falls and rise."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, brownout, data, report  # noqa: E402

FALLS = ("1us", "100us", "1000us")
SLOWEST = "1000us"
FALL_COLUMNS = ["time", "vdd", "vddd", "hold", "iout"]
RISE_COLUMNS = FALL_COLUMNS + ["faults"]


def main():
    folder = bench.run_folder()
    falls = {name: data.read_table(folder / f"brownout_fall_{name}.txt", FALL_COLUMNS, min_rows=100)
             for name in FALLS}
    rise = data.read_table(folder / "brownout_rise_1000us.txt", RISE_COLUMNS, min_rows=100)
    results = brownout.figures(falls, SLOWEST, rise)

    report.note(f"# hold rises at {results['hold_trip_v']:.4f} V of vddd on the {SLOWEST} fall")
    for name in FALLS:
        result = results["falls"][name]
        report.note(f"# {name} fall: dark {result['dark_s']*1e6:.4g} us after the trip, "
                    f"at {result['dark_v']:.4f} V of vddd")
    report.note(f"# hold falls at {results['release_v']:.4f} V of vddd on the {SLOWEST} rise, and the output "
                f"returns to {results['return_lsb']:.2f} LSB, {results['return_peak_lsb']:.3f} LSB over it at its peak")

    report.figure("brownout_trip_v", results["trip_v"])
    report.figure("hold_release_v", results["release_v"])
    report.figure("brownout_dark_us", results["dark_s"] * 1e6)
    report.figure("brownout_return_peak_lsb", results["return_peak_lsb"])


if __name__ == "__main__":
    bench.run(main, "brownout_post")
