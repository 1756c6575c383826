import json
import shutil
from pathlib import Path

import pytest

from glamix import cli
from glamix.sizing import design, gilbert
from glamix.tables import Tables
from glamix.sizing.gilbert import SizingRefused, TargetError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "designs" / "gilbert" / "targets.toml"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
BUILT = ROOT / "build" / "tables"


# HEADROOM CHECK
def margins(**by_corner):
    return {corner: {("balanced", device): margin for device, margin in points.items()}
            for corner, points in by_corner.items()}


def test_margin_just_below_the_minimum_is_refused():
    with pytest.raises(SizingRefused) as refused:
        gilbert.check_headroom(margins(ss_hot={"M8": 0.029, "M7": 0.2}), 0.030)
    assert refused.value.corner == "ss_hot" and refused.value.device == "M8"
    assert "29.0 mV" in str(refused.value)


def test_margin_just_above_the_minimum_is_accepted():
    left, corner, state, device = gilbert.check_headroom(margins(ss_hot={"M8": 0.031, "M7": 0.2}), 0.030)
    assert left == pytest.approx(0.001) and (corner, state, device) == ("ss_hot", "balanced", "M8")


def test_tightest_corner_is_found_in_either_order():
    first = margins(ff_hot={"M5": 0.050}, ss_cold={"M7": 0.040})
    second = margins(ss_cold={"M7": 0.040}, ff_hot={"M5": 0.050})
    for case in (first, second):
        assert gilbert.check_headroom(case, 0.0)[1:] == ("ss_cold", "balanced", "M7")


def test_tightest_device_is_found_in_either_order():
    assert gilbert.worst_margin({("xor_pp", "M6"): 0.02, ("balanced", "M8"): 0.03}, 0.0)[2] == "M6"
    assert gilbert.worst_margin({("balanced", "M8"): 0.03, ("xor_pp", "M6"): 0.02}, 0.0)[2] == "M6"


def test_no_margins_fail():
    with pytest.raises(TargetError):
        gilbert.check_headroom({}, 0.0)
    with pytest.raises(TargetError):
        gilbert.worst_margin({}, 0.0)


# MIRRORS
def test_mirror_ratios_take_whole_fingers():
    assert gilbert.ratio_fingers(27.5) == (2, 55)
    assert gilbert.ratio_fingers(25.0) == (1, 25)
    with pytest.raises(TargetError, match="ratio"):
        gilbert.ratio_fingers(27.5, most=1)


# TARGETS AND LIMITS
@pytest.fixture
def targets_copy(tmp_path):
    path = tmp_path / "targets.toml"
    shutil.copyfile(TARGETS, path)
    return path


def test_targets_are_read():
    targets = gilbert.load_targets(TARGETS)
    assert targets["i_tail"] == pytest.approx(590e-6) and targets["quad"]["length"] == pytest.approx(0.75)
    assert targets["quad"]["fingers"] == 24


def test_missing_targets_fail(tmp_path):
    with pytest.raises(TargetError, match="missing"):
        gilbert.load_targets(tmp_path / "none.toml")


def test_garbled_targets_fail(targets_copy):
    targets_copy.write_text(targets_copy.read_text().replace("gm_id = 18", "gm_id = eighteen"))
    with pytest.raises(TargetError, match="not valid TOML"):
        gilbert.load_targets(targets_copy)


def test_text_in_a_number_fails(targets_copy):
    targets_copy.write_text(targets_copy.read_text().replace("gm_id = 18", 'gm_id = "18"'))
    with pytest.raises(TargetError, match="gm_id must be a number"):
        gilbert.load_targets(targets_copy)


def test_missing_section_fails(targets_copy):
    targets_copy.write_text(targets_copy.read_text().replace("[sink]", "[sinks]"))
    with pytest.raises(TargetError, match=r"\[sink\] is missing"):
        gilbert.load_targets(targets_copy)


