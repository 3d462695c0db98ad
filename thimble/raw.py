"""Read ngspice raw files (binary or ascii, real or complex) into arrays."""

import os

import numpy as np

from thimble import MeasurementError


class RawError(MeasurementError):
    """The raw file is missing, empty, garbled, or lacks a vector."""


def read_raw(path, required=()):
    """Return the vectors of the one plot in the raw file at `path`.

    Keys are the lower-case vector names as ngspice writes them, for example
    `time`, `v(out)`, `i(vsense)`, `frequency` or `s_2_1`.  Vectors are float
    arrays, or complex arrays for a complex plot (an sp or ac analysis), whose
    real axis (`frequency`) is returned as float.  Each name in `required`
    must be present and finite, and so must the axis.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"no raw file at {path}")
    if os.path.getsize(path) == 0:
        raise RawError(f"{path} is empty")
    raw = _parse(path)
    _check_binary_size(path, raw)
    data = _vectors(path, raw)
    axis = next(iter(data))
    for name in (axis, *required):
        vector(data, name, path)
    return data


def vector(data, name, path="the raw file"):
    """Return vector `name` of `data`, which must be present and finite."""
    key = name.lower()
    if key not in data:
        raise RawError(f"{path} has no vector {key}")
    values = data[key]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: vector {key} holds NaN or infinite values")
    return values


def _parse(path):
    # spicelib is quiet with verbose=False and raises on short data.
    from spicelib import RawRead

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as err:  # spicelib raises many types on bad input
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
    # A binary section must hold exactly points x variables values.
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"\nBinary:\n")
    if marker < 0:
        return
    points = _header_number(path, raw, "No. Points")
    variables = _header_number(path, raw, "No. Variables")
    width = 16 if _is_complex(raw) else 8
    expected = points * variables * width
    actual = len(content) - (marker + len(b"\nBinary:\n"))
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
        if index == 0 and np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawError(f"{path}: axis {key} is not real")
            values = values.real.copy()
        data[key] = values
    return data
