"""Wiring resistance of the drawn core"""

# The core is extracted for capacitance only, and even an RC extraction lands
# each npn13G2 terminal on its label node, so the resistance of the wiring
# never reaches a bench. This script nets that wiring from the drawing, with
# the cut counts read from the GDS, and reruns a sign-off run folder with the
# network in place of the extracted nodes:
#   signoff sim signoff/thimble.toml sp_high --corner slow_cold
#   build/venv/bin/python layout/wiring_resistance.py \
#       build/signoff/thimble.sim.sp_high/spec/sp_high/slow_cold_temp_85
# Run without a folder, it prints the table only. The cuts are counted under
# $PYTHON_EXE, which has the klayout module.

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rerun import figures, rerun_folder  # noqa: E402

PROG = "wiring_resistance"
ROOT = Path(__file__).resolve().parent.parent

# sheet resistance in ohm/sq and cut resistance in ohm, typical corner, as the
# kit's Magic extraction rules give them (SG13G2 Process Specification,
# sections 2.13 and 2.14)
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088,
         "tm1": 0.018, "tm2": 0.011}
CUT = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "tv1": 2.2, "tv2": 1.1}
CUT_LAYER = {"via1": 19, "via2": 29, "via3": 49, "via4": 66, "tv1": 125, "tv2": 133}


def fail(message):
    sys.exit(f"{PROG}: {message}")


def wire(layer, length, width):
    """Resistance of a straight strip, length and width in um."""
    return SHEET[layer] * length / width


def bus_wire(length):
    """Resistance of the ground bus, Metal3 to Metal5 in parallel."""
    return wire("m3", length, BUS1 - BUS0) / 3


# Floorplan of layout/core.tcl, in um
GAP = 1.0
CE = 29.7
CAS = CE + 8.2
HALF8, HALF4, HALF1 = 9.625, 5.925, 3.15
C6 = HALF1 + GAP + HALF8
C4 = C6 + 2 * HALF8 + GAP
CDUMMY = C4 + HALF8 + GAP + HALF1
C1 = HALF1 + GAP + HALF4
CDRVDUMMY = C1 + HALF4 + GAP + HALF1
EDGE = CDUMMY + 7.7

# name: (nx, x, y, flipped), placed by the centre of the first emitter finger
DEVICES = {
    "Q1": (4, -C1 - 2.775, 0.0, False), "Q3": (1, 0.0, 0.0, False),
    "Q2": (4, C1 + 2.775, 0.0, True),
    "Q4": (8, -C4 - 6.475, CE, False), "Q6": (8, -C6 - 6.475, CE, False),
    "Q12": (1, 0.0, CE, False),
    "Q7": (8, C6 + 6.475, CE, True), "Q5": (8, C4 + 6.475, CE, True),
    "Q8": (8, -C4 - 6.475, CAS, False), "Q10": (8, -C6 - 6.475, CAS, False),
    "Q11": (8, C6 + 6.475, CAS, True), "Q9": (8, C4 + 6.475, CAS, True),
}
FINGER_PITCH = 1.85
EMITTER_Y = -0.34            # middle of the Via2 over the emitter, device-local
BAR_WIDTH = 0.24             # the PCell's base bar on Metal1, 0.05 past the span

# ground bus
BUS0, BUS1 = 2.8, 11.2

# output bases
TRACK_WIDTH = 2.0
LOWER0 = BUS1 + 5.76
LOWER1 = LOWER0 + TRACK_WIDTH
UPPER0 = LOWER1 + 6.0
UPPER1 = UPPER0 + TRACK_WIDTH
LOWER = (LOWER0 + LOWER1) / 2
UPPER = (UPPER0 + UPPER1) / 2
MIDDLE = (LOWER1 + UPPER0) / 2
DROP = 0.6
PAD = 2.0
HOP_VIA = (7.4, 9.3)
HOP_WIDTH = 2.0
BRIDGE_WIDTH = 2.0
OUTPUT_TRACK = {"Q4": "lower", "Q5": "upper", "Q6": "upper", "Q7": "lower"}
OUTPUT_NET = {"Q4": "bop", "Q5": "bop", "Q6": "bon", "Q7": "bon"}

# the Metal1 extension and Via1 pad at each end of an output bar, local x
VIA1_PAD = {"outer": (-2.45, -1.135), "inner": (14.085, 15.4)}
VIA1_CUTS = {"outer": (-2.35, -1.25), "inner": (14.2, 15.3)}
VIA1_PAD_Y = (-1.9, -0.5)

