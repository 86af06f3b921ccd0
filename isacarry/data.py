"""Reader for the tables that benches write with ngspice wrdata."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_table(path, names, min_rows=1):
    """Return the named columns of a wrdata table as float arrays.

    The first line that is not a comment holds the column names, every later
    line one number per column. Comment lines (starting with #) are allowed
    only above the header, where the test cases state how they were made.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    # Header
    header_index = None
    for index, line in enumerate(lines):
        if line.lstrip().startswith("#"):
            continue
        header_index = index
        break
    if header_index is None:
        raise MeasurementError(f"{path}: no header line")
    header = lines[header_index].split()
    if not header:
        raise MeasurementError(f"{path} line {header_index + 1}: empty header line")

    columns = {}
    for name in names:
        found = [k for k, column in enumerate(header) if column == name]
        if not found:
            raise MeasurementError(
                f"{path} line {header_index + 1}: no column '{name}' in header {header}")
        if len(found) > 1:
            raise MeasurementError(
                f"{path} line {header_index + 1}: column '{name}' appears {len(found)} times")
        columns[name] = found[0]

    # Rows
    rows = []
    for index in range(header_index + 1, len(lines)):
        number = index + 1
        fields = lines[index].split()
        if not fields:
            raise MeasurementError(f"{path} line {number}: empty line")
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in '{lines[index].strip()}'") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path} line {number}: NaN or infinite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows, dtype=float)
    return {name: table[:, k].copy() for name, k in columns.items()}
