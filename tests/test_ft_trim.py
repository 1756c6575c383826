import copy
import json
import math

import pytest

from glamix import budget, kit, netlist, spice
from glamix.files import read_toml
from glamix.sizing import design, gilbert, trim
from glamix.sizing.errors import SizingRefused, TargetError
from glamix.tables import Tables
from benches import ROOT, SIZING, cell_text

TARGETS = ROOT / "designs" / "gilbert" / "targets.toml"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
BUILT = ROOT / "build" / "tables"


# DAC SIZING
@pytest.fixture(scope="module")
def sizing_and_circuit(tmp_path_factory):
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    sizing = json.loads(SIZING.read_text())
    sizing["devices"] = {name: device for name, device in sizing["devices"].items() if device["role"] != "ft_trim"}
    sizing.pop("ft_trim")
    sizing["ports"] = netlist.ports_of(sizing)
    targets = gilbert.load_targets(TARGETS)
    typical = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "tt")
    circuit = gilbert.Circuit(sizing["devices"], Tables(BUILT), typical, targets["i_reference"])
    return sizing, circuit, targets["ft_trim"], tmp_path_factory.mktemp("ft_dac")


def test_committed_dac_equals_a_fresh_sizing(sizing_and_circuit):
    sizing, circuit, wanted, work = sizing_and_circuit
    fresh = trim.add_ft_trim(copy.deepcopy(sizing), wanted, circuit, work)
    committed = json.loads(SIZING.read_text())
    assert fresh["ft_trim"] == committed["ft_trim"]
    assert fresh["ports"] == committed["ports"]
    assert fresh["ports"][-5:] == ["FSIGN", "FTRIM3", "FTRIM2", "FTRIM1", "FTRIM0"]
    assert {name: device for name, device in fresh["devices"].items() if device["role"] == "ft_trim"} == \
        {name: device for name, device in committed["devices"].items() if device["role"] == "ft_trim"}
    assert fresh["design"]["supply_with_trim_ma"] == committed["design"]["supply_with_trim_ma"]


def test_step_just_under_the_unit_takes_another_diode(sizing_and_circuit):
    sizing, circuit, wanted, work = sizing_and_circuit
    record, _ = trim.size_ft_trim(sizing, wanted, circuit, work)
    assert record["unit_ua"] <= record["wanted_step_ua"]
    for scale, diodes in ((1.001, record["diode_units"]), (0.999, record["diode_units"] + 1)):
        changed = copy.deepcopy(sizing)
        changed["design"]["ft_trim"]["step_ua_max"] = record["unit_ua"] * scale
        found, _ = trim.size_ft_trim(changed, wanted, circuit, work)
        assert found["diode_units"] == diodes
        assert found["unit_ua"] <= record["unit_ua"] * scale


def test_range_just_past_the_full_code_takes_another_bit(sizing_and_circuit):
    sizing, circuit, wanted, work = sizing_and_circuit
    record, _ = trim.size_ft_trim(sizing, wanted, circuit, work)
    for scale, bits in ((0.999, record["bits"]), (1.001, record["bits"] + 1)):
        changed = copy.deepcopy(sizing)
        changed["design"]["ft_trim"]["range_ua"] = record["range_ua"] * scale
        found, devices = trim.size_ft_trim(changed, wanted, circuit, work)
        assert found["bits"] == bits
        assert sum(1 for name in devices if name.startswith(f"MFU{bits - 1}_")) == 2 ** (bits - 1)


def test_step_out_of_reach_is_refused(sizing_and_circuit):
    sizing, circuit, wanted, work = sizing_and_circuit
    changed = copy.deepcopy(sizing)
    changed["design"]["ft_trim"]["step_ua_max"] = 1e-3
    with pytest.raises(SizingRefused, match="feedthrough trim"):
        trim.size_ft_trim(changed, wanted, circuit, work)