# cascode bases and the vcas line
VLINE0 = CE + 1.2
VLINE1 = CAS - 0.4
VPAD0 = CAS - 2.4
VLINE_OUT = CDUMMY + 2.2
LINK0 = CE + 2.6
LINK_WIDTH = 0.6
LINK_VIAS = (3.2, 3.9)
STRIP_WIDTH = 0.2
GROUP = 4.0
CAP_Y = CAS + 18.0
CAP_X, CAP_HALF_X, CAP_HALF_Y = 23.5, 15.6, 9.6
VSTRAP0, VSTRAP1 = CDUMMY - 0.8, CDUMMY + 1.7
RDAMP_X = CDUMMY + 5.45
RDAMP_Y = CE + 2.0
RDAMP_TOP = RDAMP_Y + 4.45 / 2 + 0.37
RDAMP_BOTTOM = RDAMP_Y - 4.45 / 2 - 0.37
RDAMP_STRIP = 0.8
CASCODES = ("Q8", "Q10", "Q11", "Q9")

# driver resistors, their return and the driver's own wiring
RLENGTH, RWIDTH, RPITCH = 62.7, 3.0, 4.0
RTOP = -6.5
RDRV = RTOP - RLENGTH / 2 - 0.37
RBOTTOM = RDRV - RLENGTH / 2 - 0.37
RX = 10.0
RGROUP = 1.5 * RPITCH + RWIDTH / 2
GROUPS = {"edp": (-RX, RGROUP), "erd": (0.0, RWIDTH / 2), "edn": (RX, RGROUP)}
GROUP_STRIPS = {"edp": 4, "erd": 1, "edn": 4}
RISER1 = CDRVDUMMY + 4.0
RISER_WIDTH = 6.2
RETURN0 = RBOTTOM - 5.8
RETURN_Y = (RETURN0 + RBOTTOM + 0.4) / 2
CHANNEL0, CHANNEL1 = -4.5, -3.5
PLATE0 = -2.0
STRAP_TOP = -1.0
COLLECTOR_LINE = (-1.2, 0.44)
DRIVER = {"Q1": ("bdp", "dp"), "Q2": ("bdn", "dn")}


def span(name):
    nx = DEVICES[name][0]
    return -0.925, (nx - 1) * FINGER_PITCH + 0.925


def local(name, lx0, ly0, lx1, ly1):
    """Global box of a device-local box, as core.tcl's `local`."""
    nx, x, y, flipped = DEVICES[name]
    if flipped:
        return (x - lx1, y + ly0, x - lx0, y + ly1)
    return (x + lx0, y + ly0, x + lx1, y + ly1)


def local_x(name, lx):
    return local(name, lx, 0, lx, 0)[0]


def centre_x(name):
    e0, e1 = span(name)
    return local_x(name, (e0 + e1) / 2)


def stack_pad(name, end):
    """Local x of the pad of an output unit's drop on its track."""
    e0, e1 = span(name)
    if end == "outer":
        return e0 - 0.375 - PAD, e0 - 0.375
    return e1 + 0.375, e1 + 0.375 + PAD


def track_y(name):
    return (LOWER0, LOWER1) if OUTPUT_TRACK[name] == "lower" else (UPPER0, UPPER1)


def cascode_group(name, end):
    e0, e1 = span(name)
    return (e0, e0 + GROUP) if end == "outer" else (e1 - GROUP, e1)


def cascode_pad(name, end):
    e0, e1 = span(name)
    return (e0 - 2.6, e0 - 0.5) if end == "outer" else (e1 + 0.5, e1 + 2.6)


