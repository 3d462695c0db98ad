# Wide-metal space of the drawn metals
import os
import sys

import klayout.db as pya

# Space beside a wide line over a long parallel run, in um (SG13G2 Layout
# Rules, M1.e in section 5.16 and Mn.e in section 5.17): layer, space, the
# width above which a line is wide, and the run above which the space holds.
# The kit's KLayout deck checks these as a separation from the wide part of
# the same layer, and a wide shape then shields its own edge, so a pair of
# wide lines too close together passes it. Here every space under the limit
# is found first and kept where either edge belongs to a wide part.
RULES = [
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
]


def wide_space(layout, top, layer, space, width, run):
    """Edge pairs closer than space over more than run, beside a wide line."""
    dbu = layout.dbu
    metal = pya.Region(top.begin_shapes_rec(layout.layer(*layer)))
    metal.merge()
    if metal.is_empty():
        sys.exit(f"no shapes on layer {layer[0]}/{layer[1]}")
    half = round(width / 2 / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    close = metal.space_check(round(space / dbu), False, pya.Metrics.Euclidian,
                              None, round(run / dbu) + 1, None)
    return [pair for pair in close.each()
            if any(not (pya.Edges([edge]) & wide_edges).is_empty()
                   for edge in (pair.first, pair.second))]


def main():
    path = sys.argv[1]
    if not os.path.exists(path):
        sys.exit(f"{path} was not written")
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()

    # report every rule, then fail on any hit
    failed = False
    for name, layer, space, width, run in RULES:
        pairs = wide_space(layout, top, layer, space, width, run)
        print(f"{name}: {len(pairs)} space(s) under {space} um beside a line "
              f"wider than {width} um over more than {run} um in {path}")
        for pair in pairs[:10]:
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"  at ({box.center().x:.3f}, {box.center().y:.3f}), "
                  f"{pair.distance() * layout.dbu:.3f} um")
        failed = failed or bool(pairs)
    if failed:
        sys.exit(f"wide-metal space violated in {path}")


if __name__ == "__main__":
    main()
