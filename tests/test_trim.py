import copy
import json
import re

import numpy
import pytest

from glamix import kit, netlist, spice
from glamix.sizing import gilbert, trim
from glamix.sizing.errors import SizingRefused, TargetError
from glamix.tables import Tables
from benches import BENCHES, ROOT, SIZING, bench_deck, cell_text, run_with_post

STUB = (ROOT / "tests" / "cases" / "dc_stub.spice").read_text()
STUB_PARAMS = ".param k=20 bump_a=0 bump_b=0 offset=0 drift=0 step=1m swing=0 swing_drift=0 swing_step=1m"
STEP = 1e-3
SWING_STEP = 0.4e-3
FULL_SCALE = 20 * 0.05 ** 2
SWING_SHARE = 0.05 / 0.4    # of the swing left, at the grid's edge
TARGETS = ROOT / "designs" / "gilbert" / "targets.toml"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
BUILT = ROOT / "build" / "tables"


# SEARCH ON A STUB OF KNOWN OFFSET AND FEEDTHROUGH
def stub_run(tmp_path, offset_steps, drift_steps=0.0, vdd=1.2, temp=27, swing_steps=0.0, swing_drift_steps=0.0):
    """The dc bench on the stub; a drift is the change of its offset or swing from 27 C to 125 C."""
    assert STUB_PARAMS in STUB
    drift = drift_steps * STEP / (125 - 27)
    swing_drift = swing_drift_steps * SWING_STEP / (125 - 27)
    stub = STUB.replace(STUB_PARAMS, f".param k=20 bump_a=0 bump_b=0 offset={offset_steps * STEP:.9g} "
                                     f"drift={drift:.9g} step={STEP:g} swing={swing_steps * SWING_STEP:.9g} "
                                     f"swing_drift={swing_drift:.9g} swing_step={SWING_STEP:g}")
    deck = bench_deck("dc", stub, vdd=vdd, models=False).replace("\n", f"\n.temp {temp:g}\n", 1)
    tag = f"{offset_steps:g}_{drift_steps:g}_{swing_steps:g}_{swing_drift_steps:g}_{vdd:g}_{temp:g}"
    return run_with_post("dc", deck, tmp_path / tag)


def saturation_lines(log):
    return re.findall(r"^(trim|feedthrough trim) saturated", log, re.MULTILINE)


def swing_error_pct(left_steps):
    return abs(left_steps) * SWING_STEP * SWING_SHARE / FULL_SCALE * 100


@pytest.mark.parametrize("offset, code", [(5.3, 5), (5.7, 6), (-5.3, -5), (-5.7, -6), (0.0, 0), (0.4, 0), (0.6, 1)])
def test_search_finds_the_nearest_code(tmp_path, offset, code):
    printed = stub_run(tmp_path, offset).printed
    assert printed["trim_code"] == code
    assert printed["trim_saturated"] == 0
    assert printed["trim_offset_untrimmed_mv"] == pytest.approx(offset * STEP * 1e3, abs=1e-6)
    assert printed["trim_offset_left_mv"] == pytest.approx((offset - code) * STEP * 1e3, abs=1e-6)
    assert printed["error_pct"] == pytest.approx(abs(offset - code) * STEP / FULL_SCALE * 100, abs=1e-4)
    assert printed["error_untrimmed_pct"] == pytest.approx(abs(offset) * STEP / FULL_SCALE * 100, abs=1e-4)
    assert printed["ft_trim_code"] == 0 and printed["ft_trim_saturated"] == 0


@pytest.mark.parametrize("offset", [15.2, -15.2, 20.0, -20.0])
def test_offset_beyond_the_range_saturates_and_counts(tmp_path, offset):
    result = stub_run(tmp_path, offset)
    printed = result.printed
    sign = 1 if offset > 0 else -1
    assert printed["trim_code"] == 15 * sign
    assert printed["trim_saturated"] == 1
    assert saturation_lines(result.log) == ["trim"]
    left = offset - 15 * sign
    assert printed["error_pct"] == pytest.approx(abs(left) * STEP / FULL_SCALE * 100, abs=1e-4)
    assert printed["error_pct"] > 0


@pytest.mark.parametrize("offset", [14.8, -14.8])
def test_offset_just_inside_the_range_does_not_saturate(tmp_path, offset):
    result = stub_run(tmp_path, offset)
    assert result.printed["trim_code"] == 15 * (1 if offset > 0 else -1)
    assert result.printed["trim_saturated"] == 0
    assert saturation_lines(result.log) == []


