import sys

import klayout.db as db

# faults planted into a GDS that Magic wrote: the cell placements of an array
# and the ring shapes are in its top cell, and the ring is its only top-level Activ


def drop_instance(top, fault):
    # the cells of a column share their centre
    placed = sorted(top.each_inst(), key=lambda inst: (inst.bbox().center().x, inst.bbox().bottom))
    left = [inst for inst in placed if inst.bbox().center().x == placed[0].bbox().center().x]
    if fault == "corner":
        chosen = left[-1]
    else:
        chosen = left[len(left) // 2]
    chosen.delete()


def cut_ring(layout, top, fault):
    layer = layout.layer(*{"activ": (1, 0), "cont": (6, 0), "corner_cont": (6, 0), "metal1": (8, 0)}[fault])
    shapes = top.shapes(layer)
    region = db.Region(shapes)
    hole = db.Region(top.shapes(layout.layer(1, 0))).merged().holes().bbox()
    middle = (hole.bottom + hole.top) // 2
    outside = db.Region(db.Box(region.bbox().left - 100, hole.bottom, hole.left + 50, hole.top))
    if fault == "corner_cont":
        corner = max(region.each(), key=lambda cut: (cut.bbox().top, -cut.bbox().left))
        region -= db.Region(corner)
    elif fault == "cont":
        cuts = list((region & outside).each())
        nearest = min(cuts, key=lambda cut: abs(cut.bbox().center().y - middle))
        region -= db.Region(nearest)
    else:
        region -= outside & db.Region(db.Box(outside.bbox().left, middle, outside.bbox().right, middle + 160))
    shapes.clear()
    shapes.insert(region)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plant.py SOURCE.gds TARGET.gds FAULT")
    source, target, fault = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if fault in ("corner", "side"):
        drop_instance(top, fault)
    elif fault in ("activ", "cont", "corner_cont", "metal1"):
        cut_ring(layout, top, fault)
    else:
        raise SystemExit(f"plant.py: unknown fault '{fault}'")
    layout.write(target)
