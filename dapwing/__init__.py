"""Dapwing measurement code: bench figures from ngspice raw files."""

from .errors import MeasurementError
from .rawfile import RawFileError, find_plot, read_raw

__all__ = ["MeasurementError", "RawFileError", "find_plot", "read_raw"]
