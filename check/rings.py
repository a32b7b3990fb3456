import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}

# contact up to the top metal, each layer touching the next
STACK = [
    "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
    "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2",
]

# tolerances in um
ARRAY_GAP = 10.0
CONTACT_GAP = 0.40
CORNER_GAP = 0.55
CORNER_REACH = 0.17
OPEN_FILL = 0.5

# Gate-bearing islands up to ARRAY_GAP apart belong to one array. Ring
# contacts up to CONTACT_GAP apart along a side make one row, because Magic
# leaves 0.18 um between cuts and 0.52 um where one is missing. A row turns a
# corner when the gap around it is at most CORNER_GAP long and one of its two
# legs at most CORNER_REACH: the rings of lib/guard_ring.tcl turn within
# 0.51 um with one leg below 0.09 um, and a missing corner cut leaves both
# legs at least 0.26 um long. An open tap shape that fills less than
# OPEN_FILL of its bounding box is taken for a broken ring.

DIRECTIONS = [
    (-1, 0, "left"), (1, 0, "right"), (0, -1, "lower"), (0, 1, "upper"),
    (-1, -1, "lower left"), (1, -1, "lower right"), (-1, 1, "upper left"), (1, 1, "upper right"),
]


class Fail(Exception):
    pass


class Geometry:
    def __init__(self, dbu):
        self.dbu = dbu

    def units(self, value):
        return int(round(value / self.dbu))

    def number(self, value):
        text = f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def point(self, x, y):
        return f"({self.number(x)}, {self.number(y)})"

    def centre(self, box):
        return self.point((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    def span(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)}"


def plural(count, word):
    if count == 0:
        return f"no {word}"
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read_layout(path):
    if not os.path.exists(path):
        raise Fail(f"{path} is missing")
    if not os.path.isfile(path):
        raise Fail(f"{path} is not a file")
    if os.path.getsize(path) == 0:
        raise Fail(f"{path} is empty")

    # a GDSII stream opens with a HEADER record of 6 bytes; KLayout would
    # also read OASIS, DXF and CIF, which no generator writes
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Fail(f"{path} could not be opened ({error.strerror})")
    if head != b"\x00\x06\x00\x02":
        raise Fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).strip().splitlines()
        raise Fail(f"{path} could not be read ({reason[0] if reason else type(error).__name__})")

    tops = list(layout.top_cells())
    if not tops:
        raise Fail(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Fail(f"{path} has {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def rail_regions(layout, top):
    """sd and poly shapes of every net that touches tap diffusion"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ["activ", "gatpoly", "nwell", "psd"] + STACK:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    sd = layers["activ"] - layers["gatpoly"]
    l2n.register(sd, "sd")
    tap = ((sd & layers["nwell"]) - layers["psd"]) + ((sd & layers["psd"]) - layers["nwell"])
    l2n.register(tap, "tap")

    for region in [sd, tap, layers["gatpoly"]] + [layers[name] for name in STACK]:
        l2n.connect(region)
    l2n.connect(tap, sd)
    l2n.connect(sd, layers["cont"])
    l2n.connect(layers["gatpoly"], layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    rail_sd = db.Region()
    rail_poly = db.Region()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is not None:
        for net in circuit.each_net():
            if l2n.shapes_of_net(net, tap, True).is_empty():
                continue
            rail_sd += l2n.shapes_of_net(net, sd, True)
            rail_poly += l2n.shapes_of_net(net, layers["gatpoly"], True)
    return rail_sd, rail_poly


def key(box):
    return (box.left, box.bottom, box.right, box.top)


def frame_breaks(pieces, outer, inner, along):
    """boxes where the pieces leave the frame between outer and inner open,
    each piece stretched across its own side and grown along it: the cuts
    right across a side, and any open part"""
    if inner.empty() or not inner.inside(outer):
        return [], []
    sides = [
        (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        (db.Box(outer.left, inner.top, outer.right, outer.top), True),
        (db.Box(outer.left, outer.bottom, inner.left, outer.top), False),
        (db.Box(inner.right, outer.bottom, outer.right, outer.top), False),
    ]
    covered = db.Region()
    for side, horizontal in sides:
        strip = db.Region(side)

        # three arguments, because sized(dx, 0) would read as sized(d, mode)
        if horizontal:
            covered += (pieces & strip).sized(along, side.height(), 2) & strip
        else:
            covered += (pieces & strip).sized(side.width(), along, 2) & strip

    open_parts = (db.Region(outer) - db.Region(inner)) - covered
    cuts = open_parts.interacting(db.Edges(outer)).interacting(db.Edges(inner))
    return by_size(cuts), by_size(open_parts)


def by_size(region):
    return [polygon.bbox() for polygon in sorted(region.each(), key=lambda polygon: (-polygon.area(), key(polygon.bbox())))]


def contact_gaps(cuts, outer, inner, reach, corner_gap, corner_reach):
    """points where the contact row of a rectangular ring is open, measured
    along a loop through the middle of the rows: a gap may be 2 reach long,
    or corner_gap where it turns a corner, with one of its two legs at most
    corner_reach"""
    if inner.empty() or not inner.inside(outer):
        return []
    boxes = [polygon.bbox() for polygon in cuts.each()]
    strips = [
        (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), True),
        (db.Box(inner.right, inner.bottom, outer.right, inner.top), False),
        (db.Box(inner.left, inner.top, inner.right, outer.top), True),
        (db.Box(outer.left, inner.bottom, inner.left, inner.top), False),
    ]
    lines = []
    for strip, horizontal in strips:
        middles = sorted(box.center().y if horizontal else box.center().x
                         for box in boxes if strip.contains(box.center()))
        if middles:
            lines.append(middles[len(middles) // 2])
        else:
            lines.append((strip.bottom + strip.top) // 2 if horizontal else (strip.left + strip.right) // 2)
    bottom, right, top, left = lines
    if right <= left or top <= bottom:
        return [db.Box(outer.center(), outer.center())]

    # the loop runs counter-clockwise from the lower left corner
    width = right - left
    height = top - bottom
    length = 2 * (width + height)
    corners = [0, width, width + height, 2 * width + height]

    def point(place):
        place %= length
        if place <= width:
            return db.Point(left + place, bottom)
        if place <= width + height:
            return db.Point(right, bottom + place - width)
        if place <= 2 * width + height:
            return db.Point(right - (place - width - height), top)
        return db.Point(left, top - (place - 2 * width - height))

    spans = []
    for box in boxes:
        if box.bottom <= bottom <= box.top:
            spans.append((max(box.left, left) - left, min(box.right, right) - left))
        if box.left <= right <= box.right:
            spans.append((width + max(box.bottom, bottom) - bottom, width + min(box.top, top) - bottom))
        if box.bottom <= top <= box.top:
            spans.append((width + height + right - min(box.right, right), width + height + right - max(box.left, left)))
        if box.left <= left <= box.right:
            spans.append((2 * width + height + top - min(box.top, top), 2 * width + height + top - max(box.bottom, bottom)))
    spans = sorted(span for span in spans if span[0] <= span[1])
    if not spans:
        return [db.Box(point(0), point(0))]

    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    gaps = []
    for index, (low, high) in enumerate(merged):
        start = high
        stop = merged[index + 1][0] if index + 1 < len(merged) else merged[0][0] + length
        if stop <= start:
            continue
        inside = [corner for corner in corners + [length] if start < corner < stop]
        if inside:
            legs = (inside[0] - start, stop - inside[0])
            if len(inside) > 1 or stop - start > corner_gap or min(legs) > corner_reach:
                gaps.append(db.Box(point(inside[0]), point(inside[0])))
        elif stop - start > 2 * reach:
            middle = point((start + stop) // 2)
            gaps.append(db.Box(middle, middle))
    return gaps


def gap_place(geometry, breaks, rest, box):
    return geometry.centre((breaks or rest or [box])[0])


def find_rings(geometry, tap, metal1, cont):
    closed = []
    reach = geometry.units(CONTACT_GAP / 2)
    for polygon in tap.each():
        box = polygon.bbox()
        region = db.Region(polygon)
        if polygon.holes() == 0:
            if polygon.is_box() or polygon.area() >= OPEN_FILL * box.area():
                continue

            # an open loop of even width w has an area of w (p / 2 - w)
            half = polygon.perimeter() / 2
            width = max(1, int(round((half - max(0.0, half * half - 4 * polygon.area()) ** 0.5) / 2)))
            where = gap_place(geometry, *frame_breaks(region, box, box.enlarged(-width, -width), 0), box)
            raise Fail(f"guard ring at {geometry.span(box)} um is open: gap in the tap diffusion at {where} um")

        hole = region.holes()
        hole_box = hole.bbox()

        loop = (metal1 & region).merged()
        if not (hole - loop.holes()).is_empty():
            where = gap_place(geometry, *frame_breaks(loop, box, hole_box, 0), box)
            raise Fail(f"guard ring at {geometry.span(box)} um is open: gap in Metal1 at {where} um")

        # contacts up to CONTACT_GAP apart make one row; around a rectangular
        # ring the corners are measured along the row path, so a missing
        # corner contact is a gap although its neighbours are close diagonally
        cuts = cont & region
        if (region ^ (db.Region(box) - db.Region(hole_box))).is_empty():
            gaps = contact_gaps(cuts, box, hole_box, reach, geometry.units(CORNER_GAP), geometry.units(CORNER_REACH))
            if gaps:
                raise Fail(f"guard ring at {geometry.span(box)} um is open: gap in the contact row at {geometry.centre(gaps[0])} um")
        elif not (hole - (cuts.sized(reach) & region).merged().holes()).is_empty():
            where = gap_place(geometry, *frame_breaks(cuts, box, hole_box, reach), box)
            raise Fail(f"guard ring at {geometry.span(box)} um is open: gap in the contact row at {where} um")

        closed.append({"box": box, "hole": hole, "area": hole.area()})
    closed.sort(key=lambda ring: key(ring["box"]))
    return closed


def clusters(islands, gap):
    """islands whose boxes are at most gap apart, as lists of indices"""
    grown = db.Region()
    for island in islands:
        grown.insert(island["box"].enlarged(gap // 2, gap // 2))
    groups = []
    for polygon in grown.merged().each():
        members = [index for index, island in enumerate(islands) if polygon.inside(island["box"].center())]
        if members:
            groups.append(members)
    return groups


def grid_lines(spans):
    """line index of each span along one axis: a span joins a line when its
    centre lies within the line or a centre of the line lies within the span;
    an index is left empty where the gap between two lines could hold the
    smallest span with the smallest gap on both sides"""
    order = sorted(range(len(spans)), key=lambda index: spans[index][0] + spans[index][1])
    lines = []
    member = [0] * len(spans)
    for index in order:
        low, high = spans[index]
        middle = low + high
        if lines:
            line = lines[-1]
            if 2 * line["low"] <= middle <= 2 * line["high"] or 2 * low <= line["last"]:
                line["low"] = min(line["low"], low)
                line["high"] = max(line["high"], high)
                line["last"] = middle
                line["middles"].append(middle)
                member[index] = len(lines) - 1
                continue
        lines.append({"low": low, "high": high, "last": middle, "middles": [middle]})
        member[index] = len(lines) - 1

    position = list(range(len(lines)))
    if len(lines) > 1:
        gaps = [lines[k + 1]["low"] - lines[k]["high"] for k in range(len(lines) - 1)]
        smallest_gap = min(gaps)
        smallest_size = min(high - low for low, high in spans)
        shift = 0
        for k, gap in enumerate(gaps):
            if gap >= 2 * smallest_gap + smallest_size:
                shift += 1
            position[k + 1] = k + 1 + shift
    middles = [sum(line["middles"]) / (2 * len(line["middles"])) for line in lines]
    return [position[line] for line in member], {position[k]: middles[k] for k in range(len(lines))}


def check_grid(geometry, array):
    islands = array["islands"]
    columns, column_middles = grid_lines([(island["box"].left, island["box"].right) for island in islands])
    rows, row_middles = grid_lines([(island["box"].bottom, island["box"].top) for island in islands])

    slots = {}
    for index, island in enumerate(islands):
        slot = (columns[index], rows[index])
        if slot in slots:
            where = geometry.point(column_middles[slot[0]], row_middles[slot[1]])
            raise Fail(f"mirror array at {geometry.span(array['box'])} um: two diffusion islands share the grid slot at {where} um")
        slots[slot] = index

    active = sorted(
        (index for index, island in enumerate(islands) if island["active"]),
        key=lambda index: (rows[index], columns[index]),
    )
    for index in active:
        for step_column, step_row, direction in DIRECTIONS:
            if (columns[index] + step_column, rows[index] + step_row) not in slots:
                where = geometry.centre(islands[index]["box"])
                raise Fail(f"mirror array at {geometry.span(array['box'])} um: no dummy in the {direction} slot "
                           f"next to the active cell at {where} um")


def check(layout, top, expected_arrays, expected_rings):
    geometry = Geometry(layout.dbu)
    top.flatten(True)

    activ = flat_region(layout, top, "activ").merged()
    gatpoly = flat_region(layout, top, "gatpoly").merged()
    nwell = flat_region(layout, top, "nwell").merged()
    psd = flat_region(layout, top, "psd").merged()
    cont = flat_region(layout, top, "cont").merged()
    metal1 = flat_region(layout, top, "metal1").merged()

    # devices and their rail ties
    sd = activ - gatpoly
    gates = activ & gatpoly
    rail_sd, rail_poly = rail_regions(layout, top)
    dummy_gates = gates.overlapping(rail_poly).not_interacting(sd - rail_sd)
    active_gates = gates - dummy_gates
    islands = []
    active_keys = {key(polygon.bbox()) for polygon in activ.overlapping(active_gates).each()}
    for polygon in activ.overlapping(gates).each():
        box = polygon.bbox()
        islands.append({"box": box, "active": key(box) in active_keys})
    islands.sort(key=lambda island: key(island["box"]))

    # guard rings
    tap = (((sd & nwell) - psd) + ((sd & psd) - nwell)).merged()
    rings = find_rings(geometry, tap, metal1, cont)

    # arrays, split first by the innermost ring hole around each island
    island_region = db.Region()
    for island in islands:
        island_region.insert(island["box"])
    inside = []
    for ring in rings:
        inside.append({key(polygon.bbox()) for polygon in island_region.inside(ring["hole"]).each()})
    groups = {}
    for index, island in enumerate(islands):
        holders = [number for number, keys in enumerate(inside) if key(island["box"]) in keys]
        holder = min(holders, key=lambda number: rings[number]["area"]) if holders else None
        island["ring"] = holder
        groups.setdefault(holder, []).append(index)

    # a lone cell, column or row of cells (a unit cell, a matched pair) is no array
    arrays = []
    loose = []
    for members in groups.values():
        subset = [islands[index] for index in members]
        for cluster in clusters(subset, geometry.units(ARRAY_GAP)):
            chosen = [subset[index] for index in cluster]
            if not any(island["active"] for island in chosen):
                continue
            box = db.Box()
            for island in chosen:
                box += island["box"]
            columns = grid_lines([(island["box"].left, island["box"].right) for island in chosen])[0]
            rows = grid_lines([(island["box"].bottom, island["box"].top) for island in chosen])[0]
            if len(set(columns)) < 2 or len(set(rows)) < 2:
                loose.append(box)
            else:
                arrays.append({"islands": chosen, "box": box, "ring": chosen[0]["ring"]})
    arrays.sort(key=lambda array: key(array["box"]))
    loose.sort(key=key)

    # counts
    if len(arrays) != expected_arrays:
        found = ", ".join(f"{geometry.span(array['box'])} um" for array in arrays)
        reason = f"expected {plural(expected_arrays, 'mirror array')}, found " + (f"{len(arrays)} at {found}" if arrays else "none")
        if len(arrays) < expected_arrays and loose:
            reason += f" (the cells at {geometry.span(loose[0])} um form no grid of two columns and two rows)"
        raise Fail(reason)
    if len(rings) != expected_rings:
        found = ", ".join(f"{geometry.span(ring['box'])} um" for ring in rings)
        raise Fail(f"expected {plural(expected_rings, 'guard ring')}, found "
                   + (f"{len(rings)} at {found}" if rings else "none"))

    # enclosure
    if arrays:
        for ring, keys in zip(rings, inside):
            if not any(all(key(island["box"]) in keys for island in array["islands"]) for array in arrays):
                raise Fail(f"guard ring at {geometry.span(ring['box'])} um encloses no mirror array")
    if rings:
        for array in arrays:
            if array["ring"] is not None:
                continue
            outside = db.Region()
            for island in array["islands"]:
                outside.insert(island["box"])
            first = min((polygon.bbox() for polygon in active_gates.interacting(outside).each()),
                        key=lambda box: (box.bottom, box.left))
            raise Fail(f"active device at {geometry.centre(first)} um lies outside every guard ring")

    # dummy rings
    for array in arrays:
        check_grid(geometry, array)

    if arrays:
        active = sum(island["active"] for array in arrays for island in array["islands"])
        total = sum(len(array["islands"]) for array in arrays)
        summary = f"{plural(len(arrays), 'mirror array')} ({active} active, {total - active} dummy cells) with full dummy rings"
    else:
        summary = "no mirror array"
    summary += ", " + (plural(len(rings), "closed guard ring") if rings else "no guard ring")
    return summary


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def main(argv):
    parser = argparse.ArgumentParser(
        prog="rings.py",
        description="Checks the dummy rings of the mirror arrays and the guard rings in a GDS.",
    )
    parser.add_argument("--arrays", type=count, required=True, help="mirror arrays the cell must hold")
    parser.add_argument("--rings", type=count, required=True, help="guard rings the cell must hold")
    parser.add_argument("gds", help="GDS file with one top cell")
    options = parser.parse_args(argv)

    # KLayout prints reader warnings on stdout; send them to stderr, so the
    # result stays the only line on stdout
    sys.stdout.flush()
    result = os.dup(1)
    os.dup2(2, 1)
    try:
        line, code = run(options)
    finally:
        sys.stdout.flush()
        os.dup2(result, 1)
        os.close(result)
    print(line)
    return code


def run(options):
    name = os.path.splitext(os.path.basename(options.gds))[0] or options.gds
    try:
        layout, top = read_layout(options.gds)
        name = top.name
        summary = check(layout, top, options.arrays, options.rings)
    except Fail as failure:
        return f"{name} fail: {failure}", 1
    except Exception as error:
        return f"{name} fail: the check crashed ({type(error).__name__}: {error})", 1
    return f"{name} pass: {summary}", 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
