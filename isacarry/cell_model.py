"""Cell parameters of the Verilog-A model, and the figures that compare and use it."""

import numpy as np

from .errors import MeasurementError
from .linearity import CODES, inl, worst_index

UNARY = 63
BINARY = 4
CELL_COUNT = UNARY + BINARY

# Output voltages of the cell data, the load's voltage at full scale and one near the low codes
CELL_VOLTAGE = 1.0
LOW_VOLTAGE = 0.5

INL_LIMIT = 1.0
INL_STRETCH_LIMIT = 0.5

# The sum of the cell currents and the core's full scale come from one draw
FULL_SCALE_AGREEMENT = 1e-4


def cell_names():
    """Cells in the order of their driver inputs, u1 .. u63 and then b0 .. b3."""
    return [f"u{k}" for k in range(1, UNARY + 1)] + [f"b{n}" for n in range(BINARY)]


def driver_inputs():
    """Driver input of each cell, in the order of cell_names."""
    return [f"t{k}" for k in range(1, UNARY + 1)] + [f"b{n}" for n in range(BINARY)]


def _cell_vector(values, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (CELL_COUNT,):
        raise MeasurementError(f"{what}: {values.size} values, one for each of the {CELL_COUNT} cells needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: NaN or infinite value")
    return values


def parameters(high, low):
    """I0 at CELL_VOLTAGE and G0 down to LOW_VOLTAGE, from each cell's current at both voltages."""
    high = _cell_vector(high, f"cell currents at {CELL_VOLTAGE} V")
    low = _cell_vector(low, f"cell currents at {LOW_VOLTAGE} V")
    names = cell_names()

    for currents, voltage in ((high, CELL_VOLTAGE), (low, LOW_VOLTAGE)):
        dead = np.flatnonzero(currents <= 0)
        if dead.size:
            k = int(dead[0])
            raise MeasurementError(
                f"cell {names[k]} sources {currents[k]:.4g} A at {voltage} V, not a positive current")

    conductance = (low - high) / (CELL_VOLTAGE - LOW_VOLTAGE)
    rising = np.flatnonzero(conductance < 0)
    if rising.size:
        k = int(rising[0])
        raise MeasurementError(
            f"cell {names[k]} sources more at {CELL_VOLTAGE} V than at {LOW_VOLTAGE} V "
            f"({high[k]:.10g} against {low[k]:.10g} A)")
    return high, conductance


def summed_current(current, conductance, voltage):
    """Current of all cells on together at the given output voltage."""
    current = _cell_vector(current, "I0")
    conductance = _cell_vector(conductance, "G0")
    return float(np.sum(current - conductance * (voltage - CELL_VOLTAGE)))


def full_scale_check(current, conductance, voltage, core_full_scale):
    """Departure of the full scale summed from the cell data from the core's, as a share of the core's."""
    if not (np.isfinite(core_full_scale) and core_full_scale > 0):
        raise MeasurementError(f"core full scale {core_full_scale:.4g} A is not a positive current")
    summed = summed_current(current, conductance, voltage)
    return abs(summed - core_full_scale) / core_full_scale


def inl_error(codes, core, model):
    """Largest difference in LSB between the model's endpoint INL and the core's at the same codes."""
    difference = inl(codes, model) - inl(codes, core)
    return float(np.max(np.abs(difference)))


def yield_figures(codes, currents):
    """Worst endpoint |INL| over all 1024 codes, its two pass flags, and whether every step is positive."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size != CODES:
        raise MeasurementError(f"{codes.size} codes, all {CODES} needed")

    values = inl(codes, currents)
    worst = worst_index(values)
    largest = abs(float(values[worst]))

    order = np.argsort(np.rint(codes))
    steps = np.diff(currents[order])
    falling = np.flatnonzero(steps <= 0)
    return {
        "inl_lsb": largest,
        "worst_code": int(round(codes[worst])),
        "inl_pass": float(largest <= INL_LIMIT),
        "inl_half_pass": float(largest <= INL_STRETCH_LIMIT),
        "monotonic": float(falling.size == 0),
        "first_falling_code": int(falling[0]) + 1 if falling.size else None,
    }
