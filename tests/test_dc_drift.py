import json
import math

import pytest

from glamix import budget
from glamix.netlist import load_sizing
from glamix.sizing import gilbert
from glamix.tables import Tables
from benches import ROOT, SIZING

BUILT = ROOT / "build" / "tables"
TT = gilbert.Corner("tt", "tt", 1.2, 27.0)
CORNER = {"full_scale_ua": 30.0, "terms_pct": {"quad_output": 2.0, "quad_x": 0.5}, "compression": 0.1,
          "y_pct": 0.3, "nonlinearity_pct": 0.6}


# TERMS OF THE OUTPUT OFFSET
def test_output_terms_add_up_to_the_budget():
    """The quad's terms through the pair's gm and the loads' term are offset_budget's quad_output and load_output."""
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    tables, sizing = Tables(BUILT), load_sizing(SIZING)
    point = sizing["predicted"]["tt"]["devices"]
    quad, load = budget.device_at(sizing, point, "M1"), sizing["devices"]["RLP"]
    full_scale = 80e-6
    found = budget.cell_budget(sizing, tables, TT, point, 1.0, 0.0, full_scale)["terms_pct"]
    terms = budget.output_terms(tables, TT, quad, (load["w"], load["l"]), 2 * quad.current)
    quad_terms = [value for name, value in terms.items() if name.startswith("quad_")]
    assert math.sqrt(sum(value ** 2 for value in quad_terms)) / full_scale * 100 == \
        pytest.approx(found["quad_output"], rel=1e-6)
    assert terms["load"] / full_scale * 100 == pytest.approx(found["load_output"], rel=1e-6)


# DRIFT OF THE HELD CODE
def test_offset_drift_hand_case():
    """The quad's gm falls by 30% from calibration to the corner and the unit does not move.

    0.3 uA is left, 1% of a 30 uA full scale. With the corner's trimmed terms
    0.1 x 2 = 0.2, 0.5 and 0.3% and 0.6% of nonlinearity, the folded sum is
    0.6 + 0.7979 x 2.0 + 3 sqrt(0.3634 x 1.38) = 2.1958 + 2.1244 = 4.3202%.
    """
    found = budget.offset_drift({"a": 1.0e-6}, {"a": 0.7e-6}, 1.0, 1e-12, CORNER)
    assert found["residual_sigma_ua"] == pytest.approx(0.3, rel=1e-6)
    assert found["residual_share"] == pytest.approx(0.3 / 0.7, rel=1e-6)
    assert found["residual_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["trimmed_3sigma_pct"] == pytest.approx(4.3202, rel=1e-4)


@pytest.mark.parametrize("offset_ratio, unit_ratio, offset_left", [
    (1.25, 1.25, 0.0),
    (0.8, 0.8, 0.0),
    (1.0, 1.1, 0.1),
    (1.0, 0.9, 0.1),
])
def test_offset_drift_follows_the_unit(offset_ratio, unit_ratio, offset_left):
    """A unit that moves with the offset, up or down, leaves the quantisation alone, a step over the root of 12.

    A unit that moves by 10% either way against a held offset leaves 10% of it as well.
    """
    step, calibrated = 0.5e-6, {"a": 2.0e-6, "b": 1.0e-6}
    corner = {name: value * offset_ratio for name, value in calibrated.items()}
    found = budget.offset_drift(calibrated, corner, unit_ratio, step, CORNER)
    wanted = math.hypot(offset_left * math.sqrt(5) * 1e-6, step * unit_ratio / math.sqrt(12))
    assert found["residual_sigma_ua"] == pytest.approx(wanted * 1e6, rel=1e-6)
    assert found["unit_ratio"] == unit_ratio


@pytest.mark.parametrize("arguments, message", [
    (({"a": 1e-6}, {"b": 1e-6}, 1.0, 1e-7, CORNER), "different terms"),
    (({"a": 1e-6}, {"a": 1e-6}, -1.0, 1e-7, CORNER), "unit_ratio"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, None, CORNER), "step"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, 1e-7, dict(CORNER, full_scale_ua=0.0)), "full_scale_ua"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, 1e-7, dict(CORNER, full_scale_ua=float("nan"))), "full_scale_ua"),
    (({"a": 1e-6}, {"a": 1e-6}, 1.0, 1e-7, {key: value for key, value in CORNER.items() if key != "compression"}),
     "compression"),
])
def test_garbled_offset_drift_inputs_fail(arguments, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.offset_drift(*arguments)


def test_committed_dc_drift_covers_the_four_extreme_corners():
    drift = json.loads(SIZING.read_text())["design"]["dc_drift"]
    assert sorted(drift) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot"]
    for found in drift.values():
        assert 0 < found["residual_share"] < 1
        assert found["trimmed_3sigma_pct"] > found["residual_pct"] > 0
