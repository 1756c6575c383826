import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import POLY_END, STRAP_POLY, Canvas, Resistor, Transistor, snap, stack, vias  # noqa: E402

# FLOORPLAN
RING = 0.78           # ptap1 ring and row strip width
NTAP = 1.0            # ntap1 strip width, 1 um for NBL.a
MARGIN = 1.0          # ring to the nearest device
ROW_GAP = 0.8         # strip to the gate end of the next device
TRUNK = 1.0
POWER_TRUNK = 2.0
TRUNK_SPACE = 0.6
STACK = 1.0           # via stack pad for the right column
NWELL_MARGIN = 0.7

TRUNK_ORDER = ["VSS", "IBIAS", "SA", "SB", "IFN", "IFP", "LOP", "LON", "TAIL", "RFP", "RFN", "PB", "VDD"]
POWER = {"VSS", "VDD"}


class Floorplan:
    def __init__(self, sizing):
        self.sizing = sizing
        self.devices = sizing["devices"]
        self.canvas = Canvas(sizing["cell"])
        self.connections = {}   # net -> list of (side, y0, y1, x, lower metal)

    def members(self, role):
        return [name for name, device in self.devices.items() if device["role"] == role]

    def connect(self, net, side, y0, y1, x, metal="Metal2"):
        self.connections.setdefault(net, []).append((side, y0, y1, x, metal))


# MATCHED GROUPS
def place_sinks(plan, column, y):
    """Sinks M8 and M9, then the bias mirror, one device per row."""
    for name in plan.members("sink") + [n for n in plan.members("bias") if plan.devices[n]["model"].endswith("nmos")]:
        y = place_row(plan, column, name, y)
    return y


def place_quad(plan, column, y):
    for name in plan.members("quad"):
        y = place_row(plan, column, name, y)
    return y


def place_pmos(plan, column, y):
    """Tail, RF pair and the PMOS bias device in one NWell."""
    names = [n for n in plan.members("bias") if plan.devices[n]["model"].endswith("pmos")]
    names += plan.members("tail") + plan.members("rf_pair")
    for name in names:
        y = place_row(plan, column, name, y)
    return y


def place_loads(plan, column, y):
    for name in plan.members("load"):
        device = plan.devices[name]
        if device["nets"][2] != "VSS":
            raise RuntimeError(f"{name}: an rppd here sits on the substrate, so its bulk must be VSS")
        column["rows"].append(("resistor", name, y))
        y += device["l"] + 4.0
    return y


def place_row(plan, column, name, y):
    """One transistor above y, then a tap strip above it; returns the strip's top."""
    device = plan.devices[name]
    body = "VSS" if device["model"].endswith("nmos") else "VDD"
    if device["nets"][3] != body:
        raise RuntimeError(f"{name}: bulk {device['nets'][3]} is not {body}, and this floorplan has one well of each kind")
    active = y + ROW_GAP + POLY_END
    column["rows"].append(("transistor", name, active))
    strip_y = active + device["w"] / device["ng"] + STRAP_POLY[1] + 0.6
    column["rows"].append(("strip", None, strip_y))
    return strip_y + column["strip"]


def width_of(plan, name):
    device = plan.devices[name]
    pitch = device["l"] + 0.38
    return device["ng"] * pitch + 0.30


