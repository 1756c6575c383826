from pathlib import Path

import pytest

from glamix import characterise, kit, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"

SAVED = ("ids", "gm", "gds", "vgs", "cgg", "cgsol", "cgdol", "cdg")


@pytest.fixture(scope="module")
def built():
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    return tables.Tables(BUILT)


def device_deck(device, process, temp, width, length, vgs, vds, vsb, analysis, fingers=1):
    """One device biased by magnitudes, source at ground, as the sweep decks bias it."""
    sign = 1 if device.endswith("pmos") else -1
    probes = " ".join(characterise.probe(device, name) for name in SAVED)
    return "\n".join([
        f"{device} at one bias",
        f".lib cornerMOSlv.lib {kit.MOS_SECTIONS[process]}",
        f".temp {temp}",
        f"XM1 d g 0 b {device} w={width}u l={length}u ng={fingers}",
        f"vd d 0 {-sign * vds}",
        f"vg g 0 dc {-sign * vgs} ac 1",
        f"vb b 0 {sign * vsb}",
        ".control",
        "op",
        f"print {probes}",
        analysis,
        ".endc",
        ".end",
    ]) + "\n"


def operating_point(folder, device, process, temp, width, length, vgs, vds, vsb, analysis="", fingers=1):
    result = spice.run(device_deck(device, process, temp, width, length, vgs, vds, vsb, analysis, fingers), folder,
                       raw=False)
    values = {name: result.printed[characterise.probe(device, name).lower()] for name in SAVED}
    values["printed"] = result.printed
    return values


# SECOND SIMULATION
# A device of another width at each point, away from the VGS grid. The kit's
# models scale with the width of one finger, so the 37 um device is drawn as
# four fingers of 9.25 um, near the table's 10 um finger.
POINTS = [
    {"device": "sg13_lv_nmos", "process": "ss", "temp": -40, "length": 0.5, "vgs": 0.5637, "vds": 0.6, "vsb": 0.0},
    {"device": "sg13_lv_pmos", "process": "ff", "temp": 125, "length": 1.0, "vgs": 0.6413, "vds": 0.5, "vsb": 0.6},
]
WIDTH = 37.0


def name(point, fingers):
    return f"{point['device']}-{point['process']}-{point['temp']}-ng{fingers}"


def miss(reason):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")


SINGLE_FINGER = miss("one 37 um finger is far from the table's 10 um finger; ID/W is 35% above the table (NMOS point) "
                     "and 76% below it (PMOS point), because the kit's models scale with the width of one finger")
OVERLAP = miss("the overlap capacitance per width of four fingers is a quarter below one finger's, so the "
               "NMOS ft of the 37 um device is 5.6% above the table's")
CASES = [pytest.param(point, 4, id=name(point, 4)) for point in POINTS] + \
    [pytest.param(point, 1, id=name(point, 1), marks=SINGLE_FINGER) for point in POINTS]
FT_CASES = [pytest.param(POINTS[0], 4, id=name(POINTS[0], 4), marks=OVERLAP),
            pytest.param(POINTS[1], 4, id=name(POINTS[1], 4))]


def compare(built, point, fingers, folder):
    direct = operating_point(folder, width=WIDTH, fingers=fingers, **point)
    assert direct["vgs"] == pytest.approx(point["vgs"], abs=1e-6)
    width = WIDTH * 1e-6
    expected = {
        "id_w": direct["ids"] / width,
        "gm_id": direct["gm"] / direct["ids"],
        "gds_id": direct["gds"] / direct["ids"],
        "ft": float(characterise.ft(direct["gm"], direct["cgg"] + direct["cgsol"] + direct["cgdol"],
                                    direct["cdg"] + direct["cgdol"])),
    }
    bias = {key: point[key] for key in ("device", "process", "temp", "length", "vds", "vsb")}
    return expected, built.lookup(**bias, vgs=point["vgs"]), bias


@pytest.mark.parametrize("point, fingers", CASES)
def test_table_agrees_with_an_operating_point_of_another_width(built, point, fingers, tmp_path):
    expected, by_vgs, bias = compare(built, point, fingers, tmp_path / "op")
    for quantity in ("id_w", "gm_id", "gds_id"):
        assert by_vgs[quantity] == pytest.approx(expected[quantity], rel=0.02), quantity
    by_gm_id = built.lookup(**bias, gm_id=expected["gm_id"])
    assert by_gm_id["vgs"] == pytest.approx(point["vgs"], rel=0.02)
    assert by_gm_id["id_w"] == pytest.approx(expected["id_w"], rel=0.02)


