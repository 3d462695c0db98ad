"""Figures of each bench kind."""

from dataclasses import dataclass

import numpy as np

from thimble import MeasurementError
from thimble.compression import compression
from thimble.power import (SENSE_INTO_LOAD, dbm, load_current, load_power,
                           pae_pct, supply_power, supply_power_cycles, watts)
from thimble.raw import read_raw
from thimble.sparams import (differential_two_port, path_balance, s_matrix,
                             small_signal_figures)
from thimble.tone import (CYCLES, SETTLE_GAP, require_settled, window_mean,
                          window_peak)

GROUND = ("0", "gnd")

# measurement windows and limits
IDLE_TAIL = 0.2  # share of the sp bench's idle run averaged for idle_ma
IDLE_BEFORE_DRIVE = 1e-9  # idle supply window before the drive starts, in s
RANGE_SPREAD = 0.05  # spread allowed between the phases of one range


def node_vector(node):
    """Return the raw vector name of a node's voltage, or None for ground."""
    node = node.lower()
    if node in GROUND:
        return None
    return node if node.startswith("v(") else f"v({node})"


def source_current(source):
    """Return the raw vector name of a voltage source's current."""
    source = source.lower()
    return source if source.startswith("i(") else f"i({source})"


@dataclass(frozen=True)
class Load:
    """Load nodes and the 0 V sense source in series with the load."""
    plus: str
    minus: str
    sense: str = None
    flow: str = SENSE_INTO_LOAD

    def names(self):
        names = [node_vector(self.plus), node_vector(self.minus)]
        if self.sense:
            names.append(source_current(self.sense))
        return [n for n in names if n]

    def voltage(self, data):
        """Return v(plus) - v(minus)."""
        t = data["time"]
        plus, minus = (node_vector(self.plus), node_vector(self.minus))
        v_plus = data[plus] if plus else np.zeros_like(t)
        v_minus = data[minus] if minus else np.zeros_like(t)
        return v_plus - v_minus

    def current(self, data):
        """Return the current into the load."""
        return load_current(data[source_current(self.sense)], self.flow)


@dataclass(frozen=True)
class Supply:
    """Supply voltage source, + on `node` and - on ground."""
    source: str
    node: str = None

    def names(self):
        names = [source_current(self.source)]
        if self.node:
            names.append(node_vector(self.node))
        return [n for n in names if n]

    def current(self, data):
        """Return the ngspice current of the source, negative while it delivers power."""
        return data[source_current(self.source)]

    def voltage(self, data):
        return data[node_vector(self.node)]


def _read_tran(path, names):
    data = read_raw(path, required=["time", *names])
    if "time" != next(iter(data)):
        raise MeasurementError(f"{path} is not a transient analysis")
    return data


def _increasing(values, what):
    values = [float(v) for v in values]
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise MeasurementError(f"{what} must be one or more increasing times")
    return values


def sp_figures(sp_path, idle_path, supply_source, min_current_ma):
    """Return idle_ma and the small-signal figures of an sp bench."""
    # average the idle current over the tail of the idle run
    idle = _read_tran(idle_path, [source_current(supply_source)])
    t = idle["time"]
    i_supply = np.abs(idle[source_current(supply_source)])
    idle_ma = 1e3 * window_mean(t, i_supply, t[-1] - IDLE_TAIL * (t[-1] - t[0]), t[-1])
    if not idle_ma >= min_current_ma:
        raise MeasurementError(
            f"supply {supply_source} draws {idle_ma:.4g} mA at idle, below the "
            f"{min_current_ma:g} mA floor: the circuit is not powered")

    freq, s3 = s_matrix(read_raw(sp_path), path=sp_path)
    balance_db, balance_deg = path_balance(freq, s3)
    return {"idle_ma": idle_ma, **small_signal_figures(freq, differential_two_port(freq, s3)),
            "balance_db": balance_db, "balance_deg": balance_deg}


def _settled_pout(t, v, i, freq, end, earliest, what):
    first = end - SETTLE_GAP - CYCLES / freq
    if first < earliest:
        raise MeasurementError(
            f"{what}: the settling test needs the windows ending at "
            f"{end - SETTLE_GAP:.6g} and {end:.6g} s, which start before {earliest:.6g} s")
    return require_settled(lambda window_end: load_power(t, v, i, freq, window_end),
                           end, what=what)