# Cut groups
def cut_boxes():
    """Return {key: (kind, box)} of every group of cuts the network uses."""
    boxes = {}
    stack = ("via2", "via3", "via4", "tv1", "tv2")
    for name in OUTPUT_NET:
        e0, e1 = span(name)
        boxes[name, "emitter", "via2"] = ("via2", local(name, e0, -0.8, e1, 0.1))
        boxes[name, "emitter", "via3"] = ("via3", local(name, e0, -0.8, e1, 0.1))
        for kind in ("via1", "via2"):
            boxes[name, "collector", kind] = (kind, local(name, e0, 1.02, e1, 2.6))
        for end in ("outer", "inner"):
            (p0, p1), (y0, y1) = VIA1_PAD[end], VIA1_PAD_Y
            boxes[name, end, "via1"] = ("via1", local(name, p0, y0, p1, y1))
            s0, s1 = stack_pad(name, end)
            x0, _, x1, _ = local(name, s0, 0, s1, 0)
            t0, t1 = track_y(name)
            for kind in stack:
                boxes[name, end, kind] = (kind, (x0, t0, x1, t1))
    boxes["hop", "0", "tv2"] = ("tv2", (HOP_VIA[0] - 0.1, UPPER0, HOP_VIA[1] + 0.1, UPPER1))
    e0, e1 = span("Q12")
    for kind in ("via2", "via3"):
        boxes["Q12", "emitter", kind] = (kind, local("Q12", e0, -0.8, e1, 0.1))

    for name in CASCODES:
        e0, e1 = span(name)
        boxes[name, "emitter", "via2"] = ("via2", local(name, e0, -0.8, e1, 0.1))
        for end in ("outer", "inner"):
            g0, g1 = cascode_group(name, end)
            boxes[name, end, "via1"] = ("via1", local(name, g0, -1.3, g1, -1.0))
            p0, p1 = cascode_pad(name, end)
            for kind in ("via2", "via3"):
                boxes[name, end, kind] = (kind, local(name, p0, VPAD0 - CAS, p1, -1.04))
    for side, sign in (("left", -1), ("right", 1)):
        for kind in ("via2", "via3"):
            boxes["link", side, kind] = (kind, box_x(sign, LINK_VIAS[0] - 0.1, LINK_VIAS[1] + 0.1,
                                                     LINK0 - 0.1, LINK0 + LINK_WIDTH + 0.1))
        boxes["strap", side, "via4"] = ("via4", box_x(sign, VSTRAP0, VSTRAP1,
                                                      CAP_Y - CAP_HALF_Y, CAP_Y + CAP_HALF_Y))
        for kind in ("via2", "via3"):
            boxes["rdamp", side, kind] = (kind, box_x(sign, VLINE_OUT - 1.4, VLINE_OUT - 0.2,
                                                      RDAMP_TOP - 0.4, RDAMP_TOP + 0.4))
        for end, y in (("line", RDAMP_TOP), ("port", RDAMP_BOTTOM)):
            boxes["rdamp_" + end, side, "via1"] = ("via1", box_x(sign, RDAMP_X - 1.0, RDAMP_X + 1.0,
                                                                 y - 0.4, y + 0.4))

    for name in ("Q1", "Q2", "Q3"):
        e0, e1 = span(name)
        boxes[name, "emitter", "via2"] = ("via2", local(name, e0, -0.8, e1, 0.1))
    for name in DRIVER:
        e0, e1 = span(name)
        boxes[name, "base", "via1"] = ("via1", local(name, e0, -1.3, e1, -1.0))
        boxes[name, "collector", "via1"] = ("via1", local(name, e0, 1.02, e1, 2.6))
        for kind in ("via2", "via3", "via4", "tv1"):
            boxes[name, "collector", kind] = (kind, local(name, e0, 1.02, e0 + 1.7, 1.75))
    for group, (cx, half) in GROUPS.items():
        x0, x1 = cx - half, cx + half
        boxes[group, "top", "via2"] = ("via2", (x0, RTOP - 0.4, x1, RTOP + 1.3))
        boxes[group, "top", "via1"] = ("via1", (x0, RTOP - 0.4, x1, RTOP + 0.4))
        boxes[group, "bottom", "via1"] = ("via1", (x0, RBOTTOM - 0.4, x1, RBOTTOM + 0.4))
        boxes[group, "bottom", "via2"] = ("via2", (x0, RBOTTOM - 1.3, x1, RBOTTOM + 0.37))
    return boxes


def box_x(sign, x0, x1, y0, y1):
    """A box at x0 to x1 from the axis on one side."""
    return (min(sign * x0, sign * x1), y0, max(sign * x0, sign * x1), y1)


