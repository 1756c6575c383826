import json
import math
import sys
from collections import namedtuple
from pathlib import Path

if __name__ == "__main__":
    # KLayout runs this file with its own Python, where glamix is not installed,
    # so the package is taken from the tree that holds this file.
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from glamix.layout.draw import (POLY_END, STRAP_POLY, VIA, VIA_ENCLOSURE, Canvas, Resistor,  # noqa: E402
                                Transistor, bar_places, riser, snap, stack, vias)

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
WELL_SIDE = 1.0       # ntap1 ring side to the devices inside it
SIDE_END = 0.3        # ring side piece to the strips it joins
WELL_CLEAR = 0.3      # NWell edge to the first track of a folded DAC above it
TRIM_TRUNK = 0.6      # trim and control nets carry microamps
TRUNK_LENGTH = 2.0    # shortest trunk, so that a pin has room

# TRIM ARRAYS
# The output trim comes first. Its units stand beside the first bias row, which sets the left column's width, and
# the units of every later DAC fold into rows above the NWell.
TRIM_ROLES = ("trim", "ft_trim")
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

# IFN and IFP mirror each other about TAIL, and the LO trunks stand two trunks away from them.
TRUNK_ORDER = ["VSS", "IBIAS", "SA", "IFN", "TAIL", "IFP", "SB", "PB", "LOP", "RFP", "RFN", "LON", "VDD"]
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
        """The core nets in their fixed order, then every other net as the sizing first names it, VDD last.

        A net that only the trim units' row touches stays on its track there and gets no trunk."""
        local = local_nets(self)
        extra = []
        for device in self.devices.values():
            for net in device["nets"][:3]:
                if net not in TRUNK_ORDER and net not in extra and net not in local:
                    extra.append(net)
        core = [net for net in TRUNK_ORDER if net != "VDD"]
        return core + extra + ["VDD"]


# FINGER ORDERS
# One letter per unit of `fingers` fingers, X for a dummy unit shorted to the rail. Rows run bottom to top, each
# reads the same from both ends and is centred on the array's axis, so every member's centroid lies on that axis.
# Rows of unequal member counts balance in y: the outer rows lean one way and the inner rows the other. A row
# one unit longer or shorter than the widest is offset by half a unit.
Array = namedtuple("Array", "name letters fingers rows")

QUAD = Array("quad", {"A": "M1", "B": "M2", "C": "M3", "D": "M4"}, 2, [
    "XABCDDCBAABCDDCBAABCDDCBAX",
    "XCDABBADCCDABBADCCDABBADCX",
])
RF_PAIR = Array("rf_pair", {"A": "M5", "B": "M6"}, 2, [
    "XABABABABABABABABABABABAX",
    "XBABABABABABABABABABABABX",
    "XBABABABABABABABABABABABX",
    "XABABABABABABABABABABABAX",
])
TAIL = Array("tail", {"T": "M7"}, 4, [
    "XTTTTTTTTTTTTTTX",
])
SINKS = Array("sinks", {"A": "M8", "B": "M9"}, 1, [
    "XABABABABABABABABABABABABABAX",
    "XBABABABABABABABABABABABABABX",
    "XXABABABABABABBABABABABABAXX",
    "XBABABABABABABABABABABABABABX",
    "XABABABABABABABABABABABABABAX",
])
ARRAYS = (SINKS, QUAD, TAIL, RF_PAIR)

# One letter per rppd segment. A load's two segments join at their upper heads, its outer lower head goes to the
# supply and the inner one to the output.
LOADS = Array("loads", {"A": "RLP", "B": "RLN"}, 1, ["XABBAX"])

# ARRAY ROWS
DUMMY = "X"
UNIT_GAP = 0.4        # active to active between units
RISER_INSET = 0.35    # source and drain risers from the unit's edges
ACTIVE_CLEAR = 0.5    # top track to the units' active area
BAND_SPACE = 0.6      # between the tracks of a band, wider than the trim's to halve their coupling
ARRAY_TOP = 0.6       # gate strap to the next row's strip

# RPPD SEGMENTS
LOAD_GAP = 0.8        # PCell box to PCell box
LOAD_SIDE = 0.2       # PCell box beyond the body on each side
LINK_RISE = 1.4       # upper heads to the link of the outer segments
# The load current runs through the load band and its risers, so they carry three rows of vias, not one.
LOAD_TRACK = 1.25
LOAD_RISER = 2.2
LINK = 0.8
SENSE_RISER = 2.2     # bias source to its tap strip
RPPD_END = 0.61       # PCell box beyond the body at each end
RPPD_HEAD = 0.33      # head centre from the end of the PCell box
RISER_CLEAR = 0.3     # Metal3 from a lying rppd's head risers to the row's risers

# MATCHED GROUPS
# Members whose centroids must coincide; a member of more than one device is centred on all of their fingers.
MATCHED = {
    "quad": [["M1"], ["M2"], ["M3"], ["M4"]],
    "quad_if": [["M2", "M4"], ["M1", "M3"]],
    "quad_source": [["M1", "M2"], ["M3", "M4"]],
    "quad_lo": [["M1", "M4"], ["M2", "M3"]],
    "rf_pair": [["M5"], ["M6"]],
    "sinks": [["M8"], ["M9"]],
    "loads": [["RLP"], ["RLN"]],
}


def rail(plan, array):
    for name in array.letters.values():
        device = plan.devices[name]
        body = "VSS" if device["model"].endswith("nmos") else "VDD"
        if device["nets"][3] != body:
            raise RuntimeError(f"{name}: bulk {device['nets'][3]} is not {body}, and this floorplan has one well of "
                               f"each kind")
    bodies = {plan.devices[name]["nets"][3] for name in array.letters.values()}
    if len(bodies) != 1:
        raise RuntimeError(f"{array.name}: members on more than one body ({' '.join(sorted(bodies))})")
    return bodies.pop()


