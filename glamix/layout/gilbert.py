import json
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import (POLY_END, STRAP_POLY, VIA, VIA_ENCLOSURE, Canvas, Resistor, Transistor,  # noqa: E402
                  bar_places, riser, snap, stack, vias)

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
TRIM_TRUNK = 0.6      # trim and control nets carry microamps
TRUNK_LENGTH = 2.0    # shortest trunk, so that a pin has room

# TRIM ARRAYS
RISER = VIA + 2 * VIA_ENCLOSURE
TRACK = RISER
TRACK_SPACE = 0.29
HOST_SPACE = 0.3      # tracks to the bars of the device they cross
ARRAY_LEAD = 2.5      # row start to the first device, room for the shared risers
ARRAY_GAP = 0.4
ARRAY_CLEAR = 1.0     # array end to the column's own device in that row
ROOM_BEFORE = 1.6     # own gate and source risers left of a device
ROOM_AFTER = 0.9      # own drain riser right of a device
RISER_X = {"g": -1.25, "s": -0.55, "d": -1.95}   # shared risers, from the first device's left edge
DEVICE_RISER_X = {"g": -1.25, "s": -0.55, "d": 0.55}   # own risers, from the left edge (d from the right)
BAR_END = 0.25        # Metal2 beyond a riser's centre

TRUNK_ORDER = ["VSS", "IBIAS", "SA", "SB", "IFN", "IFP", "LOP", "LON", "TAIL", "RFP", "RFN", "PB", "VDD"]
POWER = {"VSS", "VDD"}
TERMINALS = ("d", "g", "s")

# ARRAY HOSTS
Host = namedtuple("Host", "name top drain source start room")   # drain bar top, source bar bottom


class Floorplan:
    def __init__(self, sizing):
        self.sizing = sizing
        self.devices = sizing["devices"]
        self.canvas = Canvas(sizing["cell"])
        self.connections = {}   # net -> list of (side, y0, y1, x, lower metal)
        self.guests = {}        # right column row -> trim PMOS drawn beside it

    def members(self, role):
        return [name for name, device in self.devices.items() if device["role"] == role]

    def connect(self, net, side, y0, y1, x, metal="Metal2"):
        self.connections.setdefault(net, []).append((side, y0, y1, x, metal))

    def trunk_order(self):
        """The core nets in their fixed order, then every other net as the sizing first names it, VDD last."""
        extra = []
        for device in self.devices.values():
            for net in device["nets"][:3]:
                if net not in TRUNK_ORDER and net not in extra:
                    extra.append(net)
        core = [net for net in TRUNK_ORDER if net != "VDD"]
        return core + extra + ["VDD"]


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


def pmos_groups(plan):
    """The column's own PMOS (bias, tail, RF pair) and the trim PMOS."""
    bias = [n for n in plan.members("bias") if plan.devices[n]["model"].endswith("pmos")]
    trim = [n for n in plan.members("trim") if plan.devices[n]["model"].endswith("pmos")]
    return bias, plan.members("tail") + plan.members("rf_pair"), trim


def place_pmos(plan, column, y, width):
    """One NWell: trim PMOS go in arrays beside the narrower rows, and any left over get rows of their own."""
    bias, core, pending = pmos_groups(plan)
    for name in bias + core:
        chunk = fill(plan, planned_host(plan, name, width), pending)
        if chunk:
            plan.guests[name] = chunk

    for name in bias + pending + core:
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


# TRIM DAC
def trim_groups(plan):
    """Unit NMOS share the gate of a diode-connected trim NMOS; every other trim NMOS is a switch."""
    nmos = [n for n in plan.members("trim") if plan.devices[n]["model"].endswith("nmos")]
    diodes = {plan.devices[n]["nets"][0] for n in nmos if plan.devices[n]["nets"][0] == plan.devices[n]["nets"][1]}
    units = [n for n in nmos if plan.devices[n]["nets"][1] in diodes]
    switches = [n for n in nmos if n not in units]
    return units, switches


def centroid_order(plan, units):
    """Dummies outermost, then the diode units, then larger groups; each group splits evenly about the centre."""
    groups = {}
    for name in units:
        groups.setdefault(plan.devices[name]["nets"][0], []).append(name)

    def rank(names):
        drain, gate, source = plan.devices[names[0]]["nets"][:3]
        return (drain != source, drain != gate, -len(names))

    left, middle, right = [], [], []
    for names in sorted(groups.values(), key=rank):
        half = len(names) // 2
        left += names[:half]
        right += names[half:2 * half]
        middle += names[2 * half:]
    return left + middle + right[::-1]


