import math

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
PIN = {name: (LAYERS[name][0], 2) for name in METALS}
TEXT = {name: (LAYERS[name][0], 25) for name in METALS}

# VIA SIZES
VIA = 0.19
VIA_SPACE = 0.26
VIA_ENCLOSURE = 0.06

# GATE STRAP ABOVE THE ACTIVE AREA
STRAP_POLY = (0.10, 0.90)
STRAP_CONT = (0.45, 0.61)
STRAP_METAL1 = (0.40, 0.69)
STRAP_METAL2 = (0.37, 0.72)
STRAP_WIDTH = 0.5  # a short gate's strap is widened so that it holds a contact
POLY_END = 0.18  # gate poly beyond the active area, as the PCell draws it
CONT = 0.16
CONT_SPACE = 0.20
BAR = 0.60  # source and drain bars on Metal2, inside the active area
NARROW_BAR = 0.31     # the least bar that holds a Via1 pad and a Via2
BAR_SPACE = 0.24      # between the two bars of a narrow active


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name, table=LAYERS):
        key = table[name]
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {name} box at ({x0}, {y0})")
        self.top.shapes(self.layer(name)).insert(pya.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit library SG13_dev has no PCell {name}")
        return cell

    def place(self, cell, x, y, rotation=0):
        """Put the cell's active area (or its whole box) with its lower left corner at (x, y)."""
        transform = pya.DCplxTrans(1.0, rotation, False, 0, 0)
        area = self.extent(cell, "Activ").transformed(transform)
        shift = pya.DCplxTrans(1.0, 0, False, snap(x) - area.left, snap(y) - area.bottom)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), shift * transform))
        return shift * transform

    def extent(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        if region.is_empty():
            return cell.dbbox()
        return region.bbox().to_dtype(self.layout.dbu)

    def boxes(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    def label(self, metal, text, x0, y0, x1, y1):
        self.top.shapes(self.layer(metal, PIN)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        position = pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.top.shapes(self.layer(metal, TEXT)).insert(pya.DText(text, position))

    def write(self, path):
        self.layout.write(path)


def vias(canvas, name, x0, y0, x1, y1, enclosure=VIA_ENCLOSURE):
    """Fill a box with as many vias as fit inside the enclosure."""
    pitch = VIA + VIA_SPACE
    width = x1 - x0 - 2 * enclosure
    height = y1 - y0 - 2 * enclosure
    columns = int(math.floor((width - VIA) / pitch + 1e-9)) + 1
    rows = int(math.floor((height - VIA) / pitch + 1e-9)) + 1
    if width < VIA - 1e-9 or height < VIA - 1e-9:
        raise ValueError(f"no room for {name} in ({x0}, {y0}; {x1}, {y1})")
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + VIA) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + VIA) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            canvas.box(name, x, y, x + VIA, y + VIA)


def stack(canvas, lower, upper, x0, y0, x1, y1):
    """Metal and vias from one metal up to another over the same box."""
    metals = list(METALS)
    names = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}
    first, last = metals.index(lower), metals.index(upper)
    for level in range(first, last + 1):
        canvas.box(metals[level], x0, y0, x1, y1)
    for level in range(first, last):
        vias(canvas, names[(metals[level], metals[level + 1])], x0, y0, x1, y1)


def riser(canvas, x, width, track, bar):
    """A Metal3 riser centred on x between a Metal2 track and a Metal2 bar, with Via2 at both ends."""
    x0, x1 = x - width / 2, x + width / 2
    canvas.box("Metal3", x0, min(track[0], bar[0]), x1, max(track[1], bar[1]))
    vias(canvas, "Via2", x0, track[0], x1, track[1])
    vias(canvas, "Via2", x0, bar[0], x1, bar[1])


def bar_places(bottom, top):
    """Source bar along the top of the active area, drain bar along its bottom.

    An active too short for two full bars (the 1 um feedthrough trim reference) gets two narrow bars nearer its
    edges, because full bars would overlap and short the source to the drain."""
    bar, edge = BAR, 0.10
    if top - bottom < 2 * (bar + edge) + BAR_SPACE:
        bar = NARROW_BAR
        edge = (top - bottom - 2 * bar - BAR_SPACE) / 2
        if edge < 0.05 - 1e-9:
            raise ValueError(f"an active {top - bottom:.3f} um high has no room for its source and drain bars")
    return {"s": (top - edge - bar, top - edge), "d": (bottom + edge, bottom + edge + bar)}


