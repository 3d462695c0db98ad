"""Wiring resistance of the drawn core"""

# The core is extracted for capacitance only, and even an RC extraction lands
# each npn13G2 terminal on its label node, so the resistance of the base,
# emitter and vcas wiring never reaches a bench. This script sums that
# resistance from the drawing, path by path, and reruns a sign-off run folder
# with it added in series at every HBT terminal:
#   signoff sim signoff/thimble.toml sp_high --corner slow_cold
#   build/venv/bin/python layout/wiring_resistance.py \
#       build/signoff/thimble.sim.sp_high/spec/sp_high/slow_cold_temp_85

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rerun import figures, rerun_folder  # noqa: E402

# sheet resistance in ohm/sq and cut resistance in ohm, typical corner, as the
# kit's Magic extraction rules give them
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088,
         "tm1": 0.018, "tm2": 0.011}
CUT = {"cont": 15.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0,
       "tv1": 2.2, "tv2": 1.1}


def wire(layer, length, width):
    """Resistance of a straight strip, length and width in um."""
    return SHEET[layer] * length / width


def cuts(kind, count):
    """Resistance of `count` cuts of one kind in parallel."""
    return CUT[kind] / count


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


# geometry of layout/core.tcl, in um
EDGE = 54.0
TRACK = 1.64                 # TopMetal1 base tracks
LONG_DROP, SHORT_DROP = 11.66, 4.02  # Metal2 drops, 1 um wide, track edge to bar
VCAS_WIDTH = 0.3             # Metal2 vcas line, edge to edge

# each output unit's two feeds: TopMetal1 track from its edge port to each
# drop, and the TopMetal2 of the hop between the tracks (length, width)
TRACK_RUN = {"Q4": (11.7, 28.25), "Q5": (80.2, 96.75), "Q6": (51.5, 68.05),
             "Q7": (31.95, 48.5)}
HOP = {"Q5": (7.2, 2.9), "Q6": (15.6, 2.0)}


def output_base(unit):
    """Port to bar of an output unit: two feeds in parallel, then the bar's Via1."""
    stack = cuts("via2", 16) + cuts("via3", 16) + cuts("via4", 16) + cuts("tv1", 2)
    drop = wire("m2", LONG_DROP if unit in ("Q4", "Q7") else SHORT_DROP, 1.0)

    # Q5 (bop) and Q6 (bon) reach the upper track over one TopMetal2 hop each
    hop = cuts("tv2", 1) * 2 + wire("tm2", *HOP[unit]) if unit in HOP else 0.0
    feeds = [wire("tm1", run, TRACK) + hop + stack + drop for run in TRACK_RUN[unit]]
    return parallel(*feeds) + cuts("via1", 36)


def output_emitter(unit):
    """Emitter plate on Metal4 down to the ground bus, and the bus to its edge ports."""
    centre = {"Q4": 34.0, "Q5": 34.0, "Q6": 13.8, "Q7": 13.8}[unit]
    bus = parallel(*(SHEET["m3"] / 3 * run / 8.4 for run in (EDGE - centre, EDGE + centre)))
    return cuts("via2", 72) + cuts("via3", 72) + wire("m4", 18.5, 14.8) + bus


PATHS = {}
for unit in ("Q4", "Q5", "Q6", "Q7"):
    PATHS[unit, "b"] = output_base(unit)
    PATHS[unit, "e"] = output_emitter(unit)

    # collector bar to the Metal3 strap up to the cascode's emitter
    PATHS[unit, "c"] = cuts("via1", 93) + cuts("via2", 93)
for cascode in ("Q8", "Q9", "Q10", "Q11"):
    PATHS[cascode, "e"] = cuts("via2", 72) + wire("m3", 8.2, 14.8)
for driver in ("Q1", "Q2"):
    # bar Via1 and the 1 um Metal2 run to the bottom edge; emitter to its resistor
    PATHS[driver, "b"] = cuts("via1", 18) + wire("m2", 30.6, 1.0)
    PATHS[driver, "e"] = cuts("via2", 36) + wire("m3", 3.5, 6.1) + cuts("via2", 42)

