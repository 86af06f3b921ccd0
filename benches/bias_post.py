#!/usr/bin/env python3
"""Step and start figures of the bias loop from the bias_step and bias_start decks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, report, step  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402
from isacarry.linearity import NOMINAL_LSB  # noqa: E402

# Edges of the decks' reference current
STEP_UP = 1.0e-6
STEP_DOWN = 6.0e-6
STEP_END = 11.0e-6
START = 1.0e-6
START_END = 11.0e-6

# The started loop must land within this share of the code-1023 current
FULL_SCALE_CODES = 1023
START_TOLERANCE = 0.02


def step_figures(folder):
    table = data.read_table(folder / "bias_step.txt", ["time", "vbp", "iout"], min_rows=100)
    responses = [step.step_response(table["time"], table["vbp"], t_step, t_stop)
                 for t_step, t_stop in ((STEP_UP, STEP_DOWN), (STEP_DOWN, STEP_END))]
    for name, response in zip(("up", "down"), responses):
        report.note(f"# vbp {name} step {response['initial']:.5f} V to {response['final']:.5f} V, "
                    f"overshoot {response['overshoot_pct']:.3g} %, ringing {response['ringing_pct']:.3g} %, "
                    f"settled to 1 % in {response['settle_s']*1e6:.3g} us")
    report.figure("vbp_overshoot_pct", max(r["overshoot_pct"] for r in responses))
    report.figure("vbp_ringing_pct", max(r["ringing_pct"] for r in responses))
    report.figure("vbp_settle_us", max(r["settle_s"] for r in responses) * 1e6)


def start_figures(folder):
    table = data.read_table(folder / "bias_start.txt", ["time", "iout"], min_rows=100)
    start, final = step.last_outside(table["time"], table["iout"], START, START_END,
                                     step.FINAL_WINDOW, 0.5 * NOMINAL_LSB)
    share = final / (FULL_SCALE_CODES * NOMINAL_LSB) - 1
    report.note(f"# code 1023 settles at {final*1e6:.3f} uA, {share*100:+.3f} % from nominal")
    if abs(share) > START_TOLERANCE:
        raise MeasurementError(f"loop settled at {final*1e6:.3f} uA, not near code 1023")
    report.figure("start_us", start * 1e6)


def main():
    folder = bench.run_folder()
    if (folder / "bias_step.txt").exists():
        step_figures(folder)
    elif (folder / "bias_start.txt").exists():
        start_figures(folder)
    else:
        raise MeasurementError(f"{folder}: neither bias_step.txt nor bias_start.txt")


if __name__ == "__main__":
    bench.run(main, "bias_post")
