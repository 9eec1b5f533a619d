# Buffer layout

import collections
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

# Tail arrays: drain and code of the left and right array, and their shared bias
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

# Worst tail current (ff_hot, every unit on) in mA, and the kit's DC limits in mA/um and mA a cut
TAIL_CURRENT = 2.3
METAL_LIMIT = 2.0
VIA_LIMIT = 0.4

# Drawing grid, in um
TRACK = 0.5
SPINE = 0.6
GAP = 0.6
DEVICE_GAP = 0.3
ROW_GAP = 0.6
INPUT_SPACE = 2.0
CROSS_STEP = 1.5
FINGERS_PER_ROW = 64
TIE_GROUP = 6

# The source nodes' wiring capacitance makes the source followers a nonlinear load on the hold
# node while they track. Their risers run on Metal5 just outside the output risers, at these
# offsets and as wide as the whole tail current needs, and their tracks keep SOURCE_CLEARANCE
# from their neighbours.
SOURCES = ("s1", "s2", "s3", "s4")
SOURCE_RISERS = (1.8, 5.8)
SOURCE_RISER = 1.4
SOURCE_CLEARANCE = 0.8

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal3.text": (30, 25), "Metal5.text": (67, 25)}
STACK = [("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")]

Track = collections.namedtuple("Track", "net y left right width current")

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


def riser_width(net):
    return nm(SOURCE_RISER) if net in SOURCES else 200


def riser_metal(net):
    return "Metal5" if net in SOURCES else "Metal3"


def track_width(current):
    """Metal2 or Metal3 width in nm for a current in mA, at least the minimum width."""
    return max(200, math.ceil(current / METAL_LIMIT * 100) * 10)


class Part:
    """A placed kit device with the terminals that the channels reach.

    An outline, where given, is the footprint that rows reserve in place of the bounding box,
    and width is the channel width of a tail device.
    """

    def __init__(self, name, terminals, well=False, thick=False):
        self.cell = layout.cell(name) or layout.create_cell(name)
        self.terminals = terminals
        self.well = well
        self.thick = thick
        self.outline = None
        self.width = 0
        self.tie = False

    @property
    def bbox(self):
        return self.outline or self.cell.bbox()


parts = {}


def contact_gates(part, device):
    """Contact every gate of the device above its active area, and return the contacts."""
    contact = device.bbox_per_layer(layer("Activ")).top + 350
    found = []
    for gate in boxes(device, "GatPoly"):
        x = gate.center().x
        box(part.cell, "GatPoly", gate.left, gate.top - 10, gate.right, contact + 150)
        box(part.cell, "GatPoly", x - 150, contact - 150, x + 150, contact + 150)
        box(part.cell, "Cont", x - 80, contact - 80, x + 80, contact + 80)
        box(part.cell, "Metal1", x - 80, contact - 130, x + 80, contact + 130)
        found.append((x, contact))
    return found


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
    part.terminals += [("g", x, y, True) for x, y in contact_gates(part, device)]
    parts[name] = part
    return part


def finger(width, length, fingers, tied=False):
    """Tail fingers that share their drains, which leave below while sources and gates leave above.

    The gates are g and h from the left. A tied dummy takes every terminal above.
    """
    name = f"finger_{width:g}_{length:g}_{fingers}{'_tied' if tied else ''}".replace(".", "p")
    if name in parts:
        return parts[name]
    device = pcell("nmos", w=microns(width), l=microns(length), ng=str(fingers))
    part = Part(name, [])
    part.width = width
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    for index, strip in enumerate(boxes(device, "Metal1")):
        role = "sd"[index % 2]
        if role == "d" and not tied:
            part.terminals.append((role, strip.center().x, strip.bottom, False))
        else:
            part.terminals.append((role, strip.center().x, strip.top, True))
    part.terminals += [("gh"[index], x, y, True) for index, (x, y) in enumerate(contact_gates(part, device))]
    parts[name] = part
    return part


def half(pair, single, second):
    """One finger alone in the footprint of a two-finger cell, its drain where the cell's drain is."""
    name = f"{single.cell.name}_{'second' if second else 'first'}"
    if name in parts:
        return parts[name]
    drain = next(x for role, x, _, _ in pair.terminals if role == "d")
    own = next(x for role, x, _, _ in single.terminals if role == "d")
    place = pya.Trans(drain + own, 0) * pya.Trans.M90 if second else pya.Trans(drain - own, 0)
    terminals = []
    for role, x, y, up in single.terminals:
        terminals.append(("h" if second and role == "g" else role, place.trans(pya.Point(x, y)).x, y, up))
    part = Part(name, terminals)
    part.cell.insert(pya.CellInstArray(single.cell.cell_index(), place))
    part.outline = pair.bbox
    part.width = single.width
    parts[name] = part
    return part


