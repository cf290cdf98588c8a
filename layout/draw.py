# Layout drawing helpers

import math

import klayout.db as db

from kaolin import netlist

LIBRARY = "SG13_dev"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN = 2
LABEL = 25

# Drawing grid of the kit, in um
GRID = 0.005

# Conductors from the bottom up. Each entry of CUTS gives the cut that reaches
# a conductor from the one below as (cut, size, space, enclosure below,
# enclosure above), with each enclosure as (side, end). The end enclosure holds
# along the longer side of a pad. The spaces are those of large arrays, so that
# one value serves every array.
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {
    "Metal1": ("Cont", 0.16, 0.20, (0.07, 0.07), (0.0, 0.05)),
    "Metal2": ("Via1", 0.19, 0.29, (0.01, 0.05), (0.005, 0.05)),
    "Metal3": ("Via2", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "Metal4": ("Via3", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "Metal5": ("Via4", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "TopMetal1": ("TopVia1", 0.42, 0.42, (0.10, 0.10), (0.42, 0.42)),
}

# Guard ring width of every cell, which layout/rings.py checks, and its
# enclosures by pSD, and by NWell in ThickGateOx
RING = 1.0
PSD_OVER_ACTIV = 0.03
NWELL_OVER_NTAP = 0.62


def layer(cell, name, purpose=0):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, purpose or datatype)


def rect(cell, name, box, purpose=0):
    cell.shapes(layer(cell, name, purpose)).insert(box)
    return box


def device(top, name, params):
    """A variant of a kit PCell. Stop when the kit's library is not loaded, rather than draw a partial cell."""
    pcell = top.layout().create_cell(name, LIBRARY, params)
    if pcell is None:
        raise RuntimeError(f"PCell {LIBRARY}.{name} is missing: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return pcell


def one_device(path, devices, roles):
    """Refuse a role of a sizes file that a layout draws as one device but that is stacked or copied."""
    for role in roles:
        if devices[role]["stack"] != 1 or devices[role]["copies"] != 1:
            raise ValueError(f"{path}: the layout draws {role} as one device, not stack {devices[role]['stack']} and copies {devices[role]['copies']}")


def finger_parameters(device):
    """The kit parameters of one finger of a device of the sizes file."""
    parameters = netlist.device_parameters(device)
    finger = netlist.grid(device["w"] / device["ng"])
    return {"w": netlist.microns(finger), "l": parameters["l"], "ng": "1"}


def sized_mos(top, device, single=False):
    """The kit MOS of a device of the sizes file, or of one of its fingers when single is set."""
    parameters = finger_parameters(device) if single else netlist.device_parameters(device)
    return Mos(top, PCELLS[device["type"]], parameters["w"], parameters["l"], parameters["ng"])


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def region(cell, *shapes):
    """A region in database units from boxes in um."""
    dbu = cell.layout().dbu
    return db.Region([shape.to_itype(dbu) for shape in shapes])


def boxes(cell, name):
    """The merged shapes of a layer in a cell, as boxes sorted left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(cell, name))).merged()
    dbu = cell.layout().dbu
    found = [polygon.bbox().to_dtype(dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def strap(cell, name, start, end, width):
    """A wire from start to end, horizontal first when the two points differ in x and y.

    Each end reaches half a width past its point, so straps that meet at a point join.
    """
    (x1, y1), (x2, y2) = start, end
    points = [db.DPoint(x1, y1)]
    if x1 != x2 and y1 != y2:
        points.append(db.DPoint(x2, y1))
    points.append(db.DPoint(x2, y2))
    if len(points) == 2 and points[0] == points[1]:
        box = db.DBox(x1 - width / 2, y1 - width / 2, x1 + width / 2, y1 + width / 2)
        rect(cell, name, box)
        return box
    path = db.DPath(points, width, width / 2, width / 2)
    cell.shapes(layer(cell, name)).insert(path.polygon())
    return path.bbox()


def _cuts(box, size, space, margins):
    """Lower-left corners of the largest centred array of cuts that keeps the margins."""
    mx, my = margins
    nx = int((box.width() - 2 * mx + space) / (size + space) + 1e-9)
    ny = int((box.height() - 2 * my + space) / (size + space) + 1e-9)
    if nx < 1 or ny < 1:
        raise ValueError(f"a {size} um cut does not fit in {box} with margins {margins}")
    pitch = size + space
    x0 = box.center().x - (nx * pitch - space) / 2
    y0 = box.center().y - (ny * pitch - space) / 2
    return [(x0 + i * pitch, y0 + j * pitch) for i in range(nx) for j in range(ny)]


def _margins(box, *enclosures):
    """Margins in x and y that meet every (side, end) enclosure, with the end along the longer side."""
    side = max(enclosure[0] for enclosure in enclosures)
    end = max(enclosure[1] for enclosure in enclosures)
    return (side, end) if box.height() >= box.width() else (end, side)


def via_stack(cell, bottom, top, box):
    """Fill box with cuts from bottom to top and draw each conductor over box.

    bottom is Activ, GatPoly or a metal, and top is a metal above it. Give
    boxes whose sides are multiples of 10 nm, so that the centred cuts stay on
    the 5 nm grid.
    """
    levels = STACK[STACK.index("Metal1") if bottom in ("Activ", "GatPoly") else STACK.index(bottom):STACK.index(top) + 1]
    below = bottom
    for above in levels:
        if below == above:
            rect(cell, above, box)
            continue
        cut, size, space, lower, upper = CUTS[above]
        rect(cell, below, box)
        rect(cell, above, box)
        for x, y in _cuts(box, size, space, _margins(box, lower, upper)):
            rect(cell, cut, db.DBox(x, y, x + size, y + size))
        below = above
    return box


def guard_ring(cell, inner, width, kind):
    """A tap ring of the given width around the box inner, with Activ, Cont and Metal1.

    kind is "ptap" (pSD over the ring) or "ntap" (an NWell that fills the ring
    and all that it holds). Returns the outer box of the Activ ring.
    """
    outer = inner.enlarged(width, width)
    ring = region(cell, outer) - region(cell, inner)
    cell.shapes(layer(cell, "Activ")).insert(ring)
    cell.shapes(layer(cell, "Metal1")).insert(ring)
    if kind == "ptap":
        implant = region(cell, outer.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)) - region(cell, inner.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV))
        cell.shapes(layer(cell, "pSD")).insert(implant)
    elif kind == "ntap":
        rect(cell, "NWell", outer.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP))
    else:
        raise ValueError(f"guard ring kind {kind} is neither ptap nor ntap")

    # Fill the four sides with contacts. The upright sides stop short of the corners, so that two arrays never crowd each other.
    _, size, space, (activ, _), _ = CUTS["Metal1"]
    gap = (space - 2 * activ) / 2 + 0.01
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom + gap, inner.left, inner.top - gap),
        db.DBox(inner.right, inner.bottom + gap, outer.right, inner.top - gap),
    ]
    for side in sides:
        for x, y in _cuts(side, size, space, (activ, activ)):
            rect(cell, "Cont", db.DBox(x, y, x + size, y + size))
    return outer


def pin(cell, name, box, net):
    """Mark box on a metal as the port net, with a pin shape and a label that the kit's LVS reads."""
    rect(cell, name, box, PIN)
    text = db.DText(net, db.DTrans(box.center().to_v()))
    cell.shapes(layer(cell, name, LABEL)).insert(text)


class Mos:
    """A kit MOS PCell, its Activ, source and drain stripes and gate fingers, with helpers to wire it."""

    # Gate bar and gate pads, as offsets from the Activ edge
    BAR = (0.10, 0.48)
    PAD = (0.13, 0.45)
    GATE = (PAD[0] + PAD[1]) / 2
    PAD_WIDTH = 0.30
    STRIPE_WIDTH = 0.26
    LANDING = 0.30

    def __init__(self, top, name, w, l, ng):
        self.top = top
        self.cell = device(top, name, {"w": w, "l": l, "ng": ng})
        self.activ = db.DBox()
        for box in boxes(self.cell, "Activ"):
            self.activ += box
        self.width = self.activ.width()
        self.height = self.activ.height()
        self.stripes = boxes(self.cell, "Metal1")
        self.fingers = boxes(self.cell, "GatPoly")

    def place(self, x, y):
        """Put the lower left corner of the Activ at (x, y)."""
        dx, dy = x - self.activ.left, y - self.activ.bottom
        place(self.top, self.cell, dx, dy)
        self.activ = self.activ.moved(dx, dy)
        self.stripes = [box.moved(dx, dy) for box in self.stripes]
        self.fingers = [box.moved(dx, dy) for box in self.fingers]
        return self

    def x(self, stripe):
        return self.stripes[stripe].center().x

    def gate(self, side="top"):
        """Join the fingers with a poly bar beyond the Activ, and contact each finger up to Metal2.

        Returns the y of the bar's centre line, where a Metal2 track joins the gate contacts.
        """
        if side == "top":
            edge, sign = self.activ.top, 1
        else:
            edge, sign = self.activ.bottom, -1
        y1, y2 = sorted(edge + sign * offset for offset in self.BAR)
        rect(self.top, "GatPoly", db.DBox(self.fingers[0].left, y1, self.fingers[-1].right, y2))
        p1, p2 = sorted(edge + sign * offset for offset in self.PAD)
        for finger in self.fingers:
            cx = finger.center().x
            via_stack(self.top, "GatPoly", "Metal2", db.DBox(cx - self.PAD_WIDTH / 2, p1, cx + self.PAD_WIDTH / 2, p2))
        return (p1 + p2) / 2

    def stripe_to(self, stripe, y, via=True):
        """Run a source or drain stripe on Metal1 to the height y, with a Via1 there when via is set.

        The stripe starts at the middle of the Activ, rounded to the grid, since
        a finger whose width is an odd multiple of 5 nm puts the middle half a
        grid step off.
        """
        cx = self.x(stripe)
        half = self.STRIPE_WIDTH / 2
        inside = round(round(self.activ.center().y / GRID) * GRID, 6)
        reach = self.LANDING / 2 if via else 0.0
        end = y + reach if y > inside else y - reach
        rect(self.top, "Metal1", db.DBox(cx - half, min(inside, end), cx + half, max(inside, end)))
        if via:
            via_stack(self.top, "Metal1", "Metal2", db.DBox(cx - half, y - reach, cx + half, y + reach))
        return cx


def evens(mos):
    """The indices of a Mos's even stripes, the first, third and so on."""
    return range(0, len(mos.stripes), 2)


def odds(mos):
    """The indices of a Mos's odd stripes, the second, fourth and so on."""
    return range(1, len(mos.stripes), 2)


def on_grid(box, step=2 * GRID):
    """box grown outwards to multiples of step.

    guard_ring and via_stack centre their cuts in a box, so a box whose width or
    height is an odd multiple of 5 nm puts the cuts half a grid step off.
    """
    def down(value):
        return round(math.floor(round(value / step, 6)) * step, 6)

    def up(value):
        return round(math.ceil(round(value / step, 6)) * step, 6)

    return db.DBox(down(box.left), down(box.bottom), up(box.right), up(box.top))