@pytest.mark.parametrize("offset, drift", [(3.2, 4.0), (-3.2, -4.0), (3.2, -4.0)])
def test_code_found_at_27_c_is_held_at_the_hot_corner(tmp_path, offset, drift):
    printed = stub_run(tmp_path, offset, drift, vdd=1.08, temp=125).printed
    hot = offset + drift
    assert printed["trim_code"] == round(offset)
    assert printed["trim_offset_untrimmed_mv"] == pytest.approx(offset * STEP * 1e3, abs=1e-6)
    assert printed["trim_offset_left_mv"] == pytest.approx((hot - round(offset)) * STEP * 1e3, abs=1e-6)
    assert printed["error_pct"] == pytest.approx(abs(hot - round(offset)) * STEP / FULL_SCALE * 100, abs=1e-4)


@pytest.mark.parametrize("vdd, temp", [(1.2, 27), (1.08, 27), (1.2, 125), (1.32, -40)])
def test_untrimmed_grid_runs_at_the_calibration_point_only(tmp_path, vdd, temp):
    printed = stub_run(tmp_path, 2.2, 4.0, vdd=vdd, temp=temp).printed
    assert ("error_untrimmed_pct" in printed) == (vdd == 1.2 and temp == 27)
    assert printed["trim_code"] == 2


# FSIGN high raises O(LO high) - O(LO low), so a positive swing takes a negative code.
@pytest.mark.parametrize("swing, code", [(5.3, -5), (5.7, -6), (-5.3, 5), (-5.7, 6), (0.0, 0), (0.4, 0), (0.6, -1),
                                         (-0.6, 1)])
def test_feedthrough_search_finds_the_nearest_code(tmp_path, swing, code):
    result = stub_run(tmp_path, 0.0, swing_steps=swing)
    printed = result.printed
    assert printed["ft_trim_code"] == code
    assert printed["ft_trim_saturated"] == 0
    assert printed["ft_trim_swing_untrimmed_mv"] == pytest.approx(swing * SWING_STEP * 1e3, abs=1e-6)
    assert printed["trim_code"] == 0
    assert printed["error_pct"] == pytest.approx(swing_error_pct(swing + code), abs=1e-4)
    assert printed["error_untrimmed_pct"] == pytest.approx(swing_error_pct(swing), abs=1e-4)
    assert saturation_lines(result.log) == []


@pytest.mark.parametrize("offset, swing", [(3.3, -2.6), (-2.6, 3.3)])
def test_both_searches_find_their_own_code(tmp_path, offset, swing):
    printed = stub_run(tmp_path, offset, swing_steps=swing).printed
    assert (printed["trim_code"], printed["ft_trim_code"]) == (round(offset), -round(swing))
    left = abs(offset - round(offset)) * STEP / FULL_SCALE * 100 + swing_error_pct(swing + round(-swing))
    assert printed["error_pct"] == pytest.approx(left, abs=1e-4)


@pytest.mark.parametrize("swing", [15.2, -15.2, 20.0, -20.0])
def test_swing_beyond_the_range_saturates_and_counts(tmp_path, swing):
    result = stub_run(tmp_path, 0.0, swing_steps=swing)
    printed = result.printed
    code = -15 if swing > 0 else 15
    assert printed["ft_trim_code"] == code
    assert printed["ft_trim_saturated"] == 1
    assert printed["trim_saturated"] == 0
    assert saturation_lines(result.log) == ["feedthrough trim"]
    assert printed["error_pct"] == pytest.approx(swing_error_pct(swing + code), abs=1e-4)
    assert printed["error_pct"] > 0


@pytest.mark.parametrize("swing", [14.8, -14.8])
def test_swing_just_inside_the_range_does_not_saturate(tmp_path, swing):
    result = stub_run(tmp_path, 0.0, swing_steps=swing)
    assert result.printed["ft_trim_code"] == (-15 if swing > 0 else 15)
    assert result.printed["ft_trim_saturated"] == 0
    assert saturation_lines(result.log) == []


@pytest.mark.parametrize("swing, drift", [(3.2, 4.0), (-3.2, -4.0), (3.2, -4.0)])
def test_feedthrough_code_found_at_27_c_is_held_at_the_hot_corner(tmp_path, swing, drift):
    printed = stub_run(tmp_path, 0.0, vdd=1.08, temp=125, swing_steps=swing, swing_drift_steps=drift).printed
    assert printed["ft_trim_code"] == -round(swing)
    assert printed["ft_trim_swing_untrimmed_mv"] == pytest.approx(swing * SWING_STEP * 1e3, abs=1e-6)
    assert printed["error_pct"] == pytest.approx(swing_error_pct(swing + drift - round(swing)), abs=1e-4)
    assert "error_untrimmed_pct" not in printed


