import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}

# rules and pitches in um, close to lib/unit_cell.tcl and lib/guard_ring.tcl
CUT = 0.16
CUT_SPACE = 0.18
SD = 0.60
TAP_EDGE = 0.24
TAP = 0.60
TAP_GAP = 0.50
END = TAP_EDGE + TAP + TAP_GAP
SIDE = 2.00
FINGER_MARGIN = 0.50
RING_CLEAR = 0.50
RING = 0.50
WELL = 0.24

# via stack from metal1 to topmetal2: cut, cut size, pad size above it
VIAS = [
    ("via1", 0.20, "metal2", 0.50), ("via2", 0.20, "metal3", 0.50), ("via3", 0.20, "metal4", 0.50),
    ("via4", 0.20, "metal5", 0.50), ("topvia1", 0.42, "topmetal1", 1.00), ("topvia2", 0.90, "topmetal2", 1.00),
]


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def rect(self, name, left, bottom, right, top):
        self.shapes(name).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def region(self, name, region):
        self.shapes(name).insert(region)

    def units(self, value):
        return int(round(snap(value) / self.layout.dbu))

    def box(self, left, bottom, right, top):
        return db.Box(self.units(left), self.units(bottom), self.units(right), self.units(top))


def cut_places(low, high):
    """cut positions along one axis, centred in the span as Magic places them"""
    length = high - low
    if length < CUT:
        return []
    count = int((length - CUT) / (CUT + CUT_SPACE) + 1e-9) + 1
    start = low + (length - count * CUT - (count - 1) * CUT_SPACE) / 2
    return [snap(start + k * (CUT + CUT_SPACE)) for k in range(count)]


def cut_row(sheet, left, right, middle):
    for x in cut_places(left, right):
        sheet.rect("cont", x, middle - CUT / 2, x + CUT, middle + CUT / 2)


def via_stack(sheet, x, y):
    for cut, size, pad, width in VIAS:
        sheet.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        sheet.rect(pad, x - width / 2, y - width / 2, x + width / 2, y + width / 2)


