#!/usr/bin/env python3
"""Boundary DNL and INL from the dnl bench's static sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, linearity, mismatch, report  # noqa: E402

# Codes 0 and 1023, and both sides of the 63 boundaries
SWEEP_CODES = 128


def main():
    table = data.read_table(bench.run_folder() / "dnl.txt", ["code", "iout"], min_rows=SWEEP_CODES)
    mismatch.check_static(bench.run_folder() / "run.log")
    codes = table["code"]
    currents = table["iout"]

    boundary = linearity.boundary_dnl(codes, currents)
    inl = linearity.inl(codes, currents)
    worst_boundary = linearity.worst_index(boundary)
    worst_code = linearity.worst_index(inl)
    upper = int(linearity.BOUNDARY_CODES[worst_boundary])

    report.note(f"# worst boundary {upper - 1} to {upper} with DNL {boundary[worst_boundary]:+.4f} LSB")
    report.note(f"# worst INL {inl[worst_code]:+.4f} LSB at code {int(round(codes[worst_code]))}")
    report.figure("boundary_dnl_lsb", abs(boundary[worst_boundary]))
    report.figure("inl_boundary_lsb", abs(inl[worst_code]))


if __name__ == "__main__":
    bench.run(main, "dnl_post")
