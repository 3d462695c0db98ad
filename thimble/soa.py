"""HBT safe operating area and collector harmonics."""

from dataclasses import dataclass, replace

import numpy as np

from thimble import MeasurementError
from thimble.figures import node_vector
from thimble.netlist import kit_devices
from thimble.raw import read_raw
from thimble.tone import (CYCLES, SETTLE_GAP, check_span, clip, fundamental, window,
                          window_mean)

# peak and hold windows
PEAK_POINTS_PER_CYCLE = 20
IDLE_WINDOW = 1e-9  # idle window just before the drive starts, in s
HOLD_SETTLE_V = 2e-3  # drift allowed between the two hold windows
TIE = 1e-9  # relative difference below which two devices tie
REVERSE_IC_MA = 1e-3  # collector current a unit may average out of the device, in mA

# kit device inside the npn13G2 subcircuit
KIT_DEVICE = "qnpn13g2"


def kit_current(instance, terminal="ic"):
    """Return the raw vector name of a terminal current of an npn13G2 instance."""
    return f"i(@q.{instance.lower()}.{KIT_DEVICE}[{terminal}])"


@dataclass(frozen=True)
class Hbt:
    """An npn13G2 instance, its terminal nodes and its emitter count Nx.

    A table entry leaves units as None, to be read from the bench's netlist.
    """
    instance: str
    collector: str
    base: str
    emitter: str
    units: int | None = None

    @property
    def label(self):
        """Return the instance path below the bench's own instance, as one word."""
        parts = [p[1:] if p.startswith("x") else p for p in self.instance.lower().split(".")]
        return "_".join(parts[1:] if len(parts) > 1 else parts)

    def names(self, terminals=("ic",)):
        nodes = [node_vector(n) for n in (self.collector, self.base, self.emitter)]
        return [n for n in nodes if n] + [kit_current(self.instance, k) for k in terminals]


# thimble's HBTs, as instantiated in the benches, with Nx taken from each run's netlist
# The bias device's collector reaches vcas through a 0 V loop-break source, so
# vcas is probed in its place. The cascode bases sit on the core's decoupled
# vcas_line, 10 ohm from vcas.
THIMBLE_HBTS = (
    Hbt("xdut.xcore.xq1", "xdut.dp", "xdut.bdp", "xdut.xcore.edp"),
    Hbt("xdut.xcore.xq2", "xdut.dn", "xdut.bdn", "xdut.xcore.edn"),
    Hbt("xdut.xcore.xq3", "xdut.refd", "xdut.refd", "xdut.xcore.erd"),
    Hbt("xdut.xcore.xq4", "xdut.xcore.mp", "xdut.bop", "0"),
    Hbt("xdut.xcore.xq5", "xdut.xcore.mp2", "xdut.bop", "0"),
    Hbt("xdut.xcore.xq6", "xdut.xcore.mn", "xdut.bon", "0"),
    Hbt("xdut.xcore.xq7", "xdut.xcore.mn2", "xdut.bon", "0"),
    Hbt("xdut.xcore.xq8", "xdut.cp", "xdut.xcore.vcas_line", "xdut.xcore.mp"),
    Hbt("xdut.xcore.xq9", "xdut.cp", "xdut.xcore.vcas_line", "xdut.xcore.mp2"),
    Hbt("xdut.xcore.xq10", "xdut.cn", "xdut.xcore.vcas_line", "xdut.xcore.mn"),
    Hbt("xdut.xcore.xq11", "xdut.cn", "xdut.xcore.vcas_line", "xdut.xcore.mn2"),
    Hbt("xdut.xcore.xq12", "xdut.refo", "xdut.xcore.bro", "0"),
    Hbt("xdut.xbias.xq1", "xdut.vcas", "xdut.xbias.vbase", "0"),
)
THIMBLE_CASCODES = ("xdut.xcore.xq8", "xdut.xcore.xq9", "xdut.xcore.xq10", "xdut.xcore.xq11")
HBT_TABLES = {"thimble": THIMBLE_HBTS}


class Figures(dict):
    """Figures in print order, with the device behind each worst in `where`."""

    def __init__(self):
        super().__init__()
        self.where = {}


def parse_hbt(text):
    """Return the Hbt of INSTANCE=COLLECTOR,BASE,EMITTER,NX."""
    instance, _, nodes = text.partition("=")
    parts = [p.strip() for p in nodes.split(",")]
    if not instance.strip() or len(parts) != 4 or not all(parts):
        raise MeasurementError(f"an HBT is INSTANCE=COLLECTOR,BASE,EMITTER,NX, not {text!r}")
    try:
        units = int(parts[3])
    except ValueError:
        raise MeasurementError(f"Nx of {instance} must be a whole number, not {parts[3]!r}")
    if units < 1:
        raise MeasurementError(f"Nx of {instance} must be at least 1, not {units}")
    return Hbt(instance.strip(), *parts[:3], units)