def test_supply_just_over_its_target_is_refused(sizing_and_circuit):
    sizing, circuit, wanted, work = sizing_and_circuit
    record, _ = trim.size_ft_trim(sizing, wanted, circuit, work)
    worst = max(sizing["design"]["supply_ma"].values())
    both = (sizing["trim"]["supply_ua"] + record["supply_ua"]) * 1e-3
    for target, refused in ((worst + both - 1e-4, True), (worst + both + 1e-4, False)):
        changed = copy.deepcopy(sizing)
        changed["design"]["targets"]["supply_ma"] = target
        if refused:
            with pytest.raises(SizingRefused, match="supply current"):
                trim.add_ft_trim(changed, wanted, circuit, work)
        else:
            trim.add_ft_trim(changed, wanted, circuit, work)


@pytest.mark.parametrize("supply, worst", [({"tt": 1.30, "ff_hot": 1.45}, "ff_hot"),
                                           ({"tt": 1.45, "ff_hot": 1.30}, "tt")])
def test_supply_refusal_names_the_worst_corner_in_either_order(supply, worst):
    sizing = {"design": {"targets": {"supply_ma": 1.42}, "supply_ma": supply},
              "trim": {"supply_ua": 10.0}, "ft_trim": {"supply_ua": 5.0}}
    with pytest.raises(SizingRefused) as refusal:
        trim.check_supply(sizing)
    assert refusal.value.corner == worst
    assert "MTR" in str(refusal.value) and "MFR" in str(refusal.value)


def test_supply_adds_both_dacs():
    sizing = {"design": {"targets": {"supply_ma": 1.42}, "supply_ma": {"tt": 1.30, "ff_hot": 1.40}},
              "trim": {"supply_ua": 12.0}, "ft_trim": {"supply_ua": 6.0}}
    assert trim.check_supply(sizing)["design"]["supply_with_trim_ma"] == {"tt": 1.318, "ff_hot": 1.418}


# TARGETS
@pytest.mark.parametrize("text, message", [
    ("", "section \\[ft_trim\\] is missing"),
    ("[ft_trim]\nunit_w_um = 2.0\n", "must be a number"),
    ("[ft_trim]\nunit_w_um = 2\nunit_l_um = 8\nreference_w_um = 1\nswitch_w_um = 2\nswitch_l_um = 0.13\n"
     "dummies = 1\n", "even"),
    ("[ft_trim]\nunit_w_um = 2\nunit_l_um = 20.01\nreference_w_um = 1\nswitch_w_um = 2\nswitch_l_um = 0.13\n"
     "dummies = 0\n", "outside"),
])
def test_garbled_ft_trim_targets_fail(tmp_path, text, message):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(TargetError, match=message):
        trim.load_trim(read_toml(path, "targets file", TargetError), str(path), "ft_trim")


