#!/usr/bin/env python3
"""Measures each CI bench's CPU and wall time at the slow corner, or once where it has no corner, into runs/bench_times.csv."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry.records import revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("func", "power", "carry", "walk", "dnl", "zero", "tc", "compliance", "bias_step", "bias_start", "step_tail", "powerup",
           "standby", "standby_power", "dis_open", "dis_open_powerup",
           "brownout", "model", "yield", "logic", "flow")

# benches that run once, at no corner
ONCE = ("logic", "flow")


def main():
    # Start every bench at once, one ngspice thread each, and take each one's own rusage
    started = {}
    for bench in BENCHES:
        command = ["signoff", "sim", "signoff/isacarry.toml", bench, "--out", f"build/times/{bench}"]
        if bench not in ONCE:
            command += ["--corner", "slow", "--samples", "0"]
        log = open(ROOT / "build" / f"times_{bench}.log", "w")
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        started[process.pid] = (bench, time.monotonic())

    measured = {}
    failed = []
    while started:
        pid, status, usage = os.wait4(-1, 0)
        bench, start = started.pop(pid)
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(bench)
        measured[bench] = (usage.ru_utime + usage.ru_stime, time.monotonic() - start)
    if failed:
        sys.exit(f"bench_times: {', '.join(failed)} failed, see build/times_*.log")

    lines = [f"# make times at commit {revision()}, {len(BENCHES)} benches at once on {os.cpu_count()} cores",
             "bench,cpu_s,wall_s"]
    lines += [f"{bench},{measured[bench][0]:.0f},{measured[bench][1]:.0f}" for bench in BENCHES]
    (ROOT / "runs" / "bench_times.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
