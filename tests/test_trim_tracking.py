import json
import math

import pytest

from glamix import kit, netlist, spice
from glamix.sizing import gilbert, trim
from glamix.sizing.errors import SizingRefused, TargetError
from benches import ROOT, SIZING

LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
WANTED = {"unit_w_um": 2.0, "unit_l_um": 8.0, "diode_units": 6, "reference_w_um": 1.3, "switch_w_um": 2.0,
          "switch_l_um": 0.13, "dummies": 0, "degeneration_w_um": 0.5}


# OFFSET RATIO
def test_offset_ratio_hand_case():
    """Quad 3%, loads 4%: weights 9/25 and 16/25 on a gm ratio of 0.75 and a current ratio of 1."""
    assert trim.offset_ratio(3.0, 4.0, 0.75, 1.0) == pytest.approx(0.91, rel=1e-9)


def test_offset_ratio_follows_the_larger_term_in_either_order():
    quad_heavy = trim.offset_ratio(4.0, 1.0, 0.75, 1.0)
    load_heavy = trim.offset_ratio(1.0, 4.0, 0.75, 1.0)
    assert quad_heavy < 0.8 < 0.95 < load_heavy


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 4.0, 0.75, 1.0), "quad_pct"),
    ((3.0, float("nan"), 0.75, 1.0), "load_pct"),
    ((3.0, 4.0, None, 1.0), "gm_ratio"),
    ((3.0, 4.0, 0.75, -1.0), "current_ratio"),
])
def test_garbled_offset_ratio_inputs_fail(arguments, message):
    with pytest.raises(TargetError, match=message):
        trim.offset_ratio(*arguments)


# DEGENERATION LENGTH
def stub_ratios(monkeypatch, slopes):
    """Each corner's unit ratio is 1 + slope x ln(length), so its error is a V in ln(length)."""
    def unit_ratio(sizing, wanted, points, work, tag):
        return 1.0 + points["slope"] * math.log(wanted["degeneration_l_um"])
    monkeypatch.setattr(trim, "unit_ratio", unit_ratio)


def tracking(order):
    """Hot wants 0.7 (met at ln L = 3), cold wants 1.2 (met at ln L = 4); their errors cross at ln L = 10/3."""
    corners = {"hot": {"slope": -0.1, "offset_ratio": 0.7, "gm_ratio": 0.6},
               "cold": {"slope": 0.05, "offset_ratio": 1.2, "gm_ratio": 1.3}}
    return {name: corners[name] for name in order}


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_length_balances_the_worst_corners_in_either_order(monkeypatch, order):
    stub_ratios(monkeypatch, None)
    length, tracked = trim.degeneration({}, WANTED, tracking(order), "unused")
    assert length == pytest.approx(math.exp(10 / 3), rel=0.02)
    assert tracked["hot"]["unit_ratio"] == pytest.approx(2 / 3, abs=0.005)
    assert tracked["cold"]["unit_ratio"] == pytest.approx(7 / 6, abs=0.005)


@pytest.mark.parametrize("best", [6.1, 8.0])
def test_length_out_of_the_searched_range_is_refused(monkeypatch, best):
    """One corner that wants ln L = 6.1 (446 um) or 8 (2,981 um), beyond the 400 um searched."""
    stub_ratios(monkeypatch, None)
    far = {"hot": {"slope": -0.1, "offset_ratio": 1 - 0.1 * best, "gm_ratio": 0.2}}
    with pytest.raises(SizingRefused, match="end of the"):
        trim.degeneration({}, WANTED, far, "unused")


def test_length_just_inside_the_searched_range_is_kept(monkeypatch):
    """ln L = 5.85 (347 um) lies inside the 400 um searched."""
    stub_ratios(monkeypatch, None)
    near = {"hot": {"slope": -0.1, "offset_ratio": 1 - 0.585, "gm_ratio": 0.2}}
    length, _ = trim.degeneration({}, WANTED, near, "unused")
    assert length == pytest.approx(math.exp(5.85), rel=0.03)