@pytest.mark.parametrize("point, fingers", FT_CASES)
def test_table_ft_agrees_with_an_operating_point_of_another_width(built, point, fingers, tmp_path):
    expected, by_vgs, _ = compare(built, point, fingers, tmp_path / "op")
    assert by_vgs["ft"] == pytest.approx(expected["ft"], rel=0.02)


# FT AGAINST AN AC SIMULATION
AC = "ac dec 200 1e8 1e12\nlet gain = abs(i(vd)/i(vg))\nmeas ac unity when gain=1"
AC_POINTS = [
    {"device": "sg13_lv_nmos", "process": "tt", "temp": 27, "length": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.0},
    {"device": "sg13_lv_pmos", "process": "ff", "temp": 125, "length": 1.0, "vgs": 0.7, "vds": 0.6, "vsb": 0.6},
]


@pytest.mark.parametrize("point", AC_POINTS, ids=lambda point: point["device"])
def test_ft_agrees_with_the_unity_current_gain_of_an_ac_run(built, point, tmp_path):
    direct = operating_point(tmp_path / "ac", width=characterise.WIDTH, analysis=AC, **point)
    assert "unity" in direct["printed"], "the AC run found no unity current gain"
    bias = {key: point[key] for key in ("device", "process", "temp", "length", "vds", "vsb")}
    assert built.lookup(**bias, vgs=point["vgs"])["ft"] == pytest.approx(direct["printed"]["unity"], rel=0.05)


def test_the_probe_of_the_plan_reads_8_1_ghz(built):
    found = built.lookup(**{key: AC_POINTS[0][key] for key in ("device", "process", "temp", "length", "vds", "vsb")},
                         vgs=0.6)
    assert found["ft"] == pytest.approx(8.1e9, rel=0.01)
    gate_only = found["gm_id"] * found["id_w"] / (2 * 3.141592653589793 * found["cgg"])
    assert gate_only == pytest.approx(10.0e9, rel=0.01)


# TEMPERATURE OF THE PASSES
def test_every_temperature_pass_is_a_distinct_temperature(built):
    bias = {"device": "sg13_lv_nmos", "process": "tt", "length": 0.5, "vds": 0.6, "vsb": 0.0, "vgs": 0.6}
    vth = [built.lookup(**bias, temp=temp)["vth"] for temp in (-40, 27, 125)]
    assert vth[0] - vth[1] > 0.02 and vth[1] - vth[2] > 0.02


# BETWEEN GRID NODES
# Temperature, length, VDS and VSB all off the grid, with fingers of exactly 10 um.
OFF_GRID = [
    {"device": "sg13_lv_nmos", "process": "tt", "temp": 85, "length": 0.7, "vgs": 0.55, "vds": 0.45, "vsb": 0.35},
    {"device": "sg13_lv_pmos", "process": "tt", "temp": 85, "length": 0.7, "vgs": 0.6, "vds": 0.45, "vsb": 0.35},
]
GDS_BETWEEN = miss("gds/ID is interpolated linearly between VDS nodes 0.1 V apart and reads 4.9% (NMOS) and 6.6% "
                   "(PMOS) high at 85 C, L = 0.7 um, VDS = 0.45 V")
PMOS_ID_BETWEEN = miss("ID/W of the PMOS reads 2.3% high at 85 C, L = 0.7 um, between the nodes of temperature "
                       "and length")
OFF_GRID_CASES = [
    pytest.param(OFF_GRID[0], "id_w", id="nmos-id_w"),
    pytest.param(OFF_GRID[0], "gm_id", id="nmos-gm_id"),
    pytest.param(OFF_GRID[0], "gds_id", id="nmos-gds_id", marks=GDS_BETWEEN),
    pytest.param(OFF_GRID[1], "id_w", id="pmos-id_w", marks=PMOS_ID_BETWEEN),
    pytest.param(OFF_GRID[1], "gm_id", id="pmos-gm_id"),
    pytest.param(OFF_GRID[1], "gds_id", id="pmos-gds_id", marks=GDS_BETWEEN),
]


@pytest.mark.parametrize("point, quantity", OFF_GRID_CASES)
def test_table_between_grid_nodes_agrees_with_an_operating_point(built, point, quantity, tmp_path):
    direct = operating_point(tmp_path / "op", width=40.0, fingers=4, **point)
    expected = {"id_w": direct["ids"] / 40e-6, "gm_id": direct["gm"] / direct["ids"],
                "gds_id": direct["gds"] / direct["ids"]}[quantity]
    bias = {key: point[key] for key in ("device", "process", "temp", "length", "vds", "vsb")}
    assert built.lookup(**bias, vgs=point["vgs"])[quantity] == pytest.approx(expected, rel=0.02)