def draw_cell(sheet, kind, left, bottom, fingers, width, length, taps, tied):
    """one diffusion island of gate fingers with its end taps; a tied cell
    has every terminal on the rail"""
    right = left + width
    top = bottom + (fingers + 1) * SD + fingers * length
    sheet.rect("activ", left, bottom, right, top)
    if kind == "pmos":
        sheet.rect("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    # gates with a contact on the left, joined by a metal1 bar
    gates = [bottom + SD + k * (SD + length) for k in range(fingers)]
    for gate in gates:
        middle = gate + length / 2
        sheet.rect("gatpoly", left - 1.0, gate, right + 0.2, gate + length)
        sheet.rect("cont", left - 0.88, middle - CUT / 2, left - 0.72, middle + CUT / 2)
    sheet.rect("metal1", left - 1.05, gates[0], left - 0.55, gates[-1] + length)

    # source and drain rows; the end rows are sources
    for k in range(fingers + 1):
        middle = bottom + k * (SD + length) + SD / 2
        cut_row(sheet, left + 0.07, right - 0.07, middle)
        reach = right + 0.9 if tied or k in (0, fingers) else right
        sheet.rect("metal1", left, middle - 0.18, reach, middle + 0.18)

    # taps and the rail bar that joins them
    low = bottom
    high = top
    for tap_bottom in taps:
        sheet.rect("activ", left - 1.76, tap_bottom, right + 1.76, tap_bottom + TAP)
        if kind == "nmos":
            sheet.rect("psd", left - 1.79, tap_bottom - 0.03, right + 1.79, tap_bottom + TAP + 0.03)
        cut_row(sheet, left - 1.4, right + 0.8, tap_bottom + TAP / 2)
        sheet.rect("metal1", left - 1.5, tap_bottom + 0.07, right + 0.9, tap_bottom + TAP - 0.07)
        low = min(low, tap_bottom + 0.07)
        high = max(high, tap_bottom + TAP - 0.07)
    sheet.rect("metal1", right + 0.5, low, right + 0.9, high)

    # gate bar to the rail bar over every layer up to TopMetal2
    if tied:
        middle = (gates[0] + gates[-1] + length) / 2
        via_stack(sheet, left - 0.8, middle)
        via_stack(sheet, right + 0.7, middle)
        sheet.rect("topmetal2", left - 1.3, middle - 0.5, right + 1.2, middle + 0.5)
    return top


def spaced_places(low, high, spacing):
    places = []
    x = low
    while x + CUT <= high + 1e-9:
        places.append(snap(x))
        x += CUT + spacing
    return places


def ring_cuts(llx, lly, urx, ury, spacing=None, row_start=0.0, side_gap=None):
    """contact rows of a ring around the box, as lib/guard_ring.tcl draws them,
    or from the row ends at an even spacing; the top and bottom rows start
    row_start in from their ends, the side rows side_gap away from them"""
    inset = (RING - CUT) / 2
    row_left = llx - RING + inset
    row_right = urx + RING - inset
    row_bottom = lly - RING + inset
    row_top = ury + RING - inset
    if spacing is None:
        places = cut_places
    else:
        def places(low, high):
            return spaced_places(low, high, spacing)
    if side_gap is None:
        side_gap = CUT_SPACE if spacing is None else spacing
    side_bottom = row_bottom + CUT + side_gap
    side_top = row_top - CUT - side_gap
    rows = []
    for y in (row_bottom, row_top - CUT):
        rows += [(x, y) for x in places(row_left + row_start, row_right - row_start)]
    for x in (row_left, row_right - CUT):
        rows += [(x, y) for y in places(side_bottom, side_top)]
    return rows


def draw_ring(sheet, kind, llx, lly, urx, ury, fault=None, spur=False, **placing):
    """a spur of tap diffusion on the right side makes the ring no rectangle"""
    hole = sheet.box(llx, lly, urx, ury)
    outer = sheet.box(llx - RING, lly - RING, urx + RING, ury + RING)
    frame = db.Region(outer) - db.Region(hole)
    diffusion = frame.dup()
    if spur:
        diffusion += db.Region(sheet.box(urx, (lly + ury) / 2 - 1, urx + RING + 1, (lly + ury) / 2 + 1))
        if kind == "ntap":
            sheet.rect("nwell", urx, (lly + ury) / 2 - 1.24, urx + RING + 1.24, (lly + ury) / 2 + 1.24)
    metal = frame.dup()
    cuts = ring_cuts(llx, lly, urx, ury, **placing)
    middle_x = (llx + urx) / 2
    middle_y = (lly + ury) / 2

    # a gap one contact wide: in the diffusion between two cuts of the top row,
    # in the metal1 of the right side, a missing cut on the left side or in
    # the upper left corner
    if fault == "activ":
        top_row = sorted(x for x, y in cuts if y > ury)
        before = max(x for x in top_row if x < middle_x)
        gap = before + CUT + 0.01
        diffusion -= db.Region(sheet.box(gap, ury - 0.1, gap + CUT, ury + RING + 0.1))
    elif fault == "metal1":
        metal -= db.Region(sheet.box(urx - 0.1, middle_y, urx + RING + 0.1, middle_y + CUT))
    elif fault == "cont":
        left_row = [(x, y) for x, y in cuts if x < llx and lly < y < ury]
        cuts.remove(min(left_row, key=lambda cut: abs(cut[1] + CUT / 2 - middle_y)))
    elif fault == "corner_cont":
        cuts.remove(max(cuts, key=lambda cut: (cut[1], -cut[0])))

    sheet.region("activ", diffusion)
    sheet.region("metal1", metal)
    for x, y in cuts:
        sheet.rect("cont", x, y, x + CUT, y + CUT)
    if kind == "ptap":
        sheet.region("psd", db.Region(outer.enlarged(30, 30)) - db.Region(hole.enlarged(-30, -30)))
    else:
        sheet.rect("nwell", llx - RING - WELL, lly - RING - WELL, urx + RING + WELL, ury + RING + WELL)


def draw_array(sheet, kind, columns, rows, fingers, width, length, spares=(), missing=(), untied=(),
               shifts=None, lifts=None, cells=None, stretch=0.0, ring="around", ring_fault=None,
               ring_spur=False, mesh=False):
    """grid of columns + 2 by rows + 2 cells: one-finger rows at the top and the
    bottom, columns of dummy stacks at both sides, actives inside; stretch
    widens the space before the last column, shifts and lifts move single
    cells right and up, and cells gives a cell other fingers or another gate
    length"""
    pitch = width + 2 * SIDE
    finger_height = END + 2 * SD + length + FINGER_MARGIN
    stack_height = 2 * END + (fingers + 1) * SD + fingers * length
    total_width = (columns + 2) * pitch + stretch
    total_height = 2 * finger_height + rows * stack_height

    for column in range(columns + 2):
        for row in range(rows + 2):
            if (column, row) in missing:
                continue
            left = column * pitch + SIDE + (stretch if column == columns + 1 else 0.0)
            left += (shifts or {}).get((column, row), 0.0)
            lift = (lifts or {}).get((column, row), 0.0)
            own = (cells or {}).get((column, row), {})
            gate = own.get("length", length)
            wide = own.get("width", width)
            left += (width - wide) / 2
            if row == 0:
                draw_cell(sheet, kind, left, END + lift, own.get("fingers", 1), wide, gate, [TAP_EDGE], True)
            elif row == rows + 1:
                bottom = total_height - finger_height + FINGER_MARGIN + lift
                draw_cell(sheet, kind, left, bottom, own.get("fingers", 1), wide, gate,
                          [total_height - TAP_EDGE - TAP + lift], True)
            else:
                base = finger_height + (row - 1) * stack_height + lift
                dummy = column in (0, columns + 1) or (column, row) in spares
                draw_cell(sheet, kind, left, base + END, own.get("fingers", fingers), wide, gate,
                          [base + TAP_EDGE, base + stack_height - TAP_EDGE - TAP],
                          dummy and (column, row) not in untied)

    if kind == "pmos":
        sheet.rect("nwell", 0, 0, total_width, total_height)
    box = (-RING_CLEAR, -RING_CLEAR, total_width + RING_CLEAR, total_height + RING_CLEAR)
    tap = "ntap" if kind == "pmos" else "ptap"
    if ring == "around":
        draw_ring(sheet, tap, *box, fault=ring_fault, spur=ring_spur)
    elif ring == "apart":
        shift = total_width + 10
        draw_ring(sheet, tap, box[0] + shift, box[1], box[2] + shift, box[3], fault=ring_fault)

    # rail mesh on metal3 and metal4 over the whole array, joined to the ring by via2 and via1
    if mesh:
        llx, lly, urx, ury = box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING
        for layer in ("metal2", "metal3"):
            sheet.region(layer, db.Region(sheet.box(llx, lly, urx, ury)) - db.Region(sheet.box(*box)))
        for cut in ("via1", "via2"):
            for x, y in ring_cuts(*box):
                sheet.rect(cut, x - 0.02, y - 0.02, x + CUT + 0.02, y + CUT + 0.02)
        x = box[0]
        while x + 0.4 < box[2]:
            sheet.rect("metal3", x, lly, x + 0.4, ury)
            x += 1.0
        y = box[1]
        while y + 0.4 < box[3]:
            sheet.rect("metal4", llx, y, urx, y + 0.4)
            y += 1.0
        x = box[0]
        while x + 0.4 < box[2]:
            y = box[1]
            while y + 0.4 < box[3]:
                sheet.rect("via3", x + 0.1, y + 0.1, x + 0.3, y + 0.3)
                y += 1.0
            x += 1.0
    return total_width


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def single(name, **options):
    layout = new_layout()
    sheet = Sheet(layout, layout.create_cell(name))
    draw_array(sheet, "pmos", 3, 3, 6, 4, 0.5, spares={(2, 2)}, **options)
    return layout


def pair(placement, order, fault=None, ring_b=True):
    """pmos array A and a smaller nmos array B side by side, each in its own
    cell, placed left to right as in placement"""
    layout = new_layout()
    top = layout.create_cell("pair")
    cells = {}
    for name in order:
        cells[name] = layout.create_cell(f"array_{name}")
    missing_a = {(0, 4)} if fault == "a" else set()
    missing_b = {(0, 2)} if fault == "b" else set()
    widths = {
        "a": draw_array(Sheet(layout, cells["a"]), "pmos", 3, 3, 6, 4, 0.5, spares={(2, 2)}, missing=missing_a),
        "b": draw_array(Sheet(layout, cells["b"]), "nmos", 2, 1, 2, 2, 1.0, missing=missing_b,
                        ring="around" if ring_b else "none"),
    }
    places = {}
    x = 0.0
    for name in placement:
        places[name] = x
        x += widths[name] + 20.0

    # the cells and their placements go to the file in the given order
    for name in order:
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(places[name], 0))))
    return layout


