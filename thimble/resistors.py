"""Resistor currents against their ratings."""

import math
from dataclasses import dataclass

import numpy as np

from thimble import MeasurementError
from thimble.netlist import kit_devices
from thimble.raw import read_raw
from thimble.soa import IDLE_WINDOW, Figures
from thimble.tone import SETTLE_GAP, window, window_mean

# ratings (SG13G2 Process Specification, sections 2.7, 2.8 and 2.15)
CONTACT_A = 0.3e-3  # a contact
RPPD_A_PER_M = 1.2e3  # 1.2 mA/um of width

# contact head of the kit's rsil and rppd PCells, in um
CONTACT_SIZE = 0.16
CONTACT_SPACE = 0.18
POLY_OVER_CONTACT = 0.07
EPSILON = 1e-3

# The inner row of a two-row head carries up to 65 % of the end's current,
# from the contact and head resistances in doc/layout.rst.
INNER_ROW_SHARE = {1: 1.0, 2: 0.65}

# kit resistor subcircuits, and the OSDI device inside each
KIT_RESISTORS = ("rsil", "rppd", "rhigh", "rparasitic")
RATED = ("rsil", "rppd")
KIT_DEVICE = "nr1"

# an average may move this share of the rating between the two driven windows
SETTLE_SHARE = 0.01


def head_contacts(width):
    """Return the contacts that fit across a resistor head `width` m wide.

    The kit's PCells draw one contact bar across the head. The count is that
    of the square contacts the same head holds, as the kit's own current
    calculation counts them (6 across 2 um, 11 across 4 um).
    """
    width_um = width * 1e6
    count = math.floor((width_um - 2 * POLY_OVER_CONTACT + CONTACT_SPACE)
                       / (CONTACT_SIZE + CONTACT_SPACE) + EPSILON)
    return max(count, 1)


def body_current(path):
    """Return the raw vector name of the body current of a kit resistor instance."""
    return f"i(@n.{path.lower()}.{KIT_DEVICE}[ibody])"


@dataclass(frozen=True)
class Resistor:
    """A kit resistor, its width, its copies and its rated DC current."""
    path: str
    model: str
    width: float
    copies: int
    rating: float
    basis: str

    @property
    def label(self):
        """Return the instance path below the bench's own instance, as one word."""
        parts = [p[1:] if p.startswith("x") else p for p in self.path.lower().split(".")]
        return "_".join(parts[1:] if len(parts) > 1 else parts)


def rating(model, width, copies=1, rows=1):
    """Return (rated current in A, what sets it) of a kit resistor.

    rows is the number of contact rows drawn at each end of an rsil.
    """
    if not width > 0:
        raise MeasurementError(f"width {width!r} is not positive")
    if rows not in INNER_ROW_SHARE:
        raise MeasurementError(f"no current share known for {rows} contact rows")
    contacts = head_contacts(width)
    by_contacts = CONTACT_A * contacts / INNER_ROW_SHARE[rows]
    if model == "rsil":
        return copies * by_contacts, f"{rows} x {contacts} contacts"
    if model != "rppd":
        raise MeasurementError(f"no current rating for resistor type {model}")
    if rows != 1:
        raise MeasurementError("contact rows are given for rsil only")

    # an rppd is held by its width and by its contacts, whichever is smaller
    by_width = RPPD_A_PER_M * width
    if by_contacts < by_width:
        return copies * by_contacts, f"{contacts} contacts"
    return copies * by_width, "width"


def parse_rows(text):
    """Return (path, rows) of PATH=ROWS."""
    path, _, value = text.partition("=")
    try:
        rows = int(value)
    except ValueError:
        raise MeasurementError(f"contact rows are PATH=ROWS, not {text!r}")
    if not path.strip() or rows < 1:
        raise MeasurementError(f"contact rows are PATH=ROWS with ROWS >= 1, not {text!r}")
    return path.strip().lower(), rows


def below(path, prefix):
    """Return whether instance `path` is `prefix` or inside it."""
    return path == prefix or path.startswith(prefix + ".")


def rows_of(path, rows):
    """Return the contact rows of the instance, from the innermost matching PATH."""
    matches = [(len(prefix), count) for prefix, count in rows if below(path, prefix)]
    return max(matches)[1] if matches else 1