def shared_terminals(plan, names):
    nets = {terminal: {plan.devices[n]["nets"][index] for n in names} for index, terminal in enumerate(TERMINALS)}
    return {terminal for terminal, found in nets.items() if len(found) == 1}


def array_pitch(shared):
    """Room before and after each device for its own risers."""
    before = ROOM_BEFORE if {"g", "s"} - shared else 0.0
    after = ROOM_AFTER if "d" not in shared else 0.0
    return before, after


def array_width(plan, names):
    shared = shared_terminals(plan, names)
    before, after = array_pitch(shared)
    width = ARRAY_LEAD if shared else 0.0
    return width + sum(before + width_of(plan, n) + after + ARRAY_GAP for n in names)


def array_nets(plan, names):
    nets = []
    for name in names:
        for net in plan.devices[name]["nets"][:3]:
            if net not in nets:
                nets.append(net)
    return nets


def band(plan, host, names):
    """Track window across the host: above its drain bar and below the array's drain bars."""
    bottom = host.top - max(plan.devices[n]["w"] / plan.devices[n]["ng"] for n in names)
    high = min(bottom + 0.1 - HOST_SPACE, host.source - HOST_SPACE)
    low = host.drain + HOST_SPACE
    return low, high


def fits(plan, host, names):
    if array_width(plan, names) > host.room:
        return False
    low, high = band(plan, host, names)
    return len(array_nets(plan, names)) * (TRACK + TRACK_SPACE) - TRACK_SPACE <= high - low


def fill(plan, host, pending):
    """Take devices from the front of pending for as long as they fit beside the host."""
    chunk = []
    while pending and fits(plan, host, chunk + pending[:1]):
        chunk.append(pending.pop(0))
    return chunk


def host_at(device, start, room):
    bars = bar_places(device.active.bottom, device.active.top)
    return Host(device.name, device.active.top, bars["d"][1], bars["s"][0], start, room)


def planned_host(plan, name, width):
    """A right column row before it is drawn, with its active top at zero."""
    device = plan.devices[name]
    bars = bar_places(-device["w"] / device["ng"], 0.0)
    return Host(name, 0.0, bars["d"][1], bars["s"][0], None, width - width_of(plan, name) - ARRAY_CLEAR)


def place_trim(plan, hosts):
    """Units in one common-centroid row, switches in as few rows as the hosts' windows allow."""
    units, switches = trim_groups(plan)
    free = list(hosts)
    if units:
        order = centroid_order(plan, units)
        while free and not fits(plan, free[0], order):
            free.pop(0)
        if not free:
            raise RuntimeError(f"no row beside the left column has room for the {len(order)} trim units")
        draw_array(plan, order, free.pop(0), "left")

    pending = list(switches)
    while pending:
        if not free:
            raise RuntimeError(f"no row beside the left column has room for {' '.join(pending)}")
        host = free.pop(0)
        chunk = fill(plan, host, pending)
        if chunk:
            # Switches on the outputs go last, next to the host, to keep IFP and IFN short.
            outputs = {plan.devices[name]["nets"][1] for name in plan.members("load")}
            chunk.sort(key=lambda name: bool(outputs & set(plan.devices[name]["nets"][:3])))
            draw_array(plan, chunk, host, "left")