def test_sink_current_at_the_tail_current_is_refused(targets_copy):
    targets_copy.write_text(targets_copy.read_text().replace("sink_ua = 649", "sink_ua = 590"))
    with pytest.raises(TargetError, match="sink_ua must exceed tail_ua"):
        gilbert.load_targets(targets_copy)


def test_corners_come_from_the_limits_file():
    names = [corner.name for corner in gilbert.corners_from_limits(LIMITS)]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    ss_hot = gilbert.corners_from_limits(LIMITS)[1]
    assert (ss_hot.process, ss_hot.vdd, ss_hot.temp, ss_hot.res) == ("ss", 1.08, 125.0, "wcs")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(TargetError, match="without name, process, vdd or temp"):
        gilbert.corners_from_limits(path)
    with pytest.raises(TargetError, match="missing"):
        gilbert.corners_from_limits(tmp_path / "none.toml")


# WHOLE SIZING ON THE BUILT TABLES
@pytest.fixture(scope="module")
def sized():
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    return gilbert.size(TARGETS, BUILT, LIMITS)


def test_every_device_is_drawn_in_table_fingers(sized):
    for name, device in sized["devices"].items():
        if device["model"] != "rppd":
            assert device["w"] == pytest.approx(device["ng"] * gilbert.FINGER), name


def test_mirrors_carry_their_targets_at_tt(sized):
    typical = sized["predicted"]["tt"]["devices"]
    assert typical["M7"]["id"] == pytest.approx(590e-6, rel=0.02)
    assert typical["M8"]["id"] == pytest.approx(649e-6, rel=0.02)


def test_headroom_of_the_sizing_meets_its_target(sized):
    assert sized["headroom"]["smallest_margin_mv"] >= sized["headroom"]["required_mv"]
    for corner, record in sized["predicted"].items():
        for name in ("M5", "M6", "M7", "M8", "M9"):
            assert record["devices"][name]["margin"] * 1e3 >= sized["headroom"]["required_mv"], (corner, name)


def refusal(targets_copy, tmp_path, old, new):
    """glamix size on targets with one change; returns its message after checking that sizing.json is kept."""
    targets_copy.write_text(targets_copy.read_text().replace(old, new)
                            .replace('limits = "signoff/gilbert.limits.toml"', f'limits = "{LIMITS}"'))
    out = tmp_path / "sizing.json"
    out.write_text('{"kept": true}\n')
    with pytest.raises(SystemExit) as stopped:
        cli.main(["size", str(targets_copy), "--tables", str(BUILT), "--out", str(out), "--work",
                  str(tmp_path / "work")])
    assert json.loads(out.read_text()) == {"kept": True}
    return str(stopped.value.code)


def test_an_impossible_target_is_refused_and_writes_nothing(targets_copy, tmp_path):
    assert "headroom cannot be met at" in refusal(targets_copy, tmp_path, "margin_mv = 30", "margin_mv = 400")


def test_fingers_on_a_mirror_are_refused(targets_copy):
    targets_copy.write_text(targets_copy.read_text().replace("[sink]\n", "[sink]\nfingers = 10\n"))
    with pytest.raises(TargetError, match="fingers must be a whole number"):
        gilbert.load_targets(targets_copy)


def test_committed_sizing_is_the_one_glamix_writes(sized):
    committed = json.loads((ROOT / "designs" / "gilbert" / "sizing.json").read_text())
    assert committed["made_by"] == "glamix size"
    core = {name: device for name, device in committed["devices"].items() if device["role"] not in ("trim", "ft_trim")}
    assert core == sized["devices"]
    assert committed["bias"] == sized["bias"]


