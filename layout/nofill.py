# fill exclusion over the RF wiring
import os
import sys

import klayout.db as pya

# NoMetFiller, which the kit's metal and top-metal fillers both keep clear.
# The per-layer nofill datatypes (8/23 to 134/23) are not used, because Magic
# reads them as obstructions and then extracts far less capacitance under them.
NOFILL = [(160, 0)]

path = sys.argv[1]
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

# draw them in the top cell
for layer, datatype in NOFILL:
    top.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(path)
print(f"fill exclusion over {region.area() * layout.dbu ** 2:.0f} um2 in {path}")
