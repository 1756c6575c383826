import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, SALBLOCK, NWELL, POLYRES = (1, 0), (5, 0), (6, 0), (14, 0), (28, 0), (31, 0), (128, 0)
METAL1, VIA1, METAL2, METAL2_TEXT = (8, 0), (19, 0), (10, 0), (10, 25)

PORTS = ["VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS", "TSIGN", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "FSIGN", "FTRIM3", "FTRIM2", "FTRIM1", "FTRIM0"]
INTERNAL = ["SA", "SB", "TAIL", "PB", "ND", "U3", "U2", "U1", "U0", "DOUT", "FND", "FU3", "FU2", "FU1", "FU0", "FDOUT",
            "JP", "JN"]

PITCH = 3.0          # unit to unit in a row
ROW_SPACE = 6.0      # last unit of a row to the first of the next
TRACK_BOTTOM = 6.0   # lowest Metal2 track, above every row
TRACK_PITCH = 0.6
RESISTOR_LENGTH = 3.0

# One row per group: kind, width (rppd: body width), gate length, order, nets of each letter.
# A transistor letter is (gate, source, drain); an rppd letter lists the heads of its segments in order.
ROWS = {
    "quad": ("nmos", 1.0, 0.5, "XABCDDCBAX", {"A": ("LOP", "SA", "IFN"), "B": ("LON", "SA", "IFP"),
                                             "C": ("LON", "SB", "IFN"), "D": ("LOP", "SB", "IFP")}),
    "sinks": ("nmos", 1.5, 1.0, "XABBAX", {"A": ("IBIAS", "VSS", "SA"), "B": ("IBIAS", "VSS", "SB")}),
    "trim_dac": ("nmos", 1.2, 1.0, "XD3210123DX", {"D": ("ND", "VSS", "ND"), "3": ("ND", "VSS", "U3"),
                                                   "2": ("ND", "VSS", "U2"), "1": ("ND", "VSS", "U1"),
                                                   "0": ("ND", "VSS", "U0")}),
    "switches": ("nmos", 0.8, 0.5, "3210", {str(bit): (f"TRIM{bit}", f"U{bit}", "DOUT") for bit in range(4)}),
    # The feedthrough DAC's units are wider than the output trim's, so that each DAC has a band of its own.
    "ft_trim_dac": ("nmos", 1.3, 1.0, "XD3210123DX", {"D": ("FND", "VSS", "FND"), "3": ("FND", "VSS", "FU3"),
                                                      "2": ("FND", "VSS", "FU2"), "1": ("FND", "VSS", "FU1"),
                                                      "0": ("FND", "VSS", "FU0")}),
    "ft_switches": ("nmos", 0.8, 0.5, "3210", {str(bit): (f"FTRIM{bit}", f"FU{bit}", "FDOUT") for bit in range(4)}),
    "loads": ("rppd", 2.0, None, "XABBAX", {"A": [("VDD", "JP"), ("JP", "IFP")], "B": [("VDD", "JN"), ("JN", "IFN")]}),
    "rf_pair": ("pmos", 1.1, 0.5, "XABBAX", {"A": ("RFP", "TAIL", "SA"), "B": ("RFN", "TAIL", "SB")}),
    "tail": ("pmos", 0.9, 0.5, "XTTTX", {"T": ("PB", "VDD", "TAIL")}),
}
# Source degeneration of the output trim: the diode units' sources on NS, and an rppd from NS to VSS after them.
DEGENERATION = ("rppd", 1.5, None, "R", {"R": [("NS", "VSS")]})