def netlist_resistors(netlist, under="xdut", rows=()):
    """Return every kit resistor below `under` in a bench netlist, with its rating.

    rows is a list of (PATH, ROWS): every rsil at or below PATH has ROWS
    contact rows at each end, as drawn.
    """
    resistors = []
    for device in kit_devices(netlist, under):
        if device.model not in KIT_RESISTORS:
            continue
        width = device.number("w")
        copies = device.number("m") if "m" in device.params else 1
        if copies != int(copies) or copies < 1:
            raise MeasurementError(f"{device.path}: m = {device.params['m']!r} is not a "
                                   "whole number of copies")
        count = rows_of(device.path, rows) if device.model == "rsil" else 1
        try:
            amps, basis = rating(device.model, width, int(copies), count)
        except MeasurementError as err:
            raise MeasurementError(f"{device.path}: {err}")
        resistors.append(Resistor(device.path, device.model, width, int(copies), amps, basis))
    if not resistors:
        raise MeasurementError(f"{netlist} has no kit resistor below {under}")

    # refuse a rows entry that names no rsil
    for prefix, _ in rows:
        if not any(r.model == "rsil" and below(r.path, prefix) for r in resistors):
            raise MeasurementError(f"contact rows given for {prefix}, which holds no rsil")
    return resistors


def resistor_figures(data, resistors, freq, drive_start, end, gap=SETTLE_GAP):
    """Return each resistor's worst current as a share of its rating, and the worst of all.

    The current is the cycle-average body current over the idle window
    before the drive starts and over whole cycles ending at `end`. The
    driven average must agree with the one ending `gap` earlier.
    """
    t = data["time"]
    if drive_start - IDLE_WINDOW < t[0]:
        raise MeasurementError(f"drive starts at {drive_start:.6g} s, leaving less "
                               f"than {IDLE_WINDOW:g} s of idle to measure")
    if window(freq, end - gap)[0] < drive_start:
        raise MeasurementError(f"the driven windows ending at {end - gap:.6g} and "
                               f"{end:.6g} s start before the drive at {drive_start:.6g} s")
    labels = [r.label for r in resistors]
    if len(set(labels)) != len(labels):
        raise MeasurementError(f"resistor instances repeat: {', '.join(labels)}")

    # average each body current in both windows
    idle, driven = [], []
    for resistor in resistors:
        current = data[body_current(resistor.path)]
        early = window_mean(t, current, *window(freq, end - gap))
        late = window_mean(t, current, *window(freq, end))
        if abs(late - early) > SETTLE_SHARE * resistor.rating:
            raise MeasurementError(
                f"{resistor.path} not settled: its current moved from {1e3 * early:.4g} "
                f"to {1e3 * late:.4g} mA between the windows ending at {end - gap:.6g} "
                f"and {end:.6g} s")
        idle.append(100 * abs(window_mean(t, current, drive_start - IDLE_WINDOW, drive_start))
                    / resistor.rating)
        driven.append(100 * abs(late) / resistor.rating)

    # pick the worst of each window and of both
    worst_each = [max(pair) for pair in zip(idle, driven)]
    out = Figures()
    for name, values in (("resistor_ratio_pct", worst_each), ("resistor_idle_pct", idle),
                         ("resistor_drive_pct", driven)):
        first = int(np.argmax(values))
        out[name] = values[first]
        out.where[name] = resistors[first].path
    worst = resistors[int(np.argmax(worst_each))]
    out["resistor_rating_ma"] = 1e3 * worst.rating
    for resistor, value in zip(resistors, worst_each):
        out[f"ratio_{resistor.label}_pct"] = value
    return out


def resistor_bench_figures(raw, netlist, freq, drive_start, end, rows=(), under="xdut"):
    """Return the resistor figures of a transient raw file and the netlist that made it."""
    resistors = netlist_resistors(netlist, under, rows)
    data = read_raw(raw, required=["time", *(body_current(r.path) for r in resistors)])
    if next(iter(data)) != "time":
        raise MeasurementError(f"{raw} is not a transient analysis")
    return resistor_figures(data, resistors, freq, drive_start, end)
