"""Printing of figures and of plain lines in the form that signoff reads."""

import math
import re

from .errors import MeasurementError

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def figure(name, value):
    """Print name = value with 6 significant digits."""
    if not _NAME.match(name):
        raise MeasurementError(f"'{name}' is not a figure name")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """Print a plain line that cannot be taken for a figure."""
    if "=" in text:
        raise MeasurementError(f"plain line holds '=' and would read as a figure: {text}")
    print(text, flush=True)
