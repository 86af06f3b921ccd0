#!/usr/bin/env python3
"""Linearity of the mc bench's sweep of all 1024 codes, and the make mc record over its seeds."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isacarry import bench, data, linearity, mismatch, report  # noqa: E402
from isacarry.errors import MeasurementError  # noqa: E402

MC_FIGURES = ("seed", "dnl_lsb", "dnl_code", "boundary_dnl_lsb", "boundary_code", "inl_lsb", "inl_code",
              "smallest_step_lsb", "monotonic")


def post():
    folder = bench.run_folder()
    seed = bench.environment_number("SIGNOFF_SEED")
    table = data.read_table(folder / "mc.txt", ["code", "iout"], min_rows=linearity.CODES)
    mismatch.check_static(folder / "run.log")
    figures = mismatch.sweep_figures(table["code"], table["iout"])

    report.note(f"# worst step {figures.dnl_code - 1} to {figures.dnl_code} with DNL {figures.dnl:+.4f} LSB")
    report.note(f"# worst boundary {figures.boundary_code - 1} to {figures.boundary_code} "
                f"with DNL {figures.boundary_dnl:+.4f} LSB")
    report.note(f"# worst INL {figures.inl:+.4f} LSB at code {figures.inl_code}")
    report.note(f"# smallest step {figures.smallest_step:.4f} LSB into code {figures.smallest_step_code}")
    report.figure("seed", seed)
    report.figure("dnl_lsb", abs(figures.dnl))
    report.figure("dnl_code", figures.dnl_code)
    report.figure("boundary_dnl_lsb", abs(figures.boundary_dnl))
    report.figure("boundary_code", figures.boundary_code)
    report.figure("inl_lsb", abs(figures.inl))
    report.figure("inl_code", figures.inl_code)
    report.figure("smallest_step_lsb", figures.smallest_step)
    report.figure("monotonic", int(figures.monotonic))


def transistor_record(folder, corner, samples):
    """One line for each seed of the mc runs, then the worst of them. False if a run gave no figures."""
    runs = mismatch.sample_runs(folder, corner, samples)
    print(f"Transistors with the extracted array, all 1024 codes at the {corner} corner, {samples} samples.")
    print("signoff gives each sample a fixed seed. Sample N runs in the folder "
          f"{corner}_sample_N under {folder},")
    print("and its seed below is the one that its deck gave ngspice (.option seed), which its post script saw too.")
    print()
    print("sample  seed   worst DNL (LSB)  at step   boundary DNL (LSB)  at boundary   worst INL (LSB)  at code"
          "   smallest step (LSB)  monotonic")

    rows = []
    failures = []
    for sample, run in enumerate(runs, start=1):
        log = run / "post.log"
        try:
            seed = mismatch.deck_seed(run)
            figures = mismatch.read_figures(log)
            values = {name: mismatch.figure(figures, name, log) for name in MC_FIGURES}
            if values["seed"] != seed:
                raise MeasurementError(f"{run}: the deck has seed {seed}, its post script saw {values['seed']:g}")
        except MeasurementError as error:
            failures.append(str(error))
            continue
        rows.append((seed, values))
        step = f"{values['dnl_code'] - 1:.0f}-{values['dnl_code']:.0f}"
        boundary = f"{values['boundary_code'] - 1:.0f}-{values['boundary_code']:.0f}"
        print(f"{sample:6d}  {seed:4d}   {values['dnl_lsb']:15.4f}  {step:>7}   {values['boundary_dnl_lsb']:18.4f}  {boundary:>11}"
              f"   {values['inl_lsb']:15.4f}  {values['inl_code']:7.0f}   {values['smallest_step_lsb']:19.4f}"
              f"  {'yes' if values['monotonic'] > 0.5 else 'no':>9}")

    if rows:
        print()
        for name, label in (("dnl_lsb", "Worst DNL"), ("boundary_dnl_lsb", "Worst boundary DNL"),
                            ("inl_lsb", "Worst INL")):
            seed, values = max(rows, key=lambda row: row[1][name])
            print(f"{label} over {len(rows)} seeds is {values[name]:.4f} LSB, at seed {seed}.")
        monotonic = sum(values["monotonic"] > 0.5 for _, values in rows)
        print(f"{monotonic} of {len(rows)} seeds are monotonic.")
    for failure in failures:
        print(f"No figures: {failure}")
    return not failures


def code_envelope(folder, corner, samples, target, source):
    """Lowest and highest INL and DNL at each code over the seeds, for the datasheet's plot."""
    runs = mismatch.sample_runs(folder, corner, samples)
    inl_rows = []
    dnl_rows = []
    for run in runs:
        table = data.read_table(run / "mc.txt", ["code", "iout"], min_rows=linearity.CODES)
        codes = numpy.rint(table["code"]).astype(int)
        if sorted(codes.tolist()) != list(range(linearity.CODES)):
            raise MeasurementError(f"{run / 'mc.txt'} does not hold each code 0 to 1023 once")
        order = numpy.argsort(codes)
        inl_rows.append(linearity.inl(codes[order], table["iout"][order]))
        steps = numpy.arange(1, linearity.CODES)
        dnl_rows.append(numpy.concatenate([[0.0], linearity.dnl(codes[order], table["iout"][order], steps)]))
    inl_values = numpy.array(inl_rows)
    dnl_values = numpy.array(dnl_rows)
    lines = [f"# {source}, {len(runs)} seeds at the {corner} corner, DNL at code k is the step k - 1 to k",
             "code,inl_low_lsb,inl_high_lsb,dnl_low_lsb,dnl_high_lsb"]
    for code in range(linearity.CODES):
        lines.append(f"{code},{inl_values[:, code].min():.4f},{inl_values[:, code].max():.4f},"
                     f"{dnl_values[:, code].min():.4f},{dnl_values[:, code].max():.4f}")
    Path(target).write_text("\n".join(lines) + "\n")


