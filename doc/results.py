#!/usr/bin/env python3
"""Writes the README's table of results from a recorded signoff run."""

import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def rows():
    """Every [[spec]] row of the configuration and the limits it includes, in order."""
    found = []
    for name in ("signoff/isacarry.limits.toml", "signoff/isacarry.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def worst(row, values):
    """The value that stands furthest on the wrong side of the row's limit."""
    return max(values) if "max" in row else min(values)


def status(row, value, netlist):
    if value is None:
        return "not measured, pending"
    met = (("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"]))
    text = ("met" if met else "not met") + f" on the {netlist}"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(values_file, run):
    recorded = {}
    netlists = {}
    with open(values_file, newline="") as handle:
        for record in csv.DictReader(handle):
            recorded.setdefault(record["row"], []).append(float(record["value"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])

    lines = [f"Figures from {run}, as recorded in runs/signoff/values.csv.", "",
             "| Row | Limit | Worst | Unit | Runs | Status |", "|---|---|---|---|---|---|"]
    for row in rows():
        values = recorded.get(row["name"], [])
        value = worst(row, values) if values else None
        limit = " and ".join(f"{'at most' if key == 'max' else 'at least'} {row[key]:g}"
                             for key in ("max", "min") if key in row)
        shown = f"{value:.4g}" if value is not None else ""
        netlist = " and ".join(sorted(netlists.get(row["name"], [])))
        lines.append(f"| {row['name']} | {limit} | {shown} | {row.get('unit', '')} | {len(values)} "
                     f"| {status(row, value, netlist)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default=ROOT / "runs/signoff/values.csv", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    arguments = parser.parse_args()

    readme = ROOT / "README.md"
    text = readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit("README.md has no results markers")
    generated = f"{BEGIN}\n{table(arguments.values, arguments.run)}\n{END}"
    readme.write_text(pattern.sub(lambda _: generated, text))


if __name__ == "__main__":
    main()