def test_degeneration_needs_the_extreme_corners():
    with pytest.raises(TargetError, match="extreme corners"):
        trim.degeneration({}, WANTED, {}, "unused")


# DEVICES
def test_degenerated_dac_lifts_only_the_diode_sources():
    found = trim.devices(4, dict(WANTED, degeneration_l_um=60.0), 1.0)
    assert found["RTS"] == {"role": "trim", "model": "rppd", "w": 0.5, "l": 60.0, "nets": ["NS", "VSS", "VSS"]}
    diodes = [device for name, device in found.items() if name.startswith("MTD")]
    units = [device for name, device in found.items() if name.startswith("MTU")]
    assert len(diodes) == 6 and all(device["nets"] == ["ND", "ND", "NS", "VSS"] for device in diodes)
    assert len(units) == 15 and all(device["nets"][2] == "VSS" for device in units)


def test_garbled_degeneration_width_fails(tmp_path):
    raw = {"trim": dict(WANTED, degeneration_w_um="wide")}
    with pytest.raises(TargetError, match="degeneration_w_um"):
        trim.load_trim(raw, "targets")


def test_trim_without_degeneration_keeps_its_sources_on_vss():
    wanted = {key: value for key, value in WANTED.items() if key != "degeneration_w_um"}
    assert trim.load_trim({"trim": wanted}, "targets") == wanted
    found = trim.devices(4, wanted, 1.0)
    assert "RTS" not in found
    assert all(device["nets"] == ["ND", "ND", "VSS", "VSS"] for name, device in found.items() if name.startswith("MTD"))


# SECOND SIMULATION
CELL_DECK = """trim unit in the cell at {name}
{models}
.temp {temp}
{cell}
vdd vdd 0 {vdd}
ibias vdd ibias 20u
vlop lop 0 {locm}
vlon lon 0 {locm}
vrfp rfp 0 {rfcm}
vrfn rfn 0 {rfcm}
{instance}
{bits}
.control
op
let zero = v(ifp) - v(ifn)
print zero
alter vtsign dc={vdd}
alter vtrim3 dc={vdd}
alter vtrim2 dc={vdd}
alter vtrim1 dc={vdd}
alter vtrim0 dc={vdd}
op
let full = v(ifp) - v(ifn)
print full
.endc
.end
"""


def cell_swing(sizing, corner, temp, vdd, folder):
    """IFP - IFN at code zero less that at the full code with TSIGN high, in the schematic cell at one point."""
    ports = netlist.ports_of(sizing)[len(netlist.PORTS):]
    bits = "\n".join(f"v{port.lower()} {port.lower()} 0 0" for port in ports)
    deck = CELL_DECK.format(name=corner.name, models=kit.model_lines(corner.process, corner.res, corner.cap),
                            temp=temp, cell=netlist.render(sizing), vdd=vdd, locm=sizing["bias"]["v_locm"],
                            rfcm=sizing["bias"]["v_rfcm"], instance=netlist.instance(sizing, {
                                port: port.lower() for port in ports}), bits=bits)
    printed = spice.run(deck, folder, raw=False).printed
    return printed["zero"] - printed["full"]


def test_unit_ratio_against_the_cell_at_ff_hot(tmp_path):
    """The DAC's step in the whole cell, hot over calibration, against the ratio that glamix size recorded.

    The sizing runs the DAC and its bias branch alone, with the outputs held at
    the tables' V(IFP). The cell moves the output common mode as well, so the
    two agree within 5%, which still tells a tracking DAC (0.86) from a flat one.
    """
    sizing = json.loads(SIZING.read_text())
    corner = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "ff_hot")
    hot = cell_swing(sizing, corner, corner.temp, corner.vdd, tmp_path / "hot")
    calibration = cell_swing(sizing, corner, 27, 1.2, tmp_path / "calibration")
    recorded = sizing["trim"]["tracking"]["ff_hot"]["unit_ratio"]
    assert hot / calibration == pytest.approx(recorded, rel=0.05)