# CIRCUIT SOLVE
class Drifting(gilbert.Circuit):
    """A cell whose IFP moves by the next of `moves` (V) in each round while every other node stays."""

    def __init__(self, moves, state=(0.0, 0.0)):
        self.corner = gilbert.Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
        self.r_load, self.moves, self.done = 1.0, list(moves), 0
        self._last = {state: {"SA": 0.2, "SB": 0.2, "IFP": 0.5, "IFN": 0.5, "TAIL": 0.9}}

    def bias(self):
        return 0.5, 0.6

    def _rf_pair(self, gates, nodes, v_pb):
        return 0.9, {"M5": 0.0, "M6": 0.0}

    def _quad_pair(self, pair, quads, rf_current, sink, gates, nodes, vgs_b):
        return 0.2

    def currents(self, gates, nodes, vgs_b=None, v_pb=None):
        self.done += 1
        ifp = 0.5 + sum(self.moves[:self.done])
        return {"M1": 0.7, "M3": 0.0, "M2": 1.2 - ifp, "M4": 0.0}


@pytest.mark.parametrize("moves, rounds", [
    ([1e-3, 0.99e-5], 2),
    ([1e-3] * 11 + [0.0], 12),
])
def test_a_solve_that_settles_in_its_last_round_is_kept(moves, rounds):
    nodes = Drifting(moves).solve(0.56, 0.38, rounds=rounds)
    assert nodes["IFP"] == pytest.approx(0.5 + sum(moves))


@pytest.mark.parametrize("moves, rounds, moved", [
    ([1e-3, 1.01e-5], 2, "0.0101 mV"),
    ([1e-3] * 12, 12, "1 mV"),
])
def test_a_solve_that_does_not_settle_is_refused_with_its_state_and_node(moves, rounds, moved):
    circuit = Drifting(moves, (0.2, -0.2))
    with pytest.raises(SizingRefused) as refused:
        circuit.solve(0.56, 0.38, 0.2, -0.2, rounds=rounds)
    assert refused.value.corner == "tt" and refused.value.device == "IFP"
    message = str(refused.value)
    assert "V_LOCM = 0.560 V, V_RFCM = 0.380 V, LO +0.200 V, RF -0.200 V" in message
    assert f"did not settle in {rounds} rounds, IFP still moved by {moved} in the last against 0.01 mV" in message
    assert circuit._last[(0.2, -0.2)]["IFP"] == 0.5


def test_one_round_on_the_built_tables_is_refused(sized):
    typical = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "tt")
    circuit = gilbert.Circuit(sized["devices"], Tables(BUILT), typical, 20e-6)
    with pytest.raises(SizingRefused, match="the operating point cannot be met at tt .*in 1 rounds"):
        circuit.solve(0.56, 0.38, rounds=1)
    assert circuit.solve(0.56, 0.38)["TAIL"] == pytest.approx(sized["predicted"]["tt"]["nodes"]["TAIL"], abs=1e-4)


def test_a_sizing_whose_solves_never_settle_is_refused_and_writes_nothing(targets_copy, tmp_path, monkeypatch):
    solve = gilbert.Circuit.solve
    monkeypatch.setattr(gilbert.Circuit, "solve", lambda self, *args, **kw: solve(self, *args, rounds=1))
    assert "no common mode" in refusal(targets_copy, tmp_path, "[bias]", "[bias]")


# DESIGN TARGETS
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def design_of(text):
    import tomllib
    return design.load_design(tomllib.loads(text), "case", CORNERS)


def test_design_targets_are_read():
    found = design_of(TARGETS.read_text())
    assert found["gain_db"] == 3.0 and found["ifbw_mhz"] == 180 and found["dc_error_pct"] == 4.0
    assert found["seeds"] == list(range(1, 41)) and found["mc_corners"] == ["tt", "ff_hot"]


def test_missing_design_section_fails():
    with pytest.raises(TargetError, match=r"\[design\] is missing"):
        design_of(TARGETS.read_text().replace("[design]", "[designs]"))
    with pytest.raises(TargetError, match=r"\[montecarlo\] is missing"):
        design_of(TARGETS.read_text().replace("[montecarlo]", "[monte]"))