def large_figures(path, freq, pavail_dbm, drive_start, end, supply, load):
    """Return pout_dbm, gain_db, pae_pct, supply_mw and idle_mw of a large-signal bench."""
    data = _read_tran(path, supply.names() + load.names())

    # measure the settled output power
    t, v, i = data["time"], load.voltage(data), load.current(data)
    pout_w = _settled_pout(t, v, i, freq, end, drive_start, "output level")

    # measure the supply power over the same cycles
    v_dd, i_dd = supply.voltage(data), supply.current(data)
    pdc_w = supply_power_cycles(t, v_dd, i_dd, freq, end)

    # measure the idle power just before the drive
    if drive_start - IDLE_BEFORE_DRIVE < t[0]:
        raise MeasurementError(f"drive starts at {drive_start:.6g} s, leaving "
                               "less than 1 ns of idle to measure")
    idle_w = supply_power(t, v_dd, i_dd, drive_start - IDLE_BEFORE_DRIVE, drive_start)

    pout_dbm = dbm(pout_w)
    return {
        "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - pavail_dbm,
        "pae_pct": pae_pct(pout_w, watts(pavail_dbm), pdc_w),
        "supply_mw": 1e3 * max(idle_w, pdc_w),
        "idle_mw": 1e3 * idle_w,
    }


def compress_figures(path, freq, levels_dbm, level_ends, load, supply=None):
    """Return op1db_dbm, ip1db_dbm, gain_ss_db and pout_K_dbm of a stepped drive.

    With a supply, supply_K_mw and pae_K_pct of each level K are added.
    """
    level_ends = _increasing(level_ends, "level ends")
    if len(levels_dbm) != len(level_ends):
        raise MeasurementError(f"{len(levels_dbm)} levels but {len(level_ends)} level ends")
    data = _read_tran(path, load.names() + (supply.names() if supply else []))
    t, v, i = data["time"], load.voltage(data), load.current(data)

    # measure each level at the end of its step
    pouts, extra = [], {}
    for k, (level, end) in enumerate(zip(levels_dbm, level_ends)):
        earliest = level_ends[k - 1] if k else t[0]
        pout_w = _settled_pout(t, v, i, freq, end, earliest, f"level {k} ({level:g} dBm)")
        pouts.append(dbm(pout_w))
        if supply:
            pdc_w = supply_power_cycles(t, supply.voltage(data), supply.current(data), freq, end)
            extra[f"supply_{k}_mw"] = 1e3 * pdc_w
            extra[f"pae_{k}_pct"] = pae_pct(pout_w, watts(level), pdc_w)

    # collect the figures
    result = compression(levels_dbm, pouts)
    out = {"op1db_dbm": result.op1db_dbm, "ip1db_dbm": result.ip1db_dbm,
           "gain_ss_db": result.gain_ss_db}
    out.update({f"pout_{k}_dbm": p for k, p in enumerate(pouts)})
    out.update(extra)
    return out


def range_current(currents_ma, what):
    """Return the mean phase current of one range, whose phases must agree within RANGE_SPREAD."""
    if not currents_ma:
        raise MeasurementError(f"no {what} phase among the ranges")
    low, high = min(currents_ma), max(currents_ma)
    if high - low > RANGE_SPREAD * high:
        listed = ", ".join(f"{c:.4g}" for c in currents_ma)
        raise MeasurementError(f"{what} phases draw {listed} mA, more than "
                               f"{RANGE_SPREAD:.0%} apart: the range did not return")
    return float(np.mean(currents_ma))


def idle_figures(path, supply_source, phase_ends, ranges, window, load):
    """Return i_high_ma, i_low_ma, current_ratio_pct and out_peak_mv of an idle bench."""
    # check the phases
    phase_ends = _increasing(phase_ends, "phase ends")
    ranges = [r.lower() for r in ranges]
    if len(ranges) != len(phase_ends) or set(ranges) - {"high", "low"}:
        raise MeasurementError("give one range, high or low, for each phase end")
    for range_name in ("high", "low"):
        if range_name not in ranges:
            raise MeasurementError(f"no {range_name} phase among the ranges")
    if not window > 0:
        raise MeasurementError(f"window must be positive, not {window}")

    supply = Supply(supply_source)
    data = _read_tran(path, supply.names() + load.names())
    t, v = data["time"], load.voltage(data)
    delivered = -supply.current(data)

    # average the current and find the output peak in each phase
    currents, peak = {"high": [], "low": []}, 0.0
    for k, (range_name, end) in enumerate(zip(ranges, phase_ends)):
        start = end - window
        if start < (phase_ends[k - 1] if k else t[0]):
            raise MeasurementError(f"phase {k} is shorter than the {window:g} s window")
        current_ma = 1e3 * window_mean(t, delivered, start, end)
        if not current_ma > 0:
            raise MeasurementError(
                f"supply {supply_source} delivers {current_ma:.4g} mA in phase {k}: "
                "it must be + on the supply node, - on ground")
        currents[range_name].append(current_ma)
        peak = max(peak, window_peak(t, v, start, end))

    i_high = range_current(currents["high"], "high")
    i_low = range_current(currents["low"], "low")
    return {"i_high_ma": i_high, "i_low_ma": i_low,
            "current_ratio_pct": 100 * i_low / i_high, "out_peak_mv": 1e3 * peak}