def unit_of(plan, array, member=None):
    """The PCell parameters of one unit, of `member` or of the array's widest finger, checked against the sizing.

    A member with narrower fingers, which only a deliberately unbalanced sizing has, is drawn at its own width
    on the row's bottom edge, and the window that other rows' tracks cross is that of the narrowest member.
    """
    shapes = {(plan.devices[name]["model"], plan.devices[name]["l"]) for name in array.letters.values()}
    if len(shapes) != 1:
        raise RuntimeError(f"{array.name}: members of unequal model or length cannot share one array")
    for letter, name in array.letters.items():
        drawn = sum(row.count(letter) for row in array.rows) * array.fingers
        if drawn != plan.devices[name]["ng"]:
            raise RuntimeError(f"{array.name}: {name} has {drawn} fingers in the order and ng={plan.devices[name]['ng']}")
    for row in array.rows:
        if row[0] != DUMMY or row[-1] != DUMMY or row != row[::-1]:
            raise RuntimeError(f"{array.name}: row {row} must be a palindrome that begins and ends with a dummy")
    names = [array.letters[member]] if member in array.letters else list(array.letters.values())
    finger = max(plan.devices[name]["w"] / plan.devices[name]["ng"] for name in names)
    model, length = shapes.pop()
    return {"model": model, "w": finger * array.fingers, "l": length, "ng": array.fingers}


def narrowest_finger(plan, array):
    return min(plan.devices[name]["w"] / plan.devices[name]["ng"] for name in array.letters.values())


def unit_nets(plan, array, letter):
    if letter == DUMMY:
        return [rail(plan, array)] * 3
    return plan.devices[array.letters[letter]]["nets"][:3]


def unit_pitch(plan, array):
    unit = unit_of(plan, array)
    return unit["ng"] * (unit["l"] + 0.38) + 0.30 + UNIT_GAP


def array_width(plan, array):
    return max(len(row) for row in array.rows) * unit_pitch(plan, array) - UNIT_GAP


def row_tracks(plan, array, index):
    """Nets of a row's band, bottom up; the rail runs on the strip above the units.

    The two nets of a pair (SA and SB, RFP and RFN) sit at mirrored places in the band, sources outermost and
    gates innermost, with the shared nets in the middle, so that both members of a pair see the same neighbours.
    Where a row has a drain pair and a gate pair (the quad and the RF pair), one gate runs between the drains and
    the other on both sides of them, so that each gate couples equally to both drains and the LO does not reach
    the IF differentially. The two gates trade places from row to row, so that each has as many tracks as the other.
    A band with a pair ends in a track of the rail, which matches the strip of the row below its first track."""
    body = rail(plan, array)
    row = array.rows[index]
    pairs = {}
    for terminal in ("s", "d", "g"):
        nets = []
        for letter in sorted(set(row) - {DUMMY}):
            net = unit_nets(plan, array, letter)[TERMINALS.index(terminal)]
            if net != body and net not in nets and all(net not in found for found in pairs.values()):
                nets.append(net)
        pairs[terminal] = nets
    if len(pairs["d"]) == 2 and len(pairs["g"]) == 2:
        inner, outer = pairs["g"] if index % 2 == 0 else pairs["g"][::-1]
        core = [outer, pairs["d"][0], inner, pairs["d"][1], outer]
        sources = pairs["s"]
        if len(sources) == 2:
            return [sources[0]] + core + [sources[1], body]
        return sources + core + [body]
    low, middle, high = [], [], []
    for terminal in ("s", "d", "g"):
        nets = pairs[terminal]
        if len(nets) == 2:
            low.append(nets[0])
            high.append(nets[1])
        else:
            middle += nets
    return low + middle + high[::-1] + ([body] if low else [])


def row_geometry(plan, array, index, y, strip):
    """Track bottoms, active bottom, strip bottom and the next row's y for a row whose band starts at y."""
    unit = unit_of(plan, array)
    tracks = [y + BAND_SPACE + rank * (TRACK + BAND_SPACE) for rank in range(len(row_tracks(plan, array, index)))]
    top_track = tracks[-1] + TRACK if tracks else y
    active = max(top_track + ACTIVE_CLEAR, y + ROW_GAP + POLY_END)
    strip_y = active + unit["w"] / unit["ng"] + STRAP_POLY[1] + ARRAY_TOP
    return tracks, active, strip_y, strip_y + strip


def unit_places(plan, array):
    """(letter, row, unit left) of every unit, x from the array's left edge."""
    pitch = unit_pitch(plan, array)
    slots = max(len(row) for row in array.rows)
    places = []
    for index, row in enumerate(array.rows):
        offset = (slots - len(row)) * pitch / 2
        places += [(letter, index, offset + position * pitch) for position, letter in enumerate(row)]
    return places


def finger_places(plan, array, rows_y):
    """(device, x, y) of every finger centre; rows_y gives each row's active bottom."""
    unit = unit_of(plan, array)
    pitch = unit["l"] + 0.38
    width = unit["ng"] * pitch + 0.30
    fingers = []
    for letter, index, left in unit_places(plan, array):
        if letter == DUMMY:
            continue
        for finger in range(unit["ng"]):
            x = left + width / 2 + (finger - (unit["ng"] - 1) / 2) * pitch
            fingers.append((array.letters[letter], x, rows_y[index] + unit["w"] / 2))
    return fingers


def place_array(plan, column, array, y):
    """Rows of an array from y up; each row is a band of tracks, the units, then a strip.

    The strip sits above the units, next to their sources, so that the rail's risers cross no track."""
    for index in range(len(array.rows)):
        column["rows"].append(("array", (array, index), y))
        _, _, strip_y, y = row_geometry(plan, array, index, y, column["strip"])
        column["rows"].append(("strip", None, strip_y))
    return y


def centroid(fingers, names):
    chosen = [(x, y) for name, x, y in fingers if name in names]
    if not chosen:
        raise ValueError(f"no fingers of {' '.join(names)}")
    return (sum(x for x, _ in chosen) / len(chosen), sum(y for _, y in chosen) / len(chosen))


