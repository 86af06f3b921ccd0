#!/usr/bin/env python3
"""Runs the blocks' shortest benches at the crossings in signoff/crossings.toml and writes runs/crossings.txt."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry.records import revision  # noqa: E402

CONFIG = "signoff/crossings.toml"
BENCHES = ["zero", "compliance", "carry"]

# Summary line of signoff sim, "carry sf_cold_latch temp=-40: name=value, name=value"
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: temp=\S+)?: (?P<values>.*)$")
ROW = re.compile(r"^row \w+, .*$")
CARRY_NOTE = re.compile(r"code 511 at (?P<low>[-+0-9.e]+) uA, code 512 at (?P<high>[-+0-9.e]+) uA, "
                        r"step (?P<step>[-+0-9.e]+) LSB")

NOMINAL_LSB_UA = 1000 / 1024

# Record columns after the corner's own: bench, figure
FIGURES = [
    ("zero", "iout_lsb"),
    ("compliance", "fs_shift_lsb"),
    ("carry", "both_off_ns"),
    ("carry", "c_excursion_v"),
    ("carry", "settle_ns"),
]


def simulate(corner, out):
    """One crossing: zero, compliance and carry at the corner's own temperature."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner["name"],
               "--at", f"temp={corner['temp']:g}", "--out", str(out / corner["name"])]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
    return " ".join(command), result.stdout, result.returncode


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        values = {}
        for pair in match["values"].split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                continue
        figures[match["bench"]] = values
    return figures


def carry_levels(out, name):
    """Codes 511 and 512 from the carry script's note, in uA, or None."""
    logs = list((out / name / "spec" / "carry").glob("*/post.log"))
    if len(logs) != 1:
        return None
    match = CARRY_NOTE.search(logs[0].read_text())
    return (float(match["low"]), float(match["high"]), float(match["step"])) if match else None


def latch_check(figures, levels):
    """Every latch on its commanded side at code 0, at code 1023 and through 511 to 512.

    Code 511 must lie within half a unary cell of 511 nominal LSB, which every one of the 31
    cells below the carry must be on for, and the carry's step must be one LSB within half.
    """
    wrong = []
    zero = figures.get("zero", {})
    if zero.get("faults_end") != 0 or "iout_lsb" not in zero:
        wrong.append("code_0")
    if "fs_shift_lsb" not in figures.get("compliance", {}):
        wrong.append("code_1023")
    if levels is None or abs(levels[0] / NOMINAL_LSB_UA - 511) > 8 or not 0.5 < levels[2] < 1.5:
        wrong.append("511_to_512")
    return "held" if not wrong else "wrong_at_" + "_and_".join(wrong)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"), help="run folders")
    parser.add_argument("--record", type=Path, default=Path("runs/crossings.txt"))
    parser.add_argument("--cores", type=int, default=4, help="crossings simulated at once, one core each")
    arguments = parser.parse_args()

    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    commit = revision()
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        runs = list(pool.map(lambda corner: simulate(corner, arguments.out), corners))

    header = ["corner", "process", "vdd_v", "vddd_v", "temp_c", "passives", "latch", "step_lsb"]
    header += [figure for _, figure in FIGURES]
    rows = [header]
    commands = []
    verdicts = []
    missing = 0
    failed = []
    for corner, (command, text, status) in zip(corners, runs):
        name = corner["name"]
        figures = figures_of(text)
        levels = carry_levels(arguments.out, name)
        row = [name, corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vddd']:g}",
               f"{corner['temp']:g}", corner.get("res", "typ"), latch_check(figures, levels),
               "none" if levels is None else f"{levels[2]:+.3f}"]
        for bench, figure in FIGURES:
            value = figures.get(bench, {}).get(figure)
            missing += value is None
            row.append("none" if value is None else f"{value:.4g}")
        rows.append(row)
        commands.append(command)
        if status != 0:
            failed.append(f"{corner['name']} (exit {status})")
        verdicts += [f"{name}: {line.strip()}" for line in text.splitlines() if ROW.match(line.strip())]

    widths = [max(len(row[k]) for row in rows) for k in range(len(header))]
    invocation = " ".join(["python3", "benches/crossings.py", *sys.argv[1:]])
    lines = [f"# {invocation} (make crossings without options) at commit {commit}",
             "# the drawn array extracted, with the bias, drivers and switches as schematics, without mismatch, each crossing at its own temperature, none where no such figure was printed",
             "# each line ends with the command that made it, at that commit"]
    for k, row in enumerate(rows):
        text = "  ".join(cell.ljust(width) for cell, width in zip(row, widths))
        lines.append(f"{text}  {'command' if k == 0 else commands[k - 1]}")
    lines += ["", "# signoff's rows at each crossing, as signoff sim printed them"]
    lines += verdicts
    if failed:
        lines += ["", "# signoff sim failed at " + ", ".join(failed)]
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    arguments.record.write_text("\n".join(lines) + "\n")
    print(arguments.record.read_text())
    if missing or failed:
        raise SystemExit(f"{missing} figures missing, {len(failed)} runs failed, see {arguments.record}")


if __name__ == "__main__":
    main()
