"""Measurements for thimble's ngspice benches.

The benches write ngspice raw files; `python -m thimble.post KIND ...` reads
them and prints figures as `name = number` lines.  Each module holds one kind
of measurement and raises MeasurementError when a figure cannot be made.
"""


class MeasurementError(Exception):
    """A figure cannot be measured; the message says why, in one line."""