# SEARCH ON A MISMATCH SAMPLE OF THE CELL
def sample_deck(title, body, seed):
    parts = [title, kit.model_lines("tt", "typ", "typ", mismatch=True), f".option seed={seed}", ".temp 27",
             ".param vdd=1.2", cell_text(), body]
    return "\n".join(parts)


SOURCES = """
.param tsign=0 trim3=0 trim2=0 trim1=0 trim0=0 fsign=0 ftrim3=0 ftrim2=0 ftrim1=0 ftrim0=0
vdd vdd 0 1.2
ibias vdd ibias 20u
vlop lop 0 {lop}
vlon lon 0 {lop}
vrfp rfp 0 {rfp}
vrfn rfn 0 {rfp}
x1 vdd 0 lop lon rfp rfn ifp ifn ibias tsign trim3 trim2 trim1 trim0 fsign ftrim3 ftrim2 ftrim1 ftrim0 gilbert
vtsign tsign 0 {{tsign * 1.2}}
vtrim3 trim3 0 {{trim3 * 1.2}}
vtrim2 trim2 0 {{trim2 * 1.2}}
vtrim1 trim1 0 {{trim1 * 1.2}}
vtrim0 trim0 0 {{trim0 * 1.2}}
vfsign fsign 0 {{fsign * 1.2}}
vftrim3 ftrim3 0 {{ftrim3 * 1.2}}
vftrim2 ftrim2 0 {{ftrim2 * 1.2}}
vftrim1 ftrim1 0 {{ftrim1 * 1.2}}
vftrim0 ftrim0 0 {{ftrim0 * 1.2}}
.nodeset v(ifp)=0.94 v(ifn)=0.94 v(ibias)=0.37
"""
EXHAUSTIVE = SOURCES + """.control
{runs}
.endc
.end
"""


def code_params(sign, stem, code):
    magnitude = abs(code)
    return [f"alterparam {sign} = {int(code > 0)}"] + [f"alterparam {stem}{bit} = {(magnitude >> bit) & 1}"
                                                       for bit in range(4)]


def exhaustive(tmp_path, seed, ft_code):
    """Output offset at Vx = Vy = 0 for every signed code with the bench's feedthrough code, one point each."""
    runs = code_params("fsign", "ftrim", ft_code)
    for code in range(-15, 16):
        runs += code_params("tsign", "trim", code)
        runs += ["reset", "op", f"let residual_{code + 15} = v(ifp) - v(ifn)", f"print residual_{code + 15}"]
    bias = json.loads(SIZING.read_text())["bias"]
    body = EXHAUSTIVE.format(lop=bias["v_locm"], rfp=bias["v_rfcm"], runs="\n".join(runs))
    printed = spice.run(sample_deck("gilbert every trim code", body, seed), tmp_path / "exhaustive", raw=False).printed
    return {code: printed[f"residual_{code + 15}"] for code in range(-15, 16)}


def exhaustive_swing(tmp_path, seed):
    """O(LO high) - O(LO low) at Vy = 0 for every signed feedthrough code with the output DAC at zero.

    The bits and the LO are set with alter, as the bench sets them, which
    keeps the sample's mismatch and needs no reset.
    """
    bias = json.loads(SIZING.read_text())["bias"]
    runs = []
    for code in range(-15, 16):
        magnitude = abs(code)
        runs.append(f"alter vfsign dc = {1.2 * (code > 0):g}")
        runs += [f"alter vftrim{bit} dc = {1.2 * ((magnitude >> bit) & 1):g}" for bit in range(4)]
        for state, drive in (("high", 0.2), ("low", -0.2)):
            runs += [f"alter vlop dc = {bias['v_locm'] + drive / 2:g}",
                     f"alter vlon dc = {bias['v_locm'] - drive / 2:g}", "op",
                     f"let out_{state}_{code + 15} = v(ifp) - v(ifn)", f"print out_{state}_{code + 15}"]
    body = EXHAUSTIVE.format(lop=bias["v_locm"], rfp=bias["v_rfcm"], runs="\n".join(runs))
    printed = spice.run(sample_deck("gilbert every feedthrough code", body, seed), tmp_path / "swing",
                        raw=False).printed
    return {code: printed[f"out_high_{code + 15}"] - printed[f"out_low_{code + 15}"] for code in range(-15, 16)}