def draw_array(plan, names, host, side):
    """Devices side by side beside the host, tops level with its top; every terminal rises to a track below.

    On the left the tracks run right to the trunks, on the right they run left to the via stack column.
    """
    canvas = plan.canvas
    shared = shared_terminals(plan, names)
    before, after = array_pitch(shared)

    # DEVICES
    devices = []
    # Left arrays stand against their host, so their tracks to the channel stay short.
    start = host.start + host.room - array_width(plan, names) if side == "left" else host.start
    x = start + (ARRAY_LEAD if shared else 0.0)
    for name in names:
        device = plan.devices[name]
        body = "VSS" if device["model"].endswith("nmos") else "VDD"
        if device["nets"][3] != body:
            raise RuntimeError(f"{name}: bulk {device['nets'][3]} is not {body}, and the trim arrays share the "
                               f"well or substrate of their row")
        x += before
        drawn = Transistor(canvas, name, device, x, host.top - device["w"] / device["ng"])
        devices.append(drawn)
        x = drawn.right + after + ARRAY_GAP

    # RISERS
    risers = []   # (net, x, bar)
    first, last = devices[0], devices[-1]
    for index, terminal in enumerate(TERMINALS):
        if terminal in shared:
            centre = first.left + RISER_X[terminal]
            y0, y1 = first.terminals[terminal]
            canvas.box("Metal2", centre - BAR_END, y0, last.right + 0.1, y1)
            risers.append((plan.devices[first.name]["nets"][index], centre, (y0, y1)))
            continue
        for drawn in devices:
            y0, y1 = drawn.terminals[terminal]
            if terminal == "d":
                centre = drawn.right + DEVICE_RISER_X[terminal]
                canvas.box("Metal2", drawn.right - 0.3, y0, centre + BAR_END, y1)
            else:
                centre = drawn.left + DEVICE_RISER_X[terminal]
                canvas.box("Metal2", centre - BAR_END, y0, drawn.left + 0.6, y1)
            risers.append((plan.devices[drawn.name]["nets"][index], centre, (y0, y1)))

    # TRACKS
    low, high = band(plan, host, names)
    for rank, net in enumerate(array_nets(plan, names)):
        y1 = high - rank * (TRACK + TRACK_SPACE)
        track = (y1 - TRACK, y1)
        if track[0] < low - 1e-6:
            raise RuntimeError(f"{net}: no room for its track beside {host.name}")
        ends = [(centre, bar) for found, centre, bar in risers if found == net]
        for centre, bar in ends:
            riser(canvas, centre, RISER, track, bar)
        if side == "left":
            start = min(centre for centre, _ in ends) - BAR_END
            plan.connect(net, side, track[0], track[1], start + 0.6)
        else:
            plan.connect(net, side, track[0], track[1], max(centre for centre, _ in ends) + BAR_END)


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
    bias, core, trim = pmos_groups(plan)
    right_width = max([plan.devices[name]["w"] + 0.4 for name in plan.members("load")]
                      + [width_of(plan, name) for name in bias + core + trim])
    y = place_loads(plan, right, MARGIN)
    nwell_bottom = y
    right["rows"].append(("strip", None, y + NWELL_MARGIN))
    y = place_pmos(plan, right, y + NWELL_MARGIN + NTAP, right_width)
    nwell_top = y + NWELL_MARGIN
    top = max(left_top, nwell_top) + MARGIN

    # COLUMNS AND CHANNEL
    left_names = [name for kind, name, _ in left["rows"] if kind == "transistor"]
    left_width = max(width_of(plan, name) for name in left_names)
    column_right = snap(MARGIN + left_width + 0.5)
    trunk_x = {}
    x = column_right + 1.0
    for net in plan.trunk_order():
        width = POWER_TRUNK if net in POWER else TRUNK if net in TRUNK_ORDER else TRIM_TRUNK
        trunk_x[net] = (snap(x), snap(x + width))
        x += width + TRUNK_SPACE
    channel_right = snap(x)
    stack_x = (channel_right + 0.6, channel_right + 0.6 + STACK)
    right_left = snap(stack_x[1] + 1.5)
    nwell = (right_left - NWELL_MARGIN, nwell_bottom, right_left + right_width + NWELL_MARGIN, nwell_top)
    ring_right = snap(nwell[2] + 1.5)

    # LEFT COLUMN
    hosts = []
    for kind, name, y in left["rows"]:
        if kind == "strip":
            strip(canvas, "ptap1", 0.0, y, column_right, RING)
            continue
        device = Transistor(canvas, name, plan.devices[name], column_right - 0.5 - width_of(plan, name), y)
        hosts.append(host_at(device, MARGIN, device.left - MARGIN - ARRAY_CLEAR))
        for terminal, net in zip(TERMINALS, plan.devices[name]["nets"][:3]):
            y0, y1 = device.terminals[terminal]
            plan.connect(net, "left", y0, y1, device.right)

    # TRIM ROWS
    place_trim(plan, hosts)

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
            for terminal, net in zip(TERMINALS, plan.devices[name]["nets"][:3]):
                y0, y1 = device.terminals[terminal]
                canvas.box("Metal2", stack_x[0], y0, device.left + 0.6, y1)
                plan.connect(net, "right", y0, y1, None)
            if name in plan.guests:
                room = right_left + right_width - device.right - ARRAY_CLEAR
                draw_array(plan, plan.guests[name], host_at(device, device.right + ARRAY_CLEAR, room), "right")

    # GUARD RING
    ring(canvas, -RING, -RING, ring_right + RING, top + RING)
    plan.connect("VSS", "ring", -RING, 0.0, None, metal="Metal1")

    # TRUNKS
    for net, pieces in plan.connections.items():
        if net not in trunk_x:
            raise RuntimeError(f"net {net} has no trunk in the channel")
        x0, x1 = trunk_x[net]
        low = min(piece[1] for piece in pieces)
        high = max(max(piece[2] for piece in pieces), low + TRUNK_LENGTH)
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
        if x is not None:
            canvas.box("Metal2", stack_x[0], y0, x, y1)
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
