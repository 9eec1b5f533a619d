# Bias layout

import os
import sys

from kit import Part, box, boxes, layer, layout, microns, mos, nm, parts, pcell, picture, pya

OUTPUT = "build/gds/bias.gds"

# Mirror fingers by drain, MP1 to MP3 twice each around the single MP4
MIRROR = ["pg", "vn", "vbm", "vbx", "vbm", "vn", "pg"]
MIRROR_FINGER = (10, 1.0)

# Core: MA between the two halves of MB, fingers of MA's size
CORE_FINGER = (2.8, 0.39)
CORE_HALF = 4

# Start-up: drain, gate, source, width, length (MS1 is the PMOS)
PULLUP = ("st", "vss", "vdd", 0.15, 10)
STARTUP = [("st", "vn", "vss", 1, 0.13), ("pg", "st", "vn", 0.5, 0.13)]

# Diodes and replica: width, length, fingers
MDM = (57.2, 2.0, 4)
MDX = (69, 2.0, 46)
MDX_ROWS = 2
REPLICA = (3.5, 0.13)

# RB: two strings of load units in series, joined at the top, then rsil segments and a thick-oxide NMOS to vss
RB_STRINGS = (4, 3)
RB_SILICIDE = (1.0, 20, 6)
RB_DEVICE = (12.7, 0.45)
UNIT_WIDTH = 4.0
UNIT_LENGTH = 1.75

# Divider: end nets, length and segments of RT and RD, then their width
DIVIDER = [("vdd", "vg", 34, 2), ("vg", "vss", 82, 4)]
DIVIDER_WIDTH = 0.5

# Nets that leave their row, on risers at the right, and the ports among them
RISERS = ["vbx", "vbm", "pg", "vn", "st", "sb", "vdd", "vss"]
PORTS = ["vbm", "vbx", "vdd", "vss"]

# Drawing grid, in um
TRACK = 0.5
SPINE = 0.6
GAP = 0.6
ROW_GAP = 0.6
WELL_MARGIN = 1.3

def dummy(kind, width, length):
    """One finger whose gate is tied to its source strip on Metal1, so that it needs no gate track."""
    name = f"dummy_{kind}_{width:g}_{length:g}".replace(".", "p")
    if name in parts:
        return parts[name]
    finger = mos(kind, width, length, 1)
    part = Part(name, [terminal for terminal in finger.terminals if terminal[0] != "g"], finger.well)
    part.cell.insert(pya.CellInstArray(finger.cell.cell_index(), pya.Trans()))
    strip, pad = boxes(finger.cell, "Metal1")[:2]
    box(part.cell, "Metal1", strip.left, strip.top, strip.right, pad.top)
    box(part.cell, "Metal1", strip.left, pad.bottom, pad.right, pad.top)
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


def segment(length):
    """One straight rppd of the divider, with its heads as terminals."""
    name = f"rppd_{DIVIDER_WIDTH:g}_{length:g}".replace(".", "p")
    if name in parts:
        return parts[name]
    device = pcell("rppd", w=microns(DIVIDER_WIDTH), l=microns(length), b="0")
    low, high = boxes(device, "Metal1")
    part = Part(name, [("b", low.center().x, low.center().y, False), ("t", high.center().x, high.center().y, True)])
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    parts[name] = part
    return part


def silicide(width, length):
    """One straight rsil of RB, with its heads as terminals."""
    name = f"rsil_{width:g}_{length:g}".replace(".", "p")
    if name in parts:
        return parts[name]
    device = pcell("rsil", w=microns(width), l=microns(length))
    low, high = boxes(device, "Metal1")
    part = Part(name, [("b", low.center().x, low.center().y, False), ("t", high.center().x, high.center().y, True)])
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    parts[name] = part
    return part


def line(entries):
    """Parts side by side with GAP between them, centred on x = 0."""
    items, x = [], 0
    for part, nets in entries:
        x -= part.bbox.left
        items.append([part, x, nets])
        x += part.bbox.right + nm(GAP)
    shift = -(x - nm(GAP)) // 2
    for item in items:
        item[1] += shift
    return items