def count_here(gds, requests):
    """Count the cuts of each kind inside each box, with the klayout module."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {}
    counts = []
    for kind, x0, y0, x1, y1 in requests:
        if kind not in regions:
            layer = layout.find_layer(CUT_LAYER[kind], 0)
            if layer is None:
                fail(f"{gds} has no {kind} ({CUT_LAYER[kind]}/0)")
            regions[kind] = db.Region(top.begin_shapes_rec(layer))
        box = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
        counts.append(regions[kind].inside(box).count())
    return counts


def count_cuts(gds):
    """Return {key: count} of every cut group, counted under $PYTHON_EXE."""
    if not gds.is_file():
        fail(f"no layout {gds}; run make layout")
    boxes = cut_boxes()
    keys = list(boxes)
    requests = [[boxes[k][0], *boxes[k][1]] for k in keys]
    python = os.environ.get("PYTHON_EXE") or "python3"
    print(f"{PROG}: counting {len(keys)} groups of cuts in {gds} under {python}", flush=True)
    child = subprocess.run([python, __file__, "--count-cuts", str(gds)], input=json.dumps(requests),
                           capture_output=True, text=True)
    if child.returncode != 0:
        fail(f"counting the cuts under {python} failed (PYTHON_EXE needs the klayout module)\n"
             f"{child.stderr}")
    counts = dict(zip(keys, json.loads(child.stdout)))
    for key, count in counts.items():
        if count == 0:
            kind, box = boxes[key]
            fail(f"no {kind} cut at {' '.join(key[:-1])}, box {box}")
    return counts


# Resistor network
class Network:
    def __init__(self, counts):
        self.counts = counts
        self.resistors = []

    def add(self, name, a, b, ohm):
        if not ohm > 0:
            fail(f"{name} has {ohm} ohm")
        self.resistors.append((name, a, b, ohm))

    def cuts(self, *key):
        """Resistance of a counted group of cuts in parallel."""
        return CUT[key[-1]] / self.counts[key]

    def nodes(self):
        return {n for _, a, b, _ in self.resistors for n in (a, b)}

    def potentials(self, currents, grounds):
        """Node potentials with `currents` injected (A) and `grounds` held at 0 V."""
        links = {}
        for _, a, b, _ in self.resistors:
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
        reached, todo = set(grounds), list(grounds)
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        for node in currents:
            if node not in reached:
                fail(f"{node} has no path to {', '.join(grounds)}")
        free = sorted(reached - set(grounds))
        index = {n: i for i, n in enumerate(free)}
        matrix = np.zeros((len(free), len(free)))
        for _, a, b, ohm in self.resistors:
            if a not in reached:
                continue
            for p, q in ((a, b), (b, a)):
                if p in index:
                    matrix[index[p], index[p]] += 1 / ohm
                    if q in index:
                        matrix[index[p], index[q]] -= 1 / ohm
        source = np.zeros(len(free))
        for node, amps in currents.items():
            source[index[node]] += amps
        values = np.linalg.solve(matrix, source)
        return {n: values[index[n]] for n in free} | {n: 0.0 for n in grounds}

    def resistance(self, node, *grounds):
        return self.potentials({node: 1.0}, grounds)[node]

    def spice(self):
        names = [name for name, *_ in self.resistors]
        if len(set(names)) != len(names):
            fail("two resistors of the network share a name")
        return [f"Rwire_{name} {a} {b} {ohm:.6g}" for name, a, b, ohm in self.resistors]


def bar_arm(feeds):
    """Resistance of each half of a base bar between its feed and the device node.

    The base current leaves the bar at its eight fingers. Each half counts as
    the end-fed resistance of its fingers' even share, about a third of the
    half's own resistance, so that the one device node stands for all fingers
    and not for the middle finger alone.
    """
    fingers = [k * FINGER_PITCH for k in range(8)]
    positions = sorted(set(fingers) | set(feeds))
    network = Network({})
    for a, b in zip(positions, positions[1:]):
        network.add(f"bar{a}", f"x{a:g}", f"x{b:g}", wire("m1", b - a, BAR_WIDTH))
    grounds = [f"x{x:g}" for x in feeds]
    volts = network.potentials({f"x{x:g}": 1 / len(fingers) for x in fingers}, grounds)
    mean = sum(volts[f"x{x:g}"] for x in fingers) / len(fingers)

    # both halves in parallel carry the unit current with the mean drop
    return 2 * mean


def output_bases(network):
    """bop and bon from their edge ports to the four output bars."""
    e0, e1 = span("Q4")
    arm = bar_arm((e0 - 0.05, e1 + 0.05))

    def feed(name, end, tm1):
        """One drop, from the TopMetal1 of its pad down to its end of the bar."""
        unit = name.lower()
        stack = sum(network.cuts(name, end, kind) for kind in ("tv1", "via4", "via3", "via2"))
        network.add(f"{unit}_{end}_stack", tm1, f"wire_{unit}_{end}_m2", stack)

        # Metal2 drop from the top of its pad to the Via1 pad's centre
        via1_y = CE + sum(VIA1_PAD_Y) / 2
        network.add(f"{unit}_{end}_drop", f"wire_{unit}_{end}_m2", f"wire_{unit}_{end}_via1",
                    wire("m2", via1_y - track_y(name)[1], DROP))
        network.add(f"{unit}_{end}_via1", f"wire_{unit}_{end}_via1", f"wire_{unit}_{end}_m1",
                    network.cuts(name, end, "via1"))

        # Metal1 from the Via1 pad's centre to the bar's end
        bar_end = e0 - 0.05 if end == "outer" else e1 + 0.05
        network.add(f"{unit}_{end}_m1", f"wire_{unit}_{end}_m1", f"wire_{unit}_{end}_bar",
                    wire("m1", abs(sum(VIA1_CUTS[end]) / 2 - bar_end), VIA1_PAD_Y[1] - VIA1_PAD_Y[0]))
        network.add(f"{unit}_{end}_arm", f"wire_{unit}_{end}_bar", f"wire_{unit}_b", arm)

    def pad_x(name, end):
        return local_x(name, sum(stack_pad(name, end)) / 2)

    def track(net, name, nodes, layer="tm2", width=TRACK_WIDTH):
        """A track through (node, x or length) points in order."""
        for number, ((a, xa), (b, xb)) in enumerate(zip(nodes, nodes[1:])):
            network.add(f"{net}_{name}{number}", a, b, wire(layer, abs(xb - xa), width))

    def upper_unit(net, name):
        """An upper unit from its inner pad's TopMetal1, where a hop or bridge lands."""
        unit = name.lower()
        feed(name, "inner", f"wire_{unit}_inner_tm1")
        network.add(f"{unit}_inner_tv2", f"wire_{unit}_inner_tm1", f"wire_{net}_{unit}_inner",
                    network.cuts(name, "inner", "tv2"))
        track(net, "upper_hop" if net == "bop" else "upper",
              [(f"wire_{net}_{unit}_inner", pad_x(name, "inner")),
               (f"wire_{net}_{unit}_outer", pad_x(name, "outer"))])
        pad(name, "outer", f"wire_{net}_{unit}_outer")

    def pad(name, end, track_node):
        """TopVia2 from a track down to a pad's TopMetal1, then the feed."""
        unit = name.lower()
        tm1 = f"wire_{unit}_{end}_tm1"
        network.add(f"{unit}_{end}_tv2", track_node, tm1, network.cuts(name, end, "tv2"))
        feed(name, end, tm1)

    # bop: lower track from the left edge past Q4, the jog at the axis, the
    # upper track to its TopMetal1 hop, which lands on Q5's inner pad as
    # bon's bridge lands on Q6's, and the upper track from that pad's TopVia2
    # to Q5's outer pad
    hop = sum(HOP_VIA) / 2
    track("bop", "lower", [("bop", -EDGE), ("wire_bop_q4_outer", pad_x("Q4", "outer")),
                           ("wire_bop_q4_inner", pad_x("Q4", "inner")), ("wire_bop_jog_lower", 0.0)])
    track("bop", "jog", [("wire_bop_jog_lower", LOWER), ("wire_bop_jog_upper", UPPER)])
    track("bop", "upper", [("wire_bop_jog_upper", 0.0), ("wire_bop_hop", hop)])
    network.add("bop_hop_tv2", "wire_bop_hop", "wire_bop_hop_tm1", network.cuts("hop", "0", "tv2"))
    track("bop", "hop", [("wire_bop_hop_tm1", hop), ("wire_q5_inner_tm1", pad_x("Q5", "inner"))],
          "tm1", HOP_WIDTH)
    upper_unit("bop", "Q5")
    for end in ("outer", "inner"):
        pad("Q4", end, f"wire_bop_q4_{end}")

    # bon: lower track from the right edge to Q7's inner pad, whose TopVia2
    # also carries the TopMetal1 bridge to Q6's inner pad, and the upper
    # track from there to Q6's outer pad
    track("bon", "lower", [("bon", EDGE), ("wire_bon_q7_outer", pad_x("Q7", "outer")),
                           ("wire_bon_q7_inner", pad_x("Q7", "inner"))])
    for end in ("outer", "inner"):
        pad("Q7", end, f"wire_bon_q7_{end}")
    bridge = (MIDDLE - LOWER) + abs(pad_x("Q7", "inner") - pad_x("Q6", "inner")) + (UPPER - MIDDLE)
    network.add("bon_bridge", "wire_q7_inner_tm1", "wire_q6_inner_tm1",
                wire("tm1", bridge, BRIDGE_WIDTH))
    upper_unit("bon", "Q6")


