import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: flatten.py IN.gds OUT.gds CELL")
source, target, name = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.cell(name)
if top is None:
    sys.exit(f"flatten: {source} holds no cell {name}")
top.flatten(True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(target, options)