def separation(fingers, members):
    """Greatest distance between the centroids of any two members."""
    points = [centroid(fingers, names) for names in members]
    return max(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5 for a in points for b in points)


def placement(sizing):
    """Finger centres of every matched array, in the array's own frame, as the generator places them."""
    plan = Floorplan(sizing)
    fingers = []
    for array in ARRAYS:
        strip = NTAP if rail(plan, array) == "VDD" else RING
        y, rows_y = 0.0, []
        for index in range(len(array.rows)):
            _, active, _, y = row_geometry(plan, array, index, y, strip)
            rows_y.append(active)
        fingers += finger_places(plan, array, rows_y)
    for letter, left in load_places(plan):
        if letter != DUMMY:
            fingers.append((LOADS.letters[letter], left + plan.devices[LOADS.letters[letter]]["w"] / 2 + LOAD_SIDE, 0.0))
    return fingers


def separations(sizing):
    fingers = placement(sizing)
    return {group: separation(fingers, members) for group, members in MATCHED.items()}


def place_sinks(plan, column, y):
    """Sinks M8 and M9 in one array, then the bias mirror, one device per row."""
    y = place_array(plan, column, SINKS, y)
    for name in [n for n in plan.members("bias") if plan.devices[n]["model"].endswith("nmos")]:
        y = place_row(plan, column, name, y)
    return y


def place_quad(plan, column, y):
    return place_array(plan, column, QUAD, y)


def pmos_groups(plan):
    """The column's own PMOS (bias, tail, RF pair) and the PMOS of every trim DAC."""
    bias = [n for n in plan.members("bias") if plan.devices[n]["model"].endswith("pmos")]
    trim = [n for role in TRIM_ROLES for n in plan.members(role) if plan.devices[n]["model"].endswith("pmos")]
    return bias, plan.members("tail") + plan.members("rf_pair"), trim


def assign_guests(plan, width):
    """Trim PMOS beside the bias rows, then the RF pair's and the tail's rows, as many as fit; returns them and
    the rest."""
    bias, _, pending = pmos_groups(plan)
    guests = {}
    arrays = [planned_array_host(plan, array, index, width) for array in (RF_PAIR, TAIL)
              for index in range(len(array.rows))]
    for host in [planned_host(plan, name, width) for name in bias] + arrays:
        chunk = fill(plan, host, pending)
        if chunk:
            guests[host.name] = chunk
    return guests, pending


def right_column_width(plan, width):
    """The narrowest width from the given one up that seats every trim PMOS beside a row."""
    for extra in range(200):
        guests, pending = assign_guests(plan, width + extra)
        if not pending:
            return width + extra
    return width


def place_pmos(plan, column, y, width):
    """One NWell: trim PMOS go in arrays beside the bias rows and the tail, and any left over get rows of their own."""
    bias, _, _ = pmos_groups(plan)
    plan.guests, pending = assign_guests(plan, width)

    for name in bias + pending:
        y = place_row(plan, column, name, y)
    y = place_array(plan, column, TAIL, y)
    return place_array(plan, column, RF_PAIR, y)


def segment(plan):
    """Width and body length of one load segment.

    The segments of a load add up to its sizing's length, which is what LVS compares after merging them. Each
    joint adds two heads (2 x 35 ohm um over w, 17.5 ohm at 4 um, 2.5% of a load), which the extracted netlist
    carries."""
    sizes = {(plan.devices[name]["w"], plan.devices[name]["l"]) for name in LOADS.letters.values()}
    if len(sizes) != 1:
        raise RuntimeError("loads of unequal size cannot share one row")
    w, l = sizes.pop()
    return w, l / LOADS.rows[0].count(next(iter(LOADS.letters)))


def load_places(plan):
    """(letter, left edge) of every segment of the load row, x from the row's left edge."""
    row = LOADS.rows[0]
    for letter, name in LOADS.letters.items():
        device = plan.devices[name]
        if device["nets"][2] != "VSS":
            raise RuntimeError(f"{name}: an rppd here sits on the substrate, so its bulk must be VSS")
        if row.count(letter) != 2:
            raise RuntimeError(f"{name}: the load row joins exactly two segments a load, not {row.count(letter)}")
    if row[0] != DUMMY or row[-1] != DUMMY or len(LOADS.rows) != 1:
        raise RuntimeError("the load row must be one row that begins and ends with a dummy segment")
    w, _ = segment(plan)
    pitch = w + 2 * LOAD_SIDE + LOAD_GAP
    return [(letter, index * pitch) for index, letter in enumerate(row)]


def load_tracks(plan):
    nets = []
    for name in LOADS.letters.values():
        for net in plan.devices[name]["nets"][:2]:
            if net not in nets:
                nets.append(net)
    return nets + ["VSS"]


def place_loads(plan, column, y):
    column["rows"].append(("loads", None, y))
    _, l = segment(plan)
    tracks = len(load_tracks(plan))
    return y + tracks * (LOAD_TRACK + TRACK_SPACE) + ROW_GAP + l + 2 * 0.61 + LINK_RISE + 1.0