SAMPLE = 8


@pytest.fixture(scope="module")
def sample_bench(tmp_path_factory):
    title, body = (BENCHES / "dc.sp").read_text().split("\n", 1)
    return spice.run(sample_deck(title, body, SAMPLE), tmp_path_factory.mktemp("bench"), raw=False).printed


def test_search_against_every_code_on_one_sample(tmp_path, sample_bench):
    printed = sample_bench
    residuals = exhaustive(tmp_path, SAMPLE, int(printed["ft_trim_code"]))
    best = min(residuals, key=lambda code: abs(residuals[code]))
    found = int(printed["trim_code"])
    assert found == best or (abs(found - best) == 1 and abs(residuals[best]) < abs(residuals[found]))
    # The bench reads the offset left from its grid's sweep, which converges
    # to within the solver's tolerance of a separate operating point (6 uV seen).
    assert printed["trim_offset_left_mv"] == pytest.approx(residuals[found] * 1e3, abs=0.02)
    assert printed["trim_offset_untrimmed_mv"] == pytest.approx(residuals[0] * 1e3, abs=1e-3)


def test_feedthrough_search_against_every_code_on_one_sample(tmp_path, sample_bench):
    swings = exhaustive_swing(tmp_path, SAMPLE)
    assert all(numpy.diff([swings[code] for code in range(-15, 16)]) > 0), "the feedthrough DAC is not monotonic"
    best = min(swings, key=lambda code: abs(swings[code]))
    found = int(sample_bench["ft_trim_code"])
    assert found == best or (abs(found - best) == 1 and abs(swings[best]) < abs(swings[found]))
    # The bench takes each LO state at the end of a sweep from the balanced LO,
    # which converges to within the solver's tolerance of a separate operating
    # point (1.1 uV seen, under 0.3% of a step).
    assert sample_bench["ft_trim_swing_untrimmed_mv"] == pytest.approx(swings[0] * 1e3, abs=0.01)
    assert sample_bench["ft_trim_saturated"] == 0


# SEARCH ON THE CELL WITH A KNOWN SINK OFFSET
# 1 uA more drawn from SA raises the current of the quad pair at SA, which
# raises O(LO high) - O(LO low). FSIGN high raises it as well, so the search
# must leave FSIGN low and take a negative code of about 1 uA / unit_ua.
@pytest.fixture(scope="module")
def sink_offset(tmp_path_factory):
    cell = (ROOT / "designs" / "gilbert" / "gilbert.spice").read_text()
    assert cell.count("\n.ends gilbert") == 1
    offset = cell.replace("\n.ends gilbert", "\nisink SA VSS 1u\n.ends gilbert")
    return {name: spice.run(bench_deck("dc", text), tmp_path_factory.mktemp(name), raw=False).printed
            for name, text in (("plain", cell), ("offset", offset))}


def test_sink_offset_takes_a_negative_feedthrough_code(sink_offset):
    unit = json.loads(SIZING.read_text())["ft_trim"]["unit_ua"]
    found = sink_offset["offset"]
    assert found["ft_trim_swing_untrimmed_mv"] > sink_offset["plain"]["ft_trim_swing_untrimmed_mv"]
    assert found["ft_trim_code"] < 0
    assert abs(-found["ft_trim_code"] - 1.0 / unit) <= 1
    assert found["ft_trim_saturated"] == 0


def test_sink_offset_leaves_the_output_code(sink_offset):
    assert abs(sink_offset["offset"]["trim_code"] - sink_offset["plain"]["trim_code"]) <= 1
    assert sink_offset["offset"]["trim_saturated"] == 0


# DAC STEP AT TT AGAINST THE HAND CALCULATION
STEP_BODY = SOURCES + """.control
op
let ifp_0 = v(ifp)
let ifn_0 = v(ifn)
print ifp_0 ifn_0
alterparam trim3 = 1
reset
op
let ifp_low = v(ifp)
let ifn_low = v(ifn)
print ifp_low ifn_low
alterparam tsign = 1
reset
op
let ifp_high = v(ifp)
let ifn_high = v(ifn)
let dac_high = @n.x1.xmtsp.nsg13_lv_nmos[ids]
print ifp_high ifn_high dac_high
.endc
.end
"""


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    bias = json.loads(SIZING.read_text())["bias"]
    deck = "\n".join(["gilbert trim step", kit.model_lines("tt"), cell_text(),
                      STEP_BODY.format(lop=bias["v_locm"], rfp=bias["v_rfcm"])])
    return spice.run(deck, tmp_path_factory.mktemp("step"), raw=False).printed


