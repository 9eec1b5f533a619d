# Buffer layout

import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib

OUTPUT = "build/gds/buffer.gds"
LAYER_COLOURS = os.path.join(KIT, "tech", "sg13g2.lyp")

# Headers: drain net, width, length, fingers (thick oxide)
HEADERS = [("hp", 560, 0.45, 28), ("hn", 560, 0.45, 28)]
HEADER_FINGERS = 28

# Loads: supply and output net of each side
LOAD_SIDES = [("hp", "outp"), ("hn", "outn")]
LOAD_SERIES = 3
LOAD_PARALLEL = 3

# Degeneration: end nets, units in series, strings in parallel
RS = ("s1", "s2", 3, 4)
RX = ("s3", "s4", 6, 4)

# Unit resistor
UNIT_WIDTH = 4.0
UNIT_LENGTH = 1.75

# Pairs: drain, gate and source of each side, then width, length, fingers
MAIN_PAIR = [("outn", "inp", "s1"), ("outp", "inn", "s2")]
MAIN_SIZE = (67, 0.13, 10)
CROSS_PAIR = [("outp", "inp", "s3"), ("outn", "inn", "s4")]
CROSS_SIZE = (19, 0.26, 4)

# Enable switches and pull-ups: drain, gate, source, width, length, fingers
ENABLE_N = [("vbm", "offb", "vbmon", 10, 0.13, 4), ("vbmon", "off", "vss", 1, 0.13, 1),
            ("vbx", "offb", "vbxon", 4, 0.13, 2), ("vbxon", "off", "vss", 1, 0.13, 1)]
ENABLE_P = [(net, "offb", "vdd", 1, 0.13, 1) for net in ("s1", "s2", "s3", "s4")]

# Tail arrays: drain and code of the left and right instance, and their shared bias
MAIN_TAILS = (("s1", "p1"), ("s2", "p2"), "vbmon")
MAIN_TAIL = dict(unit_width=2.0, length=2.0, fixed_units=470, fixed_fingers=94)
CROSS_TAILS = (("s3", "p3"), ("s4", "p4"), "vbxon")
CROSS_TAIL = dict(unit_width=0.3, length=2.0, fixed_units=700, fixed_fingers=140)
BITS = 8

# Gate switch of each tail unit
SWITCH_LENGTH = 0.13
INVERTER = (0.3, 0.15)
PASS = (2, 2)
PULLDOWN = 0.15

# Drawing grid, in um
TRACK = 0.5
SPINE = 0.6
GAP = 0.6
ROW_GAP = 0.6
INPUT_SPACE = 2.0
CROSS_STEP = 1.5
FINGERS_PER_ROW = 32

# The right tail array sits three tracks below the left one, which puts a vss track of the left
# array between the two drain tracks of every row and keeps the coupling of s1 to s2 small.
SHIFT = 3 * TRACK
TIE_GROUP = 6

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.text": (30, 25)}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
devices = {}


def nm(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(name)).insert(pya.Box(int(left), int(bottom), int(right), int(top)))


