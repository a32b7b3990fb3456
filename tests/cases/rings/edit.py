import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)

# Places are (column, row) on the grid of an array, counted from the lower left
# corner, negative from the far side and None for the middle. The top and
# bottom rows hold the one-finger dummies. The third field is the form of a
# fingers variant (one gate cut, or one gate left) and the direction of a moved
# one, which takes its amount in um as a suffix (moved_corner_lower_left_0.9).
VARIANTS = {
    "fingers_side_lower_left": ("fingers", (0, 1), "one"),
    "fingers_side_left": ("fingers", (0, None), "one"),
    "fingers_side_right": ("fingers", (-1, None), "one"),
    "fingers_side_lower_left_lone": ("fingers", (0, 1), "lone"),
    "fingers_side_left_lone": ("fingers", (0, None), "lone"),
    "fingers_side_right_lone": ("fingers", (-1, None), "lone"),
    "removed_corner_lower_left": ("removed", (0, 0), None),
    "removed_corner_lower_right": ("removed", (-1, 0), None),
    "removed_corner_upper_left": ("removed", (0, -1), None),
    "removed_corner_upper_right": ("removed", (-1, -1), None),
    "removed_side_lower_left": ("removed", (0, 1), None),
    "removed_side_upper_right": ("removed", (-1, -2), None),
    "moved_corner_lower_left": ("moved", (0, 0), (-1, 0)),
    "moved_top_middle": ("moved", (None, -1), (0, 1)),
    "strap_side_left": ("strap", (0, None), None),
}

# metal3 past the new via2 cut
VIA2_ENCLOSURE = 0.05


def find_arrays(layout):
    """array cells, the top cell or its children, from left to right"""
    top = layout.top_cell()
    placed = {top.cell_index(): (top.bbox().left, top)}
    for inst in top.each_inst():
        placed.setdefault(inst.cell_index, (inst.bbox().left, inst.cell))
    return [cell for left, cell in sorted(placed.values(), key=lambda item: item[0])
            if layout.has_cell(cell.name + "_finger")]


def array_grid(layout, array):
    activ = layout.layer(*ACTIV)
    members = re.compile(re.escape(array.name) + r"_(finger|stack\d+)")
    centres = [(inst.cell.bbox(activ).transformed(inst.trans).center(), inst)
               for inst in array.each_inst() if members.fullmatch(inst.cell.name)]
    columns = sorted({centre.x for centre, inst in centres})
    rows = sorted({centre.y for centre, inst in centres})
    if len(columns) < 3 or len(rows) < 3:
        raise SystemExit(f"edit.py: {array.name} holds no dummy ring around an array")
    grid = {(columns.index(centre.x), rows.index(centre.y)): inst for centre, inst in centres}
    return grid, len(columns), len(rows)


def pick(grid, columns, rows, place):
    column = columns // 2 if place[0] is None else place[0] % columns
    row = rows // 2 if place[1] is None else place[1] % rows
    if (column, row) not in grid:
        raise SystemExit(f"edit.py: the grid position at column {column}, row {row} is empty")
    return column, row


def cut_gates(layout, inst, form):
    stack = inst.cell
    copy = layout.create_cell(f"{stack.name}_{form}")
    copy.copy_shapes(stack)
    activ = db.Region(copy.shapes(layout.layer(*ACTIV)))
    shapes = copy.shapes(layout.layer(*GATPOLY))
    poly = db.Region(shapes).merged()
    fingers = sorted(poly.interacting(activ).each(), key=lambda finger: finger.bbox().bottom)
    if len(fingers) < 2:
        raise SystemExit(f"edit.py: {stack.name} has a single gate")

    # the lowest gate goes, or every gate but the lowest
    cut = db.Region(fingers[1:] if form == "lone" else fingers[:1]) & activ
    shapes.clear()
    shapes.insert(poly - cut)
    inst.cell_index = copy.cell_index()


def gate_pin(layout, inst):
    pins = db.Region(inst.cell.shapes(layout.layer(*METAL2))).merged()
    return db.Region(min((pin.bbox() for pin in pins.each()), key=lambda box: box.left).transformed(inst.trans))


def strap(layout, array, grid, columns, column, row):
    # the stack next to the side one carries the gate line, which has its own
    # bus in the row; the side stack's gate pin meets only the rail band
    inner = grid.get((1 if column == 0 else columns - 2, row))
    if inner is None:
        raise SystemExit(f"edit.py: no stack next to the side of {array.name} in row {row}")
    via2 = array.shapes(layout.layer(*VIA2))
    metal3 = array.shapes(layout.layer(*METAL3))
    cuts = db.Region(via2)
    side_cuts = cuts.inside(gate_pin(layout, grid[column, row]))
    bus = db.Region(metal3).merged().interacting(cuts.inside(gate_pin(layout, inner))).not_interacting(side_cuts)
    if bus.count() != 1 or side_cuts.is_empty():
        raise SystemExit(f"edit.py: no gate line bus found in row {row} of {array.name}")
    bus = bus.bbox()

    # one via2 cut on the side stack's gate pin at the bus height, and the bus drawn on to it
    cut = next(side_cuts.each()).bbox()
    cut = cut.moved(0, bus.center().y - cut.center().y)
    margin = round(VIA2_ENCLOSURE / layout.dbu)
    end = min(max(cut.center().x, bus.left), bus.right)
    via2.insert(cut)
    metal3.insert(db.Box(min(end, cut.left - margin), bus.bottom, max(end, cut.right + margin), bus.top))


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: edit.py SOURCE.gds TARGET.gds VARIANT [ARRAY]")
    source, target, variant = argv[:3]
    chosen = argv[3] if len(argv) == 4 else None
    match = re.fullmatch(r"(moved_\w+?)_(\d+(?:\.\d+)?)", variant)
    name, amount = (match.group(1), float(match.group(2))) if match else (variant, None)
    if name not in VARIANTS or name.startswith("moved_") != (amount is not None):
        raise SystemExit(f"edit.py: unknown variant '{variant}'")
    kind, place, option = VARIANTS[name]
    if not os.path.isfile(source):
        raise SystemExit(f"edit.py: {source} is missing")

    layout = db.Layout()
    layout.read(source)
    arrays = find_arrays(layout)
    if not arrays:
        raise SystemExit(f"edit.py: {source} holds no mirror array")

    # the named array, or else a strap into every array and the other faults
    # into the leftmost one (the pmos array of the bank)
    if chosen is not None:
        arrays = [array for array in arrays if array.name == chosen]
        if not arrays:
            raise SystemExit(f"edit.py: {source} holds no mirror array {chosen}")
    for array in arrays if kind == "strap" else arrays[:1]:
        grid, columns, rows = array_grid(layout, array)
        column, row = pick(grid, columns, rows, place)
        inst = grid[column, row]
        if kind == "fingers":
            cut_gates(layout, inst, option)
        elif kind == "removed":
            inst.delete()
        elif kind == "moved":
            step = round(amount / layout.dbu)
            inst.transform(db.Trans(option[0] * step, option[1] * step))
        else:
            strap(layout, array, grid, columns, column, row)

    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
