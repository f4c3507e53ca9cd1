"""Figures from the column's ngspice raw files."""


class MeasureError(Exception):
    """A figure that cannot be computed from the data at hand."""