class Plan:
    """Tracks (Metal2, horizontal) and risers (Metal3, vertical) of the cell."""

    def __init__(self, cell):
        self.cell = cell
        self.pitch = nm(TRACK)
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
        for net, xs in sorted(spans.items(), key=lambda one: (one[1][0], one[0])):
            lane = next((index for index, end in enumerate(ends) if end + 700 < xs[0]), len(ends))
            if lane == len(ends):
                ends.append(0)
            ends[lane] = xs[1]
            lanes[net] = lane
        return spans, lanes, len(ends)

    def track(self, net, y, left, right):
        box(self.cell, "Metal2", left - 200, y - 100, right + 200, y + 100)
        self.tracks.append((net, y, left - 200, right + 200))

    def via1(self, x, y):
        box(self.cell, "Metal1", x - 105, y - 145, x + 105, y + 145)
        box(self.cell, "Via1", x - 95, y - 95, x + 95, y + 95)

    def finish(self, labels):
        """Draw the risers and a via wherever one meets a track of its net."""
        for net, xs in sorted(self.risers.items()):
            for x in xs:
                ys = sorted(y for name, y, left, right in self.tracks if name == net and left <= x - 145 and x + 145 <= right)
                if not ys:
                    continue
                low, high = ys[0] - 200, max(ys[-1] + 200, ys[0] + 600)
                box(self.cell, "Metal3", x - 100, low, x + 100, high)
                for y in ys:
                    box(self.cell, "Via2", x - 95, y - 95, x + 95, y + 95)
                if net in labels:
                    self.cell.shapes(layer("Metal3.text")).insert(pya.Text(net, pya.Trans(x, (low + high) // 2)))
                    labels = [one for one in labels if one != net]
        assert not labels, f"ports without a riser: {labels}"


class Row:
    """Devices over a channel of source and drain tracks and under a channel of gate tracks."""

    def __init__(self, entries):
        self.items = line(entries)

    @property
    def extent(self):
        return (min(x + part.bbox.left for part, x, _ in self.items),
                max(x + part.bbox.right for part, x, _ in self.items))

    def draw(self, plan, y):
        stubs = {False: [], True: []}
        for part, x, nets in self.items:
            for role, tx, ty, up in part.terminals:
                stubs[up].append((nets[role], x + tx, ty))
        low_spans, low_lanes, low_count = plan.segments(stubs[False])
        high_spans, high_lanes, high_count = plan.segments(stubs[True])

        # place the devices above the source and drain tracks
        bottom = min(part.bbox.bottom for part, _, _ in self.items)
        top = max(part.bbox.top for part, _, _ in self.items)
        low = [y + 100 + (low_count - 1 - lane) * plan.pitch for lane in range(low_count)]
        base = (low[0] if low else y) + 400 - bottom
        high = [base + top + 400 + lane * plan.pitch for lane in range(high_count)]
        for part, x, _ in self.items:
            plan.cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans(x, base)))
        self.wells(plan.cell, base)

        # wire every terminal straight to its track
        for up, spans, lanes, ys in ((False, low_spans, low_lanes, low), (True, high_spans, high_lanes, high)):
            for net, x, ty in stubs[up]:
                track = ys[lanes[net]]
                box(plan.cell, "Metal1", x - 80, min(track, base + ty), x + 80, max(track, base + ty))
                plan.via1(x, track)
            for net, (left, right) in spans.items():
                plan.track(net, ys[lanes[net]], left, right)
        return (high[-1] + 100) if high else base + top

    def wells(self, cell, base):
        """One NWell over each run of well parts.

        The kit's DRC deck derives a buried layer from a large well, 1 um inside its edge, and a
        well tie's own nBuLay that meets that edge leaves a notch (NBL.a). Each well is therefore
        grown by WELL_MARGIN, which puts every tie wholly inside the derived layer.
        """
        area = pya.Box()
        for part, x, _ in self.items + [(None, 0, None)]:
            if part is not None and part.well:
                area += part.cell.bbox_per_layer(layer("NWell")).moved(x, base)
            elif not area.empty():
                area = area.enlarged(nm(WELL_MARGIN), nm(WELL_MARGIN))
                box(cell, "NWell", area.left, area.bottom, area.right, area.top)
                area = pya.Box()


def diode_rows():
    """MDX in equal pieces, one a row."""
    width, length, fingers = MDX
    if fingers % MDX_ROWS:
        sys.exit(f"MDX: {fingers} fingers do not split into {MDX_ROWS} equal rows")
    piece = mos("nmos", width / MDX_ROWS, length, fingers // MDX_ROWS)
    ptap = tap("ptap1")
    return [Row([(ptap, dict(s="vss")), (piece, dict(d="vbx", g="vbx", s="vss")), (ptap, dict(s="vss"))])
            for _ in range(MDX_ROWS)]


def core_row():
    """MB in two halves around MA, dummies at the ends, then MS2 and MS3."""
    width, length = CORE_FINGER
    half = mos("nmos", width * CORE_HALF, length, CORE_HALF)
    end = (dummy("nmos", width, length), dict(s="vss", d="vss"))
    ptap = (tap("ptap1"), dict(s="vss"))
    core = (half, dict(d="pg", g="vn", s="sb"))
    entries = [ptap, end, core, (mos("nmos", width, length, 1), dict(d="vn", g="vn", s="vss")), core, end, ptap]
    for drain, gate, source, width, length in STARTUP:
        entries.append((mos("nmos", width, length, 1), dict(d=drain, g=gate, s=source)))
    return Row(entries + [ptap])


def mirror_row():
    """MP1 to MP4 interdigitated between dummies, then MS1, all in one well."""
    width, length = MIRROR_FINGER
    finger = mos("pmos", width, length, 1)
    end = (dummy("pmos", width, length), dict(s="vdd", d="vdd"))
    ntap = (tap("ntap1"), dict(s="vdd"))
    entries = [ntap, end] + [(finger, dict(d=drain, g="pg", s="vdd")) for drain in MIRROR] + [end, ntap]
    drain, gate, source, width, length = PULLUP
    return Row(entries + [(mos("pmos", width, length, 1), dict(d=drain, g=gate, s=source)), ntap])


def resistor_row():
    """RB (two rppd strings between dummy strings, the rsil segments and MRB), the divider in alternating
    segments, then MR and MDM."""
    ptap = (tap("ptap1"), dict(s="vss"))
    shorted = (string(max(RB_STRINGS), True), dict(b="vss"))
    first, second = RB_STRINGS
    entries = [ptap, shorted, (string(first), dict(b="sb", t="rb")), (string(second), dict(b="rs0", t="rb")), shorted]

    # the rsil part of RB, every other segment turned round
    width, length, count = RB_SILICIDE
    nodes = [f"rs{index}" for index in range(count + 1)]
    for index in range(count):
        ends = (nodes[index + 1], nodes[index]) if index % 2 == 0 else (nodes[index], nodes[index + 1])
        entries.append((silicide(width, length), dict(t=ends[0], b=ends[1])))
    # MRB with a substrate tie beside it: without it, part of its active lies 22.9 um from the nearest tie (LU.b: 20 um)
    width, length = RB_DEVICE
    entries += [(mos("nmosHV", width, length, 1), dict(d=nodes[-1], g="vdd", s="vss")), ptap]

    # every other segment is turned round so that neighbours share a track
    nodes, lengths = [DIVIDER[0][0]], []
    for first, last, length, count in DIVIDER:
        nodes += [f"{first}_{last}_{index}" for index in range(1, count)] + [last]
        lengths += [length / count] * count
    for index, length in enumerate(lengths):
        ends = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
        entries.append((segment(length), dict(t=ends[0], b=ends[1])))

    width, length = REPLICA
    entries.append((mos("nmos", width, length, 1), dict(d="vbm", g="vg", s="sr")))
    width, length, fingers = MDM
    entries.append((mos("nmos", width, length, fingers), dict(d="sr", g="vbm", s="vss")))
    return Row(entries + [ptap])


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


def main():
    top = layout.create_cell("bias")
    rows = diode_rows() + [core_row(), mirror_row(), resistor_row()]

    # risers at the right, and the ring's sides for vss
    half = max(max(-row.extent[0], row.extent[1]) for row in rows) + 2000
    ring = half + len(RISERS) * nm(SPINE) + 1500
    plan = Plan(top)
    plan.risers = {net: [half + index * nm(SPINE)] for index, net in enumerate(RISERS)}
    plan.reach = dict(plan.risers, vss=plan.risers["vss"] + [-ring - 500, ring + 500])

    y = 0
    for row in rows:
        y = row.draw(plan, y) + nm(ROW_GAP)

    # ring tied to every vss track, and the ports labelled on their risers
    area = pya.Box(-ring, -1500, ring, y + 1000)
    guard_ring(top, area)
    for net, track_y, left, right in plan.tracks:
        if net == "vss":
            for x in (-ring - 500, ring + 500):
                if left <= x - 145 and x + 145 <= right:
                    plan.via1(x, track_y)
    plan.finish(labels=list(PORTS))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
if "--picture" in sys.argv:
    picture(OUTPUT, sys.argv[sys.argv.index("--picture") + 1], 500, 500)