def boxes(cell, name):
    found = set()
    shapes = cell.begin_shapes_rec(layer(name))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.add(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return sorted(found, key=lambda one: (one.left, one.bottom))


def microns(value):
    return f"{value:.6g}u"


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in devices:
        declaration = library.layout().pcell_declaration(name)
        parameters = {one.name: one.default for one in declaration.get_parameters()}
        parameters.update(values)
        devices[key] = layout.create_cell(name, "SG13_dev", parameters)
    return devices[key]


class Part:
    """A placed kit device with the terminals that the channels reach."""

    def __init__(self, name, terminals, well=False, thick=False):
        self.cell = layout.cell(name) or layout.create_cell(name)
        self.terminals = terminals
        self.well = well
        self.thick = thick

    @property
    def bbox(self):
        return self.cell.bbox()


parts = {}


def mos(kind, width, length, fingers):
    name = f"{kind}_{width:g}_{length:g}_{fingers}".replace(".", "p")
    if name in parts:
        return parts[name]
    finger = width / fingers
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"{name}: the PCell draws no contacts on a {finger:g} um finger, which is no multiple of 10 nm")
    device = pcell(kind, w=microns(width), l=microns(length), ng=str(fingers))
    part = Part(name, [], well=kind != "nmos", thick=kind == "pmosHV")
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # source and drain strips alternate from the left
    for index, strip in enumerate(boxes(device, "Metal1")):
        part.terminals.append(("sd"[index % 2], strip.center().x, strip.bottom, False))

    # contact every gate above the active area
    contact = device.bbox_per_layer(layer("Activ")).top + 350
    for gate in boxes(device, "GatPoly"):
        x = gate.center().x
        box(part.cell, "GatPoly", gate.left, gate.top - 10, gate.right, contact + 150)
        box(part.cell, "GatPoly", x - 150, contact - 150, x + 150, contact + 150)
        box(part.cell, "Cont", x - 80, contact - 80, x + 80, contact + 80)
        box(part.cell, "Metal1", x - 80, contact - 130, x + 80, contact + 130)
        part.terminals.append(("g", x, contact, True))
    parts[name] = part
    return part


def tap(kind):
    if kind in parts:
        return parts[kind]
    device = pcell(kind, w="1u", l="1u")
    part = Part(f"tap_{kind}", [("s", 500, min(one.bottom for one in boxes(device, "Metal1")), False)], well=kind == "ntap1")
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    parts[kind] = part
    return part