def cascode_bases(network):
    """The vcas line from its two outer ends to the cascode bars.

    The extracted vcas_line stands for the line's outer ends, where the
    capacitors' straps and the damping rsil meet it, and both ends are taken
    onto that one node. The halves are mirror images, so no current crosses
    between the ends in a bench without mismatch.
    """
    feeds = [sum(cascode_group("Q8", end)) / 2 for end in ("outer", "inner")]
    arm = bar_arm(feeds)
    line_end = (VSTRAP0 + VSTRAP1) / 2
    line_width = VLINE1 - VLINE0
    link_via = sum(LINK_VIAS) / 2

    for side, sign, names in (("left", -1, ("Q8", "Q10")), ("right", 1, ("Q9", "Q11"))):
        # the Metal4 half, from its outer end to the link's via
        points = [("vcas_line", sign * line_end)]
        for name in names:
            for end in ("outer", "inner"):
                points.append((f"wire_vcas_{name.lower()}_{end}",
                               local_x(name, sum(cascode_pad(name, end)) / 2)))
        points.append((f"wire_vcas_link_{side}", sign * link_via))
        for number, ((a, xa), (b, xb)) in enumerate(zip(points, points[1:])):
            network.add(f"vcas_{side}{number}", a, b, wire("m4", abs(xb - xa), line_width))

        # each cascode's two pads: Via3 and Via2 up from the line, the Metal2
        # strip to the middle of its Via1 group, and the bar
        for name in names:
            unit = name.lower()
            for end, feed in zip(("outer", "inner"), feeds):
                pad_edge = cascode_pad(name, end)[1 if end == "outer" else 0]
                network.add(f"{unit}_{end}_stack", f"wire_vcas_{unit}_{end}", f"wire_{unit}_{end}_m2",
                            network.cuts(name, end, "via3") + network.cuts(name, end, "via2"))
                network.add(f"{unit}_{end}_strip", f"wire_{unit}_{end}_m2", f"wire_{unit}_{end}_via1",
                            wire("m2", abs(feed - pad_edge), STRIP_WIDTH))
                network.add(f"{unit}_{end}_via1", f"wire_{unit}_{end}_via1", f"wire_{unit}_{end}_bar",
                            network.cuts(name, end, "via1"))
                network.add(f"{unit}_{end}_arm", f"wire_{unit}_{end}_bar", f"wire_{unit}_b", arm)

        # the Metal4 strap up to the capacitor's Via4, and the Metal5 across
        # to its bottom plate
        cap = f"wire_vcas_cap_{side}"
        strap = wire("m4", CAP_Y - CAP_HALF_Y - VLINE1, VSTRAP1 - VSTRAP0)
        plate = wire("m5", VSTRAP0 - (CAP_X + CAP_HALF_X), 2 * CAP_HALF_Y)
        network.add(f"vcas_strap_{side}", "vcas_line", cap,
                    strap + network.cuts("strap", side, "via4") + plate)

        # the damping rsil's heads: Via1, Metal2 and Via2 and Via3 into the
        # line; Via1 and Metal2 out to the vcas port at the edge
        network.add(f"rdamp_{side}_line", "vcas_line", f"wire_rdamp_{side}_line",
                    network.cuts("rdamp", side, "via3") + network.cuts("rdamp", side, "via2")
                    + wire("m2", RDAMP_X - (VLINE_OUT - 0.8), RDAMP_STRIP)
                    + network.cuts("rdamp_line", side, "via1"))
        network.add(f"rdamp_{side}_port", f"wire_rdamp_{side}_port", "vcas",
                    network.cuts("rdamp_port", side, "via1")
                    + wire("m2", EDGE - 0.5 - RDAMP_X, RDAMP_STRIP))

    # the Metal2 link between the halves, Via2 and Via3 at each end
    network.add("vcas_link", "wire_vcas_link_left", "wire_vcas_link_right",
                sum(network.cuts("link", side, kind) for side in ("left", "right")
                    for kind in ("via2", "via3"))
                + wire("m2", 2 * link_via, LINK_WIDTH))