def draw_loads(plan, left, y):
    """The load row: a band of tracks, the segments above it, and the links over their upper heads."""
    canvas = plan.canvas
    w, l = segment(plan)
    places = {}
    for rank, net in enumerate(load_tracks(plan)):
        bottom = y + rank * (LOAD_TRACK + TRACK_SPACE)
        places[net] = (bottom, bottom + LOAD_TRACK)
    body_y = y + len(places) * (LOAD_TRACK + TRACK_SPACE) + ROW_GAP
    segments = []
    for letter, offset in load_places(plan):
        name = LOADS.letters.get(letter, "load dummy")
        segments.append((letter, Resistor(canvas, name, {"w": w, "l": l}, left + offset, body_y)))
    right = segments[-1][1].right
    for net, (y0, y1) in places.items():
        canvas.box("Metal2", left, y0, right, y1)

    # LOWER HEADS
    seen = set()
    heads = {}
    for letter, resistor in segments:
        centre = (resistor.left + resistor.right) / 2
        if letter == DUMMY:
            riser(canvas, centre - 1.0, RISER, places["VSS"], resistor.terminals["a"])
            riser(canvas, centre + 1.0, RISER, places["VSS"], resistor.terminals["b"])
            continue
        nets = plan.devices[LOADS.letters[letter]]["nets"]
        net = nets[1] if letter in seen else nets[0]
        seen.add(letter)
        riser(canvas, centre, LOAD_RISER, places[net], resistor.terminals["a"])
        heads.setdefault("supply" if net == "VDD" else "output", []).append(centre)

    # FEEDS
    # Each track is fed midway between the two heads of its kind, so both loads see the same track resistance;
    # a feed at the row's end left one output one segment pitch, 0.5 ohm, further from its trunk.
    for net, (y0, y1) in places.items():
        if net == "VSS":
            plan.connect(net, "right", y0, y1, left + 0.6)
            continue
        centres = heads["supply" if net == "VDD" else "output"]
        if len(centres) != 2:
            raise RuntimeError(f"{net}: the load row has {len(centres)} heads of its kind, expected 2")
        plan.connect(net, "over", y0, y1, sum(centres) / 2, metal="Metal2")

    # LINKS
    for letter in LOADS.letters:
        first, second = [resistor for found, resistor in segments if found == letter]
        y0, y1 = first.terminals["b"]
        nested = any(found != letter and found != DUMMY and first.left < resistor.left < second.left
                     for found, resistor in segments)
        if not nested:
            canvas.box("Metal2", first.left + 0.2, y0, second.right - 0.2, y1)
            continue
        # The outer pair climbs over the inner pair's link.
        link = (y1 + LINK_RISE - LINK, y1 + LINK_RISE)
        for resistor in (first, second):
            canvas.box("Metal2", resistor.left + 0.2, y0, resistor.right - 0.2, link[1])
        canvas.box("Metal2", first.left + 0.2, link[0], second.right - 0.2, link[1])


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
def trim_groups(plan, role="trim"):
    """Unit NMOS share the gate of a diode-connected trim NMOS; every other trim NMOS is a switch."""
    nmos = [n for n in plan.members(role) if plan.devices[n]["model"].endswith("nmos")]
    diodes = {plan.devices[n]["nets"][0] for n in nmos if plan.devices[n]["nets"][0] == plan.devices[n]["nets"][1]}
    units = [n for n in nmos if plan.devices[n]["nets"][1] in diodes]
    switches = [n for n in nmos if n not in units]
    return units, switches


def degeneration(plan):
    """The rppd of the output trim, which lifts the diode units' sources off VSS, or None.

    Every other rppd must be a load segment, because the floorplan has no other place for one."""
    found = [name for name in plan.members("trim") if plan.devices[name]["model"] == "rppd"]
    stray = [name for name, device in plan.devices.items() if device["model"] == "rppd"
             and name not in found and name not in LOADS.letters.values()]
    if len(found) > 1 or stray:
        raise RuntimeError(f"{' '.join(found[1:] + stray)}: an rppd that the floorplan has no place for")
    return found[0] if found else None


def local_nets(plan):
    """Nets of the output trim's units and its rppd that no other device touches."""
    units, _ = trim_groups(plan)
    resistor = degeneration(plan)
    row = set(units) | ({resistor} if resistor else set())
    inside = {net for name in row for net in plan.devices[name]["nets"][:3]}
    outside = {net for name, device in plan.devices.items() if name not in row for net in device["nets"][:3]}
    return inside - outside - set(plan.sizing["ports"])


def lying_height(plan, resistor):
    """Height that a lying rppd takes below the tracks of its row."""
    return plan.devices[resistor]["w"] + 2 * LOAD_SIDE + HOST_SPACE if resistor else 0.0


def unit_groups(plan, units):
    """Units by drain net: the diode units first, then larger groups."""
    groups = {}
    for name in units:
        groups.setdefault(plan.devices[name]["nets"][0], []).append(name)

    def rank(names):
        drain, gate, source = plan.devices[names[0]]["nets"][:3]
        return (drain != source, drain != gate, -len(names))

    return sorted(groups.values(), key=rank)


def centroid_order(plan, units):
    """Dummies outermost, then the diode units, then larger groups; each group splits evenly about the centre."""
    left, middle, right = [], [], []
    for names in unit_groups(plan, units):
        half = len(names) // 2
        left += names[:half]
        right += names[half:2 * half]
        middle += names[2 * half:]
    return left + middle + right[::-1]