def draw(sizing):
    plan = Floorplan(sizing)
    canvas = plan.canvas

    # ROWS
    left = {"strip": RING, "rows": []}
    right = {"strip": NTAP, "rows": []}
    y = place_sinks(plan, left, 0.0)
    y = place_quad(plan, left, y)
    left_top = y
    y = place_loads(plan, right, MARGIN)
    nwell_bottom = y
    right["rows"].append(("strip", None, y + NWELL_MARGIN))
    y = place_pmos(plan, right, y + NWELL_MARGIN + NTAP)
    nwell_top = y + NWELL_MARGIN
    top = max(left_top, nwell_top) + MARGIN

    # COLUMNS AND CHANNEL
    left_names = [name for kind, name, _ in left["rows"] if kind == "transistor"]
    right_names = [name for kind, name, _ in right["rows"] if kind != "strip"]
    left_width = max(width_of(plan, name) for name in left_names)
    column_right = snap(MARGIN + left_width + 0.5)
    trunk_x = {}
    x = column_right + 1.0
    for net in TRUNK_ORDER:
        width = POWER_TRUNK if net in POWER else TRUNK
        trunk_x[net] = (snap(x), snap(x + width))
        x += width + TRUNK_SPACE
    channel_right = snap(x)
    stack_x = (channel_right + 0.6, channel_right + 0.6 + STACK)
    right_left = snap(stack_x[1] + 1.5)
    right_width = max(width_of(plan, name) if plan.devices[name]["role"] != "load" else plan.devices[name]["w"] + 0.4
                      for name in right_names)
    nwell = (right_left - NWELL_MARGIN, nwell_bottom, right_left + right_width + NWELL_MARGIN, nwell_top)
    ring_right = snap(nwell[2] + 1.5)

    # LEFT COLUMN
    for kind, name, y in left["rows"]:
        if kind == "strip":
            strip(canvas, "ptap1", 0.0, y, column_right, RING)
            continue
        device = Transistor(canvas, name, plan.devices[name], column_right - 0.5 - width_of(plan, name), y)
        for terminal, net in zip(("d", "g", "s"), plan.devices[name]["nets"][:3]):
            y0, y1 = device.terminals[terminal]
            plan.connect(net, "left", y0, y1, device.right)

    # RIGHT COLUMN
    canvas.box("NWell", *nwell)
    for kind, name, y in right["rows"]:
        if kind == "strip":
            strip(canvas, "ntap1", right_left, y, right_left + right_width, NTAP)
            canvas.box("Metal1", stack_x[0], y, right_left + 0.2, y + NTAP)
            plan.connect("VDD", "right", y, y + NTAP, None, metal="Metal1")
        elif kind == "resistor":
            device = Resistor(canvas, name, plan.devices[name], right_left + 0.2, y)
            for terminal, net in zip(("a", "b"), plan.devices[name]["nets"][:2]):
                y0, y1 = device.terminals[terminal]
                canvas.box("Metal2", stack_x[0], y0, device.left + 0.6, y1)
                plan.connect(net, "right", y0, y1, None)
        else:
            device = Transistor(canvas, name, plan.devices[name], right_left, y)
            for terminal, net in zip(("d", "g", "s"), plan.devices[name]["nets"][:3]):
                y0, y1 = device.terminals[terminal]
                canvas.box("Metal2", stack_x[0], y0, device.left + 0.6, y1)
                plan.connect(net, "right", y0, y1, None)

    # GUARD RING
    ring(canvas, -RING, -RING, ring_right + RING, top + RING)
    plan.connect("VSS", "ring", -RING, 0.0, None, metal="Metal1")

    # TRUNKS
    for net, pieces in plan.connections.items():
        if net not in trunk_x:
            raise RuntimeError(f"net {net} has no trunk in the channel")
        x0, x1 = trunk_x[net]
        low = min(piece[1] for piece in pieces)
        high = max(piece[2] for piece in pieces)
        canvas.box("Metal3", x0, low, x1, high)
        for side, y0, y1, x, metal in pieces:
            route(canvas, side, y0, y1, x, metal, (x0, x1), stack_x)
        if net in sizing["ports"]:
            canvas.label("Metal3", net, x0, max(low, high - 1.0), x1, high)
    missing = [port for port in sizing["ports"] if port not in plan.connections]
    if missing:
        raise RuntimeError(f"ports with no connection: {' '.join(missing)}")
    return canvas


def route(canvas, side, y0, y1, x, metal, trunk, stack_x):
    if side == "left":
        canvas.box("Metal2", x - 0.6, y0, trunk[1], y1)
        vias(canvas, "Via2", trunk[0], y0, trunk[1], y1)
    elif side == "right":
        stack(canvas, metal, "Metal4", stack_x[0], y0, stack_x[1], y1)
        canvas.box("Metal4", trunk[0], y0, stack_x[1], y1)
        vias(canvas, "Via3", trunk[0], y0, trunk[1], y1)
    else:
        stack(canvas, "Metal1", "Metal3", trunk[0], y0, trunk[1], y1)


def strip(canvas, kind, x0, y, x1, width):
    """A horizontal tap strip from x0 to x1 with a Metal1 rail over its whole length."""
    cell = canvas.pcell(kind, {"w": f"{width:g}u", "l": f"{snap(x1 - x0):g}u"})
    canvas.place(cell, x0, y, rotation=90)
    canvas.box("Metal1", x0, y, x1, y + width)


def ring(canvas, x0, y0, x1, y1):
    """Closed ptap1 ring: full-length strips at the bottom and top, the sides between them."""
    strip(canvas, "ptap1", x0, y0, x1, RING)
    strip(canvas, "ptap1", x0, y1 - RING, x1, RING)
    for left in (x0, x1 - RING):
        cell = canvas.pcell("ptap1", {"w": f"{RING:g}u", "l": f"{snap(y1 - y0 - 2 * RING):g}u"})
        canvas.place(cell, left, y0 + RING)
        canvas.box("Metal1", left, y0 + RING, left + RING, y1 - RING)


def main():
    with open(sizing) as handle:  # noqa: F821 (set by klayout -rd)
        data = json.load(handle)
    canvas = draw(data)
    canvas.write(out)  # noqa: F821


main()