def test_unknown_corner_or_garbled_seeds_fail():
    with pytest.raises(TargetError, match="nokit_hot"):
        design_of(TARGETS.read_text().replace('gain_corners = ["ff_hot", "ss_hot"]', 'gain_corners = ["nokit_hot"]'))
    with pytest.raises(TargetError, match="seeds must be"):
        design_of(TARGETS.read_text().replace("seeds = [1, 40]", "seeds = [40, 1]"))
    with pytest.raises(TargetError, match="gain_db_min must be a number"):
        design_of(TARGETS.read_text().replace("gain_db_min = 3.0", 'gain_db_min = "3"'))


def test_an_unreachable_gain_is_refused_with_its_corner_and_leaves_the_sizing(targets_copy, tmp_path):
    message = refusal(targets_copy, tmp_path, "gain_db_min = 3.0", "gain_db_min = 20.0")
    assert "conversion gain cannot be met at ff_hot (M1 to M6)" in message, message


def test_a_gain_just_past_the_prediction_is_refused_and_just_below_is_not(sized):
    circuits = {corner.name: gilbert.Circuit(sized["devices"], Tables(BUILT), corner, 20e-6)
                for corner in gilbert.corners_from_limits(LIMITS) if corner.name in ("ff_hot", "ss_hot")}
    bias = sized["bias"]
    gains = {name: design.static_gain_db(circuit, bias["v_locm"], bias["v_rfcm"]) for name, circuit in circuits.items()}
    worst = min(gains, key=gains.get)
    assert worst == "ff_hot"
    wanted = {"supply_ma": 10.0, "gain_corners": ["ff_hot", "ss_hot"], "gain_db": gains[worst] + 0.01}
    with pytest.raises(SizingRefused, match="conversion gain cannot be met at ff_hot"):
        design.check_gain(circuits, bias, wanted)
    wanted["gain_corners"] = ["ss_hot", "ff_hot"]
    with pytest.raises(SizingRefused, match="conversion gain cannot be met at ff_hot"):
        design.check_gain(circuits, bias, wanted)
    wanted["gain_db"] = gains[worst] - 0.01
    assert design.check_gain(circuits, bias, wanted) == pytest.approx(gains, rel=1e-4)


# MONTE CARLO JUDGEMENT
WANTED = {"dc_error_pct": 4.0, "feedthrough": 0.0253, "trim_step_pct": 1.0, "seeds": list(range(1, 41))}


def figures(error=8.0, trimmed=3.0, feedthrough=0.020):
    return {"error_pct": error, "trimmed_error_pct": trimmed, "lo_ft_ratio": feedthrough}


def test_a_trimmed_error_just_past_the_target_is_refused_with_half_a_step():
    # 3.51% after the ideal removal plus 0.5% of step is 4.01%
    with pytest.raises(SizingRefused, match="dc transfer error cannot be met at ff_hot .*4.01%"):
        design.judge({"tt": figures(), "ff_hot": figures(trimmed=3.51)}, WANTED, trim=True)
    corners = {"tt": figures(trimmed=3.49)}
    design.judge(corners, WANTED, trim=True)
    assert corners["tt"]["judged_dc_error_pct"] == pytest.approx(3.99)


def test_untrimmed_the_plain_error_is_judged():
    with pytest.raises(SizingRefused, match="untrimmed"):
        design.judge({"tt": figures(error=4.01, trimmed=0.1)}, WANTED, trim=False)
    design.judge({"tt": figures(error=3.99, trimmed=9.0)}, WANTED, trim=False)


def test_feedthrough_just_past_the_target_is_refused_in_either_corner_order():
    for order in (("tt", "ff_hot"), ("ff_hot", "tt")):
        corners = {name: figures(feedthrough=0.0254 if name == "ff_hot" else 0.010) for name in order}
        with pytest.raises(SizingRefused, match="LO feedthrough cannot be met at ff_hot"):
            design.judge(corners, WANTED, trim=True)
    design.judge({"tt": figures(feedthrough=0.0253)}, WANTED, trim=True)