class Drawing:
    def __init__(self, cell, internal=INTERNAL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.tracks = {net: TRACK_BOTTOM + index * TRACK_PITCH for index, net in enumerate(PORTS + internal)}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def riser(self, x, y, net):
        """Cont at (x, y), Metal1 up to the net's track, Via1 onto it."""
        track = self.tracks[net]
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.1, y - 0.1, x + 0.1, track + 0.2)
        self.box(VIA1, x - 0.1, track, x + 0.1, track + 0.2)

    def transistor(self, kind, x, width, length, gate, source, drain):
        self.box(ACTIV, x - 1.0, 0.0, x + 1.0, width)
        self.box(GATPOLY, x - length / 2, -0.2, x + length / 2, width + 0.6)
        self.box(GATPOLY, x - 0.2, width + 0.3, x + 0.2, width + 0.7)
        if kind == "pmos":
            self.box(PSD, x - 1.1, -0.3, x + 1.1, width + 0.3)
        self.riser(x - 0.8, width / 2, source)
        self.riser(x, width + 0.5, gate)
        self.riser(x + 0.8, width / 2, drain)

    def resistor(self, x, width, first, second):
        self.box(POLYRES, x - width / 2, 0.0, x + width / 2, RESISTOR_LENGTH)
        self.box(SALBLOCK, x - width / 2 - 0.2, 0.0, x + width / 2 + 0.2, RESISTOR_LENGTH)
        self.box(PSD, x - width / 2 - 0.2, -0.6, x + width / 2 + 0.2, RESISTOR_LENGTH + 0.6)
        self.box(GATPOLY, x - width / 2, -0.5, x + width / 2, 0.0)
        self.box(GATPOLY, x - width / 2, RESISTOR_LENGTH, x + width / 2, RESISTOR_LENGTH + 0.5)
        self.riser(x - 0.6, -0.25, first)
        self.riser(x + 0.6, RESISTOR_LENGTH + 0.25, second)

    def strap(self, first, second):
        """Metal1 from one net's track to another's left of every row, with Via1 at both ends."""
        low, high = sorted((self.tracks[first], self.tracks[second]))
        self.box(METAL1, -1.9, low, -1.7, high + 0.2)
        self.box(VIA1, -1.9, low, -1.7, low + 0.2)
        self.box(VIA1, -1.9, high, -1.7, high + 0.2)

    def ring(self, x0, y0, x1, y1, width, gap, implant):
        """A closed tap ring, or one with a gap of `gap` um in its right side."""
        pieces = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width)]
        middle = (y0 + y1) / 2
        if gap:
            pieces += [(x1 - width, y0 + width, x1, middle), (x1 - width, middle + gap, x1, y1 - width)]
        else:
            pieces.append((x1 - width, y0 + width, x1, y1 - width))
        for piece in pieces:
            self.box(ACTIV, *piece)
            if implant:
                self.box(PSD, *piece)


def write(path, orders=None, shifts=None, lengths=None, gaps=None, drop_label=None, shorts=(), degenerated=False,
          cell="gilbert"):
    """A miniature multiplier cell with every matched group; returns the x of each row's first unit.

    orders replaces a row's order, shifts moves every unit of a letter, or one unit by its index, by dx um
    ({row: {letter or index: dx}}),
    lengths sets the gate length of single units ({row: {index: um}}), gaps opens the "ptap" or "ntap" ring,
    shorts joins the tracks of each pair of nets, and degenerated puts the output trim's diode sources on NS.
    """
    orders, shifts, lengths, gaps = orders or {}, shifts or {}, lengths or {}, gaps or {}
    rows = {}
    for name, row in ROWS.items():
        rows[name] = row
        if degenerated and name == "trim_dac":
            kind, width, length, order, letters = row
            rows[name] = (kind, width, length, order, dict(letters, D=("ND", "NS", "ND")))
            rows["degeneration"] = DEGENERATION
    drawing = Drawing(cell, INTERNAL + ["NS"] if degenerated else INTERNAL)
    origins = {}
    x = 0.0
    nwell_left = None
    for name, (kind, width, length, order, letters) in rows.items():
        order = orders.get(name, order)
        if kind == "pmos" and nwell_left is None:
            x += 4.0
            nwell_left = x - 3.0
        origins[name] = x
        used = {}
        for index, letter in enumerate(order):
            offsets = shifts.get(name, {})
            centre = x + index * PITCH + offsets.get(index, offsets.get(letter, 0.0))
            if kind == "rppd":
                heads = ("VSS", "VSS") if letter == "X" else letters[letter][used.get(letter, 0)]
                used[letter] = used.get(letter, 0) + 1
                drawing.resistor(centre, width, *heads)
                continue
            rail = "VDD" if kind == "pmos" else "VSS"
            nets = (rail, rail, rail) if letter == "X" else letters[letter]
            drawing.transistor(kind, centre, width, lengths.get(name, {}).get(index, length), *nets)
        x += len(order) * PITCH + ROW_SPACE
    right = x - ROW_SPACE

    # WELL AND RINGS
    drawing.box(NWELL, nwell_left - 0.5, -2.0, right + 0.5, 3.0)
    drawing.ring(nwell_left, -1.5, right, 2.5, 0.4, gaps.get("ntap"), implant=False)
    top = TRACK_BOTTOM + len(drawing.tracks) * TRACK_PITCH + 1.0
    drawing.ring(-3.0, -3.0, right + 2.0, top, 0.5, gaps.get("ptap"), implant=True)

    # TRACKS AND LABELS
    for net, y in drawing.tracks.items():
        drawing.box(METAL2, -2.0, y, right, y + 0.2)
        if net in PORTS and net != drop_label:
            drawing.top.shapes(drawing.layout.layer(*METAL2_TEXT)).insert(db.DText(net, db.DTrans(-1.5, y + 0.1)))
    for first, second in shorts:
        drawing.strap(first, second)
    drawing.layout.write(str(path))
    return origins
