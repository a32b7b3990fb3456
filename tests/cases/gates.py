import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
rows = []
for gate in (active & poly).merged().each():
    box = gate.bbox()
    rows.append((round(box.center().y * layout.dbu, 3), round(box.center().x * layout.dbu, 3),
                 round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)))
for y, x, width, height in sorted(rows):
    print(f"{x:.3f} {y:.3f} {width:.3f} {height:.3f}")
