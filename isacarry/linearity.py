"""Endpoint INL and DNL of the 10-bit DAC from currents at chosen codes."""

import numpy as np

from .errors import MeasurementError

CODES = 1024
FULL_SCALE = 1.0e-3
NOMINAL_LSB = FULL_SCALE / CODES

# Upper code of each segment boundary, 16k - 1 -> 16k for k = 1 .. 63
BOUNDARY_CODES = 16 * np.arange(1, 64)

# A code read back from a SPICE table is a float, so allow rounding in its last digits
CODE_TOLERANCE = 1e-3


def _currents_by_code(codes, currents):
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or currents.ndim != 1 or codes.size != currents.size:
        raise MeasurementError(
            f"codes and currents must be 1-D of equal length, got {codes.shape} and {currents.shape}")
    if codes.size == 0:
        raise MeasurementError("no codes given")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(currents)):
        raise MeasurementError("NaN or infinite code or current")

    rounded = np.rint(codes)
    bad = np.abs(codes - rounded) > CODE_TOLERANCE
    if np.any(bad):
        raise MeasurementError(f"code {codes[bad][0]} is not an integer")
    rounded = rounded.astype(int)
    if rounded.min() < 0 or rounded.max() >= CODES:
        raise MeasurementError(f"code outside 0 .. {CODES - 1}")

    unique, counts = np.unique(rounded, return_counts=True)
    if np.any(counts > 1):
        raise MeasurementError(f"code {unique[counts > 1][0]} given more than once")
    return dict(zip(rounded.tolist(), currents.tolist())), rounded


def _require(table, needed):
    missing = [int(code) for code in needed if int(code) not in table]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        raise MeasurementError(f"missing code {shown}{more}")


def endpoint_lsb(codes, currents):
    """(I(1023) - I(0)) / 1023, which must be positive."""
    table, _ = _currents_by_code(codes, currents)
    return _endpoint_lsb(table)


def _endpoint_lsb(table):
    _require(table, [0, CODES - 1])
    lsb = (table[CODES - 1] - table[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"endpoint LSB is {lsb:.4g} A, not positive")
    return lsb


def inl(codes, currents):
    """Endpoint INL in endpoint LSB at each given code, in the order given."""
    table, rounded = _currents_by_code(codes, currents)
    lsb = _endpoint_lsb(table)
    values = np.array([table[code] for code in rounded.tolist()])
    return (values - table[0]) / lsb - rounded


def dnl(codes, currents, upper_codes):
    """DNL in endpoint LSB of each step u - 1 -> u, for u in upper_codes."""
    table, _ = _currents_by_code(codes, currents)
    lsb = _endpoint_lsb(table)
    upper = np.asarray(upper_codes, dtype=int)
    if upper.ndim != 1 or upper.size == 0:
        raise MeasurementError("upper_codes must be a non-empty 1-D list")
    if upper.min() < 1 or upper.max() >= CODES:
        raise MeasurementError(f"a step's upper code must lie in 1 .. {CODES - 1}")
    _require(table, np.concatenate([upper - 1, upper]))
    steps = np.array([table[u] - table[u - 1] for u in upper.tolist()])
    return steps / lsb - 1.0


def boundary_dnl(codes, currents):
    """DNL in endpoint LSB of the 63 segment boundaries, in order of BOUNDARY_CODES."""
    return dnl(codes, currents, BOUNDARY_CODES)


def worst_index(values):
    """Index of the value of largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("worst of an empty or multi-dimensional list")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("worst of a list holding NaN or infinity")
    return int(np.argmax(np.abs(values)))


def worst(values):
    """The value of largest magnitude, with its sign."""
    return float(np.asarray(values, dtype=float)[worst_index(values)])