def small(name, **options):
    layout = new_layout()
    sheet = Sheet(layout, layout.create_cell(name))
    draw_array(sheet, "nmos", 2, 1, 2, 2, 1.0, **options)
    return layout


def apart(gap):
    """two ringless copies of the small array with their nearest islands gap apart"""
    layout = small("small", ring="none")
    top = layout.create_cell("apart")
    cell = layout.cell("small").cell_index()
    for x in (0.0, 20.0 + gap):
        top.insert(db.DCellInstArray(cell, db.DTrans(db.DVector(x, 0))))
    return layout


def spaced_ring(spacing):
    """ring whose cuts sit exactly spacing apart, corners included"""
    layout = new_layout()
    side = snap(36 * (CUT + spacing) + spacing - 0.34)
    draw_ring(Sheet(layout, layout.create_cell("spaced")), "ntap", 0, 0, side, side, spacing=spacing)
    return layout


def cornered_ring(row_start, side_gap):
    """ring whose cuts sit 0.18 um apart along every side; the top and bottom
    rows start row_start past the corners of the path through the contacts,
    and the side rows side_gap from the top and bottom rows"""
    layout = new_layout()
    start = row_start + CUT / 2
    width = snap(60 * (CUT + CUT_SPACE) - 0.84 + 2 * start)
    height = snap(58 * (CUT + CUT_SPACE) - 0.52 + 2 * side_gap)
    draw_ring(Sheet(layout, layout.create_cell("cornered")), "ntap", 0, 0, width, height,
              spacing=CUT_SPACE, row_start=start, side_gap=side_gap)
    return layout