def units_from_netlist(hbts, path, under="xdut"):
    """Return the HBTs with each Nx read from the netlist.

    Every npn13G2 below `under` must be in the list, except shorted dummies,
    whose collector, base and emitter are one node.
    """
    devices = {d.path: d for d in kit_devices(path, under) if d.model == "npn13g2"}
    listed = {h.instance.lower() for h in hbts}
    missing = sorted(listed - set(devices))
    if missing:
        raise MeasurementError(f"{path} has no npn13G2 {', '.join(missing)}")
    unlisted = sorted(p for p, d in devices.items()
                      if p not in listed and len(set(d.nodes[:3])) > 1)
    if unlisted:
        raise MeasurementError(f"{path} has npn13G2 {', '.join(unlisted)}, which the "
                               "HBT list lacks")
    out = []
    for hbt in hbts:
        nx = devices[hbt.instance.lower()].number("nx")
        if nx != int(nx) or nx < 1:
            raise MeasurementError(f"{hbt.instance} has Nx = {nx:g}")
        out.append(replace(hbt, units=int(nx)))
    return out


def voltage(data, node):
    vector = node_vector(node)
    return data[vector] if vector else np.zeros_like(data["time"])


def window_max(t, x, t_start, t_end, cycles):
    """Return the largest x over [t_start, t_end], from the raw points and both ends."""
    check_span(t, t_start, t_end, f"the {cycles}-cycle window")
    inside = (t > t_start) & (t < t_end)
    if np.count_nonzero(inside) < PEAK_POINTS_PER_CYCLE * cycles:
        raise MeasurementError(
            f"time step too coarse for a peak: {np.count_nonzero(inside)} simulated "
            f"points in {cycles} cycles, fewer than {PEAK_POINTS_PER_CYCLE} a cycle")
    return float(np.max(clip(t, x, t_start, t_end)[1]))


def device_soa(data, hbt, freq, end, cycles=CYCLES):
    """Return peak Vcb, Vce and reverse Veb in V and average Ic per emitter unit in mA."""
    if hbt.units is None:
        raise MeasurementError(f"Nx of {hbt.instance} is not known: read it from the netlist")
    t = data["time"]
    t_start, t_end = window(freq, end, cycles)
    v_c, v_b, v_e = (voltage(data, n) for n in (hbt.collector, hbt.base, hbt.emitter))
    i_c = data[kit_current(hbt.instance)]

    # average the collector current
    ic_ma = 1e3 * window_mean(t, i_c, t_start, t_end) / hbt.units
    if ic_ma < -REVERSE_IC_MA:
        raise MeasurementError(
            f"{hbt.instance} averages {ic_ma:.4g} mA a unit out of its collector: "
            "check the current vector and its sign")

    # find the peaks
    return {
        "vcb": window_max(t, v_c - v_b, t_start, t_end, cycles),
        "vce": window_max(t, v_c - v_e, t_start, t_end, cycles),
        "veb": window_max(t, v_e - v_b, t_start, t_end, cycles),
        "ic": ic_ma,
    }


# figure names: (key of device_soa, worst figure, per-device pattern)
SOA_FIGURES = (
    ("vcb", "vcb_max_v", "vcb_{}_v"),
    ("vce", "vce_max_v", "vce_{}_v"),
    ("veb", "veb_max_v", "veb_{}_v"),
    ("ic", "ic_unit_max_ma", "ic_unit_{}_ma"),
)


def soa_figures(data, hbts, freq, end, each=False):
    """Return the worst of each SOA figure over the HBTs, and each device's with `each`."""
    if not hbts:
        raise MeasurementError("no HBT to judge")
    labels = [h.label for h in hbts]
    if len(set(labels)) != len(labels):
        raise MeasurementError(f"HBT instances repeat: {', '.join(labels)}")
    measured = [device_soa(data, hbt, freq, end) for hbt in hbts]

    # pick the worst device of each figure
    # Paralleled devices differ only by rounding, so name the first of those.
    out = Figures()
    for key, worst_name, _ in SOA_FIGURES:
        values = [m[key] for m in measured]
        worst = max(values)
        first = next(k for k, v in enumerate(values) if v >= worst - TIE * abs(worst))
        out[worst_name] = worst
        out.where[worst_name] = hbts[first].instance
    if each:
        for key, _, pattern in SOA_FIGURES:
            for hbt, values in zip(hbts, measured):
                out[pattern.format(hbt.label)] = values[key]
    return out