def model_record(folder, corner, samples):
    """The spread of the yield bench's INL over its own draws. False if a draw gave no figures."""
    runs = mismatch.sample_runs(folder, corner, samples)
    magnitudes = []
    monotonic = 0
    failures = []
    for run in runs:
        try:
            figures = {}
            logs = [run / name for name in ("command.log", "post.log") if (run / name).is_file()]
            if not logs:
                raise MeasurementError(f"{run}: no command.log or post.log")
            for log in logs:
                for name, value in mismatch.read_figures(log).items():
                    if name in figures:
                        raise MeasurementError(f"{run}: {name} printed in more than one log")
                    figures[name] = value
            magnitudes.append(abs(mismatch.figure(figures, "inl_lsb", run)))
            monotonic += mismatch.figure(figures, "monotonic", run) > 0.5
        except MeasurementError as error:
            failures.append(str(error))

    print(f"Model INL from the yield bench at the {corner} corner. The yield bench draws its mismatch in a deck")
    print("of its own, so its draws are not those above even where a seed is the same.")
    if magnitudes:
        spread = mismatch.spread(magnitudes)
        print("draws   median |INL| (LSB)   95th percentile (LSB)   largest (LSB)   within 1.0 LSB   within 0.5 LSB"
              "   monotonic")
        print(f"{spread.count:5d}   {spread.median:18.4f}   {spread.percentile_95:21.4f}   {spread.largest:13.4f}"
              f"   {100 * spread.within_one:12.1f} %   {100 * spread.within_half:12.1f} %   "
              f"{monotonic:4d} of {spread.count}")
    for failure in failures:
        print(f"No figures: {failure}")
    return not failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", metavar="FOLDER", help="the mc runs' folder, for the record")
    parser.add_argument("--model", metavar="FOLDER", help="the yield runs' folder, for the record")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--codes", metavar="FILE", help="with --transistors, where the per-code envelope goes")
    parser.add_argument("--source", default="make mc", help="with --codes, the command and commit behind it")
    arguments = parser.parse_args()

    if not arguments.transistors and not arguments.model:
        bench.run(post, "mc_post")
        return
    if arguments.samples is None:
        parser.error("--samples is needed with --transistors or --model")

    complete = True
    try:
        if arguments.transistors:
            complete = transistor_record(arguments.transistors, arguments.corner, arguments.samples)
            if complete and arguments.codes:
                code_envelope(arguments.transistors, arguments.corner, arguments.samples, arguments.codes,
                              arguments.source)
        if arguments.model:
            complete = model_record(arguments.model, arguments.corner, arguments.samples) and complete
    except MeasurementError as error:
        print(f"No figures: {error}")
        complete = False
    sys.exit(0 if complete else 1)


if __name__ == "__main__":
    main()