def open_loop(arm):
    """ntap C shape of 10 x 10 um, 2 um wide on the left and arm thick at the top and bottom"""
    layout = new_layout()
    sheet = Sheet(layout, layout.create_cell("loop"))
    shape = db.Region(sheet.box(0, 0, 2, 10)) + db.Region(sheet.box(0, 0, 10, arm)) \
        + db.Region(sheet.box(0, 10 - arm, 10, 10))
    sheet.region("activ", shape.merged())
    sheet.rect("nwell", -1, -1, 11, 11)
    return layout


def variant_layout(variant):
    singles = {
        "clean": {},
        "corner": {"missing": {(0, 4)}},
        "edge": {"missing": {(1, 4)}},
        "side": {"missing": {(0, 2)}},
        "whole_side": {"missing": {(4, 1), (4, 2), (4, 3)}},
        "spare": {"missing": {(2, 2)}},
        "lower_corner": {"missing": {(4, 0)}},
        "untied": {"untied": {(0, 2)}},
        "ring_activ": {"ring_fault": "activ"},
        "ring_cont": {"ring_fault": "cont"},
        "ring_metal1": {"ring_fault": "metal1"},
        "ring_corner": {"ring_fault": "corner_cont"},
        "spur": {"ring_spur": True},
        "spur_cont": {"ring_spur": True, "ring_fault": "cont"},
        "ring_apart": {"ring": "apart"},
        "no_ring": {"ring": "none"},
    }
    if variant in singles:
        return single("array", **singles[variant])
    placed = {
        "short_side": {"cells": {(0, 2): {"fingers": 5}}},
        "short_spare": {"cells": {(2, 2): {"fingers": 5}}},
        "long_spare": {"cells": {(2, 2): {"length": 0.6}}},
        "doubled_edge": {"cells": {(2, 4): {"fingers": 2}}},
        "long_corner": {"cells": {(0, 0): {"length": 0.6}}},
    }
    if variant in placed:
        return single("array", **placed[variant])
    kind, _, value = variant.partition("_")
    if kind == "shift":
        return single("array", shifts={(2, 2): -float(value)})
    if kind == "shifts":
        first, second = (float(part) for part in value.split("_"))
        return single("array", shifts={(0, 2): -first, (4, 1): second})
    if kind == "lift":
        return single("array", lifts={(2, 4): float(value)})
    if kind == "narrow":
        # the first given count of active stacks, in reading order, drawn 3.5 um wide
        actives = [(column, row) for row in (3, 2, 1) for column in (1, 2, 3) if (column, row) != (2, 2)]
        return single("array", cells={place: {"width": 3.5} for place in actives[:int(value)]})
    if kind == "sidecolumns":
        first, second = (float(part) for part in value.split("_"))
        shifts = {(0, row): -first for row in range(5)}
        shifts.update({(4, row): second for row in range(5)})
        return single("array", shifts=shifts)
    if kind == "sidecolumn":
        return single("array", shifts={(4, row): float(value) for row in range(5)})
    if kind == "ringrow":
        return single("array", lifts={(column, 4): float(value) for column in range(5)})
    if kind == "stackrow":
        return single("array", lifts={(column, 2): float(value) for column in range(5)})
    if kind == "stretch":
        return small("small", stretch=float(value))
    if kind == "apart":
        return apart(float(value))
    if kind == "spacing":
        return spaced_ring(float(value))
    if kind == "fill":
        return open_loop(float(value))
    if kind == "corner":
        return cornered_ring(0.05, float(value) - 0.05 - CUT / 2)
    if kind == "reach":
        return cornered_ring(float(value), CUT_SPACE)
    if variant == "small":
        return small("small")
    if variant == "column":
        return small("small", missing={(1, 0), (1, 1), (1, 2)})
    if variant == "lone_column":
        return small("small", missing={(column, row) for column in (0, 2, 3) for row in range(3)})
    if variant.startswith("pair_"):
        _, placement, order, fault = variant.split("_")
        return pair(placement, order, None if fault == "clean" else fault)
    if variant == "half_ring":
        return pair("ab", "ab", ring_b=False)
    if variant == "no_array":
        layout = new_layout()
        draw_ring(Sheet(layout, layout.create_cell("ring")), "ntap", 0, 0, 20, 20)
        return layout
    if variant == "large":
        layout = new_layout()
        sheet = Sheet(layout, layout.create_cell("large"))
        draw_array(sheet, "pmos", 18, 15, 6, 4, 0.5, mesh=True)
        return layout
    if variant == "no_top":
        return new_layout()
    if variant == "two_tops":
        layout = single("array")
        draw_ring(Sheet(layout, layout.create_cell("stray")), "ntap", 0, 0, 20, 20)
        return layout
    raise SystemExit(f"draw.py: unknown variant '{variant}'")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw.py VARIANT FILE.gds")
    variant_layout(sys.argv[1]).write(sys.argv[2])
