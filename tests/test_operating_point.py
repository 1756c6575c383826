import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "gilbert"))

import firstcut  # noqa: E402

RPPD_SHEET = 260.0  # ohm per square of the kit's rppd body


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    sizing = json.loads((ROOT / "designs" / "gilbert" / "sizing.json").read_text())
    typical = next(corner for corner in firstcut.corners() if corner["name"] == "tt")
    bias = sizing["bias"]
    folder = tmp_path_factory.mktemp("operating_point")
    return sizing, firstcut.operating_point(sizing, typical, bias["v_locm"], bias["v_rfcm"], folder)


def current(point, name):
    return abs(point[name]["ids"])


def test_currents_add_up_at_the_source_nodes(point):
    _, values = point
    for sink, pair, rf in (("M8", ("M1", "M2"), "M5"), ("M9", ("M3", "M4"), "M6")):
        assert current(values, sink) == pytest.approx(sum(current(values, name) for name in pair) + current(values, rf),
                                                      rel=0.002)


def test_supply_current_by_hand(point):
    sizing, values = point
    loads = sum(current(values, name) for name in ("M1", "M2", "M3", "M4"))
    trim = sum(current(values, name) for name, device in sizing["devices"].items()
               if device["role"] == "trim" and device["model"] == "sg13_lv_pmos")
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
    stack = abs(values["M7"]["vds"]) + abs(values["M5"]["vds"]) + abs(values["M8"]["vds"])
    assert stack == pytest.approx(1.2, abs=0.002)