def test_ft_trim_targets_need_no_diode_units(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("[ft_trim]\nunit_w_um = 2\nunit_l_um = 20\nreference_w_um = 1\nswitch_w_um = 2\n"
                    "switch_l_um = 0.13\ndummies = 0\n")
    found = trim.load_trim(read_toml(path, "targets file", TargetError), str(path), "ft_trim")
    assert "diode_units" not in found and found["unit_l_um"] == 20


# RANGE AND STEP FROM THE MISMATCH
def budgets(tt, ff_hot):
    return {"tt": {"feedthrough": {"offset_mv": tt}}, "ff_hot": {"feedthrough": {"offset_mv": ff_hot}}}


GM = {"tt": 5e-3, "ff_hot": 4e-3}
SIZED = {"predicted": {name: {"devices": {"M5": {"gm": gm}}} for name, gm in GM.items()}}


@pytest.mark.parametrize("offsets, carlo, widest", [
    ((0.2, 0.1), {}, 0.2e-3 * GM["tt"]),
    ((0.1, 0.3), {}, 0.3e-3 * GM["ff_hot"]),
    ((0.1, 0.1), {"tt": 0.5}, 0.5e-2 * 0.05 * GM["tt"]),
    ((0.1, 0.1), {"ff_hot": 0.5}, 0.5e-2 * 0.05 * GM["ff_hot"]),
])
def test_range_covers_the_widest_sigma_in_either_order(offsets, carlo, widest):
    corners = {name: {"sigma_y_offset_pct": value} for name, value in carlo.items()}
    found = design.feedthrough_trim(SIZED, budgets(*offsets), {"corners": corners}, {"ft_trim_step_ratio": 0.0028})
    assert found["range_ua"] == pytest.approx(budget.TRIM_SIGMAS * widest * 1e6, rel=1e-3)


def test_step_is_the_ratio_through_the_rf_gm():
    """lo_ft_ratio = 2 dI / (gm_RF x 50 mV): a ratio of 0.0028 at 5 mS is 0.35 uA."""
    found = design.feedthrough_trim(SIZED, budgets(0.1, 0.1), {"corners": {}}, {"ft_trim_step_ratio": 0.0028})
    assert found["step_ua_max"] == pytest.approx(0.35, rel=1e-3)


# DRIFT OF THE HELD CODE
def test_drift_residual_hand_case():
    """One term that grows by 30% from calibration to the corner, a unit that does not move."""
    found = budget.drift_residual({"a": 1.0e-6}, {"a": 1.3e-6}, 1.0, 1e-12, 5e-3)
    assert found["residual_sigma_ua"] == pytest.approx(0.3, rel=1e-6)
    assert found["residual_share"] == pytest.approx(0.3 / 1.3, rel=1e-6)
    assert found["ratio_sigma"] == pytest.approx(2 * 0.3e-6 / (5e-3 * 0.05), rel=1e-6)
    assert found["ratio_3sigma"] > 2 * found["ratio_sigma"]


def test_drift_residual_follows_the_unit():
    """A unit that moves with the offset leaves only the quantisation, a step over the root of 12."""
    found = budget.drift_residual({"a": 1.0e-6, "b": 0.5e-6}, {"a": 1.2e-6, "b": 0.6e-6}, 1.2, 0.3e-6, 5e-3)
    assert found["residual_sigma_ua"] == pytest.approx(0.3 * 1.2 / math.sqrt(12), rel=1e-6)


@pytest.mark.parametrize("arguments, message", [
    (({"a": 1e-6}, {"b": 1e-6}, 1.0, 1e-7, 5e-3), "different terms"),
    (({"a": 1e-6}, {"a": 1e-6}, 0.0, 1e-7, 5e-3), "unit_ratio"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, 1e-7, float("nan")), "gm_rf"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, None, 5e-3), "step"),
])
def test_garbled_drift_inputs_fail(arguments, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.drift_residual(*arguments)


def test_committed_drift_covers_the_four_extreme_corners():
    drift = json.loads(SIZING.read_text())["design"]["ft_drift"]
    assert sorted(drift) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot"]
    for found in drift.values():
        assert 0 < found["residual_share"] < 1
        assert found["ratio_3sigma"] > found["ratio_sigma"] > 0


# DAC CURRENT IN THE CELL
CURRENT_BODY = """
vdd vdd 0 1.2
ibias vdd ibias 20u
vlop lop 0 {lop}
vlon lon 0 {lop}
vrfp rfp 0 {rfp}
vrfn rfn 0 {rfp}
x1 vdd 0 lop lon rfp rfn ifp ifn ibias 0 0 0 0 0 fsign ftrim3 0 0 0 gilbert
vfsign fsign 0 1.2
vftrim3 ftrim3 0 1.2
.nodeset v(ifp)=0.94 v(ifn)=0.94 v(ibias)=0.37
.control
op
let into_sa = @n.x1.xmfsp.nsg13_lv_nmos[ids]
let into_sb = @n.x1.xmfsn.nsg13_lv_nmos[ids]
print into_sa into_sb
.endc
.end
"""


def test_dac_current_in_the_cell_against_the_sizing(tmp_path):
    """Eight units through MFSP with FSIGN high, none through MFSN, against the sizing's unit current."""
    sizing = json.loads(SIZING.read_text())
    bias = sizing["bias"]
    deck = "\n".join(["gilbert feedthrough trim current", kit.model_lines("tt"), cell_text(),
                      CURRENT_BODY.format(lop=bias["v_locm"], rfp=bias["v_rfcm"])])
    printed = spice.run(deck, tmp_path, raw=False).printed
    assert printed["into_sa"] / 8 == pytest.approx(sizing["ft_trim"]["unit_ua"] * 1e-6, rel=0.02)
    assert abs(printed["into_sb"]) < 1e-3 * printed["into_sa"]