class Transistor:
    """A kit MOS PCell with its gates strapped above and its source and drain on Metal2 bars."""

    def __init__(self, canvas, name, device, x, y):
        self.name = name
        self.device = device
        kind = "pmos" if device["model"].endswith("pmos") else "nmos"
        parameters = {"model": device["model"], "w": f"{device['w']:g}u", "l": f"{device['l']:g}u",
                      "ng": int(device["ng"])}
        cell = canvas.pcell(kind, parameters)
        transform = canvas.place(cell, x, y)
        active = canvas.extent(cell, "Activ").transformed(transform)
        stripes = [box.transformed(transform) for box in canvas.boxes(cell, "Metal1")
                   if abs(box.height() - active.height()) < 0.002]
        gates = [box.transformed(transform) for box in canvas.boxes(cell, "GatPoly")]
        if len(stripes) != device["ng"] + 1 or len(gates) != device["ng"]:
            raise RuntimeError(f"{name}: the PCell drew {len(stripes)} contact stripes and {len(gates)} gates "
                               f"for ng={device['ng']}")
        self.active = active
        self.left, self.right = active.left, active.right
        self.bottom = active.bottom - POLY_END
        self.top = active.top + STRAP_POLY[1]
        self.implant = canvas.extent(cell, "pSD").transformed(transform) if kind == "pmos" else None
        self.terminals = {}
        self._strap_gates(canvas, gates)
        self._bars(canvas, stripes)

    def _strap_gates(self, canvas, gates):
        top = self.active.top
        x0, x1 = gates[0].left, gates[-1].right
        if x1 - x0 < STRAP_WIDTH:
            middle = (x0 + x1) / 2
            x0, x1 = middle - STRAP_WIDTH / 2, middle + STRAP_WIDTH / 2
        canvas.box("GatPoly", x0, top + STRAP_POLY[0], x1, top + STRAP_POLY[1])
        pitch = CONT + CONT_SPACE
        count = int((x1 - x0 - 0.14 - CONT) // pitch) + 1
        start = (x0 + x1) / 2 - ((count - 1) * pitch + CONT) / 2
        for index in range(count):
            left = start + index * pitch
            canvas.box("Cont", left, top + STRAP_CONT[0], left + CONT, top + STRAP_CONT[1])
        canvas.box("Metal1", x0, top + STRAP_METAL1[0], x1, top + STRAP_METAL1[1])
        vias(canvas, "Via1", x0, top + STRAP_METAL1[0], x1, top + STRAP_METAL1[1], enclosure=0.05)
        self.terminals["g"] = (top + STRAP_METAL2[0], top + STRAP_METAL2[1])
        canvas.box("Metal2", x0, top + STRAP_METAL2[0], x1, top + STRAP_METAL2[1])

    def _bars(self, canvas, stripes):
        places = bar_places(self.active.bottom, self.active.top)
        for terminal, (y0, y1) in places.items():
            canvas.box("Metal2", stripes[0].left - 0.10, y0, stripes[-1].right + 0.10, y1)
            self.terminals[terminal] = (y0, y1)
        for index, stripe in enumerate(stripes):
            y0, y1 = places["s" if index % 2 == 0 else "d"]
            middle = (stripe.left + stripe.right) / 2
            inset = min(0.05, (y1 - y0 - VIA - 0.10) / 2)
            pad = (middle - 0.105, y0 + inset, middle + 0.105, y1 - inset)
            canvas.box("Metal1", *pad)
            via_x = snap(middle - VIA / 2)
            pitch = VIA + VIA_SPACE
            count = int((pad[3] - pad[1] - 0.10 - VIA + 1e-9) // pitch) + 1
            for row in range(count):
                via_y = snap(pad[1] + 0.05 + row * pitch)
                canvas.box("Via1", via_x, via_y, via_x + VIA, via_y + VIA)


class Resistor:
    """A kit rppd PCell, upright or lying, with both heads on Metal2 bars; head a is the lower or the left one."""

    def __init__(self, canvas, name, device, x, y, lying=False):
        self.name = name
        self.device = device
        parameters = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "b": 0}
        cell = canvas.pcell("rppd", parameters)
        transform = canvas.place(cell, x, y, rotation=90 if lying else 0)
        heads = [box.transformed(transform) for box in canvas.boxes(cell, "Metal1")]
        if len(heads) != 2:
            raise RuntimeError(f"{name}: the rppd PCell drew {len(heads)} Metal1 heads, expected 2")
        body = cell.dbbox().transformed(transform)
        self.left, self.right = body.left, body.right
        self.bottom, self.top = body.bottom, body.top
        self.terminals = {}
        self.centres = {}
        for terminal, head in zip(("a", "b"), sorted(heads, key=lambda box: box.left if lying else box.bottom)):
            if lying:
                x0, y0, x1, y1 = head.left - 0.15, head.bottom, head.right + 0.15, head.top
            else:
                x0, y0, x1, y1 = head.left, head.bottom - 0.15, head.right, head.top + 0.15
            canvas.box("Metal2", x0, y0, x1, y1)
            vias(canvas, "Via1", head.left, head.bottom, head.right, head.top, enclosure=0.05)
            self.terminals[terminal] = (y0, y1)
            self.centres[terminal] = (x0 + x1) / 2