def test_dac_step_against_unit_current_times_load(steps):
    """Eight units into one load: the drop there against unit current times R_L, and the sign bit's sense."""
    sizing = json.loads(SIZING.read_text())
    hand = sizing["trim"]["unit_ua"] * 1e-6 * sizing["predicted"]["tt"]["r_load_ohm"]
    high = (steps["ifp_0"] - steps["ifp_high"]) / 8
    low = (steps["ifn_0"] - steps["ifn_low"]) / 8
    assert high == pytest.approx(hand, rel=0.10)
    assert low == pytest.approx(hand, rel=0.10)

    # TSIGN high lowers V(IFP) - V(IFN), TSIGN low raises it
    differential = (steps["ifp_0"] - steps["ifn_0"])
    assert steps["ifp_high"] - steps["ifn_high"] < differential - 4 * hand
    assert steps["ifp_low"] - steps["ifn_low"] > differential + 4 * hand


def test_dac_current_in_the_cell_against_the_sizing(steps):
    """Eight units through MTSP against the sizing's unit current, which ngspice gives from the drawn devices."""
    sizing = json.loads(SIZING.read_text())
    assert steps["dac_high"] / 8 == pytest.approx(sizing["trim"]["unit_ua"] * 1e-6, rel=0.02)


def test_dac_step_is_under_one_percent_of_full_scale(steps):
    sizing = json.loads(SIZING.read_text())
    full_scale = sizing["design"]["budget"]["tt"]["full_scale_ua"] * 1e-6 * sizing["predicted"]["tt"]["r_load_ohm"]
    differential = ((steps["ifp_0"] - steps["ifn_0"]) - (steps["ifp_high"] - steps["ifn_high"])) / 8
    assert 0 < differential < 0.01 * full_scale


# DAC SIZING
@pytest.fixture(scope="module")
def sizing_and_circuit(tmp_path_factory):
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    sizing = json.loads(SIZING.read_text())
    # The output trim alone, as glamix size adds it before the feedthrough trim
    sizing["devices"] = {name: device for name, device in sizing["devices"].items()
                         if device["role"] not in ("trim", "ft_trim")}
    sizing["ports"] = netlist.PORTS
    sizing.pop("trim")
    sizing.pop("ft_trim")
    targets = gilbert.load_targets(TARGETS)
    typical = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "tt")
    circuit = gilbert.Circuit(sizing["devices"], Tables(BUILT), typical, targets["i_reference"])
    return sizing, circuit, targets["trim"], tmp_path_factory.mktemp("dac")


@pytest.fixture
def committed_length(monkeypatch):
    """The degeneration search answers with the committed length, so that a case sizes the DAC once."""
    record = json.loads(SIZING.read_text())["trim"]
    monkeypatch.setattr(trim, "degeneration", lambda *arguments: (record["degeneration_l_um"], record["tracking"]))


def test_committed_dac_equals_a_fresh_sizing(sizing_and_circuit):
    """The whole search, from the targets and the tables' circuits at every corner of the limits."""
    sizing, circuit, _, work = sizing_and_circuit
    targets = gilbert.load_targets(TARGETS)
    tables = Tables(BUILT)
    circuits = {corner.name: gilbert.Circuit(sizing["devices"], tables, corner, targets["i_reference"])
                for corner in gilbert.corners_from_limits(LIMITS)}
    tracking = gilbert.quad_tracking(sizing, gilbert.extreme_points(sizing, tables, circuits, targets))
    fresh = trim.add_trim(copy.deepcopy(sizing), targets["trim"], 1.0, circuit, work, tracking)
    committed = json.loads(SIZING.read_text())
    assert fresh["trim"] == committed["trim"]
    assert fresh["ports"] == netlist.PORTS + netlist.trim_ports(committed["trim"]["bits"])
    assert {name: device for name, device in fresh["devices"].items() if device["role"] == "trim"} == \
        {name: device for name, device in committed["devices"].items() if device["role"] == "trim"}


