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

# The enable after each disable width, from the standby post's notes
CODES = (1023, 16)
WIDTH_NOTE = re.compile(r"^code (\d+), (.+) disable: settled in (-?[0-9.]+) us at -?[0-9.]+ LSB, "
                        r"(-?[0-9.]+) LSB over on enable$")

# The datasheet's traces, sampled from dis passing half its swing at each edge of the 1 ms
# disable and at the rise of the 300 ns one
TRACE_CODE = 1023
WINDOWS = ((1e-3, "disable", -50e-9, 350e-9, 2e-9), (1e-3, "enable", -1e-6, 11e-6, 50e-9),
           (300e-9, "disable", -0.5e-6, 14.5e-6, 25e-9))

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


def width_figures(notes, path):
    """Settling time and overshoot after each disable width, the worse of the codes, from the notes."""
    found = {}
    for note in notes:
        match = WIDTH_NOTE.match(note)
        if not match:
            continue
        key = (int(match.group(1)), match.group(2))
        if key in found:
            raise MeasurementError(f"{path}: code {key[0]} after the {key[1]} disable is noted twice")
        found[key] = (float(match.group(3)), float(match.group(4)))
    figures = {}
    for width in standby.WIDTHS:
        name = standby.width_name(width)
        missing = [code for code in CODES if (code, name) not in found]
        if missing:
            raise MeasurementError(f"{path}: no note of code {missing[0]} after the {name} disable")
        figures[width] = {"en_settle_us": max(found[code, name][0] for code in CODES),
                          "en_peak_lsb": max(found[code, name][1] for code in CODES)}
    return figures


def edge_windows(t, dis, vbp, iout):
    """Rows of the trace around the edges that WINDOWS names, time in us from each edge."""
    t = np.asarray(t, dtype=float)
    level = (np.max(dis) + np.min(dis)) / 2
    pulses = dict(zip(standby.WIDTHS, standby.pulses(t, dis, level, standby.WIDTHS)))
    rows = []
    for width, edge, start, stop, step in WINDOWS:
        instant = pulses[width][0 if edge == "disable" else 1]
        offsets = np.arange(round((stop - start) / step) + 1) * step + start
        times = instant + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            raise MeasurementError(f"the trace does not cover {start * 1e6:g} to {stop * 1e6:g} us "
                                   f"around the {edge} of the {standby.width_name(width)} disable")
        samples = [np.interp(times, t, trace) for trace in (dis, vbp, iout)]
        rows += [(width, edge, offset * 1e6, *values) for offset, *values in zip(offsets, *samples)]
    return rows


def aligned(table):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]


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

    # figures and notes of each corner, and the enable after each disable width
    names = [name for _, _, figures in BENCHES for name in figures]
    table = [["corner", *names]]
    width_table = [["width_ns", "corner", "en_settle_us", "en_peak_lsb"]]
    notes = []
    for corner in CORNERS:
        figures = {}
        for bench, log, wanted in BENCHES:
            path = run_folder(arguments.out, bench, corner) / log
            found, said = read_log(path, wanted)
            figures.update(found)
            notes += [f"{corner} {bench}: {note}" for note in said]
            if bench == "standby":
                for width, values in width_figures(said, path).items():
                    width_table.append([f"{width * 1e9:.0f}", corner, f"{values['en_settle_us']:.4g}",
                                        f"{values['en_peak_lsb']:.4g}"])
        table.append([corner, *(f"{figures[name]:.4g}" for name in names)])
    lines = [f"# make standby at commit {arguments.commit}", f"# {arguments.command}", f"# {netlists[0]}"]
    lines += aligned(table) + [""] + aligned(width_table) + [""] + notes

    # traces at code 1023, one block a corner
    trace_lines = [f"# make standby at commit {arguments.commit}, code {TRACE_CODE}, "
                   "time from dis passing half its swing at each edge",
                   "corner,width_ns,edge,time_us,dis_v,vbp_v,iout_lsb"]
    for corner in CORNERS:
        trace = data.read_table(run_folder(arguments.out, "standby", corner) / f"standby_{TRACE_CODE}.txt",
                                ["time", "dis", "vbp", "iout"], min_rows=100)
        rows = edge_windows(trace["time"], trace["dis"], trace["vbp"], trace["iout"] / NOMINAL_LSB)
        trace_lines += [f"{corner},{width * 1e9:.0f},{edge},{time:.3f},{dis:.4f},{vbp:.4f},{iout:.3f}"
                        for width, edge, time, dis, vbp, iout in rows]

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
