import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD_OVER_UM = 0.2  # the kit's Rppd_b, as its own rppd PCell draws it

# Magic writes rppd without EXTBlock, so the kit's LVS sees no resistor. Each
# rppd cell gets one EXTBlock box over its poly, as the kit's PCell draws it.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.find_layer(*GATPOLY)
if poly is None:
    sys.exit(f"{path}: no GatPoly layer")
extblock = layout.layer(*EXTBLOCK)
grow = int(round(PSD_OVER_UM / layout.dbu))

marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    shapes = db.Region(cell.shapes(poly))
    if shapes.is_empty():
        sys.exit(f"{path}: {cell.name} has no poly")
    cell.shapes(extblock).insert(shapes.bbox().enlarged(grow, grow))
    marked += 1

if marked == 0:
    sys.exit(f"{path}: no rppd cell")
layout.write(path)
print(f"extblock: {marked} rppd cells marked in {path}")
