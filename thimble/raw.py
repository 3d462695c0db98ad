"""ngspice raw file reader."""

import os

import numpy as np

from thimble import MeasurementError

BINARY_MARKER = b"\nBinary:\n"


class RawError(MeasurementError):
    """The raw file is missing, empty, garbled or lacks a vector."""


def read_raw(path, required=()):
    """Return the vectors of the single plot in a raw file, keyed by lower-case name.

    Vectors of a complex plot (sp or ac) are complex arrays, but the frequency
    axis is returned as float. RawError is raised unless the axis and every
    name in `required` are present and finite.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"no raw file at {path}")
    if os.path.getsize(path) == 0:
        raise RawError(f"{path} is empty")

    raw = _parse(path)
    _check_binary_size(path, raw)
    data = _vectors(path, raw)

    # check the axis and the required vectors
    axis = next(iter(data))
    for name in (axis, *required):
        vector(data, name, path)
    return data


def vector(data, name, path="the raw file"):
    """Return vector `name` of `data`, raising RawError if it is missing or not finite."""
    key = name.lower()
    if key not in data:
        raise RawError(f"{path} has no vector {key}")
    values = data[key]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: vector {key} holds NaN or infinite values")
    return values


def _parse(path):
    from spicelib import RawRead

    # spicelib raises many exception types on bad input, so catch them all here.
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as err:
        raise RawError(f"{path} is not a readable ngspice raw file "
                       f"({type(err).__name__}: {err})") from err

    if raw.get_nr_plots() != 1:
        raise RawError(f"{path} holds {raw.get_nr_plots()} plots; "
                       "write one analysis to a file")
    return raw


def _header_number(path, raw, key):
    try:
        return int(str(raw.get_raw_property(key)).split()[0])
    except (KeyError, ValueError, IndexError) as err:
        raise RawError(f"{path}: header line '{key}' is missing or "
                       "not a number") from err


def _is_complex(raw):
    return "complex" in str(raw.get_raw_property("Flags")).lower()


def _check_binary_size(path, raw):
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(BINARY_MARKER)
    if marker < 0:
        return

    # expect points x variables values of 8 or 16 bytes
    points = _header_number(path, raw, "No. Points")
    variables = _header_number(path, raw, "No. Variables")
    width = 16 if _is_complex(raw) else 8
    expected = points * variables * width
    actual = len(content) - (marker + len(BINARY_MARKER))
    if actual != expected:
        raise RawError(f"{path}: binary data holds {actual} bytes where the "
                       f"header promises {expected}")


def _vectors(path, raw):
    names = raw.get_trace_names()
    points = _header_number(path, raw, "No. Points")
    variables = _header_number(path, raw, "No. Variables")
    if len(names) != variables or not names:
        raise RawError(f"{path}: header promises {variables} vectors but "
                       f"lists {len(names)}")

    data = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key in data:
            raise RawError(f"{path}: vector {key} appears twice")
        values = np.asarray(raw.get_trace(name).get_wave(0))
        if values.shape != (points,):
            raise RawError(f"{path}: vector {key} holds {values.size} points "
                           f"where the header promises {points}")

        # make the axis of a complex plot real
        if index == 0 and np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawError(f"{path}: axis {key} is not real")
            values = values.real.copy()
        data[key] = values
    return data