def ground(network):
    """Output emitters to the ground bus, and the bus to its edge ports."""
    risers = RISER1 + RISER_WIDTH / 2
    points = [("gnd", -EDGE), ("gnd", EDGE), ("wire_bus_riser_left", -risers),
              ("wire_bus_riser_right", risers)]
    for name in ("Q4", "Q6", "Q12", "Q7", "Q5"):
        points.append((f"wire_bus_{name.lower()}", centre_x(name)))
    points.sort(key=lambda p: p[1])
    for number, ((a, xa), (b, xb)) in enumerate(zip(points, points[1:])):
        network.add(f"bus{number}", a, b, bus_wire(xb - xa))

    # Via2 and Via3 over the emitter, and the Metal4 plate down to the bus
    for name in ("Q4", "Q6", "Q12", "Q7", "Q5"):
        e0, e1 = span(name)
        unit = name.lower()
        network.add(f"{unit}_e", f"wire_{unit}_e", f"wire_bus_{unit}",
                    network.cuts(name, "emitter", "via2") + network.cuts(name, "emitter", "via3")
                    + wire("m4", CE + EMITTER_Y - BUS1, e1 - e0))


def middle_nodes(network):
    """Output collectors up the Metal3 strap to the cascode emitters."""
    for unit, cascode, net in (("Q4", "Q8", "mp"), ("Q5", "Q9", "mp2"),
                               ("Q6", "Q10", "mn"), ("Q7", "Q11", "mn2")):
        e0, e1 = span(unit)
        label = 5.5
        network.add(f"{unit.lower()}_c", f"wire_{unit.lower()}_c", net,
                    network.cuts(unit, "collector", "via1") + network.cuts(unit, "collector", "via2")
                    + wire("m3", label - 1.81, e1 - e0))
        network.add(f"{cascode.lower()}_e", f"wire_{cascode.lower()}_e", net,
                    network.cuts(cascode, "emitter", "via2")
                    + wire("m3", CAS - CE + EMITTER_Y - label, e1 - e0))


def driver(network):
    """Driver bases, collectors and emitters, and the resistors' ground return."""
    for name, (base, collector) in DRIVER.items():
        e0, e1 = span(name)
        unit = name.lower()

        # Via1 along the bar into the Metal2 plate, fed from its end, the
        # drop and the channel to the side edge
        drop_x = local_x(name, -0.4)
        network.add(f"{unit}_b", f"wire_{unit}_b", base,
                    network.cuts(name, "base", "via1")
                    + wire("m2", (e1 - e0) / 3, -1.04 - PLATE0)
                    + wire("m2", PLATE0 - (CHANNEL0 + CHANNEL1) / 2, 1.0)
                    + wire("m2", EDGE - abs(drop_x), CHANNEL1 - CHANNEL0))

        # the collector's Via1, its stack up to TopMetal1 and the line out to the edge
        via_x = local_x(name, e0 + 0.83)
        network.add(f"{unit}_c", f"wire_{unit}_c", collector,
                    sum(network.cuts(name, "collector", kind)
                        for kind in ("via1", "via2", "via3", "via4", "tv1"))
                    + wire("tm1", EDGE - abs(via_x), COLLECTOR_LINE[1] - COLLECTOR_LINE[0]))

    # emitters: Via2 up to the Metal3 plate and strap, the landing's Via2 and
    # the strips' Via1
    for name, group in (("Q1", "edp"), ("Q3", "erd"), ("Q2", "edn")):
        e0, e1 = span(name)
        cx, half = GROUPS[group]
        landing = RTOP + 0.56
        network.add(f"{name.lower()}_e", f"wire_{name.lower()}_e", group,
                    network.cuts(name, "emitter", "via2")
                    + wire("m3", EMITTER_Y - STRAP_TOP, e1 - e0)
                    + wire("m3", STRAP_TOP - landing, 2 * half + 0.12)
                    + network.cuts(group, "top", "via2") + network.cuts(group, "top", "via1"))

    # the strips' lower ends: Via1, the landing's Via2 into the Metal3 line,
    # and the line out to the two risers up to the ground bus
    risers = RISER1 + RISER_WIDTH / 2
    points = [("wire_return_riser_left", -risers), ("wire_return_edp", -RX),
              ("wire_return_erd", 0.0), ("wire_return_edn", RX), ("wire_return_riser_right", risers)]
    for number, ((a, xa), (b, xb)) in enumerate(zip(points, points[1:])):
        network.add(f"return{number}", a, b, wire("m3", xb - xa, RISER_WIDTH))
    for side in ("left", "right"):
        network.add(f"riser_{side}", f"wire_return_riser_{side}", f"wire_bus_riser_{side}",
                    wire("m3", BUS0 - RETURN_Y, RISER_WIDTH))
    for group in GROUPS:
        network.add(f"{group}_low", f"wire_{group}_low", f"wire_return_{group}",
                    network.cuts(group, "bottom", "via1") + network.cuts(group, "bottom", "via2"))


