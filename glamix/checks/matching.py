import itertools
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glamix.checks import read_gds

LIMIT = 0.05   # um, greatest centroid separation of a group or a pairing
PORTS = ("VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS", "TSIGN", "TRIM3", "TRIM2", "TRIM1",
         "TRIM0", "FSIGN", "FTRIM3", "FTRIM2", "FTRIM1", "FTRIM0")
BITS = (3, 2, 1, 0)
# Each trim DAC: group, member stem, stem of its internal nets and its magnitude ports
DACS = (("trim_dac", "MT", "", "TRIM"), ("ft_trim_dac", "MF", "F", "FTRIM"))

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
METALS = ((8, 0), (10, 0), (30, 0), (50, 0))
VIAS = ((19, 0), (29, 0), (49, 0))
TEXT = 25   # label datatype on each metal


class MatchingError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    """One gate finger, or one rppd body, with the nets around it."""
    kind: str        # nmos, pmos or rppd
    gate: str        # empty for rppd
    ends: tuple      # source and drain, or the two heads
    x: float         # area centroid, um
    y: float
    area: float      # um2
    left: float
    bottom: float
    right: float
    top: float

    @property
    def band(self):
        return (self.kind, round(self.bottom, 3), round(self.top, 3))

    @property
    def length(self):
        return round(self.right - self.left, 3)

    def tied_to(self, rail):
        return {*self.ends, self.gate or rail} == {rail}

    def other(self, net):
        first, second = self.ends
        return second if first == net else first


# GEOMETRY
def shoelace(points):
    """Signed area and centroid of one contour, in database units."""
    points = list(points)
    area = cx = cy = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        cx += (first.x + second.x) * cross
        cy += (first.y + second.y) * cross
    area /= 2
    return abs(area), cx / (6 * area), cy / (6 * area)


def centroid(polygon, dbu):
    """Area and centroid of a polygon, holes taken out; um2 and um."""
    total, cx, cy = shoelace(polygon.each_point_hull())
    moment_x, moment_y = total * cx, total * cy
    for hole in range(polygon.holes()):
        area, hx, hy = shoelace(polygon.each_point_hole(hole))
        total -= area
        moment_x -= area * hx
        moment_y -= area * hy
    return total * dbu * dbu, moment_x / total * dbu, moment_y / total * dbu


def weighted_centre(pieces):
    area = sum(piece.area for piece in pieces)
    return (sum(piece.x * piece.area for piece in pieces) / area,
            sum(piece.y * piece.area for piece in pieces) / area)


def greatest_separation(centres):
    """Largest distance between any two of the named centres: (distance, first, second)."""
    worst = (0.0, None, None)
    for (first, one), (second, other) in itertools.combinations(centres.items(), 2):
        distance = math.dist(one, other)
        if distance > worst[0]:
            worst = (distance, first, second)
    return worst


# READING THE GDS
def read(path, cell_name):
    return read_gds(path, cell_name, MatchingError)


