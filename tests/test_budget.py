import math

import numpy
import pytest

from glamix import budget, characterise, equations, kit, montecarlo, spice
from glamix.budget import BudgetError
from glamix.netlist import load_sizing
from glamix.sizing import gilbert
from glamix.tables import Tables

from benches import ROOT, SIZING

BUILT = ROOT / "build" / "tables"
TT = gilbert.Corner("tt", "tt", 1.2, 27.0)
SEEDS = range(1, 41)
# 40 samples estimate a sigma within about 11% (one sigma of the estimate);
# the band also holds the budget's own approximations.
BAND = (0.7, 1.4)


@pytest.fixture(scope="module")
def tables():
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"no full tables at {BUILT}; make tables builds them")
    return Tables(BUILT)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def nominal(sizing, tmp_path_factory):
    return montecarlo.run_static(sizing, montecarlo.Corner("tt", "tt", 1.2, 27.0), 1,
                                 tmp_path_factory.mktemp("budget") / "nominal", mismatched=())


@pytest.fixture(scope="module")
def terms(sizing, tables, nominal):
    """The budget as glamix size takes it: nonlinearity and full scale from the nominal dc grid."""
    point = sizing["predicted"]["tt"]["devices"]
    return budget.cell_budget(sizing, tables, TT, point, nominal.error_pct, 0.0,
                              nominal.full_scale / sizing["predicted"]["tt"]["r_load_ohm"])


# KIT FIGURES AND SUMS
def test_resistor_sigma_written_out():
    # W = 2, L = 9.7 um: sheet 1.5/sqrt(19.4) = 0.3406%, width 1/(2 sqrt(9.7)) = 0.1605%,
    # length 1/(9.7 sqrt(2)) = 0.0729%; root sum of squares 0.3835%
    assert equations.resistor_sigma(2.0, 9.7) == pytest.approx(0.003835, rel=2e-3)


def test_resistor_sigma_against_200_resistors_of_one_run(tmp_path):
    # 1 mA through each of 200 loads of 2 x 9.7 um, kit mismatch on, seed 3: the spread of
    # their voltages is that of R, which the formula puts at 0.3835%
    lines = ["rppd mismatch", kit.model_lines(mismatch=True), ".option seed=3"]
    for index in range(200):
        lines += [f"X{index} a{index} 0 0 rppd w=2u l=9.7u", f"I{index} 0 a{index} 1m"]
    lines += [".control", "op"] + [f"echo rv: $&v(a{index})" for index in range(200)] + [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path / "rppd", raw=False).log
    values = numpy.array([float(line.split()[1]) for line in log.splitlines() if line.startswith("rv:")])
    assert values.size == 200
    assert values.std(ddof=1) / values.mean() == pytest.approx(equations.resistor_sigma(2.0, 9.7), rel=0.15)


def test_resistor_sigma_falls_with_area():
    assert equations.resistor_sigma(4.0, 19.4) < equations.resistor_sigma(2.0, 9.7) / 1.9
    with pytest.raises(equations.EquationError):
        equations.resistor_sigma(0.0, 9.7)


def test_folded_sum_written_out():
    # one term of sigma 1: sqrt(2/pi) + 3 sqrt(1 - 2/pi) = 0.7979 + 1.8084 = 2.6063
    assert equations.folded_3sigma([1.0]) == pytest.approx(2.6063, rel=1e-4)
    # 0.5 + |x| + |y| with sigmas 1 and 2: 0.5 + 0.7979 * 3 + 3 sqrt(0.3634 * 5) = 2.8937 + 4.0438
    assert equations.folded_3sigma([1.0, 2.0], 0.5) == pytest.approx(6.9374, rel=1e-4)
    assert equations.folded_3sigma([2.0, 1.0], 0.5) == pytest.approx(6.9374, rel=1e-4)


def test_folded_sum_refuses_broken_input():
    with pytest.raises(equations.EquationError):
        equations.folded_3sigma([])
    with pytest.raises(equations.EquationError):
        equations.folded_3sigma([-1.0])
    with pytest.raises(equations.EquationError):
        equations.folded_3sigma([math.nan])


def test_a_broken_current_fails(sizing, tables):
    point = sizing["predicted"]["tt"]["devices"]
    quad, rf, sink = (budget.device_at(sizing, point, name) for name in ("M1", "M5", "M8"))
    with pytest.raises(BudgetError, match="gm_rf"):
        budget.offset_budget(tables, TT, quad, rf, sink, (4.0, 10.0), 2 * quad.current, 0.0, sink.current, 1.0)
    with pytest.raises(BudgetError, match="full_scale"):
        budget.offset_budget(tables, TT, quad, rf, sink, (4.0, 10.0), 2 * quad.current, point["M5"]["gm"],
                             sink.current, 1.0, 0.0, -1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: the dc grid solved from the tables reads 3.07% of "
                   "nonlinearity at tt against 0.98% from the nominal ngspice grid, because the tables interpolate "
                   "linearly in VDS; glamix size takes the ngspice figure")
