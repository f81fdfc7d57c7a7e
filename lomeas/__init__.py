"""Measurements on ngspice output for the quadrature LO benches."""


class MeasureError(Exception):
    """Raised when bench output is missing, garbled or cannot give a figure."""
