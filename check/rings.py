import argparse
import os
import re
import statistics
import sys
from collections import Counter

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
PLACE_TOLERANCE = 0.01

# Gate-bearing islands up to ARRAY_GAP apart belong to one array. Ring
# contacts up to CONTACT_GAP apart along a side make one row, because Magic
# leaves 0.18 um between cuts and 0.52 um where one is missing. A row turns a
# corner when the gap around it is at most CORNER_GAP long and one of its two
# legs at most CORNER_REACH: the rings of lib/guard_ring.tcl turn within
# 0.51 um with one leg below 0.09 um, and a missing corner cut leaves both
# legs at least 0.26 um long. An open tap shape that fills less than
# OPEN_FILL of its bounding box is taken for a broken ring. The generators
# place cells on a 0.005 um grid, so an island centre may stand 0.0025 um
# off its line; PLACE_TOLERANCE allows four times that.

# kit transistors of a schematic netlist
MOS_MODELS = {
    "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos",
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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

    def nanometres(self, value):
        return int(round(value * self.dbu * 1000))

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


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path, top_name):
    """gate fingers of the subcircuit top_name, flattened, by type and the
    width and length of one finger in nm: all of them, and those whose gate
    lies on a rail, which is any net that is the body of a transistor"""
    if not os.path.exists(path):
        raise Fail(f"netlist {path} is missing")
    if not os.path.isfile(path):
        raise Fail(f"netlist {path} is not a file")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Fail(f"netlist {path} could not be read ({error})")
    if not text.strip():
        raise Fail(f"netlist {path} is empty")

    # continuation lines join the line before
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise Fail(f"netlist {path} line {number} continues no line")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    subcircuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and current is None:
            current = {"ports": words[2:], "lines": []}
            subcircuits[words[1]] = current
        elif head == ".ends" and current is not None:
            current = None
        elif head == ".end" and current is None:
            break
        elif head.startswith("x") and current is not None:
            current["lines"].append((number, words))
        else:
            raise Fail(f"netlist {path} line {number} is not understood: {line.strip()[:60]}")
    if current is not None:
        raise Fail(f"netlist {path} ends inside a subcircuit")
    if top_name not in subcircuits:
        raise Fail(f"netlist {path} has no subcircuit {top_name}")

    devices = []

    def walk(name, multiplier, nets, prefix, depth):
        if depth > 20:
            raise Fail(f"netlist {path}: subcircuit {name} calls itself")
        for number, words in subcircuits[name]["lines"]:
            parameters = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
                else:
                    positional.append(word)
            if not positional:
                raise Fail(f"netlist {path} line {number} names no model")
            model = positional[-1]
            nodes = [nets.get(node, prefix + node) for node in positional[:-1]]
            values = {}
            for key in ("m", "ng", "w", "l"):
                if key in parameters:
                    values[key] = spice_number(parameters[key])
                    if values[key] is None or values[key] <= 0:
                        raise Fail(f"netlist {path} line {number}: {key}={parameters[key]} is no positive number")
            count = values.get("m", 1.0)
            if count != int(count):
                raise Fail(f"netlist {path} line {number}: m={parameters['m']} is no whole number")
            if model in MOS_MODELS:
                if len(nodes) != 4 or "w" not in values or "l" not in values:
                    raise Fail(f"netlist {path} line {number}: a transistor needs four nodes, w and l")
                split = values.get("ng", 1.0)
                if split != int(split):
                    raise Fail(f"netlist {path} line {number}: ng={parameters['ng']} is no whole number")
                size = (MOS_MODELS[model], int(round(values["w"] / split * 1e9)), int(round(values["l"] * 1e9)))
                devices.append((size, nodes[1], nodes[3], int(count) * int(split) * multiplier))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(nodes) != len(ports):
                    raise Fail(f"netlist {path} line {number}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(model, multiplier * int(count), dict(zip(ports, nodes)), f"{prefix}{words[0]}.", depth + 1)
            else:
                raise Fail(f"netlist {path} line {number}: model {model} is no kit transistor and no subcircuit")

    walk(top_name, 1, {}, "", 0)
    rails = {body for size, gate, body, count in devices}
    fingers = Counter()
    railed = Counter()
    for size, gate, body, count in devices:
        fingers[size] += count
        if gate in rails:
            railed[size] += count
    return fingers, railed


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


def gate_records(gates, active_gates, sd, nwell, rail_poly):
    """every gate with its box, type, the width and length of its channel and
    whether its poly lies on a rail; a gate with source and drain above and
    below it has its width along x"""
    vertical = {key(polygon.bbox()) for polygon in gates.overlapping(sd.moved(0, 1)).overlapping(sd.moved(0, -1)).each()}
    horizontal = {key(polygon.bbox()) for polygon in gates.overlapping(sd.moved(1, 0)).overlapping(sd.moved(-1, 0)).each()}
    pmos = {key(polygon.bbox()) for polygon in gates.overlapping(nwell).each()}
    active = {key(polygon.bbox()) for polygon in active_gates.each()}
    railed = {key(polygon.bbox()) for polygon in gates.overlapping(rail_poly).each()}
    records = []
    for polygon in gates.each():
        box = polygon.bbox()
        name = key(box)
        kind = "pmos" if name in pmos else "nmos"
        if (name in vertical) == (name in horizontal):
            size = (kind, None, None)
        elif name in vertical:
            size = (kind, box.width(), box.height())
        else:
            size = (kind, box.height(), box.width())
        records.append({"box": box, "size": size, "active": name in active, "railed": name in railed})
    return records


def assign_gates(islands, records, bucket):
    """the gates of each island, found through a grid of buckets"""
    buckets = {}
    for index, island in enumerate(islands):
        box = island["box"]
        for column in range(box.left // bucket, box.right // bucket + 1):
            for row in range(box.bottom // bucket, box.top // bucket + 1):
                buckets.setdefault((column, row), []).append(index)
    for record in records:
        centre = record["box"].center()
        for index in buckets.get((centre.x // bucket, centre.y // bucket), []):
            island = islands[index]
            if island["box"].contains(centre) and island["polygon"].inside(centre):
                island["records"].append(record)
                break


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
    """line index of each span along one axis: a span joins a line when it
    overlaps the line; an index is left empty where the gap between two lines
    could hold the smallest span with the smallest gap on both sides"""
    order = sorted(range(len(spans)), key=lambda index: spans[index][0] + spans[index][1])
    lines = []
    member = [0] * len(spans)
    for index in order:
        low, high = spans[index]
        middle = low + high
        if lines:
            line = lines[-1]
            if low < line["high"]:
                line["low"] = min(line["low"], low)
                line["high"] = max(line["high"], high)
                line["middles"].append(middle)
                member[index] = len(lines) - 1
                continue
        lines.append({"low": low, "high": high, "middles": [middle]})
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


def line_place(middles, index):
    """middle of a line, or where a missing one would lie between or beyond its neighbours"""
    if index in middles:
        return middles[index]
    below = sorted(known for known in middles if known < index)
    above = sorted(known for known in middles if known > index)
    if below and above:
        low, high = below[-1], above[0]
        return middles[low] + (middles[high] - middles[low]) * (index - low) / (high - low)
    near = below[-2:] if below else above[:2]
    if len(near) < 2:
        return middles[near[0]]
    step = (middles[near[1]] - middles[near[0]]) / (near[1] - near[0])
    return middles[near[0]] + step * (index - near[0])


def pitch_fit(middles):
    """largest distance of a line from the pitch, with the line and the pitch.
    Pitch and origin are medians over the inner lines (all lines where fewer
    than four), the pitch of the steps between every two of them, so that
    one displaced line, an outer one above all, is the one named"""
    indices = sorted(middles)
    if len(indices) < 3:
        return 0.0, None, None
    basis = indices[1:-1] if len(indices) >= 4 else indices
    pitch = statistics.median((middles[high] - middles[low]) / (high - low)
                              for position, low in enumerate(basis) for high in basis[position + 1:])
    origin = statistics.median(middles[index] - pitch * index for index in basis)
    worst = max(indices, key=lambda index: (abs(middles[index] - origin - pitch * index), -index))
    return abs(middles[worst] - origin - pitch * worst), worst, pitch


def signature(island):
    """gate count and sizes of an island, an unmeasured gate as size 0"""
    sizes = sorted((record["size"][1] or 0, record["size"][2] or 0) for record in island["records"])
    return (len(sizes), tuple(sizes))


def size_text(geometry, size):
    width, length = size
    return f"W {geometry.number(width)} um and L {geometry.number(length)} um"


def check_grid(geometry, array):
    islands = array["islands"]
    name = f"mirror array at {geometry.span(array['box'])} um"
    columns, column_middles = grid_lines([(island["box"].left, island["box"].right) for island in islands])
    rows, row_middles = grid_lines([(island["box"].bottom, island["box"].top) for island in islands])

    slots = {}
    for index, island in enumerate(islands):
        slot = (columns[index], rows[index])
        if slot in slots:
            where = geometry.point(column_middles[slot[0]], row_middles[slot[1]])
            raise Fail(f"{name}: two diffusion islands share the grid slot at {where} um")
        slots[slot] = index

    # the dummy ring is the rectangle of positions one step outside the active cells
    active = [slot for slot, index in slots.items() if islands[index]["active"]]
    left = min(column for column, row in active) - 1
    right = max(column for column, row in active) + 1
    bottom = min(row for column, row in active) - 1
    top = max(row for column, row in active) + 1

    def position(column, row):
        vertical = "lower" if row == bottom else "upper" if row == top else ""
        horizontal = "left" if column == left else "right" if column == right else ""
        if vertical and horizontal:
            kind = f"{vertical} {horizontal} corner"
        elif vertical:
            kind = f"{vertical} edge"
        elif horizontal:
            kind = f"{horizontal} side"
        else:
            kind = "spare"
        where = geometry.point(line_place(column_middles, column), line_place(row_middles, row))
        return f"the {kind} position {where} um"

    rectangle = [(column, row) for row in range(bottom, top + 1) for column in range(left, right + 1)]
    for column, row in rectangle:
        if (column, row) not in slots:
            raise Fail(f"{name}: no dummy at {position(column, row)}")

    # every dummy holds the gates of its position's kind: a ring row one finger
    # of a stack's size, a side stack or spare the gates of an active stack
    stacks = Counter(signature(islands[slots[slot]]) for slot in active)
    reference = min(stacks, key=lambda kind: (-stacks[kind], -kind[0], kind[1]))
    count, sizes = reference
    for column, row in rectangle:
        island = islands[slots[(column, row)]]
        if island["active"]:
            continue
        held = signature(island)
        if row in (bottom, top):
            if held[0] != 1:
                raise Fail(f"{name}: the dummy at {position(column, row)} holds {held[0]} gates, "
                           "where a ring row holds one")
            if held[1][0] not in sizes:
                raise Fail(f"{name}: the dummy at {position(column, row)} holds a gate of "
                           f"{size_text(geometry, held[1][0])}, unlike the gates of the most common active stack")
        elif held[0] != count:
            raise Fail(f"{name}: the dummy at {position(column, row)} holds "
                       f"{plural(held[0], 'gate')}, where an active stack holds {count}")
        elif held != reference:
            other = sorted(set(held[1]) - set(sizes)) or sorted(set(held[1]))
            raise Fail(f"{name}: the dummy at {position(column, row)} holds a gate of "
                       f"{size_text(geometry, other[0])}, unlike the gates of the most common active stack")

    # every island on its column and row, the columns and the stack rows on a
    # pitch, and both ring rows as far from the stack rows next to them
    tolerance = geometry.units(PLACE_TOLERANCE)
    members = {}
    for index, island in enumerate(islands):
        box = island["box"]
        members.setdefault(("column", columns[index]), []).append((index, (box.left + box.right) / 2))
        members.setdefault(("row", rows[index]), []).append((index, (box.bottom + box.top) / 2))
    medians = {line: statistics.median(centre for index, centre in entries) for line, entries in members.items()}
    offsets = [(abs(centre - medians[line]), line[0], index)
               for line, entries in members.items() for index, centre in entries]
    offset, axis, index = max(offsets, key=lambda entry: (entry[0], entry[1] == "row", -entry[2]))
    if offset > tolerance:
        raise Fail(f"{name}: the cell at {geometry.centre(islands[index]['box'])} um stands "
                   f"{geometry.number(offset)} um off its {axis}")

    column_lines = {line: middle for (axis, line), middle in medians.items() if axis == "column"}
    stack_lines = {line: middle for (axis, line), middle in medians.items() if axis == "row" and bottom < line < top}
    for lines, what in ((column_lines, "column"), (stack_lines, "stack row")):
        miss, line, pitch = pitch_fit(lines)
        if miss > tolerance:
            where = f"x = {geometry.number(lines[line])}" if what == "column" else f"y = {geometry.number(lines[line])}"
            raise Fail(f"{name}: the {what} at {where} um stands {geometry.number(miss)} um off the "
                       f"{geometry.number(abs(pitch))} um pitch of the {what}s")
    row_lines = {line: middle for (axis, line), middle in medians.items() if axis == "row"}
    lower = row_lines[bottom + 1] - row_lines[bottom]
    upper = row_lines[top] - row_lines[top - 1]
    if abs(upper - lower) > tolerance:
        raise Fail(f"{name}: the ring rows stand {geometry.number(lower)} um below and "
                   f"{geometry.number(upper)} um above the stack rows next to them")


def check(layout, top, expected_arrays, expected_rings, netlist=None):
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
    records = gate_records(gates, active_gates, sd, nwell, rail_poly)
    islands = []
    active_keys = {key(polygon.bbox()) for polygon in activ.overlapping(active_gates).each()}
    for polygon in activ.overlapping(gates).each():
        box = polygon.bbox()
        islands.append({"box": box, "polygon": polygon, "active": key(box) in active_keys, "records": []})
    islands.sort(key=lambda island: key(island["box"]))
    assign_gates(islands, records, geometry.units(ARRAY_GAP))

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

    # active gates of every array against the schematic, all of them and
    # those with the gate on a rail, counting the same sizes drawn elsewhere
    # in the cell, because the netlist does not tell which devices the arrays
    # hold
    if arrays and netlist is None:
        raise Fail("no schematic netlist was given to count the active gates of the mirror arrays against")
    fingers, railed = read_netlist(netlist, top.name) if netlist is not None else (Counter(), Counter())
    drawn = Counter(record["size"] for record in records if record["active"])
    drawn_railed = Counter(record["size"] for record in records if record["active"] and record["railed"])
    compared = 0
    for array in arrays:
        name = f"mirror array at {geometry.span(array['box'])} um"
        sizes = sorted({record["size"] for island in array["islands"] if island["active"] for record in island["records"]},
                       key=lambda size: (size[0], size[1] or 0, size[2] or 0))
        for size in sizes:
            if size[1] is None:
                where = min(record["box"].center() for island in array["islands"] for record in island["records"]
                            if record["active"] and record["size"] == size)
                raise Fail(f"{name}: the active gate at {geometry.point(where.x, where.y)} um "
                           "has no source and drain on opposite sides")
            nanometres = (size[0], geometry.nanometres(size[1]), geometry.nanometres(size[2]))
            gates = f"active {size[0]} gates of {size_text(geometry, size[1:])}"
            if drawn[size] != fingers[nanometres]:
                raise Fail(f"{name}: {drawn[size]} {gates} are drawn in the cell, "
                           f"where its schematic netlist holds {fingers[nanometres]}")
            if drawn_railed[size] != railed[nanometres]:
                raise Fail(f"{name}: {drawn_railed[size]} {gates} have their gate on a rail in the cell, "
                           f"where its schematic netlist has {railed[nanometres]}")
            compared += fingers[nanometres]

    if arrays:
        active = sum(island["active"] for array in arrays for island in array["islands"])
        total = sum(len(array["islands"]) for array in arrays)
        summary = (f"{plural(len(arrays), 'mirror array')} ({active} active, {total - active} dummy cells) "
                   f"with full dummy rings on pitch, {compared} active gates as in the schematic")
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
    parser.add_argument("--netlist", help="schematic netlist of the cell, with a subcircuit of its name")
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
        summary = check(layout, top, options.arrays, options.rings, options.netlist)
    except Fail as failure:
        return f"{name} fail: {failure}", 1
    except Exception as error:
        return f"{name} fail: the check crashed ({type(error).__name__}: {error})", 1
    return f"{name} pass: {summary}", 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