def test_table_nonlinearity_against_the_nominal_grid(sizing, tables, nominal):
    core = {name: device for name, device in sizing["devices"].items() if device["role"] != "trim"}
    circuit = gilbert.Circuit(core, tables, TT, sizing["bias"]["ibias_ua"] * 1e-6)
    bias = sizing["bias"]
    grid = numpy.array([[circuit.output(circuit.solve(bias["v_locm"], bias["v_rfcm"], float(x), float(y)))
                         for y in montecarlo.GRID] for x in montecarlo.GRID])
    assert montecarlo.dc_error(grid)["error_pct"] == pytest.approx(nominal.error_pct, rel=0.5)


@pytest.mark.xfail(strict=False, reason="listed miss: the tables' small-signal full scale, dG/dI_pair times gm_rf "
                   "times (50 mV)^2, read 112 uA at tt against 83 uA from the nominal ngspice grid (35% high) on the "
                   "sizing of 8a51492, and reads 90.8 against 82.4 uA (10% high, inside the test's 15%) on the sizing "
                   "with tail and sinks 1.7% lower; glamix size takes the ngspice figure")
def test_table_full_scale_against_the_nominal_grid(terms, nominal, sizing):
    simulated = nominal.full_scale / sizing["predicted"]["tt"]["r_load_ohm"] * 1e6
    assert terms["table_full_scale_ua"] == pytest.approx(simulated, rel=0.15)


# OUTPUT OFFSET AGAINST WRITTEN-OUT FORMULAS
def test_output_offset_term_against_the_hand_formula(sizing, terms):
    # Hand estimate: I_pair * sigma(Va - Vb) / (gm_RF * (50 mV)^2), times 1 in weak
    # inversion up to 2 in strong; sigma(Va - Vb) is twice one quad device's gate sigma.
    point = sizing["predicted"]["tt"]["devices"]
    i_pair, gm_rf = 2 * point["M1"]["id"], point["M5"]["gm"]
    hand = i_pair * 2 * terms["sigma_quad_mv"] * 1e-3 / (gm_rf * 0.05 ** 2) * 100
    factor = terms["terms_pct"]["quad_output"] / hand
    assert 1.0 <= factor <= 2.0, factor


def test_output_offset_term_from_the_operating_point(sizing, terms):
    # gm of one quad device times sigma(Va - Vb) over the full-scale current of the nominal grid:
    # at tt 3.84 mS * 2 * 0.291 mV / 83.1 uA is about 2.7% of full scale.
    gm_quad = sizing["predicted"]["tt"]["devices"]["M1"]["gm"]
    hand = gm_quad * 2 * terms["sigma_quad_mv"] * 1e-3 / (terms["full_scale_ua"] * 1e-6) * 100
    assert terms["terms_pct"]["quad_output"] == pytest.approx(hand, rel=0.05)
    assert 2.0 < hand < 3.4


def test_x_offset_term_is_one_quad_device_over_50_mv(terms):
    assert terms["terms_pct"]["quad_x"] == pytest.approx(terms["sigma_quad_mv"] / 50 * 100)


# ONE-GROUP MONTE CARLO
@pytest.fixture(scope="module")
def groups(sizing, tmp_path_factory):
    corner = montecarlo.Corner("tt", "tt", 1.2, 27.0)
    work = tmp_path_factory.mktemp("groups")
    found = {}
    for group in ("quad", "load", "rf_pair", "sink"):
        # Offsets only, so a 3 x 3 grid does; the 11 x 11 grid would take four times as long.
        samples = montecarlo.run_many(sizing, [corner], SEEDS, work, [group],
                                      characterise.workers(), montecarlo.COARSE)
        found[group] = {key: float(numpy.std([getattr(sample, key) for sample in samples], ddof=1))
                        for key in ("offset_pct", "x_offset_pct", "y_offset_pct")}
    return found


@pytest.mark.parametrize("term, group, figure", [
    ("quad_output", "quad", "offset_pct"),
    ("quad_x", "quad", "x_offset_pct"),
    ("load_output", "load", "offset_pct"),
    ("rf_pair_y", "rf_pair", "y_offset_pct"),
    ("sink_y", "sink", "y_offset_pct"),
])
def test_budget_term_against_a_one_group_monte_carlo(terms, groups, term, group, figure):
    ratio = terms["terms_pct"][term] / groups[group][figure]
    assert BAND[0] <= ratio <= BAND[1], f"{term}: budget {terms['terms_pct'][term]:.3f}% against " \
                                        f"{groups[group][figure]:.3f}% over 40 samples"
