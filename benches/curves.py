#!/usr/bin/env python3
"""Runs the full-scale curves at the three corners and writes runs/fullscale_temp.csv and runs/fullscale_vout.csv."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry.records import revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow", "fast"]
OUT = Path("build/curves")

# bench, its table, the swept column's name in the record
CURVES = [("fullscale_temp", "temperature_c"), ("fullscale_vout", "output_v")]


def main():
    command = ["signoff", "sim", "signoff/isacarry.toml", *(bench for bench, _ in CURVES),
               "--corner", ",".join(CORNERS), "-j", "6", "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(result.stderr or f"signoff sim failed with exit {result.returncode}")

    commit = revision()
    for bench, swept in CURVES:
        lines = [f"# make curves at commit {commit}, code 1023, extracted array",
                 f"# {' '.join(command)}",
                 f"corner,{swept},current_ua"]
        for corner in CORNERS:
            table = ROOT / OUT / "spec" / bench / corner / f"{bench}.txt"
            if not table.is_file():
                sys.exit(f"{bench} at {corner} wrote no table, see {table.parent / 'run.log'}")
            rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
            if not rows:
                sys.exit(f"{table} is empty")
            lines += [f"{corner},{float(row[0]):g},{float(row[1]) * 1e6:.5f}" for row in rows]
        (ROOT / "runs" / f"{bench}.csv").write_text("\n".join(lines) + "\n")
        print(f"wrote runs/{bench}.csv")


if __name__ == "__main__":
    main()
