#!/usr/bin/env python3
"""Draws the datasheet's plots from the records under runs/."""

import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("typ", "slow", "fast")
CAPTION_POINTS = 5


def records(name):
    """The record's rows as dictionaries, less its comment lines, and its first comment."""
    path = RUNS / name
    if not path.is_file():
        sys.exit(f"no record {path}: run its make target first")
    lines = path.read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows:
        sys.exit(f"{path} has no rows")
    return rows, lines[0].lstrip("# ").strip()


def figure(width=5.0, height=3.0):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, name, source):
    # Wrap the caption to the figure's width and keep room for all its lines below the axes
    width, height = fig.get_size_inches()
    caption = textwrap.wrap(f"From {source}", width=int(width * 72 / (CAPTION_POINTS * 0.62)))
    caption_height = (len(caption) * 1.3 * CAPTION_POINTS / 72 + 0.08) / height
    fig.text(0.01, 0.02 / height, "\n".join(caption), fontsize=CAPTION_POINTS, color="0.4", va="bottom",
             linespacing=1.3)
    fig.tight_layout(rect=(0, caption_height, 1, 1))
    check_inside(fig, name)
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def check_inside(fig, name):
    """Stop on any caption, label or tick label that would be cut at the figure's edge."""
    fig.canvas.draw()
    renderer = fig.canvas.get_renderer()
    edge = fig.bbox
    texts = list(fig.texts)
    for axes in fig.axes:
        texts += [axes.xaxis.label, axes.yaxis.label, axes.title]
        for axis in (axes.xaxis, axes.yaxis):
            low, high = sorted(axis.get_view_interval())
            texts += [tick.label1 for tick in axis.get_major_ticks() if low <= tick.get_loc() <= high]
        if axes.get_legend():
            texts += axes.get_legend().get_texts()
    for text in texts:
        if not text.get_visible() or not text.get_text():
            continue
        box = text.get_window_extent(renderer)
        if box.x0 < edge.x0 - 0.5 or box.y0 < edge.y0 - 0.5 or box.x1 > edge.x1 + 0.5 or box.y1 > edge.y1 + 0.5:
            sys.exit(f"doc/{name}: '{text.get_text()[:40]}' runs past the figure's edge")


def fullscale(record, column, label, name):
    rows, source = records(record)
    fig, axes = figure()
    for corner in CORNERS:
        picked = [row for row in rows if row["corner"] == corner]
        if not picked:
            sys.exit(f"{record} has no {corner} rows")
        axes.plot([float(row[column]) for row in picked], [float(row["current_ua"]) for row in picked],
                  label=corner, linewidth=1.2)
    axes.set_xlabel(label)
    axes.set_ylabel("Full-scale current (uA)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=7)
    save(fig, name, source)


def carry():
    rows, source = records("carry_trace.csv")
    fig, axes = figure()
    axes.plot([float(row["time_ns"]) for row in rows], [float(row["iout_lsb"]) for row in rows], linewidth=1.2)
    axes.set_xlabel("Time from the clock edge that loads code 512 (ns)")
    axes.set_ylabel("Output above code 511 (LSB)")
    save(fig, "carry.png", source)


def linearity():
    rows, source = records("mc_codes.csv")
    codes = [int(row["code"]) for row in rows]
    fig, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=110, sharex=True)
    for axes, quantity in ((inl_axes, "inl"), (dnl_axes, "dnl")):
        low = [float(row[f"{quantity}_low_lsb"]) for row in rows]
        high = [float(row[f"{quantity}_high_lsb"]) for row in rows]
        axes.fill_between(codes, low, high, step="mid", linewidth=0, alpha=0.5, label="range over the seeds")
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.set_ylabel(f"{quantity.upper()} (LSB)")
    inl_axes.legend(fontsize=7)
    dnl_axes.set_xlabel("Code")
    save(fig, "linearity.png", source)


def standby():
    rows, source = records("standby_trace.csv")
    fig = plt.figure(figsize=(6.4, 5.4), dpi=110)
    grid = fig.add_gridspec(2, 2)
    panels = ((fig.add_subplot(grid[0, 0]), "1000000", "disable", "Start of a 1 ms disable", 1e3, "ns"),
              (fig.add_subplot(grid[0, 1]), "1000000", "enable", "End of a 1 ms disable", 1.0, "us"),
              (fig.add_subplot(grid[1, :]), "300", "disable", "A 300 ns disable", 1.0, "us"))
    for axes, width, edge, title, scale, unit in panels:
        picked = [row for row in rows
                  if row["corner"] == "slow" and row["width_ns"] == width and row["edge"] == edge]
        if not picked:
            sys.exit(f"standby_trace.csv has no {edge} rows of the {width} ns disable at the slow corner")
        time = [float(row["time_us"]) * scale for row in picked]
        volts = axes.twinx()
        current, = axes.plot(time, [float(row["iout_lsb"]) for row in picked], color="C0", linewidth=1.2)
        dis, = volts.plot(time, [float(row["dis_v"]) for row in picked], color="C1", linewidth=1.0)
        vbp, = volts.plot(time, [float(row["vbp_v"]) for row in picked], color="C2", linewidth=1.0)
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel(f"Time from dis {'rising' if edge == 'disable' else 'falling'} ({unit})")
        axes.set_ylabel("iout (LSB)")
        volts.set_ylabel("Voltage (V)")
        axes.set_ylim(-50, 1150)
        volts.set_ylim(-0.2, 4.0)
    panels[2][0].legend((current, dis, vbp), ("iout", "dis", "vbp"), fontsize=7, loc="center right")
    save(fig, "standby.png", source)


def main():
    fullscale("fullscale_temp.csv", "temperature_c", "Temperature (C)", "fullscale_temperature.png")
    fullscale("fullscale_vout.csv", "output_v", "Output voltage (V)", "fullscale_output.png")
    carry()
    linearity()
    standby()


if __name__ == "__main__":
    main()
