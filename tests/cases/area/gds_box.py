import argparse
import os
import sys

import klayout.db as db

parser = argparse.ArgumentParser(description="bounding boxes of a GDS top cell in um")
parser.add_argument("gds")
parser.add_argument("--skip", action="append", default=[], metavar="LAYER/DATATYPE")
parser.add_argument("--cell", action="append", default=[], metavar="NAME")
options = parser.parse_args()

if not os.path.isfile(options.gds):
    sys.exit(f"gds_box: {options.gds} is missing")
layout = db.Layout()
try:
    layout.read(options.gds)
except RuntimeError as error:
    sys.exit(f"gds_box: {options.gds} is unreadable: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"gds_box: {options.gds} has {len(tops)} top cells, not 1")
top = tops[0]

skipped = set()
for word in options.skip:
    try:
        layer, datatype = (int(part) for part in word.split("/"))
    except ValueError:
        sys.exit(f"gds_box: '{word}' is not LAYER/DATATYPE")
    skipped.add((layer, datatype))


def line(name, box):
    if box.empty():
        sys.exit(f"gds_box: {name} of {options.gds} is empty")
    print(name, f"{box.left:.3f}", f"{box.bottom:.3f}", f"{box.right:.3f}", f"{box.top:.3f}")


line("all", top.dbbox())
kept = db.DBox()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in skipped:
        kept += top.dbbox_per_layer(index)
line("kept", kept)
for name in options.cell:
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"gds_box: {options.gds} has no cell {name}")
    line(f"cell {name}", cell.dbbox())
