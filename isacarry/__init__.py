"""Measurement code for the Isacarry benches."""

from .errors import MeasurementError
from . import bench, data, linearity, readings, report, schedule, settling

__all__ = ["MeasurementError", "bench", "data", "linearity", "readings", "report", "schedule", "settling"]
