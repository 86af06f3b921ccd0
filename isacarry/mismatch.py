"""Linearity of one full static sweep, and the figures of mismatch runs gathered over their seeds."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import linearity
from .errors import MeasurementError

STEPS = np.arange(1, linearity.CODES)

# ngspice runs a transient from zero when gmin and source stepping both fail. Its end state need
# not be a DC solution, so a run that shows one gives no figures.
_TRANSIENT_FALLBACK = "Transient op started"

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_SEED_OPTION = re.compile(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE)


@dataclass(frozen=True)
class SweepFigures:
    dnl: float
    dnl_code: int
    boundary_dnl: float
    boundary_code: int
    inl: float
    inl_code: int
    smallest_step: float
    smallest_step_code: int

    @property
    def monotonic(self):
        return self.smallest_step > 0


def sweep_figures(codes, currents):
    """Worst DNL, worst boundary DNL, worst INL and the smallest step of a sweep of all 1024 codes.

    DNL and INL are in endpoint LSB with their signs, each with the code where it occurs (the
    upper code of a step). The smallest step is DNL + 1, which must be positive for a monotonic DAC.
    """
    steps = linearity.dnl(codes, currents, STEPS)
    boundary = linearity.boundary_dnl(codes, currents)
    inl = linearity.inl(codes, currents)
    worst_step = linearity.worst_index(steps)
    worst_boundary = linearity.worst_index(boundary)
    worst_code = linearity.worst_index(inl)
    smallest = int(np.argmin(steps))
    return SweepFigures(
        dnl=float(steps[worst_step]),
        dnl_code=int(STEPS[worst_step]),
        boundary_dnl=float(boundary[worst_boundary]),
        boundary_code=int(linearity.BOUNDARY_CODES[worst_boundary]),
        inl=float(inl[worst_code]),
        inl_code=int(round(float(np.asarray(codes, dtype=float)[worst_code]))),
        smallest_step=float(steps[smallest] + 1.0),
        smallest_step_code=int(STEPS[smallest]))


@dataclass(frozen=True)
class Spread:
    count: int
    median: float
    percentile_95: float
    largest: float
    within_one: float
    within_half: float


def spread(magnitudes):
    """Median, 95th percentile, largest value and the shares within 1.0 and 0.5 of |INL| values."""
    values = np.asarray(magnitudes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no values to spread")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinite value among the draws")
    if np.any(values < 0):
        raise MeasurementError("a magnitude is negative")
    return Spread(
        count=int(values.size),
        median=float(np.median(values)),
        percentile_95=float(np.percentile(values, 95)),
        largest=float(values.max()),
        within_one=float(np.mean(values <= 1.0)),
        within_half=float(np.mean(values <= 0.5)))


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def read_figures(path):
    """Figures printed as name = value in a log, each name at most once."""
    path = Path(path)
    text = _read(path)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"{path} line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {name} is '{value}', not a number") from None
        if not np.isfinite(figures[name]):
            raise MeasurementError(f"{path} line {number}: {name} is {value}")
    return figures


def figure(figures, name, path):
    """One figure of a run, which must have been printed."""
    if name not in figures:
        raise MeasurementError(f"{path}: no figure {name}")
    return figures[name]


def sample_runs(folder, corner, count):
    """The run folders CORNER_sample_1 .. CORNER_sample_COUNT of a sampled bench, each present."""
    folder = Path(folder)
    if count < 1:
        raise MeasurementError(f"{count} samples asked for")
    runs = [folder / f"{corner}_sample_{sample}" for sample in range(1, count + 1)]
    missing = [run.name for run in runs if not run.is_dir()]
    if missing:
        raise MeasurementError(f"{folder}: no run folder {', '.join(missing)}")
    return runs


def deck_seed(run):
    """The seed that a run's deck gave ngspice, from its .option line."""
    path = Path(run) / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    seeds = [int(match.group(1)) for match in map(_SEED_OPTION.match, lines) if match]
    if len(seeds) != 1:
        raise MeasurementError(f"{path}: {len(seeds)} seed options, one expected")
    return seeds[0]


def check_static(log):
    """Fail if ngspice took any operating point of a run from its transient fallback."""
    path = Path(log)
    count = _read(path).count(_TRANSIENT_FALLBACK)
    if count:
        raise MeasurementError(f"{path}: {count} operating points came from ngspice's transient fallback")