def mirrored(part):
    """The part mirrored about x = 0."""
    name = f"{part.cell.name}_mirrored"
    if name in parts:
        return parts[name]
    result = Part(name, [(role, -x, y, up) for role, x, y, up in part.terminals], part.well, part.thick)
    result.cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans.M90))
    if part.outline:
        result.outline = part.outline.transformed(pya.Trans.M90)
    result.width = part.width
    result.tie = part.tie
    parts[name] = result
    return result


def tap(kind, up=False):
    """A substrate or well tie, reached from below, or from above where up is set."""
    name = f"tap_{kind}{'_up' if up else ''}"
    if name in parts:
        return parts[name]
    device = pcell(kind, w="1u", l="1u")
    metal = boxes(device, "Metal1")
    level = max(one.top for one in metal) if up else min(one.bottom for one in metal)
    part = Part(name, [("s", 500, level, up)], well=kind == "ntap1")
    part.tie = True
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    parts[name] = part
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


def via_array(cell, name, area):
    """As many cuts as fit in the area, spaced for a cut with three close neighbours."""
    pitch = 480
    columns = max(0, (area.width() - 190) // pitch + 1)
    rows = max(0, (area.height() - 190) // pitch + 1)
    left = area.center().x - ((columns - 1) * pitch + 190) // 2
    bottom = area.center().y - ((rows - 1) * pitch + 190) // 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, name, x, y, x + 190, y + 190)
    return columns * rows


class Plan:
    """Tracks (Metal2, horizontal) and risers (Metal3, or Metal5 for the source nodes, vertical) of one cell.

    A net in wide has a track of that width in nm, a net in clear keeps that gap in nm to its
    neighbours, each taking as many lanes as it needs, and a net in currents carries that many
    mA through each of its tracks.
    """

    def __init__(self, cell, pitch, first=(), wide=None, clear=None, currents=None):
        self.cell = cell
        self.pitch = pitch
        self.first = first
        self.wide = wide or {}
        self.clear = clear or {}
        self.currents = currents or {}
        self.tracks = []
        self.reach = {}
        self.risers = {}

    def segments(self, stubs):
        spans = {}
        for net, x, _ in stubs:
            xs = spans.setdefault(net, [x, x])
            xs[0], xs[1] = min(xs[0], x), max(xs[1], x)
        for net, xs in spans.items():
            half = max(0, riser_width(net) // 2 - 200)
            for x in self.reach.get(net, []):
                xs[0], xs[1] = min(xs[0], x - half), max(xs[1], x + half)
            if xs[1] - xs[0] < 400:
                xs[0], xs[1] = xs[0] - 200, xs[1] + 200
        lanes, ends = {}, []
        rank = {net: index for index, net in enumerate(self.first)}
        for net, xs in sorted(spans.items(), key=lambda one: (rank.get(one[0], len(rank)), one[1][0], one[0])):
            room = self.clear.get(net, 300) + self.wide.get(net, 200) // 2 + 100
            count = max(1, math.ceil(2 * room / self.pitch) - 1)
            lane = next(index for index in range(len(ends) + 1)
                        if all(ends[index + step] + 700 < xs[0] for step in range(count) if index + step < len(ends)))
            ends += [0] * max(0, lane + count - len(ends))
            for step in range(count):
                ends[lane + step] = xs[1]
            lanes[net] = (lane, count)
        return spans, lanes, len(ends)

    def wire(self, stubs, segments, ys, widths=None, currents=None):
        """Stubs from the terminals, given at their levels, to their tracks, and the tracks.

        A net's track lies midway between its lanes.
        """
        spans, lanes, _ = segments

        def level(net):
            lane, count = lanes[net]
            return (ys[lane] + ys[lane + count - 1]) // 2

        for net, x, y in stubs:
            box(self.cell, "Metal1", x - 80, min(level(net), y), x + 80, max(level(net), y))
            self.via1(x, level(net))
        for net, (left, right) in spans.items():
            width = (widths or self.wide).get(net, 200)
            self.track(net, level(net), left, right, width, (currents or {}).get(net))

    def track(self, net, y, left, right, width=200, current=None):
        box(self.cell, "Metal2", left - 200, y - width // 2, right + 200, y + width - width // 2)
        current = self.currents.get(net, 0.0) if current is None else current
        self.tracks.append(Track(net, y, left - 200, right + 200, width, current))

    def via1(self, x, y, width=210):
        box(self.cell, "Metal1", x - width // 2, y - 145, x + width // 2, y + 145)
        box(self.cell, "Via1", x - 95, y - 95, x + 95, y + 95)

    def finish(self, tracks=None, labels=()):
        """Draw the risers and vias wherever one crosses a track of its net."""
        tracks = self.tracks + (tracks or [])
        for net, xs in sorted(self.risers.items()):
            width = riser_width(net)
            for x in xs:
                left, right = x - width // 2, x + width - width // 2
                crossed = [one for one in tracks if one.net == net and one.left <= min(left, x - 145)
                           and max(right, x + 145) <= one.right]
                if not crossed:
                    continue
                low = min(one.y - one.width // 2 for one in crossed) - 100
                high = max(max(one.y + one.width // 2 for one in crossed) + 100, low + 800)
                metal = riser_metal(net)
                box(self.cell, metal, left, low, right, high)
                for one in crossed:
                    if width == 200:
                        box(self.cell, "Via2", x - 95, one.y - 95, x + 95, one.y + 95)
                        continue

                    # a stack of cut arrays up to the riser, on pads the size of the crossing
                    pad = pya.Box(left, one.y - one.width // 2, right, one.y + one.width - one.width // 2)
                    for via, above in STACK:
                        cuts = via_array(self.cell, via, pad.enlarged(-50, -5))
                        assert cuts * VIA_LIMIT >= one.current, f"{net}: {cuts} {via} cuts for {one.current:.2f} mA"
                        if above == metal:
                            break
                        box(self.cell, above, pad.left, pad.bottom, pad.right, pad.top)
                if net in labels:
                    text = pya.Text(net, pya.Trans(x, (low + high) // 2))
                    self.cell.shapes(layer(f"{metal}.text")).insert(text)
                    labels = [one for one in labels if one != net]


class Row:
    """Devices over a channel of source and drain tracks and under a channel of gate tracks.

    A flipped row is mirrored about its own axis, with the gate tracks below and the source
    and drain tracks above, so that two rows can face each other across their gate tracks.
    Strapped nets take a Metal2 strap along their gate contacts in place of a track.
    """

    def __init__(self, items, flipped=False, space=ROW_GAP, strapped=()):
        self.items = sorted(items, key=lambda item: item[1] + item[0].bbox.left)
        self.flipped = flipped
        self.space = nm(space)
        self.strapped = strapped
        self.straps = {}

    @property
    def extent(self):
        return (min(x + part.bbox.left for part, x, _ in self.items),
                max(x + part.bbox.right for part, x, _ in self.items))

    @property
    def heights(self):
        return (min(part.bbox.bottom for part, _, _ in self.items),
                max(part.bbox.top for part, _, _ in self.items))

    def terminals(self):
        """Stubs by the side they leave (gates above), and the strapped nets' contacts."""
        stubs = {False: [], True: []}
        points = {}
        for part, x, nets in self.items:
            for role, tx, ty, up in part.terminals:
                if nets[role] in self.strapped:
                    points.setdefault(nets[role], []).append((x + tx, ty))
                else:
                    stubs[up].append((nets[role], x + tx, ty))
        return stubs, points

    def place(self, cell, base, flipped):
        for part, x, _ in self.items:
            cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans(0, flipped, x, base)))
        self.wells(cell, base, flipped)

    def draw(self, plan, y):
        stubs, points = self.terminals()
        low = plan.segments(stubs[False])
        high = plan.segments(stubs[True])

        # place the devices between the two channels
        bottom, top = self.heights
        first, second = (high[2], low[2]) if self.flipped else (low[2], high[2])
        near = [y + 100 + (first - 1 - lane) * plan.pitch for lane in range(first)]
        if self.flipped:
            base = (near[0] if near else y) + 400 + top
            far = [base - bottom + 400 + lane * plan.pitch for lane in range(second)]
            high_ys, low_ys = near, far
        else:
            base = (near[0] if near else y) + 400 - bottom
            far = [base + top + 400 + lane * plan.pitch for lane in range(second)]
            low_ys, high_ys = near, far
        sign = -1 if self.flipped else 1
        self.place(plan.cell, base, self.flipped)

        # wire every terminal straight to its track
        for up, segments, ys in ((False, low, low_ys), (True, high, high_ys)):
            plan.wire([(net, x, base + sign * ty) for net, x, ty in stubs[up]], segments, ys)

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

    def wells(self, cell, base, flipped):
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
                        area += shape.transformed(pya.Trans(0, flipped, x, base))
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
    single = mos("nmos", width, length, 1)
    part = Part(name, [terminal for terminal in single.terminals if terminal[0] != "g"])
    part.cell.insert(pya.CellInstArray(single.cell.cell_index(), pya.Trans()))
    strip, pad = boxes(single.cell, "Metal1")[:2]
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


TIED = dict(s="vss", d="vss", g="vss", h="vss")


class TailArray:
    """The left and right tail arrays of a pair in one cell, each row of one array only.

    Two fingers share each drain. The rows of a pair face each other across a drain channel
    that holds their one drain track and nothing else, while sources, ties and gates leave on
    the far sides. Pairs of the two arrays alternate in common-centroid order, and every right
    row is the mirror image of a left row.
    """

    def __init__(self, name, size, tails):
        self.name = name
        self.names = [dict(d=drain, vb=tails[2], en="offb", **{f"b{bit}": f"{code}_{bit}" for bit in range(BITS)})
                      for drain, code in tails[:2]]
        self.ports = {"vss", "vdd"}.union(*(names.values() for names in self.names))
        length, unit_width = size["length"], size["unit_width"]
        fixed_width = unit_width * size["fixed_units"] / size["fixed_fingers"]
        self.density = TAIL_CURRENT / (unit_width * (2 ** BITS - 1 + size["fixed_units"]))

        # spread each bit point-symmetrically, bit b on every 2^(8 - b)th pair of fingers
        units = 2 ** BITS
        rows = math.ceil(units / FINGERS_PER_ROW / 2) * 2
        columns = units // rows
        grid = [[None] * columns for _ in range(rows)]
        for index in range(units // 2):
            row, column = divmod(index, columns)
            bit = BITS - 1 - trailing_zeros(index + 1)
            grid[row][column] = bit
            grid[rows - 1 - row][columns - 1 - column] = bit if index + 1 < units // 2 else None
        pair, single = finger(2 * unit_width, length, 2), finger(unit_width, length, 1)
        end = finger(unit_width, length, 1, tied=True)
        self.unit_rows = [self.finger_row(self.cells(bits, pair, single), end) for bits in grid]

        # fixed fingers two to a cell on four rows, dummy cells last
        pair, single = finger(2 * fixed_width, length, 2), finger(fixed_width, length, 1)
        count = size["fixed_fingers"]
        cells = [(pair, dict(s="vss", d="d", g="vb", h="vb"))] * (count // 2)
        if count % 2:
            cells.append((half(pair, single, False), dict(s="vss", d="d", g="vb")))
        rows = 4
        columns = math.ceil(len(cells) / rows)
        cells += [(finger(2 * fixed_width, length, 2, tied=True), TIED)] * (rows * columns - len(cells))
        end = finger(fixed_width, length, 1, tied=True)
        self.fixed_rows = [self.finger_row(cells[row * columns:(row + 1) * columns], end) for row in range(rows)]

        # Pairs of rows from the bottom, left (0) and right (1): fixed, units, units, fixed, with
        # the left array's pairs outside the right array's in each half, so every bit and the
        # fixed device of both arrays share one centroid.
        assert len(self.unit_rows) == len(self.fixed_rows) == 4
        fixed = [self.fixed_rows[:2], self.fixed_rows[2:]]
        units = [self.unit_rows[:2], self.unit_rows[2:]]
        self.stack = [(fixed[0], 0), (fixed[0], 1), (units[0], 0), (units[0], 1),
                      (units[1], 1), (units[1], 0), (fixed[1], 1), (fixed[1], 0)]
        self.switch_rows()

    def named(self, nets, side):
        """Nets of one array by their names in the cell, the inner ones tagged with the side."""
        names = self.names[side]
        return {role: names.get(net, net if net in ("vss", "vdd") else "lr"[side] + net) for role, net in nets.items()}

    def row(self, items, side):
        """A row of the left array's items, or of their mirror images for the right array."""
        if side == 0:
            return Row([[part, x, self.named(nets, 0)] for part, x, nets in items])
        return Row([[mirrored(part), -x, self.named(nets, 1)] for part, x, nets in items])

    @staticmethod
    def cells(bits, pair, single):
        """Neighbouring fingers of a grid row as two-finger cells, a missing finger left out."""
        found = []
        for first, second in zip(bits[::2], bits[1::2]):
            if second is None:
                found.append((half(pair, single, False), dict(s="vss", d="d", g=f"g{first}")))
            elif first is None:
                found.append((half(pair, single, True), dict(s="vss", d="d", h=f"g{second}")))
            else:
                found.append((pair, dict(s="vss", d="d", g=f"g{first}", h=f"g{second}")))
        return found

    @staticmethod
    def finger_row(cells, end):
        """Cells between end dummies and ties, a substrate tie at most TIE_GROUP fingers apart.

        The groups between ties are symmetric, so a row centred on x = 0 mirrors its grid row.
        """
        tie = tap("ptap1", up=True)
        groups = math.ceil(2 * len(cells) / TIE_GROUP)
        bounds = [round(group * len(cells) / groups) for group in range(groups + 1)]
        entries = [(tie, dict(s="vss")), (end, TIED)]
        for group in range(groups):
            if group:
                entries.append((tie, dict(s="vss")))
            entries += cells[bounds[group]:bounds[group + 1]]
        entries += [(end, TIED), (tie, dict(s="vss"))]
        items, x, previous = [], 0, None
        for part, nets in entries:
            if previous:
                x += nm(GAP) if part.tie or previous.tie else nm(DEVICE_GAP)
            items.append([part, x - part.bbox.left, nets])
            x += part.bbox.width()
            previous = part
        return [[part, left - x // 2, nets] for part, left, nets in items]

    def switch_rows(self):
        """Per bit an inverter, a pass pair from vb to the unit gate and two pull-downs."""
        left = min(x + part.bbox.left for part, x, _ in self.unit_rows[0])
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
        items = line(entries, left=left)
        assert max(x + part.bbox.right for part, x, _ in items) < -nm(2 * GAP), \
            "the switches of one array take more than half the row"

        # risers in the gaps beside the enable inverter and each unit's first and third device
        risers = {"enb": [self.gap(items, 1)]}
        for bit in range(BITS):
            first = 3 + 6 * bit
            risers[f"bb{bit}"] = [self.gap(items, first)]
            risers[f"g{bit}"] = [self.gap(items, first + 2)]

        # the inverters' pmos halves under their nmos halves, each beside a well tie
        p_items = [[ntap, items[0][1], dict(s="vdd")], [inverter_p, items[1][1], dict(s="vdd", d="enb", g="en")]]
        for bit in range(BITS):
            first = 3 + 6 * bit
            p_items.append([ntap, items[first - 1][1], dict(s="vdd")])
            p_items.append([inverter_p, items[first][1], dict(s="vdd", d=f"bb{bit}", g=f"b{bit}")])
        self.n_row = Row(self.both(items))
        self.p_row = Row(self.both(p_items))
        self.risers = {}
        for net, xs in risers.items():
            self.risers[self.named(dict(x=net), 0)["x"]] = xs
            self.risers[self.named(dict(x=net), 1)["x"]] = [-x for x in xs]

    def both(self, items):
        """The left array's items and their mirror images for the right array."""
        return ([[part, x, self.named(nets, 0)] for part, x, nets in items]
                + [[mirrored(part), -x, self.named(nets, 1)] for part, x, nets in items])

    @staticmethod
    def gap(items, index):
        part, x, _ = items[index]
        after, x_after, _ = items[index + 1]
        return (x + part.bbox.right + x_after + after.bbox.left) // 2

    @property
    def extent(self):
        rows = [self.p_row, self.n_row] + [self.row(items, 0) for items in self.unit_rows + self.fixed_rows]
        return min(row.extent[0] for row in rows), max(row.extent[1] for row in rows)

    def pair(self, plan, y, lower, upper):
        """The lower row flipped and the upper one above it, their drains in one channel between them."""
        below, _ = lower.terminals()
        above, _ = upper.terminals()

        # sources, ties and gates of the lower row, under it
        segments = plan.segments(below[True])
        ys = [y + 100 + (segments[2] - 1 - lane) * plan.pitch for lane in range(segments[2])]
        bottom, top = lower.heights
        base = (ys[0] if ys else y) + 400 + top
        lower.place(plan.cell, base, True)
        plan.wire([(net, x, base - ty) for net, x, ty in below[True]], segments, ys)

        # drain channel, each track as wide as its current needs
        currents = collections.Counter()
        for row in (lower, upper):
            for part, _, nets in row.items:
                if nets.get("d", "vss") != "vss":
                    currents[nets["d"]] += part.width * self.density
        widths = {net: track_width(current) for net, current in currents.items()}
        segments = plan.segments(below[False] + above[False])
        spans, lanes, count = segments
        lane_widths = [max(widths[net] for net in spans if lanes[net][0] == lane) for lane in range(count)]
        ys = [base - bottom + 300 + lane_widths[0] // 2]
        for lane in range(1, count):
            ys.append(ys[-1] + (lane_widths[lane - 1] + lane_widths[lane]) // 2 + 300)
        upper_base = ys[-1] + lane_widths[-1] // 2 + 300 - upper.heights[0]
        upper.place(plan.cell, upper_base, False)
        drains = [(net, x, base - ty) for net, x, ty in below[False]]
        drains += [(net, x, upper_base + ty) for net, x, ty in above[False]]
        plan.wire(drains, segments, ys, widths=widths, currents=currents)

        # sources, ties and gates of the upper row, over it
        segments = plan.segments(above[True])
        top = upper.heights[1]
        ys = [upper_base + top + 400 + lane * plan.pitch for lane in range(segments[2])]
        plan.wire([(net, x, upper_base + ty) for net, x, ty in above[True]], segments, ys)
        return ys[-1] + 100 if ys else upper_base + top

    def draw(self, reach):
        self.cell = layout.create_cell(self.name)
        plan = Plan(self.cell, nm(TRACK), first=["vss"])
        plan.reach = dict(reach, **self.risers)
        plan.risers = self.risers
        y = 0
        for row in (self.p_row, self.n_row):
            y = row.draw(plan, y) + nm(ROW_GAP)
        for (lower, upper), side in self.stack:
            y = self.pair(plan, y, self.row(lower, side), self.row(upper, side)) + nm(ROW_GAP)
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
    main_tail = TailArray("tail_array_main", MAIN_TAIL, MAIN_TAILS)
    cross_tail = TailArray("tail_array_cross", CROSS_TAIL, CROSS_TAILS)
    pairs = pair_rows()
    rows = [enable_row(), degeneration_row()] + pairs + [load_row(), header_row()]

    # spines: the left side's net and the right side's, innermost first
    main_bias, cross_bias = MAIN_TAILS[2], CROSS_TAILS[2]
    columns = [("vss", "vss"), ("vdd", "vdd"), (main_bias, main_bias), (cross_bias, cross_bias),
               ("offb", "offb"), ("off", "off"), ("vbm", "vbx")]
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

    # outputs rise just outside the pair rows, clear of the inputs, and the source nodes beyond them
    edge = max(max(-row.extent[0], row.extent[1]) for row in pairs) + nm(2 * GAP)
    spines.setdefault("outp", []).append(-edge)
    spines.setdefault("outn", []).append(edge)
    for tails, offset in zip((MAIN_TAILS, CROSS_TAILS), SOURCE_RISERS):
        (left, _), (right, _), _ = tails
        spines[left], spines[right] = [-edge - nm(offset)], [edge + nm(offset)]
    ring = half + len(columns) * nm(SPINE) + 1500
    spines["vss"] += [-ring - 500, ring + 500]

    plan = Plan(top, nm(TRACK), first=["vss"], wide={net: track_width(TAIL_CURRENT) for net in SOURCES},
                clear={net: nm(SOURCE_CLEARANCE) for net in SOURCES}, currents={net: TAIL_CURRENT for net in SOURCES})
    plan.reach = spines
    plan.risers = {net: [x for x in xs if abs(x) < ring] for net, xs in spines.items()}
    outside = []
    y = 0

    # tail arrays
    for tail in (cross_tail, main_tail):
        cell = tail.draw({net: spines[net] for net in tail.ports})
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, y)))
        outside += [one._replace(y=one.y + y) for one in tail.tracks if one.net in tail.ports]
        y += tail.height + nm(ROW_GAP)

    # rows of the buffer itself
    for row in rows:
        y = row.draw(plan, y) + row.space

    cross_inputs(top, *pairs)
    # spines, labels on every one, and the guard ring tied to every vss track
    plan.finish(outside, labels=list(spines))
    area = pya.Box(-ring, -1500, ring, y + 1000)
    guard_ring(top, area)
    for one in plan.tracks + outside:
        if one.net == "vss":
            for x in (-ring - 500, ring + 500):
                if one.left <= x - 145 and x + 145 <= one.right:
                    plan.via1(x, one.y)

    # drop parts that were built but never placed
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())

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
