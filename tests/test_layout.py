import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from glamix import netlist
from glamix.checks import matching
from glamix.layout import gilbert
from glamix.layout.draw import bar_places
from glamix.sizing import trim

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "gilbert" / "sizing.json"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import degenerated_trim  # noqa: E402

ACTIV, GATPOLY, PSD, POLYRES = (1, 0), (5, 0), (14, 0), (128, 0)
METAL3, METAL3_TEXT = (30, 0), (30, 25)
QUAD = ("M1", "M2", "M3", "M4")
FAULT_M1_W = 144.0   # um, M1 in tests/faults/quad_switch_0p6.patch
UNIT_ROWS = {"trim": 1, "ft_trim": 3}   # rows of each DAC's units, each with a dummy unit at both ends


def draw(sizing_path, out):
    return subprocess.run([sys.executable, "-m", "glamix.cli", "layout", str(sizing_path), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def layout_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "gilbert.gds"
    done = draw(SIZING, out)
    assert done.returncode == 0, done.stderr
    return out


@pytest.fixture(scope="module")
def layout(layout_gds):
    drawn = db.Layout()
    drawn.read(str(layout_gds))
    return drawn


def region(drawn, cell, layer):
    return db.Region(cell.begin_shapes_rec(drawn.layer(*layer)))


def transistors(drawn):
    """(model, total width, length, fingers) of every instance with gates, read from Activ and GatPoly."""
    found = []
    top = drawn.top_cell()
    for instance in top.each_inst():
        cell = instance.cell
        gates = (region(drawn, cell, GATPOLY) & region(drawn, cell, ACTIV)).merged()
        if gates.is_empty():
            continue
        boxes = [polygon.bbox() for polygon in gates.each()]
        lengths = {box.width() for box in boxes}
        assert len(lengths) == 1, f"{cell.name}: fingers of unequal length"
        model = "sg13_lv_pmos" if not (gates - region(drawn, cell, PSD)).merged().count() else "sg13_lv_nmos"
        width = sum(box.height() for box in boxes) * drawn.dbu
        found.append((model, round(width, 3), round(lengths.pop() * drawn.dbu, 3), len(boxes)))
    return found


def wanted_transistors(sizing):
    """(model, w, l, ng) of every PCell: one per unarrayed device, one per unit and dummy of each array."""
    arrayed = {name for array in gilbert.ARRAYS for name in array.letters.values()}
    wanted = Counter((device["model"], round(device["w"], 3), round(device["l"], 3), device["ng"])
                     for name, device in sizing["devices"].items() if device["model"] != "rppd" and name not in arrayed)
    for array in gilbert.ARRAYS:
        device = sizing["devices"][next(iter(array.letters.values()))]
        unit = (device["model"], round(device["w"] / device["ng"] * array.fingers, 3), round(device["l"], 3),
                array.fingers)
        wanted[unit] += sum(len(row) for row in array.rows)
    for role, rows in UNIT_ROWS.items():
        units = trim_units(sizing, role)
        if units:
            wanted[next(iter(Counter((device["model"], round(device["w"], 3), round(device["l"], 3), device["ng"])
                                     for device in units)))] += 2 * rows
    return wanted


def trim_units(sizing, role="trim"):
    """The NMOS of a DAC that share the gate of one of its diode-connected NMOS."""
    trim = [device for device in sizing["devices"].values()
            if device["role"] == role and device["model"] == "sg13_lv_nmos"]
    diodes = {device["nets"][0] for device in trim if device["nets"][0] == device["nets"][1]}
    return [device for device in trim if device["nets"][1] in diodes]


def test_transistors_equal_sizing(layout):
    assert Counter(transistors(layout)) == wanted_transistors(json.loads(SIZING.read_text()))


def test_array_orders_hold_every_finger_once():
    sizing = json.loads(SIZING.read_text())
    for array in gilbert.ARRAYS:
        for letter, name in array.letters.items():
            drawn = sum(row.count(letter) for row in array.rows) * array.fingers
            assert drawn == sizing["devices"][name]["ng"], (array.name, name)
        assert all(row[0] == row[-1] == gilbert.DUMMY for row in array.rows), array.name


def draw_changed(tmp_path, change):
    """The layout of a copy of the sizing, after change(devices)."""
    sizing = json.loads(SIZING.read_text())
    change(sizing["devices"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = tmp_path / "gilbert.gds"
    return draw(path, out), out


def one_more_rf_finger(devices):
    devices["M5"]["w"] = devices["M5"]["w"] / devices["M5"]["ng"] * (devices["M5"]["ng"] + 1)
    devices["M5"]["ng"] += 1


def test_an_order_short_of_a_finger_fails(tmp_path):
    fingers = json.loads(SIZING.read_text())["devices"]["M5"]["ng"]
    done, out = draw_changed(tmp_path, one_more_rf_finger)
    assert done.returncode != 0
    assert f"M5 has {fingers} fingers in the order and ng={fingers + 1}" in done.stderr + done.stdout
    assert not out.exists()


def test_centroid_separation_by_hand():
    fingers = [("P", 0.0, 0.0), ("P", 4.0, 0.0), ("N", 1.0, 0.0), ("N", 1.0, 3.0)]
    assert gilbert.separation(fingers, [["P"], ["N"]]) == pytest.approx(((2 - 1) ** 2 + 1.5 ** 2) ** 0.5)
    assert gilbert.separation(fingers, [["N"], ["P"]]) == pytest.approx(((2 - 1) ** 2 + 1.5 ** 2) ** 0.5)
    assert gilbert.separation(fingers, [["P", "N"], ["N", "P"]]) == 0.0
    with pytest.raises(ValueError, match="no fingers of Q"):
        gilbert.separation(fingers, [["P"], ["Q"]])


def test_matched_groups_share_their_centroids():
    found = gilbert.separations(json.loads(SIZING.read_text()))
    assert set(found) == set(gilbert.MATCHED)
    assert all(value < 0.05 for value in found.values()), found


def unit_boxes(layout, units):
    """Boxes of the PCells of the units' size."""
    size = {(device["w"], device["l"]) for device in units}
    assert len(size) == 1
    w, l = size.pop()
    found = []
    for instance in layout.top_cell().each_inst():
        gates = (region(layout, instance.cell, GATPOLY) & region(layout, instance.cell, ACTIV)).merged()
        boxes = [polygon.bbox() for polygon in gates.each()]
        if len(boxes) == 1 and (boxes[0].height() * layout.dbu, boxes[0].width() * layout.dbu) == pytest.approx((w, l)):
            found.append(instance.dbbox())
    return found


def unit_rows(layout, units):
    """PCells of the units' size, counted by the height of their row, bottom up."""
    rows = Counter(round(box.bottom, 3) for box in unit_boxes(layout, units))
    return [rows[bottom] for bottom in sorted(rows)]


def test_trim_units_in_one_row_and_feedthrough_units_in_three(layout):
    sizing = json.loads(SIZING.read_text())
    output, feedthrough = trim_units(sizing, "trim"), trim_units(sizing, "ft_trim")
    assert {(device["w"], device["l"]) for device in output} == {(device["w"], device["l"]) for device in feedthrough}
    rows = unit_rows(layout, output + feedthrough)
    # The output row stands in the left column below the three feedthrough rows above the NWell.
    assert rows[0] == len(output) + 2
    assert len(rows) == 4 and rows[1] == rows[3]
    assert sum(rows[1:]) == len(feedthrough) + 6


def test_folded_rows_share_one_centroid():
    sizing = json.loads(SIZING.read_text())
    plan = gilbert.Floorplan(sizing)
    units, _ = gilbert.trim_groups(plan, "ft_trim")
    rows = gilbert.folded_orders(plan, units)
    assert sorted(name for row in rows for name in row) == sorted(units)
    letters = [[plan.devices[name]["nets"][0] for name in row] for row in rows]
    assert letters[0] == letters[2]
    assert all(row == row[::-1] for row in letters)
    # MFU0 alone stands at the centre of the middle row.
    assert letters[1][len(letters[1]) // 2] == "FU0" and sum(row.count("FU0") for row in letters) == 1


def test_two_odd_unit_groups_cannot_fold():
    sizing = json.loads(SIZING.read_text())
    sizing["devices"]["MFU2_0"]["nets"][0] = "FU1"   # FU2 and FU1 hold three units each, FU0 one
    plan = gilbert.Floorplan(sizing)
    units, _ = gilbert.trim_groups(plan, "ft_trim")
    with pytest.raises(RuntimeError, match="more than one unit group of odd count"):
        gilbert.folded_orders(plan, units)


def draws_every_transistor(tmp_path, sizing):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = tmp_path / "gilbert.gds"
    done = draw(path, out)
    assert done.returncode == 0, done.stderr + done.stdout
    drawn = db.Layout()
    drawn.read(str(out))
    assert Counter(transistors(drawn)) == wanted_transistors(sizing)


def test_sizing_without_feedthrough_trim_draws(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["devices"] = {name: device for name, device in sizing["devices"].items() if device["role"] != "ft_trim"}
    del sizing["ft_trim"]
    sizing["ports"] = netlist.ports_of(sizing)
    draws_every_transistor(tmp_path, sizing)


@pytest.mark.parametrize("height, bar", [(1.64, 0.6), (1.635, 0.31), (0.96, 0.31)])
def test_bars_of_a_short_active_stay_apart(height, bar):
    bars = bar_places(0.0, height)
    (d0, d1), (s0, s1) = bars["d"], bars["s"]
    assert (d1 - d0, s1 - s0) == pytest.approx((bar, bar))
    assert 0.05 - 1e-9 <= d0 and s1 <= height - 0.05 + 1e-9
    assert s0 - d1 >= 0.24 - 1e-9


def test_active_too_short_for_its_bars_fails():
    with pytest.raises(ValueError, match="active 0.950 um high has no room"):
        bar_places(0.0, 0.95)


def test_trim_pmos_beside_column_rows(layout):
    sizing = json.loads(SIZING.read_text())
    pmos = [device for device in sizing["devices"].values() if device["model"] == "sg13_lv_pmos"]
    trim = {(device["w"], device["l"], device["ng"]) for device in pmos if device["role"] in UNIT_ROWS}
    own = {(device["w"], device["l"], device["ng"]) for device in pmos if device["role"] not in UNIT_ROWS}
    assert {(1.0, 1.0, 1)} < trim, "the feedthrough reference MFR is 1 um wide"
    assert not trim & own
    guests, rows = [], []
    for instance in layout.top_cell().each_inst():
        gates = (region(layout, instance.cell, GATPOLY) & region(layout, instance.cell, ACTIV)).merged()
        if gates.is_empty() or (gates - region(layout, instance.cell, PSD)).merged().count():
            continue
        boxes = [polygon.bbox() for polygon in gates.each()]
        size = (round(sum(box.height() for box in boxes) * layout.dbu, 3), round(boxes[0].width() * layout.dbu, 3),
                len(boxes))
        (guests if size in trim else rows).append(instance.dbbox())
    assert guests
    for guest in guests:
        assert any(row.bottom <= guest.bottom and guest.top <= row.top for row in rows), guest


def resized_trim(bits, dump_w=None):
    """The sizing with its DAC rebuilt for another bit count, and optionally wider dump switches."""
    sizing = json.loads(SIZING.read_text())
    devices = sizing["devices"]
    unit, switch, reference = devices["MTD0"], devices["MTE0"], devices["MTR"]
    wanted = {"unit_w_um": unit["w"], "unit_l_um": unit["l"], "switch_w_um": switch["w"], "switch_l_um": switch["l"],
              "reference_w_um": reference["w"], "diode_units": sizing["trim"]["diode_units"],
              "dummies": sizing["trim"]["dummies"]}
    found = trim.devices(bits, wanted, reference["l"])
    for device in found.values():
        if dump_w and device["model"] == "sg13_lv_pmos" and device["nets"][1].startswith("TRIM"):
            device["w"] = dump_w
    sizing["devices"] = dict({name: device for name, device in devices.items() if device["role"] != "trim"}, **found)
    sizing["trim"] = dict(sizing["trim"], bits=bits)
    sizing["ports"] = netlist.ports_of(sizing)
    return sizing


@pytest.mark.parametrize("bits, dump_w", [(3, None), (5, None), (4, 6.0)])
def test_other_trim_sizes_draw(tmp_path, bits, dump_w):
    draws_every_transistor(tmp_path, resized_trim(bits, dump_w))


def test_loads_equal_sizing(layout):
    sizing = json.loads(SIZING.read_text())
    row = gilbert.LOADS.rows[0]
    wanted = Counter()
    for letter, name in gilbert.LOADS.letters.items():
        device = sizing["devices"][name]
        wanted[(device["w"], round(device["l"] / row.count(letter), 3))] += len(row) / len(gilbert.LOADS.letters)
    assert {name for name, device in sizing["devices"].items() if device["role"] == "load"} == set(
        gilbert.LOADS.letters.values())
    # The trim's degeneration lies flat in one piece
    for device in sizing["devices"].values():
        if device["model"] == "rppd" and device["role"] != "load":
            wanted[(device["l"], device["w"])] += 1
    bodies = region(layout, layout.top_cell(), POLYRES).merged()
    drawn = Counter((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                    for box in (polygon.bbox() for polygon in bodies.each()))
    assert drawn == wanted


# SOURCE DEGENERATION
@pytest.fixture(scope="module")
def degenerated(tmp_path_factory):
    sizing = degenerated_trim.sizing()
    folder = tmp_path_factory.mktemp("degenerated")
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = folder / "gilbert.gds"
    done = draw(path, out)
    assert done.returncode == 0, done.stderr + done.stdout
    return sizing, out


def test_degeneration_lies_below_the_trim_units(degenerated):
    sizing, out = degenerated
    drawn = db.Layout()
    drawn.read(str(out))
    assert Counter(transistors(drawn)) == wanted_transistors(sizing)
    bodies = region(drawn, drawn.top_cell(), POLYRES).merged()
    lying = [box for box in (polygon.bbox().to_dtype(drawn.dbu) for polygon in bodies.each())
             if box.width() > box.height()]
    assert [(round(box.width(), 3), round(box.height(), 3)) for box in lying] == [(degenerated_trim.LENGTH, 0.5)]
    # The output trim's row is the lowest row of units, and RTS lies below it within its length.
    units = unit_boxes(drawn, trim_units(sizing))
    row = [box for box in units if box.bottom == min(unit.bottom for unit in units)]
    assert len(row) == len(trim_units(sizing)) + 2
    assert lying[0].top < row[0].bottom
    assert min(box.left for box in row) <= lying[0].left < lying[0].right <= max(box.right for box in row)


def test_degeneration_joins_the_diode_sources_to_vss(degenerated):
    sizing, out = degenerated
    drawn, cell = matching.read(out, "gilbert")
    pieces = matching.extract(drawn, cell)
    nets = matching.internal_nets(pieces)
    resistors = [piece for piece in pieces if piece.kind == "rppd" and piece.length > piece.top - piece.bottom]
    assert len(resistors) == 1 and set(resistors[0].ends) == {nets["NS"], "VSS"}
    diode = nets["ND"]
    units = [piece for piece in pieces if piece.kind == "nmos" and piece.gate == diode]
    diodes = [piece for piece in units if diode in piece.ends]
    assert len(diodes) == sum(1 for device in sizing["devices"].values() if device["nets"][:3] == ["ND", "ND", "NS"])
    assert all(piece.other(diode) == nets["NS"] for piece in diodes)
    assert all("VSS" in piece.ends for piece in units if piece not in diodes)


def test_degeneration_net_has_no_trunk():
    order = gilbert.Floorplan(degenerated_trim.sizing()).trunk_order()
    assert "NS" not in order and {"ND", "U0", "VSS"} < set(order)


def test_stray_rppd_fails_without_gds(tmp_path):
    def stray(devices):
        devices["RX"] = {"role": "bias", "model": "rppd", "w": 0.5, "l": 10.0, "nets": ["IBIAS", "VSS", "VSS"]}

    done, out = draw_changed(tmp_path, stray)
    assert done.returncode != 0
    assert "RX: an rppd that the floorplan has no place for" in done.stderr + done.stdout
    assert not out.exists()


def test_every_port_labelled_on_metal(layout):
    sizing = json.loads(SIZING.read_text())
    top = layout.top_cell()
    metal = db.Region(top.shapes(layout.layer(*METAL3)))
    labels = {}
    for shape in top.shapes(layout.layer(*METAL3_TEXT)).each():
        point = shape.text.trans.disp
        labels[shape.text.string] = metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
    assert sorted(labels) == sorted(sizing["ports"])
    assert all(count == 1 for count in labels.values()), labels


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{ not json", "not valid JSON"),
])
def test_bad_sizing_fails_without_gds(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    out = tmp_path / "gilbert.gds"
    done = draw(sizing, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_floorplan_refusal_fails_without_gds(tmp_path):
    def bulk_on_vdd(devices):
        devices["M1"]["nets"][3] = "VDD"

    done, out = draw_changed(tmp_path, bulk_on_vdd)
    assert done.returncode != 0
    assert "M1: bulk VDD is not VSS" in done.stderr + done.stdout
    assert not out.exists()


def test_layout_script_imports_without_drawing():
    done = subprocess.run([sys.executable, "-c", "import sys, glamix.layout.gilbert; print('draw' in sys.modules)"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"


# QUAD FINGERS BY THEIR NETS
def quad_fingers(gds):
    """Gate width in um of every finger of M1 to M4, each finger found by its gate, drain and source nets.

    The width is the gate's extent along y, which is the Activ under the GatPoly stripe, so the length across x
    is checked as well to catch a gate drawn the other way round.
    """
    drawn, cell = matching.read(gds, "gilbert")
    pieces = matching.extract(drawn, cell)
    internal = matching.internal_nets(pieces)
    devices = json.loads(SIZING.read_text())["devices"]
    members = []
    for name in QUAD:
        drain, gate, source, _ = devices[name]["nets"]
        members.append((name, gate, drain, internal[source]))
    found = {}
    for member in matching.transistors(pieces, "nmos", members, {}):
        for piece in member.pieces:
            assert piece.length == pytest.approx(devices[member.name]["l"]), (member.name, piece)
            assert piece.area == pytest.approx(piece.length * (piece.top - piece.bottom)), (member.name, piece)
        found[member.name] = sorted(round(piece.top - piece.bottom, 3) for piece in member.pieces)
    return found


def equal_fingers(devices, widths):
    """ng fingers of width w/ng for each quad member, w taken from widths."""
    return {name: [round(widths[name] / devices[name]["ng"], 3)] * devices[name]["ng"] for name in QUAD}


def test_quad_fingers_equal_sizing(layout_gds):
    devices = json.loads(SIZING.read_text())["devices"]
    assert quad_fingers(layout_gds) == equal_fingers(devices, {name: devices[name]["w"] for name in QUAD})


def test_unbalanced_quad_is_drawn(tmp_path):
    """M1 at 0.6 of its width, as the quad_switch_0p6 fault writes it, keeps its fingers, each narrower, and the
    other members keep theirs."""
    devices = json.loads(SIZING.read_text())["devices"]
    assert [devices[name]["w"] for name in QUAD] == [240.0] * 4, "the fault replaces 240 um"
    done, out = draw_changed(tmp_path, lambda changed: changed["M1"].update(w=FAULT_M1_W))
    assert done.returncode == 0, done.stderr + done.stdout
    assert quad_fingers(out) == equal_fingers(devices, {"M1": FAULT_M1_W, "M2": 240.0, "M3": 240.0, "M4": 240.0})


def test_each_layout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    """The kit's PCell library writes one fixed file name in the temporary folder (LY1), so KLayout gets a folder
    of its own on every run, and the folder is gone after the run."""
    from argparse import Namespace

    from glamix import cli

    seen = []

    def fake_run(command, env):
        folder = Path(env["TMPDIR"])
        seen.append((folder, folder.is_dir(), folder.parent == Path(cli.tempfile.gettempdir())))
        Path(command[command.index("-rd") + 3].split("=", 1)[1]).write_text("gds")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cli.subprocess, "run", fake_run)
    for name in ("one.gds", "two.gds"):
        cli.command_layout(Namespace(sizing=str(SIZING), out=str(tmp_path / name)))
    assert [(is_dir, inside) for _, is_dir, inside in seen] == [(True, True), (True, True)]
    assert seen[0][0] != seen[1][0]
    assert not any(folder.exists() for folder, _, _ in seen)


def test_layout_run_that_fails_leaves_no_temporary_folder(tmp_path, monkeypatch):
    from argparse import Namespace

    from glamix import cli

    seen = []

    def fake_run(command, env):
        seen.append(Path(env["TMPDIR"]))
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(cli.subprocess, "run", fake_run)
    with pytest.raises(SystemExit, match="klayout failed"):
        cli.command_layout(Namespace(sizing=str(SIZING), out=str(tmp_path / "none.gds")))
    assert len(seen) == 1 and not seen[0].exists()
