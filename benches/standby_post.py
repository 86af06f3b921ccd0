#!/usr/bin/env python3
"""Standby figures from the disable and enable runs of the standby deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, report, standby  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

CODES = (1023, 16)
DARK_CODE = 1023


def main():
    folder = bench.run_folder()
    vdd = bench.environment_number("SIGNOFF_VDD")
    results = {}
    for code in CODES:
        table = data.read_table(folder / f"standby_{code}.txt", ["time", "dis", "iout"], min_rows=100)
        results[code] = standby.figures(table["time"], table["dis"], table["iout"], vdd, NOMINAL_LSB)

    for code, result in results.items():
        standby_name = standby.width_name(result["standby_s"])
        report.note(f"# code {code}: {result['before_lsb']:.2f} LSB before the {standby_name} disable, dark in "
                    f"{result['dis_dark_s']*1e9:.1f} ns, {result['dis_peak_lsb']:.3f} LSB up while turning off")
        for event in result["events"]:
            report.note(f"# code {code}, {standby.width_name(event['width_s'])} disable: settled in "
                        f"{event['en_settle_s']*1e6:.2f} us at {event['final_lsb']:.2f} LSB, "
                        f"{event['en_peak_lsb']:.3f} LSB over on enable")

    for name, value in standby.combined(results, DARK_CODE).items():
        report.figure(name, value)


if __name__ == "__main__":
    bench.run(main, "standby_post")
