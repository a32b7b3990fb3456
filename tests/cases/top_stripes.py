import os
import sys

import klayout.db as db

TOPMETAL2 = (134, 0)

# spans in um of the TopMetal2 pieces that a horizontal line at height y crosses
if len(sys.argv) != 3:
    sys.exit("usage: top_stripes.py GDS Y")
path = sys.argv[1]
if not os.path.isfile(path):
    sys.exit(f"top_stripes: {path} is missing")
y = float(sys.argv[2])

layout = db.Layout()
layout.read(path)
if layout.cells() == 0:
    sys.exit(f"top_stripes: {path} holds no cell")
top = layout.top_cell()
index = layout.find_layer(*TOPMETAL2)
if index is None:
    sys.exit(f"top_stripes: {path} has no TopMetal2 layer")

metal = db.Region(top.begin_shapes_rec(index)).merged()
bounds = metal.bbox()
line = db.Box(bounds.left, round(y / layout.dbu), bounds.right, round(y / layout.dbu) + 1)
spans = sorted((piece.bbox().left, piece.bbox().right) for piece in (metal & db.Region(line)).merged().each())
if not spans:
    sys.exit(f"top_stripes: no TopMetal2 at y = {y} um")
for left, right in spans:
    print(f"{left * layout.dbu:.3f} {right * layout.dbu:.3f}")