def build(counts):
    network = Network(counts)
    output_bases(network)
    cascode_bases(network)
    ground(network)
    middle_nodes(network)
    driver(network)
    return network


# Extracted core
# each device terminal that the network takes over, with its extracted net
TERMINALS = {
    "Q1": {"c": "dp", "b": "bdp", "e": "edp"}, "Q2": {"c": "dn", "b": "bdn", "e": "edn"},
    "Q3": {"e": "erd"},
    "Q4": {"c": "mp", "b": "bop", "e": "gnd"}, "Q5": {"c": "mp2", "b": "bop", "e": "gnd"},
    "Q6": {"c": "mn", "b": "bon", "e": "gnd"}, "Q7": {"c": "mn2", "b": "bon", "e": "gnd"},
    "Q8": {"b": "vcas_line", "e": "mp"}, "Q9": {"b": "vcas_line", "e": "mp2"},
    "Q10": {"b": "vcas_line", "e": "mn"}, "Q11": {"b": "vcas_line", "e": "mn2"},
    "Q12": {"e": "gnd"},
}
PIN_INDEX = {"c": 0, "b": 1, "e": 2}


def core_lines(text):
    """Return the lines before, inside and after .subckt core, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "core"]), None)
    if start is None:
        fail("cells.spice has no .subckt core")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        fail(".subckt core has no .ends")
    return lines[:start + 1], lines[start + 1:end], lines[end:]


def patch_core(text, network):
    """Return the netlist with the core's terminals moved onto the network."""
    head, body, tail = core_lines(text)
    extracted = set(head[-1].split()[2:])
    moved, groups, caps, damping = set(), {g: 0 for g in GROUPS}, [], []
    out = []
    for line in body:
        words = line.split()
        if not words:
            out.append(line)
            continue
        pins, model = [w for w in words[1:] if "=" not in w], ""
        if words[0][0] in "Xx":
            model = pins.pop().lower()
        extracted.update(pins if model else words[1:3])
        device = words[0][1:].upper()

        # the HBTs keep their schematic names
        if device in TERMINALS:
            for pin, net in TERMINALS[device].items():
                index = 1 + PIN_INDEX[pin]
                if words[index] != net:
                    fail(f"{device}'s {pin} is on {words[index]}, not {net}")
                words[index] = f"wire_{device.lower()}_{pin}"
                moved.add(device)

        # driver strips: the lower end leaves gnd for its return
        elif model == "rsil" and len(pins) == 3 and pins[1] == "gnd" and pins[0] in GROUPS:
            words[2] = f"wire_{pins[0]}_low"
            groups[pins[0]] += 1

        # The capacitors and damping resistors of the vcas line. The
        # extraction does not say which side each is on; the two sides are
        # mirror images on the one vcas_line node, so they are taken in order.
        elif model == "cap_cmim" and "vcas_line" in pins:
            side = ("left", "right")[min(len(caps), 1)]
            words[1 + pins.index("vcas_line")] = f"wire_vcas_cap_{side}"
            caps.append(device)
        elif model == "rsil" and sorted(pins[:2]) == ["vcas", "vcas_line"]:
            side = ("left", "right")[min(len(damping), 1)]
            words[1 + pins.index("vcas_line")] = f"wire_rdamp_{side}_line"
            words[1 + pins.index("vcas")] = f"wire_rdamp_{side}_port"
            damping.append(device)
        out.append(" ".join(words))

    missing = sorted(set(TERMINALS) - moved, key=lambda d: int(d[1:]))
    if missing:
        fail(f"the extracted core has no X{missing[0]}")
    for group, count in groups.items():
        if count != GROUP_STRIPS[group]:
            fail(f"the extracted core has {count} rsil from {group} to gnd, "
                 f"not {GROUP_STRIPS[group]}")
    if len(caps) != 2 or len(damping) != 2:
        fail(f"the extracted core has {len(caps)} cap_cmim and {len(damping)} rsil "
             f"on vcas_line, not 2 and 2")
    outer = sorted(n for n in network.nodes() if not n.startswith("wire_"))
    for node in outer:
        if node not in extracted:
            fail(f"the extracted core has no node {node}")
    print(f"{PROG}: {len(network.resistors)} resistors on {', '.join(outer)}", flush=True)
    return "\n".join(head + out + network.spice() + tail) + "\n"


