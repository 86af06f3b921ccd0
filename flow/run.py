#!/usr/bin/env python3
"""Stock OpenROAD flow of isa_logic in build/flow, and the figures from its own reports."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isacarry import report  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow" / "isa_logic.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "isa_logic" / "base"
THREADS = 2


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasurementError(f"FLOW_HOME '{flow_home}' holds no flow Makefile")

    # The flow writes its work and a few scratch files into the folder it starts in
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={THREADS}"]

    start = time.monotonic()
    with open(log, "w") as output:
        completed = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    children = os.times()
    cpu = children.children_user + children.children_system

    report.note(f"# flow of {CONFIG.relative_to(ROOT)} in {WORK.relative_to(ROOT)} on {THREADS} threads, "
                f"{cpu:.0f} s of CPU and {wall:.0f} s of wall time")
    if completed.returncode != 0:
        raise MeasurementError(f"the flow stopped with status {completed.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def metric(stage_log, key):
    path = WORK / "logs" / STAGE / stage_log
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if key not in metrics:
        raise MeasurementError(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise MeasurementError(f"{path} gives {key} as {value!r}")
    return float(value)


def period_ns(sdc):
    periods = re.findall(r"^create_clock\b.*?-period\s+([0-9.eE+-]+)", sdc, re.MULTILINE)
    if len(periods) != 1:
        raise MeasurementError(f"the routed design's SDC holds {len(periods)} clock periods, not one")
    return float(periods[0])


def derate_pct(sdc):
    """Smallest of the design-wide early and late derates on cell and net delays, in percent."""
    derates = {}
    for options, factor in re.findall(r"^set_timing_derate\s+((?:-\w+\s+)+)([0-9.]+)\s*$", sdc, re.MULTILINE):
        options = options.split()
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]

        # write_sdc leaves out the delay kinds when one factor covers them all
        if not any(option in options for option in ("-cell_delay", "-net_delay", "-cell_check")):
            kinds = ["cell_delay", "net_delay"]

        for sense in ("early", "late"):
            if f"-{sense}" in options:
                for kind in kinds:
                    derates[(sense, kind)] = (1 - float(factor) if sense == "early" else float(factor) - 1) * 100

    missing = [f"{sense} {kind}" for sense in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (sense, kind) not in derates]
    if missing:
        raise MeasurementError(f"the routed design's SDC sets no design-wide {', '.join(missing)} derate")
    return min(derates.values())


def logic_power_mw(finish_report):
    """Total power of the worse of the two corners, from the flow's final report."""
    totals = re.findall(r"^Total\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)",
                        finish_report, re.MULTILINE)
    if len(totals) != 2:
        raise MeasurementError(f"the final report holds {len(totals)} power totals, not one a corner")
    return max(float(total[3]) for total in totals) * 1e3


def main():
    run_flow()
    results = WORK / "results" / STAGE
    reports = WORK / "reports" / STAGE
    sdc = read(results / "6_final.sdc")
    failed = []

    # Each figure stands alone, so one unread report leaves the others printed
    for name, measure in (
        ("period_ns", lambda: period_ns(sdc)),
        ("derate_pct", lambda: derate_pct(sdc)),
        ("setup_slack_ns", lambda: metric("6_report.json", "finish__timing__setup__ws")),
        ("hold_slack_ns", lambda: metric("6_report.json", "finish__timing__hold__ws")),
        ("route_violations", lambda: metric("5_2_route.json", "detailedroute__route__drc_errors")),
        ("logic_power_mw", lambda: logic_power_mw(read(reports / "6_finish.rpt"))),
    ):
        try:
            report.figure(name, measure())
        except (MeasurementError, ValueError) as error:
            failed.append(f"{name}: {error}")

    if failed:
        raise MeasurementError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
