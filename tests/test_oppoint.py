from pathlib import Path

import pytest

from glamix import kit, netlist, oppoint, spice
from glamix.sizing import gilbert

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "gilbert" / "sizing.json"
TARGETS = gilbert.load_targets(ROOT / "designs" / "gilbert" / "targets.toml")
LIMITS = ROOT / TARGETS["limits"]
DRIVES = (TARGETS["lo_drive"], TARGETS["rf_drive"])
RPPD_SHEET = 260.0  # ohm per square of the kit's rppd body


@pytest.fixture(scope="module")
def sizing():
    return netlist.load_sizing(SIZING)


@pytest.fixture(scope="module")
def point(sizing, tmp_path_factory):
    typical = oppoint.corner_from("tt", LIMITS)
    return sizing, oppoint.measure(sizing, typical, DRIVES, tmp_path_factory.mktemp("oppoint"))


def current(values, name):
    return abs(values["devices"][name]["ids"])


# BALANCED POINT AT TT
def test_currents_add_up_at_the_source_nodes(point):
    _, values = point
    for sink, pair, rf in (("M8", ("M1", "M2"), "M5"), ("M9", ("M3", "M4"), "M6")):
        assert current(values, sink) == pytest.approx(sum(current(values, name) for name in pair) + current(values, rf),
                                                      rel=0.002)


def test_supply_current_by_hand(point):
    sizing, values = point
    loads = sum(current(values, name) for name in ("M1", "M2", "M3", "M4"))
    trim = sum(current(values, name) for name, device in sizing["devices"].items()
               if device["role"] in ("trim", "ft_trim") and device["model"] == "sg13_lv_pmos")
    by_hand = current(values, "M7") + current(values, "MB3") + trim + loads + 20e-6  # the bench feeds IBIAS from VDD
    assert values["idd"] == pytest.approx(by_hand, rel=0.005)


def test_output_level_by_hand(point):
    sizing, values = point
    load = sizing["devices"]["RLP"]
    resistance = RPPD_SHEET * load["l"] / load["w"]
    drop = resistance * (current(values, "M2") + current(values, "M4"))
    # The kit's contact and head resistance adds a few percent to the body's squares.
    assert 1.2 - values["ifp"] == pytest.approx(drop, rel=0.05)


def test_drain_voltages_add_up_along_the_stack(point):
    """Tail, RF device and sink share VDD, so a swapped sense of any VDS shows here."""
    _, values = point
    stack = abs(values["devices"]["M7"]["vds"]) + abs(values["devices"]["M5"]["vds"]) + \
        abs(values["devices"]["M8"]["vds"])
    assert stack == pytest.approx(1.2, abs=0.002)


# EXCLUSIVE-OR STATES
def test_unlike_states_give_outputs_of_opposite_sign(sizing, tmp_path):
    typical = oppoint.corner_from("tt", LIMITS)
    outputs = {state: oppoint.measure(sizing, typical, DRIVES, tmp_path / state, state) for state in ("pp", "pn")}
    like, unlike = (outputs[state]["ifp"] - outputs[state]["ifn"] for state in ("pp", "pn"))
    assert abs(like) > 0.01 and abs(unlike) > 0.01
    assert like * unlike < 0


# CORNERS
def test_a_corner_of_the_limits_file_by_name():
    assert oppoint.corner_from("ff_hot", LIMITS) == kit.Corner("ff_hot", "ff", 1.32, 125.0, "bcs", "bcs")


def test_a_corner_written_out():
    assert oppoint.corner_from("ss,1.08,125,wcs", LIMITS) == kit.Corner("ss,1.08,125,wcs", "ss", 1.08, 125.0,
                                                                        "wcs", "wcs")


@pytest.mark.parametrize("text", ["tt_warm", "ss,1.08,125", "ss,low,125,wcs"])
def test_a_garbled_corner_fails(text):
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.corner_from(text, LIMITS)


def test_an_unknown_process_fails():
    with pytest.raises(kit.KitError):
        oppoint.corner_from("xx,1.2,27,typ", LIMITS)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(gilbert.TargetError):
        oppoint.corner_from("tt", tmp_path / "nothing.toml")


# RUN AND REPORT
def test_a_run_that_printed_no_device_fails(sizing, tmp_path, monkeypatch):
    printed = {"v(ifp)": 0.9, "v(ifn)": 0.9, "i(vdd)": -1e-3}
    monkeypatch.setattr(spice, "run", lambda deck, folder, raw: spice.Result(folder=folder, log="", printed=printed))
    with pytest.raises(oppoint.OperatingPointError, match=r"printed no @n\.x1\.xm1"):
        oppoint.measure(sizing, oppoint.corner_from("tt", LIMITS), DRIVES, tmp_path)


def test_report_leaves_gm_id_of_a_device_without_current_blank():
    values = {"ids": 0.0, "vds": 0.0, "vdss": 0.125, "vgs": 0.9, "vth": 0.4, "gm": 0.0}
    point = {"idd": 1e-3, "ifp": 0.95, "ifn": 0.95, "devices": {"MTSP": values}}
    lines = oppoint.report(point, kit.Corner("tt", "tt", 1.2, 27.0), "balanced", {"v_locm": 0.56, "v_rfcm": 0.38},
                           DRIVES)
    assert lines[-1] == "| MTSP | 0.0 | 0.900 | 0.000 | 0.125 | -125.0 | 0.000 |  |"