def rerun(run_dir, network, keep):
    """Run a copy of a sign-off run folder with the wiring network added."""
    def edit(scratch):
        cells = scratch / "cells.spice"
        cells.write_text(patch_core(cells.read_text(), network))

    return rerun_folder(run_dir, keep, PROG, "wiring_", edit)


# Tables
def print_tables(network):
    e0, e1 = span("Q4")
    print(f"base bar: {wire('m1', e1 - e0 + 0.1, BAR_WIDTH):.3f} ohm end to end, "
          f"{bar_arm((e0 - 0.05, e1 + 0.05)):.3f} ohm a half for its fingers' share "
          f"(output), {bar_arm([sum(cascode_group('Q8', e)) / 2 for e in ('outer', 'inner')]):.3f} "
          f"ohm (cascode)")

    print("\noutput bases, port to bar (ohm)")
    print(f"{'unit':6} {'net':5} {'track':6} {'ohm':>8}")
    output = {}
    for name in ("Q4", "Q5", "Q6", "Q7"):
        output[name] = network.resistance(f"wire_{name.lower()}_b", OUTPUT_NET[name])
        print(f"{name:6} {OUTPUT_NET[name]:5} {OUTPUT_TRACK[name]:6} {output[name]:8.3f}")
    for p, n in (("Q4", "Q7"), ("Q5", "Q6")):
        print(f"{p} against {n}: {round(output[p] - output[n], 3) + 0.0:+.3f} ohm")
    sides = {net: 1 / sum(1 / output[u] for u in output if OUTPUT_NET[u] == net)
             for net in ("bop", "bon")}
    print(f"both units of a side in parallel: bop {sides['bop']:.3f}, bon {sides['bon']:.3f}")

    print("\ncascode bases, capacitors to bar (ohm)")
    caps = ("wire_vcas_cap_left", "wire_vcas_cap_right")
    cascode = {}
    for name in CASCODES:
        cascode[name] = network.resistance(f"wire_{name.lower()}_b", *caps)
        print(f"{name:6} {cascode[name]:8.3f}")
    for left, right in (("Q8", "Q9"), ("Q10", "Q11")):
        print(f"{left} against {right}: {round(cascode[left] - cascode[right], 3) + 0.0:+.3f} ohm")

    print("\nother paths (ohm)")
    paths = [(f"{d}.{p}", f"wire_{d.lower()}_{p}", net) for d, pins in TERMINALS.items()
             for p, net in pins.items() if not (p == "b" and d not in DRIVER)]
    paths += [(f"{g} strips' return", f"wire_{g}_low", "gnd") for g in GROUPS]
    paths += [(f"vcas strap {s}", f"wire_vcas_cap_{s}", "vcas_line") for s in ("left", "right")]
    paths += [(f"rdamp {s} heads", f"wire_rdamp_{s}_line", "vcas_line") for s in ("left", "right")]
    for label, node, net in paths:
        print(f"{label:22} {net:10} {network.resistance(node, net):8.3f}")
    for side in ("left", "right"):
        print(f"{'rdamp ' + side + ' port':22} {'vcas':10} "
              f"{network.resistance(f'wire_rdamp_{side}_port', 'vcas'):8.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, nargs="?",
                        help="sign-off run folder to rerun with the resistance added")
    parser.add_argument("--keep", type=Path, default=Path("build/wiring"),
                        help="folder for the reruns")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/core.gds",
                        help="the drawn core")
    parser.add_argument("--count-cuts", type=Path, metavar="GDS",
                        help="count the cuts of the boxes on stdin (the step run under $PYTHON_EXE)")
    args = parser.parse_args()

    if args.count_cuts:
        print(json.dumps(count_here(args.count_cuts, json.load(sys.stdin))))
        return

    network = build(count_cuts(args.gds))
    print_tables(network)
    if not args.run_dir:
        return

    args.keep.mkdir(parents=True, exist_ok=True)
    before = figures((args.run_dir / "post.log").read_text())
    after = figures(rerun(args.run_dir, network, args.keep))
    print(f"{'figure':24} {'drawn wiring':>14} {'with resistance':>16}")
    for name in after:
        print(f"{name:24} {before.get(name, '-'):>14} {after[name]:>16}")


if __name__ == "__main__":
    main()