def flat(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()


def extract(layout, cell):
    """Every gate finger and rppd body of the cell with its nets, found by connectivity up to the labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    drawn = {key: l2n.make_polygon_layer(layout.layer(*key), f"{key[0]}_{key[1]}")
             for key in (ACTIV, GATPOLY, CONT, PSD, SALBLOCK, POLYRES) + METALS + VIAS}
    labels = [l2n.make_text_layer(layout.layer(key[0], TEXT), f"{key[0]}_{TEXT}") for key in METALS]

    # DEVICE LAYERS
    poly = drawn[GATPOLY]
    gate = drawn[ACTIV] & poly
    diffusion = drawn[ACTIV] - poly
    derived = {"ngate": gate - drawn[PSD], "pgate": gate & drawn[PSD], "nsd": diffusion - drawn[PSD],
               "psd": diffusion & drawn[PSD], "body": drawn[POLYRES] & drawn[SALBLOCK] & drawn[PSD]}
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("RPPD", 1.0),   # only the heads matter here
                        {"R": derived["body"], "C": poly})

    # CONNECTIVITY
    conductors = [poly, derived["nsd"], derived["psd"], drawn[CONT]] + [drawn[key] for key in METALS + VIAS]
    for region in conductors:
        l2n.connect(region)
    for region in (poly, derived["nsd"], derived["psd"]):
        l2n.connect(region, drawn[CONT])
    l2n.connect(derived["nsd"], derived["psd"])
    l2n.connect(drawn[CONT], drawn[METALS[0]])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(drawn[lower], drawn[via])
        l2n.connect(drawn[via], drawn[upper])
    for metal, text in zip(METALS, labels):
        l2n.connect(drawn[metal], text)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise MatchingError(f"cell {cell.name} holds no devices")
    check_ports(circuit, cell.name)

    # GEOMETRY OF EACH DEVICE
    # The extractors put each device's origin at the centre of its gate or body box, which finds its polygon.
    shapes = {}
    for key, region in (("MOS", flat(layout, cell, ACTIV) & flat(layout, cell, GATPOLY)),
                        ("RPPD", flat(layout, cell, POLYRES) & flat(layout, cell, SALBLOCK) & flat(layout, cell, PSD))):
        for polygon in region.each():
            centre = polygon.bbox().center()
            shapes[(key, centre.x, centre.y)] = polygon
    pieces = []
    for device in circuit.each_device():
        name = device.device_class().name
        origin = device.trans.disp
        key = ("RPPD" if name == "RPPD" else "MOS", round(origin.x / layout.dbu), round(origin.y / layout.dbu))
        if key not in shapes:
            raise MatchingError(f"{name} device at ({origin.x:.3f}, {origin.y:.3f}) um has no gate or body polygon")
        polygon = shapes[key]
        area, x, y = centroid(polygon, layout.dbu)
        box = polygon.bbox().to_dtype(layout.dbu)

        def net(terminal):
            found = device.net_for_terminal(terminal)
            return found.expanded_name() if found else "(open)"

        if name == "RPPD":
            gate_net, ends = "", (net("A"), net("B"))
        else:
            gate_net, ends = net("G"), (net("S"), net("D"))
        pieces.append(Piece(name.lower(), gate_net, ends, x, y, area, box.left, box.bottom, box.right, box.top))
    return pieces


def check_ports(circuit, cell_name):
    """Every port named by exactly one net, and no net named by two ports."""
    named = defaultdict(list)
    for net in circuit.each_net():
        names = [name for name in (net.name or "").split(",") if name]
        ports = [name for name in names if name in PORTS]
        if len(ports) > 1:
            raise MatchingError(f"labels {' and '.join(ports)} name one net in cell {cell_name}")
        for name in names:
            named[name].append(net)
    missing = [port for port in PORTS if port not in named]
    if missing:
        raise MatchingError(f"cell {cell_name} has no label for port {' '.join(missing)}")
    split = [port for port in PORTS if len(named[port]) > 1]
    if split:
        raise MatchingError(f"label {split[0]} names {len(named[split[0]])} separate nets in cell {cell_name}")


# NAMING THE MEMBERS BY THEIR NETS
@dataclass
class Member:
    name: str
    nets: str      # as printed
    pieces: list


def single(found, what):
    if len(found) != 1:
        listed = " ".join(sorted(found)) or "none"
        raise MatchingError(f"{what}: expected one net, found {listed}")
    return next(iter(found))


def internal_nets(pieces):
    """SA, SB, TAIL, PB, and the diode, diode source (where it is not VSS) and bit nets of each trim DAC, found
    by what they connect."""
    def others(kind, gate, net):
        return {piece.other(net) for piece in pieces if piece.kind == kind and piece.gate == gate and net in piece.ends}

    nets = {}
    for name, pairs in (("SA", (("LOP", "IFN"), ("LON", "IFP"))), ("SB", (("LON", "IFN"), ("LOP", "IFP")))):
        found = [single(others("nmos", gate, drain), f"source of the quad fingers with gate {gate} and drain {drain}")
                 for gate, drain in pairs]
        if found[0] != found[1]:
            raise MatchingError(f"quad sources {found[0]} and {found[1]} should both be {name}")
        nets[name] = found[0]
    if nets["SA"] == nets["SB"]:
        raise MatchingError(f"the quad pairs share their source net {nets['SA']}")

    tails = {single(others("pmos", gate, nets[drain]), f"source of the RF fingers with gate {gate} on {drain}")
             for gate, drain in (("RFP", "SA"), ("RFN", "SB"))}
    nets["TAIL"] = single(tails, "common source of the RF pair")
    nets["PB"] = single({piece.gate for piece in pieces
                         if piece.kind == "pmos" and set(piece.ends) == {nets["TAIL"], "VDD"}}, "gate of the tail")

    # TRIM DACS
    # A DAC's diode net is the one whose units' drains meet its own magnitude switches. The diode units' sources
    # are on VSS, or on a net that an rppd joins to VSS when the DAC has source degeneration.
    def unit_drains(diode):
        return {piece.other("VSS") for piece in pieces
                if piece.kind == "nmos" and piece.gate == diode and "VSS" in piece.ends} - {diode}

    def switched(port):
        return {net for piece in pieces if piece.kind == "nmos" and piece.gate == port for net in piece.ends}

    grounds = {"VSS"} | {piece.other("VSS") for piece in pieces
                         if piece.kind == "rppd" and "VSS" in piece.ends and piece.other("VSS") not in PORTS}
    diodes = {piece.gate for piece in pieces if piece.kind == "nmos" and piece.gate in piece.ends
              and piece.other(piece.gate) in grounds and piece.gate not in PORTS}
    for _, _, node, stem in DACS:
        owners = {diode for diode in diodes
                  if any(unit_drains(diode) & switched(f"{stem}{bit}") for bit in BITS)}
        diode = nets[f"{node}ND"] = single(owners, f"diode net of the units switched by {stem}{BITS[0]} to "
                                                   f"{stem}{BITS[-1]}")
        source = single({piece.other(diode) for piece in pieces if piece.kind == "nmos" and piece.gate == diode
                         and diode in piece.ends}, f"source of the diode units on {diode}")
        if source != "VSS":
            nets[f"{node}NS"] = source
        drains = unit_drains(diode)
        for bit in BITS:
            nets[f"{node}U{bit}"] = single(switched(f"{stem}{bit}") & drains, f"trim units switched by {stem}{bit}")
        unnamed = drains - {nets[f"{node}U{bit}"] for bit in BITS}
        if unnamed:
            raise MatchingError(f"trim units on {' '.join(sorted(unnamed))} meet no {stem} switch")
    stray = diodes - {nets[f"{node}ND"] for _, _, node, _ in DACS}
    if stray:
        raise MatchingError(f"trim units on the diode net {' '.join(sorted(stray))} meet no magnitude switch")
    return nets


def transistors(pieces, kind, members, shown):
    """Members given as (name, gate, drain, source); a finger belongs to one when gate and both ends agree."""
    found = []
    for name, gate, drain, source in members:
        chosen = [piece for piece in pieces
                  if piece.kind == kind and piece.gate == gate and sorted(piece.ends) == sorted((drain, source))]
        text = " ".join(f"{terminal} {shown.get(net, net)}" for terminal, net in zip("gds", (gate, drain, source)))
        found.append(Member(name, text, chosen))
    return found


def loads(pieces, shown):
    """rppd segments chained from each output to VDD through nets that are no port."""
    segments = [piece for piece in pieces if piece.kind == "rppd"]
    found = []
    for name, output in (("RLP", "IFP"), ("RLN", "IFN")):
        chain, reached, frontier = [], {output}, [output]
        while frontier:
            net = frontier.pop()
            for piece in segments:
                if net in piece.ends and piece not in chain:
                    chain.append(piece)
                    far = piece.other(net)
                    if far not in PORTS and far not in reached:
                        reached.add(far)
                        frontier.append(far)
        if not any("VDD" in piece.ends for piece in chain):
            raise MatchingError(f"the rppd segments from {output} ({len(chain)}) do not reach VDD")
        links = " ".join(sorted(shown.get(net, net) for net in reached - {output}))
        found.append(Member(name, f"VDD to {output}" + (f" through {links}" if links else ""), chain))
    return found


@dataclass
class Group:
    name: str
    rail: str
    members: list
    pairings: tuple = ()    # (label, first members, second members)
    interdigitated: bool = False


def groups(pieces):
    nets = internal_nets(pieces)
    shown = {net: name for name, net in nets.items()}
    sa, sb, tail = nets["SA"], nets["SB"], nets["TAIL"]
    quad = transistors(pieces, "nmos", [("M1", "LOP", "IFN", sa), ("M2", "LON", "IFP", sa),
                                        ("M3", "LON", "IFN", sb), ("M4", "LOP", "IFP", sb)], shown)
    pairings = (("M1+M2 (SA) against M3+M4 (SB)", ("M1", "M2"), ("M3", "M4")),
                ("M1+M3 (IFN) against M2+M4 (IFP)", ("M1", "M3"), ("M2", "M4")),
                ("M1+M4 (LOP) against M2+M3 (LON)", ("M1", "M4"), ("M2", "M3")))
    rf_pair = [("M5", "RFP", sa, tail), ("M6", "RFN", sb, tail)]
    sinks = [("M8", "IBIAS", sa, "VSS"), ("M9", "IBIAS", sb, "VSS")]
    dacs = []
    for group, prefix, node, _ in DACS:
        diode = nets[f"{node}ND"]
        units = [(f"{prefix}D", diode, diode, nets.get(f"{node}NS", "VSS"))] + [
            (f"{prefix}U{bit}", diode, nets[f"{node}U{bit}"], "VSS") for bit in BITS]
        dacs.append(Group(group, "VSS", transistors(pieces, "nmos", units, shown)))
    return nets, [
        Group("quad", "VSS", quad, pairings),
        Group("rf_pair", "VDD", transistors(pieces, "pmos", rf_pair, shown)),
        Group("tail", "VDD", transistors(pieces, "pmos", [("M7", nets["PB"], tail, "VDD")], shown)),
        Group("sinks", "VSS", transistors(pieces, "nmos", sinks, shown)),
        Group("loads", "VSS", loads(pieces, shown), interdigitated=True),
        *dacs,
    ]


# ROWS AND DUMMIES
def dummies(line, start, step, rail, length, reach):
    """Rail-tied pieces of the members' length that continue the row outward from line[start]."""
    count, index = 0, start
    while 0 <= index + step < len(line):
        left, right = sorted((line[index], line[index + step]), key=lambda piece: piece.x)
        candidate = line[index + step]
        if not candidate.tied_to(rail) or candidate.length != length or gap(left, right) > reach:
            break
        count += 1
        index += step
    return count


def gap(left, right):
    return round(right.left - left.right, 3)


def rows(group, pieces):
    """Each band of the group's pieces: its order, member count and the dummies at both ends."""
    owner = {piece: member.name for member in group.members for piece in member.pieces}
    letters = {member.name: chr(ord("A") + index) for index, member in enumerate(group.members)}
    bands = defaultdict(list)
    for piece in pieces:
        bands[piece.band].append(piece)
    found = []
    for band in sorted({piece.band for piece in owner}, key=lambda key: (key[1], key[2])):
        line = sorted(bands[band], key=lambda piece: piece.x)
        places = [index for index, piece in enumerate(line) if piece in owner]
        first, last = places[0], places[-1]
        gaps = [gap(line[index], line[index + 1]) for index in range(first, last)]
        reach = max(gaps) if gaps else line[first].length
        left = dummies(line, first, -1, group.rail, line[first].length, reach)
        right = dummies(line, last, +1, group.rail, line[last].length, reach)
        order = "".join(letters.get(owner.get(piece), "?") for piece in line[first:last + 1])
        found.append({"bottom": band[1], "top": band[2], "members": len(places), "left": left, "right": right,
                      "order": "X" * left + order + "X" * right, "x": (line[first].left, line[last].right)})
    return found


def interleaved(order):
    """True when the row's letters, dummies (X) left out, change at least twice from one piece to the next.

    ABBA and ABAB pass and AABB fails, so a member can still stand in one block, as B does in ABBA. A piece of
    no member reads ? and counts as a letter too.
    """
    letters = [letter for letter in order if letter != "X"]
    return sum(1 for first, second in zip(letters, letters[1:]) if first != second) >= 2


# GUARD RINGS
def enclosing(taps, gates):
    """The first tap polygon whose outline, holes filled, holds every gate, and the gates that no tap holds."""
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (gates - filled).is_empty():
            return polygon, db.Region()
    outside = gates.dup()
    for polygon in taps.each():
        filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if polygon.holes():
            outside -= filled
    return None, outside


def rings(layout, cell):
    activ, psd, nwell = flat(layout, cell, ACTIV), flat(layout, cell, PSD), flat(layout, cell, NWELL)
    gate = activ & flat(layout, cell, GATPOLY)
    ptap = ((activ & psd) - nwell).merged()
    ntap = ((activ & nwell) - psd).merged()
    dbu = layout.dbu
    lines, failures = [], []

    def place(region):
        centre = next(region.each()).bbox().center().to_dtype(dbu)
        return f"({centre.x:.3f}, {centre.y:.3f}) um"

    def fail(text):
        lines.append(text + "  FAIL")
        failures.append(text)

    cases = [("ptap1", ptap, gate - psd, "NMOS", "cell")]
    wells = list(nwell.each())
    for index, well in enumerate(wells):
        inside = (gate & psd).inside(db.Region(well))
        if not inside.is_empty():
            name = "NWell" if len(wells) == 1 else f"NWell {index + 1}"
            cases.append(("ntap1", ntap.inside(db.Region(well)), inside, "PMOS", name))
    stray = (gate & psd).outside(nwell)
    if not stray.is_empty():
        fail(f"{stray.count()} PMOS gates lie outside every NWell, one at {place(stray)}")

    for tap, shapes, gates, kind, where in cases:
        if gates.is_empty():
            fail(f"no {kind} gates in the {where}")
            continue
        ring, outside = enclosing(shapes, gates)
        if ring is None:
            fail(f"{tap} ring of the {where}: no closed {tap} shape encloses all {gates.count()} {kind} gates, "
                 f"{outside.count()} stand outside every closed one, one at {place(outside)}")
            continue
        box = ring.bbox().to_dtype(dbu)
        lines.append(f"{tap} ring of the {where}: one closed shape, box {box.width():.3f} x {box.height():.3f} um, "
                     f"encloses all {gates.count()} {kind} gates  pass")
    return lines, failures


# REPORT
def check(gds, cell_name="gilbert"):
    """The check's report lines and its failures."""
    layout, cell = read(gds, cell_name)
    pieces = extract(layout, cell)
    nets, found = groups(pieces)
    lines = [f"matching check of {gds}, cell {cell_name}",
             "Centroid: mean of the gate (rppd: body) centroids weighted by their area. Separation: greatest "
             "distance between the centroids of the members of a group, and for the quad between the centroids "
             f"of the pair sums. Limit {LIMIT:.3f} um.",
             "Ports: " + " ".join(PORTS),
             "Internal nets: " + ", ".join(f"{name} = {net}" for name, net in nets.items()), ""]
    failures = []

    def judge(text, failed):
        lines.append(f"  {text}  {'FAIL' if failed else 'pass'}")
        if failed:
            failures.append(text)

    for group in found:
        letters = ", ".join(f"{chr(ord('A') + index)} = {member.name}" for index, member in enumerate(group.members))
        lines.append(f"{group.name} (rows read {letters}, X = dummy)")
        unit = "segments" if group.name == "loads" else "fingers"
        centres = {}
        for member in group.members:
            if not member.pieces:
                judge(f"{group.name} {member.name} ({member.nets}): no {unit} found", True)
                continue
            centres[member.name] = weighted_centre(member.pieces)
            area = sum(piece.area for piece in member.pieces)
            x, y = centres[member.name]
            lines.append(f"  {member.name:5s} {member.nets:26s} {unit} {len(member.pieces):3d}  area {area:9.3f} um2  "
                         f"centroid ({x:.4f}, {y:.4f}) um")
        if len(centres) > 1:
            distance, first, second = greatest_separation(centres)
            between = f" ({first} to {second})" if round(distance, 4) > 0 else ""
            judge(f"{group.name} separation {distance:.4f} um{between}", distance > LIMIT)
        by_name = {member.name: member.pieces for member in group.members}
        for label, one, other in group.pairings:
            if all(by_name[name] for name in one + other):
                distance = math.dist(weighted_centre(by_name[one[0]] + by_name[one[1]]),
                                     weighted_centre(by_name[other[0]] + by_name[other[1]]))
                judge(f"{group.name} pairing {label}: {distance:.4f} um", distance > LIMIT)
        for row in rows(group, pieces):
            text = (f"{group.name} row y {row['bottom']:.3f} to {row['top']:.3f} um, x {row['x'][0]:.3f} to "
                    f"{row['x'][1]:.3f} um: {row['members']} member {unit}, dummy {unit} {row['left']} left and "
                    f"{row['right']} right, order {row['order']}")
            judge(text, row["left"] == 0 or row["right"] == 0)
            if group.interdigitated:
                judge(f"{group.name} row y {row['bottom']:.3f} um interdigitated ({row['order']})",
                      not interleaved(row["order"]))
        lines.append("")

    lines.append("guard rings")
    ring_lines, ring_failures = rings(layout, cell)
    lines += [f"  {line}" for line in ring_lines]
    failures += ring_failures
    count = f"{len(failures)} failure{'s' if len(failures) > 1 else ''}"
    lines += ["", f"result: FAIL, {count}" if failures else "result: PASS"]
    return lines, failures


# COMMAND
def command(arguments):
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    try:
        lines, failures = check(arguments.gds, arguments.cell)
    except MatchingError as error:
        report.write_text(f"matching check of {arguments.gds}, cell {arguments.cell}\nresult: FAIL, {error}\n")
        sys.exit(f"glamix check matching: {error}")
    text = "\n".join(lines) + "\n"
    report.write_text(text)
    print(text, end="")
    print(f"wrote {report}")
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        sys.exit(f"glamix check matching: {failures[0]}{more}")


def register(checks):
    parser = checks.add_parser("matching", help="centroids, dummies, load order and guard rings, read from the GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/gilbert.gds")
    parser.add_argument("--cell", default="gilbert")
    parser.add_argument("--report", default="build/checks/matching.txt")
    parser.set_defaults(run=command)
