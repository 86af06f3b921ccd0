#!/usr/bin/env python3
"""Writes runs/standby.txt and runs/standby_trace.csv from the runs of make standby."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import data, standby  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")

# bench, the log in its run folder that holds its figures, the figures
BENCHES = (
    ("standby", "post.log", ("dis_dark_ns", "dis_peak_lsb", "en_settle_us", "en_peak_lsb")),
    ("standby_power", "run.log", ("standby_uw",)),
    ("dis_open", "run.log", ("dis_open_lsb",)),
)

# The datasheet's trace, sampled from the edge's instant of dis passing half its swing
TRACE_CODE = 1023
WINDOWS = (("disable", -50e-9, 350e-9, 2e-9), ("enable", -1e-6, 11e-6, 50e-9))

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"no run of {bench} at {corner} in {folder}")
    return folder


def read_log(path, names):
    """The named figures of a log, each printed once, and its note lines without their '# '."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures:
            raise MeasurementError(f"{path}: {match.group(1)} is printed twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: {match.group(1)} is '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure {', '.join(missing)}")
    notes = [line[2:].strip() for line in lines if line.startswith("# ")]
    return figures, notes


def edge_windows(t, dis, vbp, iout):
    """Rows of the trace around the disable and the enable, time in us from each edge."""
    t = np.asarray(t, dtype=float)
    level = (np.max(dis) + np.min(dis)) / 2
    edges = {"disable": standby.crossing(t, dis, level, t[0], rising=True)}
    edges["enable"] = standby.crossing(t, dis, level, edges["disable"], rising=False)
    rows = []
    for edge, start, stop, step in WINDOWS:
        offsets = np.arange(round((stop - start) / step) + 1) * step + start
        times = edges[edge] + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            raise MeasurementError(f"the trace does not cover {start * 1e6:g} to {stop * 1e6:g} us "
                                   f"around the {edge}")
        samples = [np.interp(times, t, trace) for trace in (dis, vbp, iout)]
        rows += [(edge, offset * 1e6, *values) for offset, *values in zip(offsets, *samples)]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--command", required=True, help="the signoff sim command, for the record")
    parser.add_argument("--commit", required=True, help="the commit stamp of the record")
    parser.add_argument("--log", type=Path, required=True, help="what the signoff sim command printed")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="where the records go")
    arguments = parser.parse_args()

    # what signoff simulated as schematics
    try:
        printed = arguments.log.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{arguments.log}: cannot read ({error.strerror})") from None
    netlists = [line for line in printed if line.startswith("Not a sign-off")]
    if len(netlists) != 1:
        raise MeasurementError(f"{arguments.log} has {len(netlists)} lines on the netlists simulated, one expected")

    # figures and notes of each corner
    names = [name for _, _, figures in BENCHES for name in figures]
    table = [["corner", *names]]
    notes = []
    for corner in CORNERS:
        figures = {}
        for bench, log, wanted in BENCHES:
            found, said = read_log(run_folder(arguments.out, bench, corner) / log, wanted)
            figures.update(found)
            notes += [f"{corner} {bench}: {note}" for note in said]
        table.append([corner, *(f"{figures[name]:.4g}" for name in names)])
    widths = [max(len(row[column]) for row in table) for column in range(len(names) + 1)]
    lines = [f"# make standby at commit {arguments.commit}", f"# {arguments.command}", f"# {netlists[0]}"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    lines += [""] + notes

    # traces at code 1023, one block a corner
    trace_lines = [f"# make standby at commit {arguments.commit}, code {TRACE_CODE}, "
                   "time from dis passing half its swing at each edge",
                   "corner,edge,time_us,dis_v,vbp_v,iout_lsb"]
    for corner in CORNERS:
        trace = data.read_table(run_folder(arguments.out, "standby", corner) / f"standby_{TRACE_CODE}.txt",
                                ["time", "dis", "vbp", "iout"], min_rows=100)
        rows = edge_windows(trace["time"], trace["dis"], trace["vbp"], trace["iout"] / NOMINAL_LSB)
        trace_lines += [f"{corner},{edge},{time:.3f},{dis:.4f},{vbp:.4f},{iout:.3f}"
                        for edge, time, dis, vbp, iout in rows]

    arguments.runs.mkdir(parents=True, exist_ok=True)
    (arguments.runs / "standby.txt").write_text("\n".join(lines) + "\n")
    (arguments.runs / "standby_trace.csv").write_text("\n".join(trace_lines) + "\n")
    print("\n".join(lines))
    print(f"wrote runs/standby_trace.csv, {len(trace_lines) - 2} rows")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"standby_record: {error}")
