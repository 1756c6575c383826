import json

import pytest

from glamix import kit, spice
from glamix.sizing import trim
from glamix.tables import Tables
from benches import ROOT, SIZING

BUILT = ROOT / "build" / "tables"
NMOS, PMOS = trim.NMOS, trim.PMOS


def recorded():
    sizing = json.loads(SIZING.read_text())
    devices = sizing["devices"]
    return {"vdd": 1.2, "v_pb": sizing["predicted"]["tt"]["nodes"]["PB"], "v_nd": sizing["trim"]["v_nd"],
            "v_drain": sizing["trim"]["v_unit_drain"], "reference": devices["MTR"], "unit": devices["MTU0_0"],
            "degeneration": devices.get("RTS"), "trim": sizing["trim"]}


def probe(name, model):
    return f"@n.x{name}.n{model}[ids]"


# SECOND SIMULATION AT THE SIZING'S OPERATING POINT
def finger_deck(point):
    """MTR and one unit as drawn and as one 10 um finger at the sizing's biases, then the reference branch."""
    reference, unit = point["reference"], point["unit"]
    mtr = f"{PMOS} w={reference['w']:g}u l={reference['l']:g}u ng=1"
    mtu = f"{NMOS} w={unit['w']:g}u l={unit['l']:g}u ng=1"
    wide_r = f"{PMOS} w=10u l={reference['l']:g}u ng=1"
    wide_u = f"{NMOS} w=10u l={unit['l']:g}u ng=1"
    lines = ["trim DAC devices against the tables", kit.model_lines("tt"), ".temp 27",
             f"vvdd vdd 0 {point['vdd']}", f"vpb pb 0 {point['v_pb']}", f"vnd nd 0 {point['v_nd']}",
             f"vdrain drain 0 {point['v_drain']}",
             f"Xmtr nd pb vdd vdd {mtr}", f"Xwide_r nd pb vdd vdd {wide_r}",
             f"Xmtu drain nd 0 0 {mtu}", f"Xwide_u drain nd 0 0 {wide_u}",
             f"Xbranch_r branch pb vdd vdd {mtr}"]
    source = "0"
    if point["degeneration"] is not None:
        source = "ns"
        lines.append(f"Xbranch_s ns 0 0 rppd w={point['degeneration']['w']:g}u l={point['degeneration']['l']:g}u")
    lines += [f"Xbranch_d{index} branch branch {source} 0 {mtu}" for index in range(6)]
    lines += [f"Xbranch_u drain branch 0 0 {mtu}", ".control", "op",
              f"let mtr = {probe('mtr', PMOS)}", f"let wide_r = {probe('wide_r', PMOS)}",
              f"let mtu = {probe('mtu', NMOS)}", f"let wide_u = {probe('wide_u', NMOS)}",
              f"let branch_r = {probe('branch_r', PMOS)}", f"let branch_u = {probe('branch_u', NMOS)}",
              "let branch_nd = v(branch)",
              "print mtr wide_r mtu wide_u branch_r branch_u branch_nd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    point = recorded()
    assert point["trim"]["diode_units"] == 6 and point["reference"]["ng"] == point["unit"]["ng"] == 1
    printed = spice.run(finger_deck(point), tmp_path_factory.mktemp("fingers"), raw=False).printed
    return point, printed


def table_current(built, point, role, width):
    """The tables' ID/W at the device's bias times a width in um."""
    device = point[role]
    if role == "reference":
        bias = {"vgs": point["vdd"] - point["v_pb"], "vds": point["vdd"] - point["v_nd"]}
    else:
        bias = {"vgs": point["v_nd"], "vds": point["v_drain"]}
    return built.lookup(device["model"], "tt", 27, device["l"], vsb=0.0, **bias)["id_w"] * width * 1e-6


@pytest.fixture(scope="module")
def table():
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    built, point = Tables(BUILT), recorded()
    return lambda role, width: table_current(built, point, role, width)


def listed(reason):
    return pytest.mark.xfail(strict=False, reason=f"listed miss: {reason}")


NARROW = {
    "reference": listed("MTR, one PMOS finger narrower than 10 um at L = 1 um, carries more than the 10 um "
                        "finger tables read at its bias (4.4% more at 3.7 um)"),
    "unit": listed("a unit, one 2 um NMOS finger at L = 8 um, carries 30% less than the 10 um finger tables "
                   "read at its bias"),
}


@pytest.mark.parametrize("role, name", [("reference", "wide_r"), ("unit", "wide_u")])
def test_ten_um_finger_reads_as_its_table(second, table, role, name):
    _, printed = second
    assert printed[name] == pytest.approx(table(role, 10.0), rel=0.02)


@pytest.mark.parametrize("role, name", [pytest.param("reference", "mtr", marks=NARROW["reference"], id="reference"),
                                        pytest.param("unit", "mtu", marks=NARROW["unit"], id="unit")])
def test_drawn_finger_reads_as_its_table(second, table, role, name):
    point, printed = second
    assert printed[name] == pytest.approx(table(role, point[role]["w"]), rel=0.02)


def test_reference_branch_carries_the_sizing_current(second):
    point, printed = second
    assert printed["branch_r"] == pytest.approx(point["trim"]["reference_ua"] * 1e-6, rel=0.02)
    assert printed["branch_nd"] == pytest.approx(point["trim"]["v_nd"], abs=0.005)


def test_unit_of_the_branch_carries_the_sizing_current(second):
    point, printed = second
    assert printed["branch_u"] == pytest.approx(point["trim"]["unit_ua"] * 1e-6, rel=0.02)


def test_sizing_figures_follow_from_reference_and_unit():
    record = recorded()["trim"]
    full = 2 ** record["bits"] - 1
    assert record["range_ua"] == pytest.approx(record["unit_ua"] * full, abs=1e-3)
    assert record["supply_ua"] == pytest.approx(record["reference_ua"] + record["unit_ua"] * full, abs=1e-3)
    assert record["range_ua"] >= record["wanted_range_ua"]
    assert record["step_pct_tt"] < 1.0


# THE SIZING'S OWN DECK
def test_dac_deck_holds_the_drawn_bias_and_trim_devices():
    sizing = json.loads(SIZING.read_text())
    text = trim.deck(sizing["devices"], kit.Corner("tt", "tt", 1.2, 27.0), 20e-6, 0.95, sizing["trim"]["bits"])
    assert "XMTR nd pb vdd vdd sg13_lv_pmos w=1.3u l=1u ng=1\n" in text
    assert "XRTS ns 0 0 rppd w=0.5u l=60.46u\n" in text
    assert "XMTD0 nd nd ns 0 sg13_lv_nmos w=2u l=8u ng=1\n" in text
    assert "XMTU3_7 u3 nd 0 0 sg13_lv_nmos w=2u l=8u ng=1\n" in text
    assert "XMB3 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2\n" in text
    assert "XM1 " not in text and "XRLP " not in text
    assert "vtrim0 trim0 0 1.2\n" in text and "vtsign tsign 0 1.2\n" in text
    assert "ibias vdd ibias 2e-05\n" in text


GOOD = {"reference": 4.2e-6, "msb": 6.0e-6, "v_nd": 0.32, "v_drain": 0.59}


def test_dac_point_reads_the_unit_of_the_largest_bit(tmp_path):
    assert trim.read_point(GOOD, 4, tmp_path) == (4.2e-6, 0.75e-6, 0.32, 0.59)
    assert trim.read_point(GOOD, 3, tmp_path)[1] == pytest.approx(1.5e-6)


@pytest.mark.parametrize("changed, message", [
    ({"msb": None}, "printed no msb"),
    ({"v_nd": float("nan")}, "printed no v_nd"),
    ({"reference": 0.0}, "carries no current"),
    ({"msb": -1e-9}, "carries no current"),
])
def test_dac_point_without_a_figure_fails(tmp_path, changed, message):
    printed = {name: value for name, value in dict(GOOD, **changed).items() if value is not None}
    with pytest.raises(spice.SpiceError, match=message):
        trim.read_point(printed, 4, tmp_path)
