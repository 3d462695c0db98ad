# EXTBlock over rppd bodies
import os
import sys

import klayout.db as pya

EXTBLOCK = (111, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
ENCLOSURE = 0.18

path = sys.argv[1]
if not os.path.exists(path):
    sys.exit(f"{path} was not written: see Magic's output above")
layout = pya.Layout()
layout.read(path)
extblock = layout.layer(*EXTBLOCK)
poly = [layout.layer(*GATPOLY), layout.layer(*POLYRES)]

# Magic writes rppd without it (Rppd.d), so grow each rppd cell's ends and body
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = pya.Region()
    for index in poly:
        region += pya.Region(cell.shapes(index))
    if region.is_empty():
        sys.exit(f"{cell.name} has no GatPoly")
    grown = region.sized(round(ENCLOSURE / layout.dbu)).merged()
    cell.shapes(extblock).insert(grown - pya.Region(cell.shapes(extblock)))
    count += 1

if count == 0:
    sys.exit(f"no rppd cell in {path}")
layout.write(path)
print(f"EXTBlock added to {count} rppd cell(s) in {path}")
