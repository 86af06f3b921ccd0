#!/usr/bin/env python3
"""Func bench currents against static operating points at the same codes and corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, report, schedule  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402
from isacarry.readings import read_run  # noqa: E402

AGREEMENT_LSB = 0.05


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("func_folder", type=Path, help="run folder of the func bench")
    parser.add_argument("static_folder", type=Path, help="run folder of the static bench")
    parser.add_argument("--temperature", type=float, required=True, help="the corner's temperature in C")
    arguments = parser.parse_args()

    func = data.read_table(arguments.func_folder / "func.txt", ["time", "iout"], min_rows=2)
    static = data.read_table(arguments.static_folder / "static.txt", ["code", "iout"], min_rows=2)
    readings = read_run(func["time"], func["iout"], schedule.RESET_TIME, schedule.func_slots(),
                        arguments.temperature)
    static_current = dict(zip((int(round(code)) for code in static["code"]), static["iout"]))

    missing = [reading.code for reading in readings if reading.code not in static_current]
    if missing:
        raise MeasurementError(f"static.txt has no current for codes {missing}")

    report.note("code   func (uA)   static (uA)   difference (LSB)")
    differences = []
    for reading in readings:
        difference = (reading.current - static_current[reading.code]) / NOMINAL_LSB
        differences.append(abs(difference))
        report.note(f"{reading.code:4d}  {reading.current * 1e6:10.5f}  {static_current[reading.code] * 1e6:12.5f}"
                    f"  {difference:+17.4f}")
    report.figure("agreement_lsb", max(differences))
    verdict = "within" if max(differences) <= AGREEMENT_LSB else "outside"
    report.note(f"worst difference {verdict} {AGREEMENT_LSB} LSB")


if __name__ == "__main__":
    bench.run(main, "compare_static")
