#!/usr/bin/env python3
"""Writes the documents' generated parts from the records under runs/."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
DROP = re.compile(r"^vdd drop from the pin to a source contact: worst ([0-9.]+) mV")
POWERUP_CASE = re.compile(r"^case \w+ ramp (\S+) s: peak ([-+0-9.eE]+) LSB")
FUNC_SPIKE = re.compile(r"^func (\w+) # largest spike \S+ LSB at (\d+) to (\d+)$")
RAMPS = {"1e-6": "ramp_1us", "100e-6": "ramp_100us", "1e-3": "ramp_1ms"}


def replace_between(path, begin, end, generated):
    text = path.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{path.name} has no {begin} marker")
    path.write_text(pattern.sub(lambda _: f"{begin}\n{generated}\n{end}", text))


def record_lines(path):
    """Lines of a record, less its comment lines."""
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def comment(path):
    """The first comment line of a record, which names the command and commit."""
    return path.read_text().splitlines()[0].lstrip("# ").strip()


# What the drawn array holds

UNARY_OUTPUTS = {f"u{index}" for index in range(1, 64)}


def simulated_cells(text):
    """The parts of the array that a bench's cells.spice holds extracted, and the cells it simulates as schematics.

    The parts are told by their wiring, since the extraction's net names follow the layout. A cascode
    terminal that no source device shares and no gate uses is a cell's output: u1 to u63 for the
    unary cells and four more once the binary cells are drawn. Only the replica's source has its
    gate on a net other than vbp, vbc or vdd, the reference node that its own cascode drives.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    headers = [index for index, line in enumerate(lines) if re.match(r"\* isa_unary_array, extracted\b", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\s+isa_unary_array\b", line, re.I)]
    section = range(0)
    if headers:
        after = [index for index in ends if index > headers[0]]
        if len(headers) != 1 or not after:
            raise SystemExit("a cells.spice holds the extracted array more than once or without its .ends")
        section = range(headers[0], after[0] + 1)
    schematics = sorted({match.group(1).lower() for index, line in enumerate(lines) if index not in section
                         for match in [re.match(r"\.subckt\s+(\S+)", line, re.I)] if match})
    if not headers:
        return (), tuple(schematics)

    # every transistor of the extracted array, as drain, gate, source
    devices = []
    for index in section:
        fields = lines[index].split()
        if len(fields) > 5 and fields[0][0] in "XxMm" and re.search(r"mos", fields[5], re.I):
            devices.append([net.lower() for net in fields[1:4]])
    if not devices:
        raise SystemExit("the extracted array in a cells.spice holds no transistor")
    gates = {gate for _, gate, _ in devices}
    sources = {net for drain, gate, source in devices if gate != "vbc" for net in (drain, source)}
    outputs = {net for drain, gate, source in devices if gate == "vbc" for net in (drain, source)}
    outputs -= sources | gates | {"vdd"}
    if not UNARY_OUTPUTS <= outputs or len(outputs) not in (63, 67):
        raise SystemExit(f"the extracted array has {len(outputs)} cell outputs, not u1 to u63 alone or with "
                         "four binary outputs")
    parts = ["unary"] + (["binary"] if len(outputs) == 67 else []) + (["replica"] if gates - {"vbp", "vbc", "vdd"} else [])
    return tuple(parts), tuple(schematics)


def array_words(parts):
    """What a run on the extracted array simulated, in the documents' words."""
    parts = set(parts)
    if parts == {"unary"}:
        return ("the drawn unary array, extracted, with the bias, the binary cells, the drivers and the switches as "
                "schematics with estimated wire loads")
    drawn = ["unary cells"] + (["binary cells"] if "binary" in parts else []) + \
            (["the reference replica of isa_bias"] if "replica" in parts else [])
    schematic = ["the bias's remaining devices" if "replica" in parts else "the bias"] + \
        ([] if "binary" in parts else ["the binary cells"]) + ["the drivers", "the switches"]
    return (f"the array with its {', '.join(drawn[:-1])} and {drawn[-1]} drawn and extracted, and "
            f"{', '.join(schematic[:-1])} and {schematic[-1]} as schematics with estimated wire loads")


def signoff_array_parts():
    """What the sign-off run's extracted array held, the same in every bench that simulated it."""
    with open(RUNS / "signoff" / "array_netlists.csv", newline="") as handle:
        records = list(csv.DictReader(handle))

    # collections made before the column existed all come from the unary array alone
    found = {tuple(record.get("drawn", "unary").split()) for record in records if record["array"] == "extracted"}
    if len(found) != 1:
        raise SystemExit("runs/signoff/array_netlists.csv: the benches on the extracted array hold "
                         f"{' and '.join(' '.join(parts) for parts in sorted(found)) or 'nothing'}, one kind expected")
    return found.pop()


# A record made outside the sign-off run names only its commit. UNARY_ONLY_UNTIL and every commit
# before it drew the unary cells alone. CORE_DRAWN_FROM is the merge that brought the binary cells
# and the replica into the array, and records made from it on are described with them.
UNARY_ONLY_UNTIL = "4ba9723"
CORE_DRAWN_FROM = "2639c1c"


def is_ancestor(older, newer):
    result = subprocess.run(["git", "-C", str(ROOT), "merge-base", "--is-ancestor", older, newer],
                            capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SystemExit(f"git cannot compare commits {older} and {newer}: {result.stderr.strip()}")
    return result.returncode == 0


# The commit from which the drivers, the switches and the bias lines stand as they are now. A
# record made before it is said to come from an earlier circuit.
CIRCUIT_FROM = "653d409"


def record_commit(path):
    match = re.search(r"at commit ([0-9a-f]{7,40})", comment(path))
    if not match:
        raise SystemExit(f"{path.name} names no commit")
    return match.group(1)


def record_age(path, subject="It"):
    """A sentence for a record made on an earlier circuit than the present one, else nothing."""
    if is_ancestor(CIRCUIT_FROM, record_commit(path)):
        return ""
    return f" {subject} was made on an earlier circuit, before the present drivers, switches and bias-line shielding."


def record_array_parts(path):
    """What the extracted array held in a record made outside the sign-off run, from the record's commit."""
    commit = record_commit(path)
    if is_ancestor(commit, UNARY_ONLY_UNTIL):
        return ("unary",)
    if CORE_DRAWN_FROM and is_ancestor(CORE_DRAWN_FROM, commit):
        return ("unary", "binary", "replica")
    raise SystemExit(f"{path.name} was made at {commit}, after the unary array alone, and CORE_DRAWN_FROM "
                     "in doc/results.py does not cover it")


# Collection of a sign-off run

def collect(folder, run, log, timing):
    """Copy a sign-off run's values and every figure its decks and post scripts printed."""
    printed = log.read_text().splitlines()
    verdicts = [line for line in printed if line.startswith("SIGNOFF ")]
    if not verdicts:
        raise SystemExit(f"{log} has no SIGNOFF line")
    times = dict(line.split() for line in timing.read_text().splitlines() if line.startswith(("real", "user")))
    target = RUNS / "signoff"
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "spec" / "values.csv", target / "values.csv")
    rows = []
    logs = sorted((folder / "spec").glob("*/*/*.log"))

    # the array's own sign-off sits beside the DAC's
    array = folder.parent / "array" / "spec"
    if not array.is_dir():
        raise SystemExit(f"no array sign-off at {array}")
    logs += sorted(array.glob("*/*/*.log"))
    shutil.copy(array / "values.csv", target / "array_values.csv")

    # signoff calls a run with any schematic block a schematic run, so the array's netlist and
    # what it holds are read from the cells that each bench's runs simulated
    arrays = []
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        kinds = {simulated_cells(cells.read_text()) for cells in bench.glob("*/cells.spice")}
        if len(kinds) != 1:
            raise SystemExit(f"{bench.name}: runs disagree on the array's netlist or have no cells.spice")
        parts, schematics = kinds.pop()
        arrays.append((bench.name, "extracted" if parts else "schematic", " ".join(parts), " ".join(schematics)))
    with open(target / "array_netlists.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "array", "drawn", "schematics"])
        writer.writerows(arrays)
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.fullmatch(line.strip())
            if match:
                rows.append((log.parent.parent.name, log.parent.name, match.group(1), match.group(2)))
    if not rows:
        raise SystemExit(f"no figures under {folder}")

    # the worst vdd drop that make gds printed in the run
    drops = [match for match in map(DROP.search, printed) if match]
    if len(drops) != 1:
        raise SystemExit(f"{len(drops)} vdd drop lines in the run's output, one expected")
    rows.append(("gds", "array", "vdd_drop_mv", drops[0].group(1)))

    # the power-up peak of each ramp, over orders, samples and corners
    peaks = {}
    for run_log in sorted((folder / "spec" / "powerup").glob("*/run.log")):
        for match in map(POWERUP_CASE.match, run_log.read_text().splitlines()):
            if match:
                ramp = RAMPS[match.group(1)]
                peaks[ramp] = max(peaks.get(ramp, float("-inf")), float(match.group(2)))
    if sorted(peaks) != sorted(RAMPS.values()):
        raise SystemExit(f"power-up peaks found for {sorted(peaks)} only")
    rows += [("powerup", ramp, "peak_lsb", f"{peak:g}") for ramp, peak in peaks.items()]
    with open(target / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "run", "name", "value"])
        writer.writerows(sorted(set(rows)))
    (target / "run.txt").write_text(f"{run}, which ended {' '.join(verdicts[-1].split()[:2])}\n")
    (target / "time.txt").write_text(f"wall {times['real']}\ncpu {times['user']}\ncores {os.cpu_count()}\n")


# README results table

# signoff's name for a netlist with the drawn array, in the table's words
NETLISTS = {"layout": "extracted array", "schematic": "schematic", "model": "model", "rtl": "RTL",
            "routed": "routed logic"}

# benches of the logic, which signoff runs on the configured sources
LOGIC_BENCHES = {"logic": "rtl", "flow": "routed"}

# benches whose rows judge the Verilog-A model, with cell data from the transistors
MODEL_BENCHES = ("model", "yield")

def spec_rows():
    found = []
    for name in ("signoff/isacarry.limits.toml", "signoff/isacarry.toml", "signoff/array.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def status(row, value, netlist):
    if value is None:
        return "not measured, pending"
    met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    where = "by the model" if netlist == "model" else f"on the {netlist}"
    text = ("met" if met else "not met") + f" {where}"
    return text + (" (stretch)" if row.get("stretch") else "")


def recorded_values():
    """Each row's values and netlists in the sign-off run."""
    with open(RUNS / "signoff" / "array_netlists.csv", newline="") as handle:
        arrays = {record["bench"]: record["array"] for record in csv.DictReader(handle)}
    benches = {row["name"]: row["figure"].split(".")[0] for row in spec_rows()}
    recorded = {}
    netlists = {}
    for name in ("values.csv", "array_values.csv"):
        with open(RUNS / "signoff" / name, newline="") as handle:
            for record in csv.DictReader(handle):
                netlist = record["netlist"]
                bench = benches.get(record["row"])
                if bench in MODEL_BENCHES:
                    netlist = "model"
                elif bench in LOGIC_BENCHES:
                    netlist = LOGIC_BENCHES[bench]
                elif netlist == "schematic" and arrays.get(bench) == "extracted":
                    netlist = "layout"
                recorded.setdefault(record["row"], []).append(float(record["value"]))
                netlists.setdefault(record["row"], set()).add(netlist)
    return recorded, netlists


def worst(row, values):
    return (max(values) if "max" in row else min(values)) if values else None


def margin(row, value):
    """How far the worst value sits inside the row's limit, in % of the limit."""
    if value is None:
        return ""
    shares = []
    for key, sign in (("max", 1), ("min", -1)):
        if key in row:
            if row[key] == 0:
                return "zero limit"
            shares.append(sign * (row[key] - value) / abs(row[key]) * 100)
    return f"{min(shares) + 0.0:.0f} %".replace("-0 %", "0 %")


def results_table(run):
    recorded, netlists = recorded_values()

    lines = [f"Figures from {run}, as recorded in runs/signoff/. A status on the extracted array means "
             f"that the run simulated {array_words(signoff_array_parts())}. The margin is how far the worst "
             f"value sits inside its limit, in % of the limit, and a row whose limit is zero has none "
             f"to give. doc/design_review.rst, Thin margins, takes up every row under 20 %.", "",
             "| Row | Limit | Worst | Unit | Margin | Runs | Status |", "|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        values = recorded.get(row["name"], [])
        value = worst(row, values)
        limit = " and ".join(f"{'at most' if key == 'max' else 'at least'} {row[key]:g}"
                             for key in ("max", "min") if key in row)
        shown = f"{value:.4g}" if value is not None else ""
        netlist = " and ".join(NETLISTS.get(name, name) for name in sorted(netlists.get(row["name"], [])))
        lines.append(f"| {row['name']} | {limit} | {shown} | {row.get('unit', '')} | {margin(row, value)} "
                     f"| {len(values)} "
                     f"| {status(row, value, netlist)} |")
    age = record_age(RUNS / "signoff" / "run.txt", "The run").strip()
    return "\n".join(lines + (["", age] if age else []))


# Bench times table

def times_table():
    path = RUNS / "bench_times.csv"
    budget = {"func": "8 min", "power": "3 min", "carry": "5 min", "walk": "none in the plan",
              "dnl": "6 min, planned again", "zero": "1 min", "tc": "1 min", "compliance": "1 min",
              "bias_step": "none in the plan", "bias_start": "none in the plan", "step_tail": "none in the plan", "powerup": "none in the plan",
              "standby": "none in the plan", "standby_power": "none in the plan", "dis_open": "none in the plan",
              "dis_open_powerup": "none in the plan",
              "brownout": "none in the plan",
              "model": "2 min", "yield": "1 s", "logic": "1 min", "flow": "8 min"}
    spent = dict(line.split() for line in (RUNS / "signoff" / "time.txt").read_text().splitlines())
    lines = [f"The whole CI run, {(RUNS / 'signoff' / 'run.txt').read_text().strip()}, took {spent['wall']} "
             f"of wall time and {spent['cpu']} of user CPU time on {spent['cores']} cores, against the aim of 30 minutes.", "",
             f"Measured by {comment(path)}.", "",
             "| Bench | Budget a run | CPU a run | Wall a run |", "|---|---|---|---|"]
    for record in csv.DictReader(record_lines(path)):
        lines.append(f"| {record['bench']} | {budget[record['bench']]} | {record['cpu_s']} s | {record['wall_s']} s |")
    mc = RUNS / "mc_time.txt"
    mc_spent = dict(line.split() for line in record_lines(mc))
    lines += ["", f"From {comment(mc)} (runs/mc_time.txt), make mc took {mc_spent['real']} of wall time and "
              f"{mc_spent['user']} of user CPU time on {spent['cores']} cores, against its budget of 45 minutes."]
    return "\n".join(lines)


# Datasheet tables

CHARACTERISTICS = [
    ("boundary_dnl", "Worst segment-boundary DNL, 10 fixed-seed mismatch samples a corner"),
    ("function", "Worst endpoint INL over the func bench's codes, whole DAC with its logic"),
    ("zero_code", "Output current at code 0 and 95 C"),
    ("gain_tc", "Full-scale gain TC from -40 to 95 C, against the bench reference"),
    ("compliance", "Full-scale shift with the output forced from 0.5 to 1.8 V"),
    ("settling", "Settling of the 511 to 512 step to 0.5 LSB into the load"),
    ("power", "Power of vdd and vddd, code alternating 0 and 1023 at 50 MHz"),
    ("powerup_peak_lsb", "Peak output above the settled code-0 current while the supplies come up"),
    ("brownout_trip_v", "vddd at which the output goes dark on a 1 ms fall from code 1023"),
    ("hold_release_v", "vddd at which hold falls on a 1 ms rise"),
    ("brownout_dark_us", "Time from vddd passing the trip to the output at or under 1 LSB, falls of 1 us to 1 ms"),
    ("brownout_return_peak_lsb", "Peak over the final current after vddd returns over 1 ms, code 1023"),
    ("dis_open_powerup_peak_lsb", "Peak output with dis open through a power-up in either order, ramps of 1 us to 1 ms, "
                                  "driver inputs high"),
    ("bias_start", "Time for code 1023 to settle within 0.5 LSB once iref starts from zero, from an operating "
                   "point with the supplies up"),
    ("model_inl", "Share of 200 draws with endpoint INL within 1.0 LSB over all 1024 codes"),
    ("model_inl_stretch", "Share of 200 draws with endpoint INL within 0.5 LSB over all 1024 codes"),
    ("model_monotonic", "Every one of 200 draws monotonic over all 1024 codes (1 if so)"),
    ("model_agreement", "Model INL against the transistors' at 32 codes on one draw"),
]
CORNERS = ("typ", "slow", "fast", "latch")


def characteristics_table(run):
    rows = {row["name"]: row for row in spec_rows()}
    with open(RUNS / "signoff" / "array_netlists.csv", newline="") as handle:
        arrays = {record["bench"]: record["array"] for record in csv.DictReader(handle)}
    values = {}
    with open(RUNS / "signoff" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    lines = ["Each figure is the worst at its corner. Corners typ, slow and fast are the specification's, "
             "and latch pairs sf, 3.6 V and -40 C with vddd at 1.08 V, where the latch's flip is hardest. "
             "A dash marks a corner where the row does not run.", "",
             "| Parameter | Row | " + " | ".join(CORNERS) + " | Limit | Unit | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name, parameter in CHARACTERISTICS:
        row = rows[name]
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            cells.append(f"{worst(row, found):.4g}" if found else "-")
        limit = " and ".join(f"{'at most' if key == 'max' else 'at least'} {row[key]:g}"
                             for key in ("max", "min") if key in row)
        bench = row["figure"].split(".")[0]
        if bench in MODEL_BENCHES:
            netlist = "model, cell data from the transistors with the extracted array"
        elif arrays.get(bench) == "extracted":
            netlist = "transistors, extracted array"
        else:
            netlist = "transistors, schematic"
        lines.append(f"| {parameter} | {name} | " + " | ".join(cells) + f" | {limit} | {row.get('unit', '')} | {netlist} |")
    lines += ["", f"Run: the sign-off run (runs/signoff/values.csv), on {array_words(signoff_array_parts())}."
              f"{record_age(RUNS / 'signoff' / 'run.txt')}"]
    return "\n".join(lines)


def glitch_table():
    path = RUNS / "glitch.txt"
    figures = {}
    steps = {}
    for line in record_lines(path):
        bench, _, rest = line.partition(" ")
        corner, _, pairs = rest.partition(": ")
        if bench in ("carry", "func") and corner in ("typ", "slow", "fast") and pairs:
            figures[(bench, corner)] = dict(pair.split("=") for pair in pairs.split(", "))
        match = FUNC_SPIKE.match(line)
        if match:
            steps[match.group(1)] = f"{match.group(2)} to {match.group(3)}"

    # the func run's spike is labelled with the step at which the record found it
    if sorted(steps) != ["fast", "slow", "typ"]:
        raise SystemExit("runs/glitch.txt does not name the step of the func run's largest spike at every corner")
    if len(set(steps.values())) == 1:
        func_label = f"Largest spike of the func run, at its {steps['typ']} step"
    else:
        func_label = ("Largest spike of the func run, at steps " +
                      ", ".join(f"{steps[corner]} ({corner})" for corner in ("typ", "slow", "fast")))
    lines = ["| Figure | typ | slow | fast | Unit |", "|---|---|---|---|---|"]
    for label, bench, name, unit in (("Glitch area of the 511 to 512 carry", "carry", "glitch_fc", "fC"),
                                     ("Largest spike of the 511 to 512 carry", "carry", "spike_lsb", "LSB"),
                                     (func_label, "func", "spike_lsb", "LSB")):
        cells = []
        for corner in ("typ", "slow", "fast"):
            value = figures.get((bench, corner), {}).get(name)
            if value is None:
                raise SystemExit(f"runs/glitch.txt lacks {bench} {corner} {name}")
            cells.append(f"{float(value):.3g}")
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    lines += ["", f"Run: runs/glitch.txt, on {array_words(record_array_parts(path))}.{record_age(path)}"]
    return "\n".join(lines)


def drop_figure():
    with open(RUNS / "signoff" / "figures.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if (record["bench"], record["name"]) == ("gds", "vdd_drop_mv"):
                return f"{float(record['value']):.3g}"
    raise SystemExit("runs/signoff/figures.csv has no vdd drop")


def linearity_summary():
    path = RUNS / "mc.txt"
    lines = path.read_text().splitlines()
    sentences = [line for line in lines if line.startswith("Worst ") or line.endswith("seeds are monotonic.")]
    header = [index for index, line in enumerate(lines) if line.startswith("draws ")]
    if len(sentences) != 4 or len(header) != 1 or header[0] + 1 >= len(lines):
        raise SystemExit(f"{path.name} lacks the transistor summary or the model's spread")
    names = ["Draws", "Median abs INL (LSB)", "95th percentile (LSB)", "Largest (LSB)", "Within 1.0 LSB",
             "Within 0.5 LSB", "Monotonic"]
    values = lines[header[0] + 1].split()
    values = values[:4] + [" ".join(values[4:6]), " ".join(values[6:8]), " ".join(values[8:])]
    return "\n".join([" ".join(sentences), "",
                      "The model's INL over 200 draws of its own at the same corner is spread as follows.", "",
                      "| " + " | ".join(names) + " |", "|" + "---|" * len(names),
                      "| " + " | ".join(values) + " |", "",
                      f"Run: runs/mc.txt, slow corner, on {array_words(record_array_parts(path))}.{record_age(path)}"])


def fullscale_sentence():
    path = RUNS / "fullscale_vout.csv"
    currents = {record["corner"]: float(record["current_ua"]) for record in csv.DictReader(record_lines(path))
                if abs(float(record["output_v"]) - 1.0) < 1e-9}
    if sorted(currents) != ["fast", "slow", "typ"]:
        raise SystemExit(f"{path.name} lacks code 1023 at 1.0 V at some corner")
    nominal = 1023 * 1000 / 1024
    errors = [100 * (current / nominal - 1) for current in currents.values()]
    return (f"At code 1023 with the output forced to 1.0 V the output is "
            f"{currents['slow']:.2f} uA at the slow corner, {currents['typ']:.2f} uA at typical and "
            f"{currents['fast']:.2f} uA at the fast corner, {min(errors):.2f} to {max(errors):.2f} % from the "
            f"nominal {nominal:.2f} uA (runs/fullscale_vout.csv).")


def curves_sentence():
    path = RUNS / "fullscale_temp.csv"
    return (f"Run: runs/fullscale_temp.csv and runs/fullscale_vout.csv, code 1023 at the three corners, on "
            f"{array_words(record_array_parts(path))}.{record_age(path)}")


# Standby record

STANDBY_FIGURES = [
    ("dis_dark_ns", "Time from dis rising to the output at or under 1 LSB, code 1023"),
    ("dis_peak_lsb", "Rise of the output above its value before the disable while it turns off, worse of codes 16 "
                     "and 1023"),
    ("en_settle_us", "Time from dis falling to the output within 0.5 LSB of its final value, worst over disables "
                     "of 20 ns to 1 ms at codes 16 and 1023"),
    ("en_peak_lsb", "Overshoot above the final current on enable, worst over disables of 20 ns to 1 ms at codes 16 "
                    "and 1023"),
    ("standby_uw", "Power of vdd and vddd with dis high, code 1023"),
    ("dis_open_lsb", "Output at code 1023 with dis left open"),
]
STANDBY_CORNERS = ("typ", "slow", "fast")
STANDBY_NOTE = re.compile(r"^(\w+) standby: code (\d+), 1 ms disable: .*, (-?[0-9.]+) LSB over on enable$")


def standby_figures(path):
    """The standby record's figures by corner, and its overshoot after the 1 ms standby by corner and code."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# make standby at commit "):
        raise SystemExit(f"{path.name} does not open with the make standby command and commit")

    # the table runs from the comment lines to the first blank line, and the notes follow it
    body = [line for line in lines if not line.startswith("#")]
    rows = [line.split() for line in body[:body.index("")]] if "" in body else []
    names = [name for name, _ in STANDBY_FIGURES]
    if not rows or rows[0] != ["corner", *names]:
        raise SystemExit(f"{path.name}: the table's header is not corner {' '.join(names)}")
    figures = {}
    for cells in rows[1:]:
        if len(cells) != len(names) + 1 or cells[0] not in STANDBY_CORNERS:
            raise SystemExit(f"{path.name}: cannot read the row {' '.join(cells)}")
        try:
            figures[cells[0]] = dict(zip(names, map(float, cells[1:])))
        except ValueError:
            raise SystemExit(f"{path.name}: the row {' '.join(cells)} holds no number") from None
    overshoots = {}
    for match in map(STANDBY_NOTE.match, body):
        if match:
            overshoots[(match.group(1), int(match.group(2)))] = float(match.group(3))
    missing = [corner for corner in STANDBY_CORNERS if corner not in figures]
    missing += [f"{corner} code {code}" for corner in STANDBY_CORNERS for code in (16, 1023)
                if (corner, code) not in overshoots]
    if missing:
        raise SystemExit(f"{path.name} lacks {', '.join(missing)}")
    return figures, overshoots


def standby_table():
    path = RUNS / "standby.txt"
    figures, _ = standby_figures(path)
    rows = {row["name"]: row for row in spec_rows()}
    lines = ["| Parameter | Row | typ | slow | fast | Limit | Unit |", "|---|---|---|---|---|---|---|"]
    for name, parameter in STANDBY_FIGURES:
        row = rows[name]
        limit = " and ".join(f"{'at most' if key == 'max' else 'at least'} {row[key]:g}"
                             for key in ("max", "min") if key in row)
        cells = [f"{figures[corner][name]:.3g}" for corner in STANDBY_CORNERS]
        lines.append(f"| {parameter} | {name} | " + " | ".join(cells) + f" | {limit} | {row.get('unit', '')} |")
    lines += ["", f"Run: runs/standby.txt, on {array_words(record_array_parts(path))}.{record_age(path)}"]
    return "\n".join(lines)


# Gradient record

GRADIENTS = {"none": "None", "x": "Linear in x, 2 mV/mm", "y": "Linear in y, 2 mV/mm",
             "bowl": "Bowl, 2 mV at 1 mm from the centre"}
ORDERS = {"drawn": "Drawn, common centroid", "raster": "Row by row", "baseline": "Either"}
GRADIENT_HEADER = ["gradient", "order", "boundary_dnl_lsb", "inl_boundary_lsb"]


def gradient_figures(path):
    """The gradient record's figures by gradient and order, checked for every case the table shows."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# make gradient at commit "):
        raise SystemExit(f"{path.name} does not open with the make gradient command and commit")
    rows = [line.split() for line in record_lines(path)]
    if not rows or rows[0] != GRADIENT_HEADER:
        raise SystemExit(f"{path.name}: the table's header is not {' '.join(GRADIENT_HEADER)}")
    figures = {}
    for cells in rows[1:]:
        if len(cells) != 4 or cells[0] not in GRADIENTS or cells[1] not in ORDERS:
            raise SystemExit(f"{path.name}: cannot read the row {' '.join(cells)}")
        if (cells[0], cells[1]) in figures:
            raise SystemExit(f"{path.name}: two rows for {cells[0]} {cells[1]}")
        try:
            figures[(cells[0], cells[1])] = (float(cells[2]), float(cells[3]))
        except ValueError:
            raise SystemExit(f"{path.name}: the row {' '.join(cells)} holds no number") from None
    missing = [f"{gradient} {order}" for gradient in ("x", "y", "bowl") for order in ("drawn", "raster")
               if (gradient, order) not in figures]
    if missing or not [key for key in figures if key[0] == "none"]:
        raise SystemExit(f"{path.name} lacks {', '.join(missing) or 'a row without gradient'}")
    return figures


def gradient_table():
    path = RUNS / "gradient.txt"
    if not path.is_file():
        print("doc/results.py: runs/gradient.txt is missing, so the datasheet says so", file=sys.stderr)
        return "The gradient record, runs/gradient.txt, is not made yet. make gradient writes it."
    figures = gradient_figures(path)
    lines = ["| Gradient | Switching order | Boundary DNL (LSB) | INL at the boundaries (LSB) |", "|---|---|---|---|"]
    for gradient, order in sorted(figures, key=lambda key: (list(GRADIENTS).index(key[0]), list(ORDERS).index(key[1]))):
        dnl, inl = figures[(gradient, order)]
        lines.append(f"| {GRADIENTS[gradient]} | {ORDERS[order]} | {dnl:.3g} | {inl:.3g} |")

    # what the bowl costs the drawn order, against the row without gradient
    plain = [key for key in figures if key[0] == "none"]
    plain = ("none", "drawn") if ("none", "drawn") in plain else plain[0] if len(plain) == 1 else None
    if plain is None:
        raise SystemExit(f"{path.name} has rows without gradient for several orders but none for the drawn one")
    dnl_cost = abs(figures[("bowl", "drawn")][0] - figures[plain][0])
    inl_cost = abs(figures[("bowl", "drawn")][1] - figures[plain][1])
    verdict = "within" if dnl_cost <= 0.1 and inl_cost <= 0.25 else "past"
    lines += ["", f"Run: runs/gradient.txt, typical corner without mismatch, on "
              f"{array_words(record_array_parts(path))}.{record_age(path)}",
              "", f"The bowl moves the drawn order's boundary DNL by {dnl_cost:.3g} LSB and its INL by {inl_cost:.3g} LSB "
              f"against the case without gradient, {verdict} the 0.1 and 0.25 LSB beyond which the slots' "
              "16 fingers would be folded into rows."]
    return "\n".join(lines)


def power_table(run):
    figures = {}
    with open(RUNS / "signoff" / "figures.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            figures[(record["bench"], record["name"])] = float(record["value"])
    needed = [("power", "power_mw"), ("power", "static_power_mw"), ("flow", "logic_power_mw")]
    missing = [f"{bench}.{name}" for bench, name in needed if (bench, name) not in figures]
    if missing:
        raise SystemExit(f"runs/signoff/figures.csv lacks {', '.join(missing)}")
    core = figures[("power", "power_mw")]
    logic = figures[("flow", "logic_power_mw")]
    return "\n".join([
        "| Part | Power | Source |", "|---|---|---|",
        f"| Transistor circuit, code alternating 0 and 1023 at 50 MHz, typical, 3.3 V | {core:.3g} mW | power bench |",
        f"| Transistor circuit, static at code 1023 | {figures[('power', 'static_power_mw')]:.3g} mW | power bench |",
        f"| Logic, worse of the slow and fast corners | {logic:.3g} mW | flow report |",
        f"| Total, switching | {core + logic:.3g} mW | sum |", "",
        f"Run: the sign-off run (runs/signoff/figures.csv), on {array_words(signoff_array_parts())}."
        f"{record_age(RUNS / 'signoff' / 'run.txt')}"])


# Substitutions for the review table

def substitutions(run):
    """Every recorded figure as an RST substitution named |bench run name|."""
    lines = [".. Generated by doc/results.py from the records under runs/: edit those, not this file.", ""]
    lines.append(f".. |signoff run| replace:: {run}")
    with open(RUNS / "signoff" / "figures.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            lines.append(f".. |{record['bench']} {record['run']} {record['name']}| replace:: "
                         f"{float(record['value']):.3g}")
    for record_name in ("agreement.txt", "typ.txt"):
        path = RUNS / record_name
        stem = record_name.removesuffix(".txt")
        lines.append(f".. |{stem} run| replace:: {comment(path)}")
        for line in record_lines(path):
            match = FIGURE.fullmatch(line.strip())
            if match:
                lines.append(f".. |{stem} {match.group(1)}| replace:: {float(match.group(2)):.3g}")
    standby = RUNS / "standby.txt"
    figures, overshoots = standby_figures(standby)
    lines.append(f".. |standby run| replace:: {comment(standby)}")
    for corner, values in figures.items():
        for name, value in values.items():
            lines.append(f".. |standby {corner} {name}| replace:: {value:.3g}")
    for (corner, code), value in sorted(overshoots.items()):
        lines.append(f".. |standby {corner} code {code} en_peak_lsb| replace:: {value:.3g}")
    gradient = RUNS / "gradient.txt"
    lines.append(f".. |gradient run| replace:: {comment(gradient)}")
    for (name, order), values in sorted(gradient_figures(gradient).items()):
        lines.append(f".. |gradient {name} {order} inl_boundary_lsb| replace:: {values[1]:.3g}")
    reset = RUNS / "reset_fast.txt"
    values = [FIGURE.fullmatch(line.strip()) for line in record_lines(reset)]
    values = [match for match in values if match]
    for index, label in enumerate(("1us", "1.5us")):
        for match in values[3 * index:3 * index + 3]:
            lines.append(f".. |reset {label} {match.group(1)}| replace:: {float(match.group(2)):.3g}")
    for record in csv.DictReader(record_lines(RUNS / "bench_times.csv")):
        lines.append(f".. |times {record['bench']} cpu_s| replace:: {record['cpu_s']}")
    spent = dict(line.split() for line in (RUNS / "signoff" / "time.txt").read_text().splitlines())
    lines.append(f".. |ci wall| replace:: {spent['wall']}")

    # worst of each row over the sign-off run
    recorded, _ = recorded_values()
    for row in spec_rows():
        value = worst(row, recorded.get(row["name"], []))
        if value is not None:
            lines.append(f".. |worst {row['name']}| replace:: {value:.3g}")
            lines.append(f".. |margin {row['name']}| replace:: {margin(row, value)}")

    # the largest of each yield figure over the run's draws
    largest = {}
    with open(RUNS / "signoff" / "figures.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["bench"] == "yield":
                largest[record["name"]] = max(largest.get(record["name"], float("-inf")), float(record["value"]))
    for name, value in sorted(largest.items()):
        lines.append(f".. |largest yield {name}| replace:: {value:.3g}")

    # crossings, the worst of each figure and the latch verdicts
    path = RUNS / "crossings.txt"
    table = [line.split() for line in record_lines(path)]
    table = [cells for cells in table if cells and cells[0] != "command"]
    header = table[0]
    crossings = [cells for cells in table[1:] if len(cells) > len(header) and not cells[0].endswith(":")]
    lines.append(f".. |crossings run| replace:: {comment(path)}")
    lines.append(f".. |crossings count| replace:: {len(crossings)}")
    lines.append(f".. |crossings held| replace:: {sum(cells[header.index('latch')] == 'held' for cells in crossings)}")
    for figure in ("step_lsb", "both_off_ns", "c_excursion_v", "settle_ns", "fs_shift_lsb", "iout_lsb"):
        column = header.index(figure)
        values = [float(cells[column]) for cells in crossings if cells[column] != "none"]
        if len(values) != len(crossings):
            raise SystemExit(f"{path.name} lacks {figure} at some crossing")
        lines.append(f".. |crossings lowest {figure}| replace:: {min(values):.4g}")
        lines.append(f".. |crossings highest {figure}| replace:: {max(values):.4g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", type=Path, help="a sign-off run's folder, build/signoff/isacarry")
    parser.add_argument("--run", help="with --collect, the run that made it, in words")
    parser.add_argument("--log", type=Path, help="with --collect, the run's printed output")
    parser.add_argument("--time", type=Path, help="with --collect, the output of bash's time for the run")
    arguments = parser.parse_args()

    if arguments.collect:
        if not (arguments.run and arguments.log and arguments.time):
            raise SystemExit("--collect needs --run, --log and --time")
        collect(arguments.collect, arguments.run, arguments.log, arguments.time)
    run = (RUNS / "signoff" / "run.txt").read_text().strip()

    replace_between(ROOT / "README.md", "<!-- results begin -->", "<!-- results end -->", results_table(run))
    replace_between(ROOT / "doc" / "benches.md", "<!-- times begin -->", "<!-- times end -->", times_table())
    (ROOT / "doc" / "figures.rst").write_text(substitutions(run))
    datasheet = ROOT / "doc" / "datasheet.md"
    replace_between(datasheet, "<!-- characteristics begin -->", "<!-- characteristics end -->",
                    characteristics_table(run))
    replace_between(datasheet, "<!-- glitch begin -->", "<!-- glitch end -->", glitch_table())
    replace_between(datasheet, "<!-- power begin -->", "<!-- power end -->", power_table(run))
    replace_between(datasheet, "<!-- linearity begin -->", "<!-- linearity end -->", linearity_summary())
    replace_between(datasheet, "<!-- fullscale begin -->", "<!-- fullscale end -->", fullscale_sentence())
    replace_between(datasheet, "<!-- curves begin -->", "<!-- curves end -->", curves_sentence())
    replace_between(datasheet, "<!-- gradient begin -->", "<!-- gradient end -->", gradient_table())
    replace_between(datasheet, "<!-- standby begin -->", "<!-- standby end -->", standby_table())
    replace_between(datasheet, "<!-- drop begin -->", "<!-- drop end -->",
                    f"The worst vdd drop from the pin to a cell's source is {drop_figure()} mV, under "
                    "the 0.2 mV that the straps are sized for (the sign-off run, runs/signoff/figures.csv).")


if __name__ == "__main__":
    main()
