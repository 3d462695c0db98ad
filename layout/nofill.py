# fill exclusion over the RF wiring
import os
import sys

import klayout.db as pya

# NoMetFiller, which the kit's metal and top-metal fillers both keep clear,
# goes into the GDS that sign-off extracts. The Activ and GatPoly fillers read
# only their own nofill datatypes, which Magic takes for obstructions: with
# them it finds no device under the RF wiring. They therefore go into a
# second GDS, written after the first, that differs from it by those two
# layers alone.
NOFILL = [(160, 0)]
NOFILL_AFTER = [(1, 23), (5, 23)]

path = sys.argv[1]
release = sys.argv[2]
areas = os.path.splitext(path)[0] + ".nofill"
if not os.path.exists(path) or not os.path.exists(areas):
    sys.exit(f"{path} or {areas} was not written: see Magic's output above")
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()

# read the areas that core.tcl listed, in um
region = pya.Region()
with open(areas) as source:
    for line in source:
        if line.strip():
            x0, y0, x1, y1 = (float(value) for value in line.split())
            region.insert(pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
region.merge()
if region.is_empty():
    sys.exit(f"no fill exclusion listed in {areas}")

# draw them in the top cell of each file
for layer, datatype in NOFILL:
    top.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(path)
print(f"fill exclusion over {region.area() * layout.dbu ** 2:.0f} um2 in {path}")
for layer, datatype in NOFILL_AFTER:
    top.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(release)

# check that the second file adds those two layers and nothing else
first = pya.Layout()
first.read(path)
second = pya.Layout()
second.read(release)
layers = {(info.layer, info.datatype) for lay in (first, second)
          for info in (lay.get_info(index) for index in lay.layer_indexes())}
for layer, datatype in sorted(layers):
    shapes = []
    for lay in (first, second):
        index = lay.find_layer(layer, datatype)
        shapes.append(pya.Region() if index is None
                      else pya.Region(lay.top_cell().begin_shapes_rec(index)))
    extra = shapes[1] ^ shapes[0]
    expected = region if (layer, datatype) in NOFILL_AFTER else pya.Region()
    if not (extra ^ expected).is_empty():
        sys.exit(f"{release} differs from {path} on {layer}/{datatype} beyond the fill exclusion")
print(f"Activ and GatPoly fill exclusion added in {release}, which differs from "
      f"{path} in those layers only")
