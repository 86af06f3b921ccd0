"""Run folder, environment and error exit for the post scripts."""

import math
import os
import sys
from pathlib import Path

from .errors import MeasurementError


def run_folder():
    """The folder of the run, from SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def environment_number(name):
    """A number from the environment, which must be set."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"{name} is '{value}', not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is '{value}'")
    return number


def run(main, name):
    """Call main and turn a MeasurementError into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