def folded_orders(plan, units):
    """The units in three rows, bottom up, each of them in a centroid order.

    The outer rows hold the same count of every group and stand at equal distances from the middle row, so every
    group's centroid lies on the middle row. A group gives each outer row one pair for every three of its pairs,
    rounded so that the outer rows take a third of all pairs between them, which makes the three rows about equally
    long. A group of odd count takes the middle row's centre, so only one group may have one."""
    groups = unit_groups(plan, units)
    odd = [names[0] for names in groups if len(names) % 2]
    if len(odd) > 1:
        raise RuntimeError(f"{' '.join(odd)}: more than one unit group of odd count, and three rows have one centre")
    rows = [[], [], []]
    wanted, given = 0.0, 0
    for names in groups:
        pairs = len(names) // 2
        wanted += pairs / 3
        outer = min(pairs // 2, max(0, math.floor(wanted + 0.5) - given))
        given += outer
        rows[0] += names[:2 * outer]
        rows[2] += names[2 * outer:4 * outer]
        rows[1] += names[4 * outer:]
    return [centroid_order(plan, row) for row in rows]


def folded_rows(plan, rows, low):
    """Lowest track, active top and strip bottom of each folded row from low up, and the top of the last strip.

    Every row has as many tracks as the fullest one, so the rows stand at one pitch."""
    tracks = max(len(array_nets(plan, names)) for names in rows)
    finger = max(plan.devices[name]["w"] / plan.devices[name]["ng"] for names in rows for name in names)
    found = []
    for _ in rows:
        top = low + tracks * (TRACK + TRACK_SPACE) - TRACK_SPACE + HOST_SPACE - 0.1 + finger
        strip_y = top + STRAP_POLY[1] + 0.6
        found.append((low, top, strip_y))
        low = strip_y + RING + ROW_GAP
    return found, found[-1][2] + RING


def draw_folded(plan, rows, left, low, strip_x):
    """Folded rows centred on one axis from left, each with its tracks below it and a ptap strip above it.

    The strips run from strip_x[0] to strip_x[1], and the tracks run left to the via stack column."""
    widths = [trim_width(plan, names, dummies=True) for names in rows]
    places, _ = folded_rows(plan, rows, low)
    for index, (names, (low, top, strip_y)) in enumerate(zip(rows, places)):
        start = left + (max(widths) - widths[index]) / 2
        host = Host(f"folded row {index}", top, low - HOST_SPACE, top, start, widths[index])
        draw_array(plan, names, host, "right", dummies=True)
        strip(plan.canvas, "ptap1", strip_x[0], strip_y, strip_x[1], RING)


def shared_terminals(plan, names):
    """Terminals on one net in every device that one strap can join.

    The tops stand level, so the gate straps and the source bars line up, but the drain bars do so only in actives
    of one height."""
    nets = {terminal: {plan.devices[n]["nets"][index] for n in names} for index, terminal in enumerate(TERMINALS)}
    drains = {round(bar_places(-plan.devices[n]["w"] / plan.devices[n]["ng"], 0.0)["d"][0], 6) for n in names}
    return {terminal for terminal, found in nets.items() if len(found) == 1 and (terminal != "d" or len(drains) == 1)}


def strapped(plan, names, dummies=False):
    """Terminals that run on straps along the array: the shared ones, and in a row with dummies the sources too,
    which are strapped in runs of one net."""
    shared = shared_terminals(plan, names)
    return shared | {"s"} if dummies else shared


def array_pitch(straps):
    """Room before and after each device for its own risers."""
    before = ROOM_BEFORE if {"g", "s"} - straps else 0.0
    after = ROOM_AFTER if "d" not in straps else 0.0
    return before, after


def trim_width(plan, names, dummies=False):
    """Width of an array; with dummies it holds one more unit at each end and no lead."""
    shared = shared_terminals(plan, names)
    before, after = array_pitch(strapped(plan, names, dummies))
    row = [names[0], *names, names[-1]] if dummies else names
    width = ARRAY_LEAD if shared and not dummies else 0.0
    return width + sum(before + width_of(plan, n) + after + ARRAY_GAP for n in row)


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


def fits(plan, host, names, dummies=False, below=0.0):
    """True when the array stands beside the host with its tracks, and `below` um under them, in the window."""
    if trim_width(plan, names, dummies) > host.room:
        return False
    low, high = band(plan, host, names)
    return len(array_nets(plan, names)) * (TRACK + TRACK_SPACE) - TRACK_SPACE <= high - low - below


def fill(plan, host, pending):
    """Take devices from the front of pending for as long as they fit beside the host."""
    chunk = []
    while pending and fits(plan, host, chunk + pending[:1]):
        chunk.append(pending.pop(0))
    return chunk


def leftover(plan, host, names):
    """The room and track window that a left array leaves beside its host.

    A further array stands to the left of the first one, and its tracks run below the first array's tracks."""
    _, high = band(plan, host, names)
    high -= len(array_nets(plan, names)) * (TRACK + TRACK_SPACE)
    return host._replace(source=high + HOST_SPACE, room=host.room - trim_width(plan, names) - ARRAY_CLEAR)


def host_at(device, start, room):
    bars = bar_places(device.active.bottom, device.active.top)
    return Host(device.name, device.active.top, bars["d"][1], bars["s"][0], start, room)


def planned_host(plan, name, width):
    """A right column row before it is drawn, with its active top at zero."""
    device = plan.devices[name]
    bars = bar_places(-device["w"] / device["ng"], 0.0)
    return Host(name, 0.0, bars["d"][1], bars["s"][0], None, width - width_of(plan, name) - ARRAY_CLEAR)


def planned_array_host(plan, array, index, width):
    """A row of an array before it is drawn, with its active top at zero."""
    unit = unit_of(plan, array)
    bars = bar_places(-unit["w"] / unit["ng"], -unit["w"] / unit["ng"] + narrowest_finger(plan, array))
    return Host(f"{array.name} row {index}", 0.0, bars["d"][1], bars["s"][0], None,
                width - array_width(plan, array) - ARRAY_CLEAR)


def outputs_of(plan, switches):
    """Nets of the core that a DAC's switches drive: IFP and IFN for the output trim, SA and SB for the
    feedthrough trim."""
    core = {net for device in plan.devices.values() if device["role"] not in TRIM_ROLES for net in device["nets"]}
    return {net for name in switches for net in plan.devices[name]["nets"][:3] if net in core} - POWER


def place_trim(plan, hosts):
    """The output trim's units in one common-centroid row, then the switches of every DAC in turn, in as few rows
    as the hosts' windows allow."""
    units, _ = trim_groups(plan)
    resistor = degeneration(plan)
    free, skipped = list(hosts), []
    if units:
        order = centroid_order(plan, units)
        while free and not fits(plan, free[0], order, dummies=True, below=lying_height(plan, resistor)):
            skipped.insert(0, free.pop(0))
        if not free:
            raise RuntimeError(f"no row beside the left column has room for the {len(order)} trim units")
        draw_array(plan, order, free.pop(0), "left", dummies=True, resistor=resistor)
    elif resistor:
        raise RuntimeError(f"{resistor}: an rppd of the trim with no trim units to serve")
    # The rows that the units passed over (the sinks') take switches only when the rows after the units are full,
    # as with the narrow M1 fingers of the quad_switch_0p6 fault, because their tracks run the whole sink row.
    free += skipped

    # Each DAC's sign switches and inverter take the first free host. For the output trim that is MB2, the
    # shortest one, so that the IFP and IFN tracks cross MB2 and not the quad.
    for role in TRIM_ROLES:
        _, switches = trim_groups(plan, role)
        outputs = outputs_of(plan, switches)
        sign = outputs | {plan.devices[name]["nets"][1] for name in switches
                          if outputs & set(plan.devices[name]["nets"][:3])}
        pending = sorted(switches, key=lambda name: not sign & set(plan.devices[name]["nets"][:3]))
        while pending:
            if not free:
                raise RuntimeError(f"no row beside the left column has room for {' '.join(pending)}")
            host = free.pop(0)
            chunk = fill(plan, host, pending)
            if chunk:
                # Switches on the outputs go last, next to the host, to keep the output tracks short.
                chunk.sort(key=lambda name: bool(outputs & set(plan.devices[name]["nets"][:3])))
                draw_array(plan, chunk, host, "left")
                free.insert(0, leftover(plan, host, chunk))


def draw_array(plan, names, host, side, dummies=False, resistor=None):
    """Devices side by side beside the host, tops level with its top; every terminal rises to a track below.

    On the left the tracks run right to the trunks, on the right they run left to the via stack column. With
    dummies, a unit with every terminal on the rail stands at each end, one pitch out, and the shared gate and
    the source straps rise over the units' bodies instead of beside the first unit. A resistor lies below the
    tracks from the row's left end, and its heads rise to the tracks of its nets.
    """
    canvas = plan.canvas
    shared = shared_terminals(plan, names)
    before, after = array_pitch(strapped(plan, names, dummies))

    # DEVICES
    devices, ends = [], []
    # Left arrays stand against their host, so their tracks to the channel stay short.
    start = host.start + host.room - trim_width(plan, names, dummies) if side == "left" else host.start
    x = start + (ARRAY_LEAD if shared and not dummies else 0.0)
    for name in [DUMMY, *names, DUMMY] if dummies else names:
        device = plan.devices[names[0] if name == DUMMY else name]
        body = "VSS" if device["model"].endswith("nmos") else "VDD"
        if device["nets"][3] != body:
            raise RuntimeError(f"{name}: bulk {device['nets'][3]} is not {body}, and the trim arrays share the "
                               f"well or substrate of their row")
        if name == DUMMY:
            device = dict(device, nets=[body] * 4)
        x += before
        drawn = Transistor(canvas, name, device, x, host.top - device["w"] / device["ng"])
        (ends if name == DUMMY else devices).append(drawn)
        x = drawn.right + after + ARRAY_GAP

    # RISERS
    risers = []   # (net, x, bar)
    first, last = devices[0], devices[-1]
    for index, terminal in enumerate(TERMINALS):
        if terminal == "s" and dummies:
            risers += source_straps(plan, devices, ends, body)
            continue
        if terminal in shared and dummies:
            net = plan.devices[first.name]["nets"][index]
            y0, y1 = first.terminals[terminal]
            middle = devices[len(devices) // 2]
            canvas.box("Metal2", first.left - 0.1, y0, last.right + 0.1, y1)
            risers.append((net, (middle.left + middle.right) / 2, (y0, y1)))
            continue
        if terminal in shared:
            centre = first.left + RISER_X[terminal]
            # A 1 um active has narrow bars, and a strap at a full source bar's height would reach its drain bar.
            # The strap takes the highest source bar, which still overlaps the full ones.
            y0, y1 = max((drawn.terminals[terminal] for drawn in devices), key=lambda bar: bar[0])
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

    # DUMMY TIES
    # Each dummy's gate, source and drain meet on one riser that runs down to the rail's track.
    for drawn in ends:
        centre = (drawn.left + drawn.right) / 2
        for terminal in ("d", "s"):
            y0, y1 = drawn.terminals[terminal]
            vias(canvas, "Via2", centre - RISER / 2, y0, centre + RISER / 2, y1)
        risers.append((body, centre, drawn.terminals["g"]))

    # RESISTOR
    low, high = band(plan, host, names)
    if resistor:
        risers += lying_resistor(plan, resistor, risers, start, low, host.start + host.room)

    # TRACKS
    nets = array_nets(plan, names)
    untracked = {net for net, _, _ in risers} - set(nets)
    if untracked:
        raise RuntimeError(f"{' '.join(sorted(untracked))}: no track in the array of {names[0]}")
    local = local_nets(plan)
    for rank, net in enumerate(nets):
        y1 = high - rank * (TRACK + TRACK_SPACE)
        track = (y1 - TRACK, y1)
        if track[0] < low + lying_height(plan, resistor) - 1e-6:
            raise RuntimeError(f"{net}: no room for its track beside {host.name}")
        ends = [(centre, bar) for found, centre, bar in risers if found == net]
        for centre, bar in ends:
            riser(canvas, centre, RISER, track, bar)
        if net in local:
            canvas.box("Metal2", min(centre for centre, _ in ends) - BAR_END, track[0],
                       max(centre for centre, _ in ends) + BAR_END, track[1])
            continue
        if side == "left":
            start = min(centre for centre, _ in ends) - BAR_END
            plan.connect(net, side, track[0], track[1], start + 0.6)
        else:
            plan.connect(net, side, track[0], track[1], max(centre for centre, _ in ends) + BAR_END)


def source_straps(plan, devices, ends, body):
    """Source straps of a row with dummies, one for each run of units on one net; returns their risers.

    A run on the rail at a row end continues over the dummy, whose tie is its riser. Any other run rises at the
    centre of its middle unit, and where that unit holds the gate riser, at the units on either side of it."""
    runs = []
    for drawn in devices:
        net = plan.devices[drawn.name]["nets"][2]
        if runs and runs[-1][0] == net:
            runs[-1][1].append(drawn)
        else:
            runs.append((net, [drawn]))
    gate = devices[len(devices) // 2]
    risers = []
    for net, run in runs:
        y0, y1 = run[0].terminals["s"]
        left = ends[0] if net == body and run[0] is devices[0] else run[0]
        right = ends[-1] if net == body and run[-1] is devices[-1] else run[-1]
        plan.canvas.box("Metal2", left.left - 0.1, y0, right.right + 0.1, y1)
        if left is not run[0] or right is not run[-1]:
            continue
        middle = len(run) // 2
        chosen = [run[middle]]
        if run[middle] is gate:
            chosen = run[max(middle - 1, 0):middle] + run[middle + 1:middle + 2]
        if not chosen:
            raise RuntimeError(f"{gate.name}: its source strap has no unit to rise at beside the gate riser")
        risers += [(net, (drawn.left + drawn.right) / 2, (y0, y1)) for drawn in chosen]
    return risers


def lying_resistor(plan, name, risers, left, bottom, right):
    """An rppd lying from left, its box on bottom, with a riser for each head; returns the risers.

    The heads' risers cross the tracks below their own, so the resistor moves right until both stand clear of
    the row's risers."""
    device = plan.devices[name]
    length = device["l"] + 2 * RPPD_END
    taken = [centre for _, centre, _ in risers]
    clear = RISER + RISER_CLEAR
    offset = 0.0
    while any(abs(left + offset + head - centre) < clear for head in (RPPD_HEAD, length - RPPD_HEAD)
              for centre in taken):
        offset = snap(offset + 0.05)
    if left + offset + length > right:
        raise RuntimeError(f"{name}: {length:.2f} um long, more than the row of trim units above it")
    drawn = Resistor(plan.canvas, name, device, left + offset, bottom, lying=True)
    return [(net, drawn.centres[terminal], drawn.terminals[terminal])
            for terminal, net in zip(("a", "b"), device["nets"][:2])]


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
    bias, _, trim = pmos_groups(plan)
    folded = [folded_orders(plan, units) for units in (trim_groups(plan, role)[0] for role in TRIM_ROLES[1:])
              if units]
    right_width = max([load_places(plan)[-1][1] + segment(plan)[0] + 2 * LOAD_SIDE]
                      + [width_of(plan, name) for name in bias + trim]
                      + [array_width(plan, array) for array in (TAIL, RF_PAIR)]
                      + [trim_width(plan, names, dummies=True) for rows in folded for names in rows])
    right_width = right_column_width(plan, right_width)
    y = place_loads(plan, right, MARGIN)
    nwell_bottom = y
    right["rows"].append(("strip", None, y + NWELL_MARGIN))
    y = place_pmos(plan, right, y + NWELL_MARGIN + NTAP, right_width)
    if right["rows"][-1][0] != "strip":
        right["rows"].append(("strip", None, y))
        y += NTAP
    well_strips = [row_y for kind, _, row_y in right["rows"] if kind == "strip"]
    nwell_top = y + NWELL_MARGIN
    folded_y = []
    y, low = nwell_top, nwell_top + WELL_CLEAR
    for rows in folded:
        folded_y.append(low)
        _, y = folded_rows(plan, rows, low)
        low = y + ROW_GAP
    top = max(left_top, y) + MARGIN

    # COLUMNS AND CHANNEL
    left_names = [name for kind, name, _ in left["rows"] if kind == "transistor"]
    units, _ = trim_groups(plan)
    # The trim units stand in one row beside the first bias row, so the column must hold both.
    left_width = max([width_of(plan, name) for name in left_names] + [array_width(plan, array) for array in (SINKS, QUAD)]
                     + [width_of(plan, left_names[0]) + ARRAY_CLEAR + trim_width(plan, centroid_order(plan, units), dummies=True) + 0.5])
    column_right = snap(MARGIN + left_width + 0.5)
    trunk_x = {}
    x = column_right + 1.0
    for net in plan.trunk_order():
        width = POWER_TRUNK if net in POWER else TRUNK if net in TRUNK_ORDER else TRIM_TRUNK
        trunk_x[net] = (snap(x), snap(x + width))
        x += width + TRUNK_SPACE
    channel_right = snap(x)
    stack_x = (channel_right + 0.6, channel_right + 0.6 + STACK)
    right_left = snap(stack_x[1] + 1.5 + NTAP + WELL_SIDE)
    sides = (right_left - WELL_SIDE - NTAP, right_left + right_width + WELL_SIDE + NTAP)
    nwell = (sides[0] - NWELL_MARGIN, nwell_bottom, sides[1] + NWELL_MARGIN, nwell_top)
    ring_right = snap(nwell[2] + 1.5)

    # LEFT COLUMN
    hosts = []
    for position, (kind, name, y) in enumerate(left["rows"]):
        if kind == "strip":
            strip(canvas, "ptap1", 0.0, y, column_right, RING)
            continue
        if kind == "array":
            array, index = name
            hosts.append(draw_units(plan, array, index, column_right - 0.5 - array_width(plan, array), y, "left"))
            continue
        device = Transistor(canvas, name, plan.devices[name], column_right - 0.5 - width_of(plan, name), y)
        hosts.append(host_at(device, MARGIN, device.left - MARGIN - ARRAY_CLEAR))
        for terminal, net in zip(TERMINALS, plan.devices[name]["nets"][:3]):
            y0, y1 = device.terminals[terminal]
            if terminal == "s" and net == "VSS" and plan.devices[name]["role"] == "bias":
                strip_y = next(row_y for found, _, row_y in left["rows"][position + 1:] if found == "strip")
                sense(canvas, device, strip_y)
                continue
            plan.connect(net, "left", y0, y1, device.right)

    # TRIM ROWS
    place_trim(plan, hosts)

    # RIGHT COLUMN
    canvas.box("NWell", *nwell)
    # The ring's sides run between the strips, because a PCell laid across another one merges their contacts.
    # Each piece stops short of the strips so that its contacts keep Cnt.b to theirs; plain Activ closes the gap.
    for low, high in zip(well_strips, well_strips[1:]):
        for x in (sides[0], sides[1] - NTAP):
            cell = canvas.pcell("ntap1", {"w": f"{NTAP:g}u", "l": f"{snap(high - low - NTAP - 2 * SIDE_END):g}u"})
            canvas.place(cell, x, low + NTAP + SIDE_END)
            canvas.box("Activ", x, low + NTAP - 0.1, x + NTAP, high + 0.1)
            canvas.box("Metal1", x, low + NTAP, x + NTAP, high)
    for kind, name, y in right["rows"]:
        if kind == "strip":
            strip(canvas, "ntap1", sides[0], y, sides[1], NTAP)
            canvas.box("Metal1", stack_x[0], y, sides[0] + 0.2, y + NTAP)
            plan.connect("VDD", "right", y, y + NTAP, None, metal="Metal1")
        elif kind == "array":
            array, index = name
            host = draw_units(plan, array, index, right_left, y, "right")
            if host.name in plan.guests:
                start = right_left + array_width(plan, array) + ARRAY_CLEAR
                room = right_left + right_width - start
                draw_array(plan, plan.guests[host.name], host._replace(start=start, room=room), "right")
        elif kind == "loads":
            draw_loads(plan, right_left, y)
        else:
            device = Transistor(canvas, name, plan.devices[name], right_left, y)
            for terminal, net in zip(TERMINALS, plan.devices[name]["nets"][:3]):
                y0, y1 = device.terminals[terminal]
                canvas.box("Metal2", stack_x[0], y0, device.left + 0.6, y1)
                plan.connect(net, "right", y0, y1, None)
            if name in plan.guests:
                room = right_left + right_width - device.right - ARRAY_CLEAR
                draw_array(plan, plan.guests[name], host_at(device, device.right + ARRAY_CLEAR, room), "right")

    # FOLDED DACS
    for rows, row_y in zip(folded, folded_y):
        draw_folded(plan, rows, right_left, row_y, (nwell[0], ring_right))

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


def draw_units(plan, array, index, left, y, side):
    """One row of an array: the band of tracks, then the units with a riser per terminal; the column draws the
    strip above them. Returns the row as a host for the trim arrays."""
    canvas = plan.canvas
    row = array.rows[index]
    unit = unit_of(plan, array)
    body = rail(plan, array)
    strip_width = NTAP if body == "VDD" else RING
    tracks, active, strip_y, _ = row_geometry(plan, array, index, y, strip_width)
    right = left + array_width(plan, array)

    # BAND
    places = {body: (strip_y, strip_y + strip_width)}
    canvas.box("Metal2", left, strip_y, right, strip_y + strip_width)
    vias(canvas, "Via1", left, strip_y, right, strip_y + strip_width)
    for net, bottom in zip(row_tracks(plan, array, index), tracks):
        if net != body:
            places[net] = (bottom, bottom + TRACK)
        canvas.box("Metal2", left, bottom, right, bottom + TRACK)
        plan.connect(net, side, bottom, bottom + TRACK, right if side == "left" else left + 0.6)

    # UNITS
    implants = []
    for letter, row_index, offset in unit_places(plan, array):
        if row_index != index:
            continue
        name = array.letters.get(letter, f"{array.name} dummy")
        device = Transistor(canvas, name, unit_of(plan, array, letter), left + offset, active)
        if device.implant:
            implants.append(device.implant)
        centres = {"s": device.left + RISER_INSET, "g": (device.left + device.right) / 2,
                   "d": device.right - RISER_INSET}
        for terminal, net in zip(TERMINALS, unit_nets(plan, array, letter)):
            riser(canvas, centres[terminal], RISER, places[net], device.terminals[terminal])
    if implants:
        # The units' pSD would leave slots narrower than pSD.b between them.
        canvas.box("pSD", implants[0].left, implants[0].bottom, implants[-1].right, implants[0].top)

    bars = bar_places(active, active + narrowest_finger(plan, array))
    return Host(f"{array.name} row {index}", active + unit["w"] / unit["ng"], bars["d"][1], bars["s"][0], MARGIN,
                left - MARGIN - ARRAY_CLEAR)


def sense(canvas, device, strip_y):
    """The source of a bias device joined to the tap strip above it, not to the trunk.

    The sinks' 1.3 mA reaches the trunk through the ring, which leaves their sources about 8 mV above the trunk,
    so a mirror reference tapped at the trunk would set them 8% low. On the strip it sits at the sinks' ground."""
    x1 = device.right - 0.3
    x0 = x1 - SENSE_RISER
    canvas.box("Metal2", x0, strip_y, x1, strip_y + RING)
    vias(canvas, "Via1", x0, strip_y, x1, strip_y + RING)
    riser(canvas, (x0 + x1) / 2, SENSE_RISER, (strip_y, strip_y + RING), device.terminals["s"])


def route(canvas, side, y0, y1, x, metal, trunk, stack_x):
    if side == "left":
        canvas.box("Metal2", x - 0.6, y0, trunk[1], y1)
        vias(canvas, "Via2", trunk[0], y0, trunk[1], y1)
    elif side == "over":
        # A via stack on the track itself at x, reached on Metal4 over the right column.
        stack(canvas, metal, "Metal4", x - STACK / 2, y0, x + STACK / 2, y1)
        canvas.box("Metal4", trunk[0], y0, x + STACK / 2, y1)
        vias(canvas, "Via3", trunk[0], y0, trunk[1], y1)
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


def main(sizing_path, out):
    with open(sizing_path) as handle:
        data = json.load(handle)
    draw(data).write(out)


if __name__ == "__main__":
    # klayout -rd sizing=... -rd out=... sets both names as globals of the script
    main(sizing, out)  # noqa: F821