# The cascode bases share the vcas line. Each bar has five Via1 and a 0.4 um
# Metal2 drop at each end, tapping the line at these x positions.
VCAS_TAP = cuts("via1", 5) + wire("m2", 3.11, 0.4)
VCAS_TAPS = {"Q8": (-41.225, -26.825), "Q10": (-20.975, -6.575),
             "Q11": (6.575, 20.975), "Q9": (26.825, 41.225)}


def series_table():
    """Return {(device, pin): ohm} of every drawn path."""
    return dict(PATHS)


def vcas_line():
    """Return the resistor lines of the vcas line between its two edge ports."""
    points = sorted({x for taps in VCAS_TAPS.values() for x in taps})
    nodes = ["vcas"] + [f"vcas_line{i}" for i in range(len(points))] + ["vcas"]
    positions = [-EDGE] + points + [EDGE]
    lines = []
    for i in range(len(positions) - 1):
        ohm = wire("m2", positions[i + 1] - positions[i], VCAS_WIDTH)
        lines.append(f"Rwire_vcas{i} {nodes[i]} {nodes[i + 1]} {ohm:.6g}")
    for device, taps in VCAS_TAPS.items():
        for end, x in enumerate(taps):
            node = nodes[1 + points.index(x)]
            lines.append(f"Rwire_{device.lower()}_b{end} vcas_{device.lower()}_b {node} "
                         f"{VCAS_TAP:.6g}")
    return lines


PIN_INDEX = {"c": 0, "b": 1, "e": 2}


def patch_cells(text, table):
    """Return the extracted core with a resistor in series at each listed terminal."""
    out, inside, added = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "core"
        if inside and words and words[0].lower() == ".ends":
            out += vcas_line()
        match = re.match(r"^X(Q\d+)\s", line, re.IGNORECASE) if inside else None
        if match:
            device = match.group(1).upper()

            # cascode bases tap the vcas line at both ends of the bar
            if device in VCAS_TAPS:
                if words[2].lower() != "vcas":
                    sys.exit(f"wiring_resistance: {device}'s base is {words[2]}, not vcas")
                words[2] = f"vcas_{device.lower()}_b"
                added.add((device, "vcas"))
            for pin, index in PIN_INDEX.items():
                ohm = table.get((device, pin))
                if ohm is None:
                    continue
                node = words[1 + index]
                inner = f"{node}_{device.lower()}_{pin}"
                words[1 + index] = inner
                out.append(f"Rwire_{device.lower()}_{pin} {node} {inner} {ohm:.6g}")
                added.add((device, pin))
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            inside = False
        out.append(line)
    missing = sorted(set(table) - added) + sorted(
        (d, "vcas") for d in VCAS_TAPS if (d, "vcas") not in added)
    if missing:
        sys.exit(f"wiring_resistance: the extracted core has no {missing[0]}")
    return "\n".join(out) + "\n"


def rerun(run_dir, table, keep):
    """Run a copy of a sign-off run folder with the wiring resistance added."""
    def edit(scratch):
        cells = scratch / "cells.spice"
        cells.write_text(patch_cells(cells.read_text(), table))

    return rerun_folder(run_dir, keep, "wiring_resistance", "wiring_", edit)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, nargs="?",
                        help="sign-off run folder to rerun with the resistance added")
    parser.add_argument("--keep", type=Path, default=Path("build/wiring"),
                        help="folder for the reruns")
    args = parser.parse_args()

    table = series_table()
    print(f"{'terminal':10} {'ohm':>8}")
    for (device, pin), ohm in sorted(table.items(), key=lambda k: (int(k[0][0][1:]), k[0][1])):
        print(f"{device + '.' + pin:10} {ohm:8.3f}")
    print(f"cascode bases: {VCAS_TAP:.3f} ohm at each end of a bar into the vcas line, "
          f"{wire('m2', 1.0, VCAS_WIDTH):.3f} ohm/um")
    if not args.run_dir:
        return

    args.keep.mkdir(parents=True, exist_ok=True)
    before = figures((args.run_dir / "post.log").read_text())
    after = figures(rerun(args.run_dir, table, args.keep))
    print(f"{'figure':24} {'drawn wiring':>14} {'with resistance':>16}")
    for name in after:
        print(f"{name:24} {before.get(name, '-'):>14} {after[name]:>16}")


if __name__ == "__main__":
    main()
