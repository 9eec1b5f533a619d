# PDK layers, PCells and device parts shared by the layout scripts

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

LAYER_COLOURS = os.path.join(KIT, "tech", "sg13g2.lyp")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal3.text": (30, 25), "Metal5.text": (67, 25)}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
devices = {}
parts = {}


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
    part = Part(name, [], well=kind.startswith("pmos"), thick=kind.endswith("HV"))
    part.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # source and drain strips alternate from the left
    for index, strip in enumerate(boxes(device, "Metal1")):
        part.terminals.append(("sd"[index % 2], strip.center().x, strip.bottom, False))
    part.terminals += [("g", x, y, True) for x, y in contact_gates(part, device)]
    parts[name] = part
    return part


def picture(gds, path, width, height):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_COLOURS)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
    print(f"{path}: written")