def harmonic(t, x, freq, end, order, cycles=CYCLES):
    """Return the amplitude of x at order x freq over `cycles` whole cycles of freq."""
    return float(abs(fundamental(t, x, order * freq, end, order * cycles)))


def harmonic_figures(data, freq, end, collectors=None, load=None):
    """Return the collectors' second harmonic and the output's second and third.

    collectors is (plus, minus) and load is (plus, minus) of the output.
    """
    t, out = data["time"], {}
    if collectors:
        v_p, v_n = (voltage(data, n) for n in collectors)
        out["col_h1_p_v"] = harmonic(t, v_p, freq, end, 1)
        out["col_h1_n_v"] = harmonic(t, v_n, freq, end, 1)
        out["col_h2_p_v"] = harmonic(t, v_p, freq, end, 2)
        out["col_h2_n_v"] = harmonic(t, v_n, freq, end, 2)
        out["col_h2_cm_v"] = harmonic(t, (v_p + v_n) / 2, freq, end, 2)
    if load:
        v = voltage(data, load[0]) - voltage(data, load[1])
        first, second, third = (harmonic(t, v, freq, end, k) for k in (1, 2, 3))
        if not (first > 0 and second > 0 and third > 0):
            raise MeasurementError(f"output harmonics {first:.4g}, {second:.4g} and "
                                   f"{third:.4g} V have no ratio in dB")
        out["out_h2_dbc"] = float(20 * np.log10(second / first))
        out["out_h3_dbc"] = float(20 * np.log10(third / first))
    return out


def hold_figures(data, node, freq, drive_start, end, gap=SETTLE_GAP, tol_v=HOLD_SETTLE_V):
    """Return a node's idle and driven averages and how far the drive moved it.

    The figures are named after the node's last name (vcas_shift_mv for
    xdut.vcas). The driven average is over whole cycles ending at `end`, and
    must agree within tol_v with the one ending `gap` earlier.
    """
    if node_vector(node) is None:
        raise MeasurementError("the hold node must not be ground")
    t, v = data["time"], voltage(data, node)
    name = node_vector(node)[2:-1].split(".")[-1]
    if drive_start - IDLE_WINDOW < t[0]:
        raise MeasurementError(f"drive starts at {drive_start:.6g} s, leaving less "
                               f"than {IDLE_WINDOW:g} s of idle to measure")
    if end - gap - CYCLES / freq < drive_start:
        raise MeasurementError(f"{node}: the hold windows ending at {end - gap:.6g} and "
                               f"{end:.6g} s start before the drive at {drive_start:.6g} s")
    idle = window_mean(t, v, drive_start - IDLE_WINDOW, drive_start)
    early = window_mean(t, v, *window(freq, end - gap))
    late = window_mean(t, v, *window(freq, end))
    if not abs(late - early) <= tol_v:
        raise MeasurementError(
            f"{node} not settled: its average moved {1e3 * (late - early):+.3f} mV "
            f"between the windows ending at {end - gap:.6g} and {end:.6g} s "
            f"(limit {1e3 * tol_v:g} mV)")
    return {f"{name}_idle_v": idle, f"{name}_drive_v": late,
            f"{name}_shift_mv": 1e3 * abs(late - idle)}


def base_load(data, instances, freq, end, name="cascode"):
    """Return the summed cycle-average base current of the instances, in uA."""
    t = data["time"]
    total = sum(window_mean(t, data[kit_current(i, "ib")], *window(freq, end))
                for i in instances)
    return {f"{name}_base_ua": 1e6 * total}


def soa_bench_figures(path, freq, end, hbts, each=False, collectors=None, load=None,
                      hold_node=None, drive_start=None, cascodes=()):
    """Return the SOA figures of a transient raw file, with the optional groups."""
    # list the vectors that the asked figures need
    nodes = [*(collectors or ()), *(load or ())] + ([hold_node] if hold_node else [])
    names = [n for hbt in hbts for n in hbt.names()]
    names += [node_vector(n) for n in nodes] + [kit_current(i, "ib") for i in cascodes]
    data = read_raw(path, required=["time", *dict.fromkeys(n for n in names if n)])
    if next(iter(data)) != "time":
        raise MeasurementError(f"{path} is not a transient analysis")

    # measure each group
    out = soa_figures(data, hbts, freq, end, each)
    out.update(harmonic_figures(data, freq, end, collectors, load))
    if hold_node:
        if drive_start is None:
            raise MeasurementError("a hold node needs the drive start")
        out.update(hold_figures(data, hold_node, freq, drive_start, end))
    if cascodes:
        out.update(base_load(data, cascodes, freq, end))
    return out