def string(units, dummy=False):
    """Unit resistors stacked in series, or shorted unit by unit for a dummy."""
    name = f"rppd_{units}" + ("_dummy" if dummy else "")
    if name in parts:
        return parts[name]
    width, length = nm(UNIT_WIDTH), nm(UNIT_LENGTH)
    pitch = length + 1200
    top = (units - 1) * pitch + length + 430
    terminals = [("b", width // 2, -280, False)]
    if not dummy:
        terminals.append(("t", width // 2, top - 150, True))
    part = Part(name, terminals)
    unit = pcell("rppd", w=microns(UNIT_WIDTH), l=microns(UNIT_LENGTH), b="0")
    for index in range(units):
        part.cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(0, index * pitch)))

    # join the heads of neighbouring units
    for index in range(units - 1):
        box(part.cell, "Metal1", 20, index * pitch + length + 130, width - 20, (index + 1) * pitch - 130)
    if dummy:
        box(part.cell, "Metal1", width // 2 - 250, -430, width // 2 + 250, top)
    parts[name] = part
    return part


def line(entries, left=None):
    """Parts side by side with GAP between them, centred on x = 0 unless a left edge is given."""
    items, x = [], 0
    for part, nets, *extra in entries:
        x += extra[0] if extra else 0
        x -= part.bbox.left
        items.append([part, x, nets])
        x += part.bbox.right + nm(GAP)
    shift = (-(x - nm(GAP)) // 2) if left is None else left
    for item in items:
        item[1] += shift
    return items


class Plan:
    """Tracks (Metal2, horizontal) and risers (Metal3, vertical) of one cell."""

    def __init__(self, cell, pitch, below=0, first=()):
        self.cell = cell
        self.pitch = pitch
        self.below = below
        self.first = first
        self.tracks = []
        self.reach = {}
        self.risers = {}

    def segments(self, stubs):
        spans = {}
        for net, x, _ in stubs:
            xs = spans.setdefault(net, [x, x])
            xs[0], xs[1] = min(xs[0], x), max(xs[1], x)
        for net, xs in spans.items():
            for x in self.reach.get(net, []):
                xs[0], xs[1] = min(xs[0], x), max(xs[1], x)
            if xs[1] - xs[0] < 400:
                xs[0], xs[1] = xs[0] - 200, xs[1] + 200
        lanes, ends = {}, []
        rank = {net: index for index, net in enumerate(self.first)}
        for net, xs in sorted(spans.items(), key=lambda one: (rank.get(one[0], len(rank)), one[1][0], one[0])):
            lane = next((index for index, end in enumerate(ends) if end + 700 < xs[0]), len(ends))
            if lane == len(ends):
                ends.append(0)
            ends[lane] = xs[1]
            lanes[net] = lane
        return spans, lanes, len(ends)

    def track(self, net, y, left, right):
        box(self.cell, "Metal2", left - 200, y - 100, right + 200, y + 100)
        self.tracks.append((net, y, left - 200, right + 200))

    def via1(self, x, y, width=210):
        box(self.cell, "Metal1", x - width // 2, y - 145, x + width // 2, y + 145)
        box(self.cell, "Via1", x - 95, y - 95, x + 95, y + 95)

    def finish(self, tracks=None, labels=()):
        """Draw the risers and a via wherever one meets a track of its net."""
        tracks = self.tracks + (tracks or [])
        for net, xs in sorted(self.risers.items()):
            for x in xs:
                ys = sorted(y for name, y, left, right in tracks if name == net and left <= x - 145 and x + 145 <= right)
                if not ys:
                    continue
                low, high = ys[0] - 200, max(ys[-1] + 200, ys[0] + 600)
                box(self.cell, "Metal3", x - 100, low, x + 100, high)
                for y in ys:
                    box(self.cell, "Via2", x - 95, y - 95, x + 95, y + 95)
                if net in labels:
                    self.cell.shapes(layer("Metal3.text")).insert(pya.Text(net, pya.Trans(x, (low + high) // 2)))
                    labels = [one for one in labels if one != net]


class Row:
    """Devices over a channel of source and drain tracks and under a channel of gate tracks.

    A flipped row is mirrored about its own axis, with the gate tracks below and the source
    and drain tracks above, so that two rows can face each other across their gate tracks.
    Strapped nets take a Metal2 strap along their gate contacts in place of a track.
    """

    def __init__(self, items, flipped=False, space=ROW_GAP, strapped=()):
        self.items = items
        self.flipped = flipped
        self.space = nm(space)
        self.strapped = strapped
        self.straps = {}

    @property
    def extent(self):
        return (min(x + part.bbox.left for part, x, _ in self.items),
                max(x + part.bbox.right for part, x, _ in self.items))

    def draw(self, plan, y):
        stubs = {False: [], True: []}
        points = {}
        for part, x, nets in self.items:
            for role, tx, ty, up in part.terminals:
                if nets[role] in self.strapped:
                    points.setdefault(nets[role], []).append((x + tx, ty))
                else:
                    stubs[up].append((nets[role], x + tx, ty))
        low_spans, low_lanes, low_count = plan.segments(stubs[False])
        high_spans, high_lanes, high_count = plan.segments(stubs[True])

        # place the devices between the two channels
        bottom = min(part.bbox.bottom for part, _, _ in self.items)
        top = max(part.bbox.top for part, _, _ in self.items)
        first, second = (high_count, low_count) if self.flipped else (low_count, high_count)
        near = [y + plan.below + 100 + (first - 1 - lane) * plan.pitch for lane in range(first)]
        if self.flipped:
            base = (near[0] if near else y + plan.below) + 400 + top
            far = [base - bottom + 400 + lane * plan.pitch for lane in range(second)]
            high, low = near, far
        else:
            base = (near[0] if near else y + plan.below) + 400 - bottom
            far = [base + top + 400 + lane * plan.pitch for lane in range(second)]
            low, high = near, far
        sign = -1 if self.flipped else 1
        for part, x, _ in self.items:
            plan.cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans(0, self.flipped, x, base)))
        self.wells(plan.cell, base)

        # wire every terminal straight to its track
        for up, spans, lanes, ys in ((False, low_spans, low_lanes, low), (True, high_spans, high_lanes, high)):
            for net, x, ty in stubs[up]:
                track = ys[lanes[net]]
                box(plan.cell, "Metal1", x - 80, min(track, base + sign * ty), x + 80, max(track, base + sign * ty))
                plan.via1(x, track)
            for net, (left, right) in spans.items():
                plan.track(net, ys[lanes[net]], left, right)

        # Strap gates on Metal2 straight over their contacts. Each via pad is widened to the
        # Metal1 minimum area, because it is an island of its own.
        for net, found in points.items():
            (level,) = {base + sign * ty for _, ty in found}
            xs = [x for x, _ in found]
            for x in xs:
                plan.via1(x, level, width=320)
            box(plan.cell, "Metal2", min(xs) - 200, level - 100, max(xs) + 200, level + 100)
            self.straps[net] = (level, min(xs), max(xs))
        if far:
            return far[-1] + 100
        return base - bottom if self.flipped else base + top

    def wells(self, cell, base):
        """One NWell, and thick oxide where needed, over each run of well parts."""
        runs, run = [], []
        for part, x, _ in self.items + [(None, 0, None)]:
            if part is not None and part.well:
                run.append((part, x))
            elif run:
                runs.append(run)
                run = []
        for run in runs:
            area = pya.Box()
            for part, x in run:
                for name in ("NWell", "ThickGateOx"):
                    shape = part.cell.bbox_per_layer(layer(name))
                    if not shape.empty():
                        area += shape.transformed(pya.Trans(0, self.flipped, x, base))
            if any(part.thick for part, _ in run):
                area = area.enlarged(400, 400)
                box(cell, "ThickGateOx", area.left, area.bottom, area.right, area.top)
            box(cell, "NWell", area.left, area.bottom, area.right, area.top)


def lifted(part, top):
    """The part raised until its top is at the given height."""
    lift = top - part.bbox.top
    name = f"{part.cell.name}_lifted"
    if not lift or name in parts:
        return parts.get(name, part)
    result = Part(name, [(role, x, y + lift, up) for role, x, y, up in part.terminals], part.well, part.thick)
    result.cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans(0, lift)))
    parts[name] = result
    return result


def dummy(width, length):
    """One finger whose gate is tied to its source strip on Metal1, so that it needs no gate track."""
    name = f"dummy_{width:g}_{length:g}".replace(".", "p")
    if name in parts:
        return parts[name]
    finger = mos("nmos", width, length, 1)
    part = Part(name, [terminal for terminal in finger.terminals if terminal[0] != "g"])
    part.cell.insert(pya.CellInstArray(finger.cell.cell_index(), pya.Trans()))
    strip, pad = boxes(finger.cell, "Metal1")[:2]
    box(part.cell, "Metal1", strip.left, strip.top, strip.right, pad.top)
    box(part.cell, "Metal1", strip.left, pad.bottom, pad.right, pad.top)
    parts[name] = part
    return part


def pair_rows():
    """Main and cross pairs as two 2 x 2 crosses, each input's devices on one half of a row.

    The upper row is flipped, so that the gate straps of both rows face each other across one
    channel and neither input crosses a row. A dummy finger ends each row.
    """
    ptap = tap("ptap1")
    end = dummy(CROSS_SIZE[0] / CROSS_SIZE[2], CROSS_SIZE[1])
    orders = []
    for index in range(2):
        halves = [[], []]
        for pair, (width, length, fingers) in ((MAIN_PAIR, MAIN_SIZE), (CROSS_PAIR, CROSS_SIZE)):
            for side, (drain, gate, source) in enumerate(pair):
                count = (fingers + 1) // 2 if side == index else fingers // 2
                device = mos("nmos", width / fingers * count, length, count)
                halves[side].append((device, dict(d=drain, g=gate, s=source)))

        # cross pair outside, main pair in the middle with a double gap between its halves
        (main, cross), right = halves[index], halves[1 - index]
        orders.append([(end, {}), cross, main, (*right[0], nm(GAP))] + right[1:] + [(end, {})])

    # raise every device to one top, which puts all gate contacts on one line
    top = max(entry[0].bbox.top for order in orders for entry in order)
    rows = []
    for index, order in enumerate(orders):
        entries = [(ptap, dict(s="vss"))]
        for part, nets, *extra in order:
            entries.append((lifted(part, top), {"s": "vss", "d": "vss", **nets}, *extra))
        entries.append((ptap, dict(s="vss")))
        rows.append(Row(line(entries), flipped=index == 1, space=INPUT_SPACE if index == 0 else ROW_GAP,
                        strapped=("inp", "inn")))
    return rows


def load_row():
    entries = [(tap("ptap1"), dict(s="vss")), (string(LOAD_SERIES, True), dict(b="vss"), nm(GAP))]
    for index in range(LOAD_PARALLEL):
        for side in ((0, 1), (1, 0))[index % 2]:
            supply, output = LOAD_SIDES[side]
            entries.append((string(LOAD_SERIES), dict(t=supply, b=output)))
    entries += [(string(LOAD_SERIES, True), dict(b="vss")), (tap("ptap1"), dict(s="vss"), nm(GAP))]
    return Row(line(entries))


def degeneration_row():
    """Rs and Rx strings, each turned end for end in the order ABBA so that both sides share the gradient."""
    entries = [(tap("ptap1"), dict(s="vss"))]
    for first, second, series, parallel in (RS, RX):
        entries.append((string(series, True), dict(b="vss"), nm(GAP) * 2))
        for index in range(parallel):
            ends = (first, second) if index % 4 in (0, 3) else (second, first)
            entries.append((string(series), dict(t=ends[0], b=ends[1])))
        entries.append((string(series, True), dict(b="vss")))
    entries.append((tap("ptap1"), dict(s="vss"), nm(GAP) * 2))
    return Row(line(entries))


def header_row():
    """Headers in pieces of at most HEADER_FINGERS, each between well ties."""
    entries = [(tap("ntap1"), dict(s="vdd"))]
    for drain, width, length, fingers in HEADERS:
        pieces = math.ceil(fingers / HEADER_FINGERS)
        for piece in range(pieces):
            count = fingers * (piece + 1) // pieces - fingers * piece // pieces
            entries.append((mos("pmosHV", width * count / fingers, length, count), dict(s="vdd", d=drain, g="off")))
            entries.append((tap("ntap1"), dict(s="vdd")))
    return Row(line(entries))


def enable_row():
    entries = [(tap("ptap1"), dict(s="vss"))]
    for drain, gate, source, width, length, fingers in ENABLE_N:
        entries.append((mos("nmos", width, length, fingers), dict(d=drain, g=gate, s=source)))
    entries.append((tap("ptap1"), dict(s="vss")))
    entries.append((tap("ntap1"), dict(s="vdd"), nm(2 * GAP)))
    for drain, gate, source, width, length, fingers in ENABLE_P:
        entries.append((mos("pmos", width, length, fingers), dict(d=drain, g=gate, s=source)))
    return Row(line(entries))


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


class TailArray:
    """One tail array drawn on the even finger slots, so that its mirror image takes the odd ones.

    The right instance is this cell mirrored about x = 0 and lowered by three tracks, so the two
    arrays interleave finger by finger and their tracks lane by lane.
    """

    def __init__(self, name, size):
        self.name = name
        length, unit_width = size["length"], size["unit_width"]
        unit = mos("nmos", unit_width, length, 1)
        fixed = mos("nmos", unit_width * size["fixed_units"] / size["fixed_fingers"], length, 1)
        slot = max(unit.bbox.width(), fixed.bbox.width()) + 300
        self.slot = (slot + 19) // 20 * 20

        # spread each bit point-symmetrically, bit b on every 2^(8 - b)th pair of slots
        units = 2 ** BITS
        rows = math.ceil(units / FINGERS_PER_ROW / 2) * 2
        columns = units // rows
        grid = [[None] * columns for _ in range(rows)]
        for index in range(units // 2):
            row, column = divmod(index, columns)
            bit = BITS - 1 - trailing_zeros(index + 1)
            grid[row][column] = bit
            grid[rows - 1 - row][columns - 1 - column] = bit if index + 1 < units // 2 else None
        tied = dict.fromkeys("sdg", "vss")
        self.unit_rows = [self.finger_row([(unit, tied if bit is None else dict(s="vss", d="d", g=f"g{bit}"))
                                           for bit in cells], unit) for cells in grid]

        # fixed fingers fill their own rows, with dummies in the last slots
        count = size["fixed_fingers"]
        rows = math.ceil(count / FINGERS_PER_ROW)
        columns = math.ceil(count / rows)
        fingers = [(fixed, dict(s="vss", d="d", g="vb")) for _ in range(count)]
        fingers += [(fixed, tied)] * (rows * columns - count)
        self.fixed_rows = [self.finger_row(fingers[row * columns:(row + 1) * columns], fixed) for row in range(rows)]
        self.switch_rows()

    def finger_row(self, fingers, end):
        """Fingers on every other slot between end dummies, a substrate tie at most TIE_GROUP fingers apart."""
        tied = dict.fromkeys("sdg", "vss")
        ptap = tap("ptap1")
        groups = math.ceil(len(fingers) / TIE_GROUP)
        entries = [(end, tied)]
        for group in range(groups):
            if group:
                entries.append((ptap, dict(s="vss")))
            entries += fingers[group * len(fingers) // groups:(group + 1) * len(fingers) // groups]
        entries.append((end, tied))
        slots = len(entries)
        items = []
        for index, (part, nets) in enumerate(entries):
            centre = -(2 * slots - 1) * self.slot // 2 + 2 * index * self.slot
            items.append([part, centre - part.bbox.center().x, nets])
        items.insert(0, [ptap, items[0][1] + end.bbox.left - nm(GAP) - ptap.bbox.right, dict(s="vss")])
        return Row(items)

    def switch_rows(self):
        """Per bit an inverter, a pass pair from vb to the unit gate and two pull-downs."""
        left = self.unit_rows[0].extent[0]
        ptap, ntap = tap("ptap1"), tap("ntap1")
        inverter_n = mos("nmos", INVERTER[1], SWITCH_LENGTH, 1)
        inverter_p = mos("pmos", INVERTER[0], SWITCH_LENGTH, 1)
        pulldown = mos("nmos", PULLDOWN, SWITCH_LENGTH, 1)
        passing = mos("nmos", PASS[0], SWITCH_LENGTH, PASS[1])
        entries = [(ptap, dict(s="vss")), (inverter_n, dict(s="vss", d="enb", g="en"))]
        for bit in range(BITS):
            entries += [(ptap, dict(s="vss"), nm(GAP)),
                        (inverter_n, dict(s="vss", d=f"bb{bit}", g=f"b{bit}")),
                        (pulldown, dict(s="vss", d=f"g{bit}", g=f"bb{bit}")),
                        (pulldown, dict(s="vss", d=f"g{bit}", g="enb")),
                        (passing, dict(s=f"g{bit}", d=f"m{bit}", g=f"b{bit}")),
                        (passing, dict(s=f"m{bit}", d="vb", g="en"))]
        self.n_row = Row(line(entries, left=left))

        # risers in the gaps beside the enable inverter and each unit's first and third device
        items = self.n_row.items
        self.risers = {"enb": [self.gap(items, 1)]}
        for bit in range(BITS):
            first = 3 + 6 * bit
            self.risers[f"bb{bit}"] = [self.gap(items, first)]
            self.risers[f"g{bit}"] = [self.gap(items, first + 2)]

        # the inverters' pmos halves under their nmos halves, each beside a well tie
        p_items = [[ntap, items[0][1], dict(s="vdd")], [inverter_p, items[1][1], dict(s="vdd", d="enb", g="en")]]
        for bit in range(BITS):
            first = 3 + 6 * bit
            p_items.append([ntap, items[first - 1][1], dict(s="vdd")])
            p_items.append([inverter_p, items[first][1], dict(s="vdd", d=f"bb{bit}", g=f"b{bit}")])
        self.p_row = Row(p_items)
        assert self.n_row.extent[1] < -self.slot, "the switches of one array take more than half the row"

    @staticmethod
    def gap(items, index):
        part, x, _ = items[index]
        after, x_after, _ = items[index + 1]
        return (x + part.bbox.right + x_after + after.bbox.left) // 2

    @property
    def extent(self):
        rows = [self.p_row, self.n_row] + self.unit_rows + self.fixed_rows
        return min(row.extent[0] for row in rows), max(row.extent[1] for row in rows)

    def draw(self, reach):
        self.cell = layout.create_cell(self.name)
        plan = Plan(self.cell, 2 * nm(TRACK), nm(SHIFT), first=["d"])
        plan.reach = dict(reach, **self.risers)
        plan.risers = self.risers
        y = 0
        for row in [self.p_row, self.n_row] + self.unit_rows + self.fixed_rows:
            y = row.draw(plan, y) + nm(ROW_GAP)
        plan.finish()
        self.height = y
        self.tracks = plan.tracks
        return self.cell


def guard_ring(cell, area):
    """A ptap ring tied to vss, one micron wide."""
    inner = area
    outer = area.enlarged(1000, 1000)
    sides = [pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             pya.Box(outer.left, inner.top, outer.right, outer.top),
             pya.Box(outer.left, inner.bottom, inner.left, inner.top),
             pya.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        box(cell, "Activ", side.left, side.bottom, side.right, side.top)
        box(cell, "Metal1", side.left, side.bottom, side.right, side.top)
        grown = side.enlarged(30, 30)
        box(cell, "pSD", grown.left, grown.bottom, grown.right, grown.top)
    for side in sides:
        horizontal = side.width() > side.height()
        length = side.width() if horizontal else side.height()
        count = (length - 200) // 360
        for index in range(count):
            offset = (length - (count - 1) * 360) // 2 + index * 360
            x = side.left + offset if horizontal else side.center().x
            y = side.center().y if horizontal else side.bottom + offset
            box(cell, "Cont", x - 80, y - 80, x + 80, y + 80)


def cross_inputs(cell, lower, upper):
    """Join the gate straps of each input in the two pair rows.

    The inputs swap sides between the rows. The one that is on the right of the lower row
    rises straight up the middle on Metal3, and the other steps over it on Metal4, with its
    risers CROSS_STEP either side of the middle.
    """
    (straight, (low, _, _)), = [(net, strap) for net, strap in lower.straps.items() if strap[1] > 0]
    (stepped, _), = [(net, strap) for net, strap in lower.straps.items() if strap[1] < 0]
    high = upper.straps[straight][0]
    middle = (low + high) // 2

    # straight input
    box(cell, "Metal2", -200, low - 100, lower.straps[straight][1], low + 100)
    box(cell, "Metal2", upper.straps[straight][2], high - 100, 200, high + 100)
    box(cell, "Metal3", -100, low - 200, 100, high + 200)
    for y in (low, high):
        box(cell, "Via2", -95, y - 95, 95, y + 95)
    cell.shapes(layer("Metal3.text")).insert(pya.Text(straight, pya.Trans(0, middle)))

    # stepped input
    step = nm(CROSS_STEP)
    box(cell, "Metal4", -step - 200, middle - 100, step + 200, middle + 100)
    for x, y in ((-step, low), (step, high)):
        box(cell, "Metal3", x - 100, min(y, middle) - 200, x + 100, max(y, middle) + 200)
        box(cell, "Via2", x - 95, y - 95, x + 95, y + 95)
        box(cell, "Via3", x - 95, middle - 95, x + 95, middle + 95)
    cell.shapes(layer("Metal3.text")).insert(pya.Text(stepped, pya.Trans(-step, (low + middle) // 2)))


def main():
    top = layout.create_cell("buffer")
    main_tail = TailArray("tail_array_main", MAIN_TAIL)
    cross_tail = TailArray("tail_array_cross", CROSS_TAIL)
    pairs = pair_rows()
    rows = [enable_row(), degeneration_row()] + pairs + [load_row(), header_row()]

    # spines: the left side's net and the right side's, innermost first
    (main_left, _), (main_right, _), main_bias = MAIN_TAILS
    (cross_left, _), (cross_right, _), cross_bias = CROSS_TAILS
    columns = [(main_left, main_right), ("vss", "vss"), (cross_left, cross_right), ("vdd", "vdd"),
               (main_bias, main_bias), (cross_bias, cross_bias), ("offb", "offb"), ("off", "off"), ("vbm", "vbx")]
    for tails in (MAIN_TAILS, CROSS_TAILS):
        columns += [(f"{tails[0][1]}_{bit}", f"{tails[1][1]}_{bit}") for bit in range(BITS)]
    half = max(max(-row.extent[0], row.extent[1]) for row in rows + [main_tail, cross_tail]) + 2000
    spines = {}
    for index, (left, right) in enumerate(columns):
        x = half + index * nm(SPINE)
        spines.setdefault(left, []).append(-x)
        spines.setdefault(right, []).append(x)

    # Header nodes take risers over the middle of the rows, and the inputs never leave the
    # channel between the pair rows. A spine beside the tail arrays would add about 50 fF
    # of wiring to each input.
    for net, x in zip((LOAD_SIDES[0][0], LOAD_SIDES[1][0]), (-5 * nm(SPINE), 5 * nm(SPINE))):
        spines.setdefault(net, []).append(x)

    # outputs rise just outside the pair rows, clear of the inputs
    edge = max(max(-row.extent[0], row.extent[1]) for row in pairs) + nm(2 * GAP)
    spines.setdefault("outp", []).append(-edge)
    spines.setdefault("outn", []).append(edge)
    ring = half + len(columns) * nm(SPINE) + 1500
    spines["vss"] += [-ring - 500, ring + 500]

    plan = Plan(top, nm(TRACK), first=["vss"])
    plan.reach = spines
    plan.risers = {net: [x for x in xs if abs(x) < ring] for net, xs in spines.items()}
    outside = []
    y = 0

    # tail arrays, the right one mirrored and lowered
    for tail, tails in ((cross_tail, CROSS_TAILS), (main_tail, MAIN_TAILS)):
        (drain, code), _, bias = tails
        names = dict(d=drain, vb=bias, en="offb", vdd="vdd", vss="vss",
                     **{f"b{bit}": f"{code}_{bit}" for bit in range(BITS)})
        cell = tail.draw({net: [x for x in spines[name] if x < 0] for net, name in names.items()})
        right_names = dict(names, d=tails[1][0], **{f"b{bit}": f"{tails[1][1]}_{bit}" for bit in range(BITS)})
        for mirror, mapping, shift in ((False, names, 0), (True, right_names, -nm(SHIFT))):
            place = pya.Trans(0, y + shift) * (pya.Trans.M90 if mirror else pya.Trans())
            top.insert(pya.CellInstArray(cell.cell_index(), place))
            for net, track_y, left, right in tail.tracks:
                if net in mapping:
                    ends = (-right, -left) if mirror else (left, right)
                    outside.append((mapping[net], y + shift + track_y, *ends))
        y += tail.height + nm(ROW_GAP)

    # rows of the buffer itself
    for row in rows:
        y = row.draw(plan, y) + row.space

    cross_inputs(top, *pairs)
    # spines, labels on every one, and the guard ring tied to every vss track
    plan.finish(outside, labels=list(spines))
    area = pya.Box(-ring, -1500, ring, y + 1000)
    guard_ring(top, area)
    for net, track_y, left, right in plan.tracks + outside:
        if net == "vss":
            for x in (-ring - 500, ring + 500):
                if left <= x - 145 and x + 145 <= right:
                    plan.via1(x, track_y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


def picture(path):
    view = pya.LayoutView()
    view.load_layout(OUTPUT)
    view.load_layer_props(LAYER_COLOURS)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 700, 1000)
    print(f"{path}: written")


main()
if "--picture" in sys.argv:
    picture(sys.argv[sys.argv.index("--picture") + 1])
