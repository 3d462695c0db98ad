"""Bench measurements for thimble."""


class MeasurementError(Exception):
    """Raised when a figure cannot be measured, with a one-line reason."""