def test_step_just_over_its_target_is_refused(sizing_and_circuit, committed_length):
    sizing, circuit, wanted, work = sizing_and_circuit
    record, _ = trim.size_trim(sizing, wanted, 1.0, circuit, work)
    with pytest.raises(SizingRefused, match="trim step"):
        trim.size_trim(sizing, wanted, record["step_pct_tt"] * 0.999, circuit, work)
    trim.size_trim(sizing, wanted, record["step_pct_tt"] * 1.001, circuit, work)


def test_supply_just_over_its_target_is_refused(sizing_and_circuit, committed_length):
    sizing, circuit, wanted, work = sizing_and_circuit
    worst = max(sizing["design"]["supply_ma"].values())
    record, _ = trim.size_trim(sizing, wanted, 1.0, circuit, work)
    for target, refused in ((worst + record["supply_ua"] * 1e-3 - 1e-4, True),
                            (worst + record["supply_ua"] * 1e-3 + 1e-4, False)):
        changed = copy.deepcopy(sizing)
        changed["design"]["targets"]["supply_ma"] = target
        if refused:
            with pytest.raises(SizingRefused, match="supply current"):
                trim.add_trim(changed, wanted, 1.0, circuit, work)
        else:
            trim.add_trim(changed, wanted, 1.0, circuit, work)


def test_range_just_past_the_full_code_takes_another_bit():
    assert trim.bits_for(15 * 0.7, 0.7) == 4
    assert trim.bits_for(15 * 0.7 * 1.001, 0.7) == 5
    assert trim.bits_for(0.1, 0.7) == 1
    with pytest.raises(TargetError, match="positive"):
        trim.bits_for(8.0, 0.0)


def test_range_past_the_most_bits_is_refused(sizing_and_circuit, committed_length):
    sizing, circuit, wanted, work = sizing_and_circuit
    wide = copy.deepcopy(sizing)
    wide["design"]["trim"]["range_ua"] = 1e3
    with pytest.raises(SizingRefused, match="trim range"):
        trim.size_trim(wide, wanted, 1.0, circuit, work)


@pytest.mark.parametrize("text, message", [
    ("", "section \\[trim\\] is missing"),
    ("[trim]\nunit_w_um = 2.0\n", "must be a number"),
    ("[trim]\nunit_w_um = 2\nunit_l_um = 8\ndiode_units = 6.5\nreference_w_um = 3.7\nswitch_w_um = 2\n"
     "switch_l_um = 0.13\ndummies = 0\n", "whole number"),
    ("[trim]\nunit_w_um = 2\nunit_l_um = 8\ndiode_units = 6\nreference_w_um = 3.7\nswitch_w_um = 2\n"
     "switch_l_um = 0.13\ndummies = 1\n", "even"),
    ("[trim]\nunit_w_um = 2\nunit_l_um = 80\ndiode_units = 6\nreference_w_um = 3.7\nswitch_w_um = 2\n"
     "switch_l_um = 0.13\ndummies = 0\n", "outside"),
])
def test_garbled_trim_targets_fail(tmp_path, text, message):
    from glamix.files import read_toml
    path = tmp_path / "trim.toml"
    path.write_text(text)
    with pytest.raises(TargetError, match=message):
        trim.load_trim(read_toml(path, "targets file", TargetError), str(path))


# BENCHES CARRY THE PORTS
@pytest.mark.parametrize("name", ["supply", "dc", "mix", "ft", "ifbw", "pd", "noise"])
def test_every_bench_ties_every_trim_port(name):
    """Every bit of both DACs on a source of its own, at 0 until a search sets it."""
    text = (BENCHES / f"{name}.sp").read_text()
    sizing = json.loads(SIZING.read_text())
    nets = [port.lower() for port in netlist.ports_of(sizing)[len(netlist.PORTS):]]
    assert len(nets) == 10
    assert netlist.instance(sizing, {net.upper(): net for net in nets}) in text
    for net in nets:
        assert re.findall(rf"^v{net} {net} 0 (.*)$", text, re.MULTILINE) == ["0"], net


def test_full_code_covers_the_wanted_range(steps):
    """The differential step, not the single-ended one, sets the range that the search can null."""
    sizing = json.loads(SIZING.read_text())
    differential = ((steps["ifp_0"] - steps["ifn_0"]) - (steps["ifp_high"] - steps["ifn_high"])) / 8
    reach = differential * (2 ** sizing["trim"]["bits"] - 1) / sizing["predicted"]["tt"]["r_load_ohm"]
    assert reach >= sizing["trim"]["wanted_range_ua"] * 1e-6
