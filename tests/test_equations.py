import math

import pytest

from glamix import equations
from glamix.equations import EquationError

TIGHT = 1e-4


# PRODUCT
def test_product_k_at_one_point():
    # 1.3 kOhm * 7.0 /V / 2 * 3.6 mS = 16.38 /V
    assert equations.product_k(7.0, 3.6e-3, 1.3e3) == pytest.approx(16.38, rel=TIGHT)


def test_product_k_weak_at_one_point():
    # 1.3 kOhm * 500 uA / (4 * 1.5^2 * (25.9 mV)^2) = 0.65 V / (9 * 6.7081e-4 V^2) = 107.66 /V
    assert equations.product_k_weak(500e-6, 1.3e3, 1.5, 0.0259) == pytest.approx(107.66, rel=TIGHT)


def test_product_k_reduces_to_the_weak_inversion_form():
    slope_factor, thermal_voltage, i_tail, r_load = 1.3, 0.0259, 500e-6, 1.3e3
    gm_id = 1 / (slope_factor * thermal_voltage)
    gm_rf = i_tail / 2 * gm_id
    assert equations.product_k(gm_id, gm_rf, r_load) == pytest.approx(
        equations.product_k_weak(i_tail, r_load, slope_factor, thermal_voltage), rel=1e-12)


def test_thermal_voltage_at_27_c():
    # 1.380649e-23 J/K * 300.15 K / 1.602176634e-19 C = 25.865 mV
    assert equations.thermal_voltage(27) == pytest.approx(25.865e-3, rel=TIGHT)


def test_thermal_voltage_just_above_absolute_zero():
    assert equations.thermal_voltage(-273.0) > 0
    with pytest.raises(EquationError, match="temp_c"):
        equations.thermal_voltage(-273.15)


# EXCLUSIVE-OR
def test_xor_table_signs():
    # 500 uA * 1.3 kOhm = 0.65 V
    assert equations.xor_states(500e-6, 1.3e3) == pytest.approx(
        {(+1, +1): 0.65, (+1, -1): -0.65, (-1, +1): -0.65, (-1, -1): 0.65}, rel=TIGHT)


def test_full_switching_reproduces_the_xor_table():
    i_sink, i_tail, r_load = 550e-6, 500e-6, 1.3e3
    table = equations.xor_states(i_tail, r_load)

    # Vy > 0 turns the PMOS M5 off, so pair A carries the whole sink current
    pairs = {+1: (i_sink, i_sink - i_tail), -1: (i_sink - i_tail, i_sink)}
    for sign_x, sign_y in equations.STATES:
        i_a, i_b = pairs[sign_y]
        vout = equations.xor_output(i_a, i_b, 0.0, 0.0, r_load, sign_x)
        assert vout == pytest.approx(table[(sign_x, sign_y)], rel=1e-12)


def test_xor_output_with_partial_switching():
    # IFN = 550 * 0.98 + 50 * 0.1 = 544 uA, IFP = 550 * 0.02 + 50 * 0.9 = 56 uA, 1.3 kOhm * 488 uA = 0.6344 V
    assert equations.xor_output(550e-6, 50e-6, 0.02, 0.1, 1.3e3, +1) == pytest.approx(0.6344, rel=TIGHT)
    assert equations.xor_output(550e-6, 50e-6, 0.02, 0.1, 1.3e3, -1) == pytest.approx(-0.6344, rel=TIGHT)


def test_xor_output_with_the_off_fractions_swapped():
    # IFN = 550 * 0.9 + 50 * 0.02 = 496 uA, IFP = 550 * 0.1 + 50 * 0.98 = 104 uA, 1.3 kOhm * 392 uA = 0.5096 V
    assert equations.xor_output(550e-6, 50e-6, 0.1, 0.02, 1.3e3, +1) == pytest.approx(0.5096, rel=TIGHT)
    assert equations.xor_output(50e-6, 550e-6, 0.02, 0.1, 1.3e3, +1) == pytest.approx(-0.5096, rel=TIGHT)


@pytest.mark.parametrize("name", ["off_a", "off_b"])
def test_off_fraction_just_past_its_limits(name):
    arguments = dict(i_a=550e-6, i_b=50e-6, off_a=0.0, off_b=0.5, r_load=1.3e3, sign_x=+1)
    equations.xor_output(**arguments)
    for value in (-1e-9, 0.5 + 1e-9):
        with pytest.raises(EquationError, match=name):
            equations.xor_output(**dict(arguments, **{name: value}))


@pytest.mark.parametrize("sign_x", [0, 2, 0.5, True, None])
def test_xor_output_refuses_a_sign_that_is_not_plus_or_minus_one(sign_x):
    with pytest.raises(EquationError, match="sign_x"):
        equations.xor_output(550e-6, 50e-6, 0.0, 0.0, 1.3e3, sign_x)


def test_i0rc_from_an_asymmetric_set_of_states():
    # like mean (0.62 + 0.58) / 2 = 0.60 V, unlike mean (-0.66 - 0.60) / 2 = -0.63 V, (0.60 + 0.63) / 2 = 0.615 V
    states = {(+1, +1): 0.62, (-1, -1): 0.58, (+1, -1): -0.66, (-1, +1): -0.60}
    assert equations.i0rc_from_states(states) == pytest.approx(0.615, rel=TIGHT)


def test_i0rc_of_the_xor_table_is_i0_times_r():
    assert equations.i0rc_from_states(equations.xor_states(500e-6, 1.3e3)) == pytest.approx(0.65, rel=1e-12)


@pytest.mark.parametrize("states", [
    {(+1, +1): 0.62, (-1, -1): 0.58, (+1, -1): -0.66},
    {(+1, +1): 0.62, (-1, -1): math.nan, (+1, -1): -0.66, (-1, +1): -0.60},
    {(+1, +1): 0.62, (-1, -1): None, (+1, -1): -0.66, (-1, +1): -0.60},
    {(+1, +1): 0.62, (-1, -1): 0.58, (+1, -1): -0.66, (-1, +1): -0.60, (0, 0): 0.0},
    [0.62, 0.58, -0.66, -0.60],
    None,
])
def test_i0rc_refuses_a_missing_or_garbled_state(states):
    with pytest.raises(EquationError, match="states"):
        equations.i0rc_from_states(states)


# PHASE DETECTOR
def test_pd_average_at_zero_quarter_and_half_cycle():
    # 500 uA * 1.3 kOhm = 0.65 V times (2 phi / pi - 1) = -1, 0, +1
    assert equations.pd_average(0.0, 500e-6, 1.3e3) == pytest.approx(-0.65, rel=TIGHT)
    assert equations.pd_average(math.pi / 2, 500e-6, 1.3e3) == pytest.approx(0.0, abs=1e-12)
    assert equations.pd_average(math.pi, 500e-6, 1.3e3) == pytest.approx(0.65, rel=TIGHT)


def test_kpd_at_one_point():
    # 2 * 0.65 V / pi = 0.41380 V/rad
    assert equations.kpd(500e-6, 1.3e3) == pytest.approx(0.41380, rel=TIGHT)


def test_pd_slope_equals_kpd():
    slope = (equations.pd_average(2.0, 500e-6, 1.3e3) - equations.pd_average(0.5, 500e-6, 1.3e3)) / 1.5
    assert slope == pytest.approx(equations.kpd(500e-6, 1.3e3), rel=1e-12)


def test_in_phase_drive_holds_the_like_sign_state_which_is_minus_pd_average():
    table = equations.xor_states(500e-6, 1.3e3)
    assert table[(+1, +1)] == pytest.approx(-equations.pd_average(0.0, 500e-6, 1.3e3), rel=1e-12)
    assert table[(+1, -1)] == pytest.approx(-equations.pd_average(math.pi, 500e-6, 1.3e3), rel=1e-12)


def test_phase_just_past_its_limits():
    for phi in (-1e-9, math.pi + 1e-9):
        with pytest.raises(EquationError, match="phi"):
            equations.pd_average(phi, 500e-6, 1.3e3)


# CONVERSION GAIN
def test_switching_efficiency_at_one_point():
    # (3.0 - 0.2) / (3.0 + 0.2) = 0.875
    assert equations.switching_efficiency(3.0e-3, 0.2e-3) == pytest.approx(0.875, rel=TIGHT)


def test_switching_efficiency_in_both_orders():
    with pytest.raises(EquationError, match="gm_off"):
        equations.switching_efficiency(0.2e-3, 3.0e-3)


def test_switching_efficiency_at_and_past_its_limits():
    assert equations.switching_efficiency(3.0e-3, 0.0) == 1.0
    assert equations.switching_efficiency(3.0e-3, 3.0e-3) == 0.0
    with pytest.raises(EquationError, match="gm_off"):
        equations.switching_efficiency(3.0e-3, 3.0e-3 * (1 + 1e-9))
    with pytest.raises(EquationError, match="gm_off"):
        equations.switching_efficiency(3.0e-3, -1e-12)


def test_conversion_gain_at_one_point():
    # 2 / pi * 3.6 mS * 1.3 kOhm * 0.875 = 0.63662 * 4.095 = 2.6070 V/V, 20 log10(2.6070) = 8.3227 dB
    assert equations.conversion_gain(3.6e-3, 1.3e3, 0.875) == pytest.approx(2.6070, rel=TIGHT)
    assert equations.conversion_gain_db(3.6e-3, 1.3e3, 0.875) == pytest.approx(8.3227, abs=1e-3)


def test_conversion_gain_efficiency_at_and_past_its_limits():
    assert equations.conversion_gain(3.6e-3, 1.3e3, 0.0) == 0.0
    assert equations.conversion_gain(3.6e-3, 1.3e3, 1.0) == pytest.approx(2.9794, rel=TIGHT)
    for efficiency in (-1e-9, 1 + 1e-9):
        with pytest.raises(EquationError, match="efficiency"):
            equations.conversion_gain(3.6e-3, 1.3e3, efficiency)
    with pytest.raises(EquationError, match="efficiency"):
        equations.conversion_gain_db(3.6e-3, 1.3e3, 0.0)


# IF POLE AND NOISE
def test_if_pole_at_one_point():
    # 1 / (2 pi * 1.3 kOhm * (2.0 + 0.5) pF) = 1 / 20.420 ns = 48.971 MHz
    assert equations.if_pole(1.3e3, 2.0e-12, 0.5e-12) == pytest.approx(48.971e6, rel=TIGHT)


def test_if_pole_takes_zero_parasitic():
    # 1 / (2 pi * 1.3 kOhm * 2.0 pF) = 61.213 MHz
    assert equations.if_pole(1.3e3, 2.0e-12, 0.0) == pytest.approx(61.213e6, rel=TIGHT)


def test_input_noise_at_one_point():
    # 4kT at 300.15 K = 1.6576e-20 J
    # RF pair 2 * 1.6576e-20 * 2/3 / 3.6 mS = 6.1393e-18 V^2/Hz
    # sinks 2 * 1.6576e-20 * 2/3 * 2.0 mS / (3.6 mS)^2 = 3.4107e-18 V^2/Hz
    # loads 2 * 1.6576e-20 / (1.3 kOhm * (3.6 mS * 0.875)^2) = 2.5701e-18 V^2/Hz
    # sqrt(12.120e-18) = 3.4814 nV/rtHz
    noise = equations.input_noise(3.6e-3, 2.0e-3, 1.3e3, 27, gamma=2 / 3, efficiency=0.875)
    assert noise == pytest.approx(3.4814e-9, rel=TIGHT)


def test_input_noise_efficiency_just_past_its_limits():
    for efficiency in (0.0, 1 + 1e-9):
        with pytest.raises(EquationError, match="efficiency"):
            equations.input_noise(3.6e-3, 2.0e-3, 1.3e3, 27, efficiency=efficiency)


# MISMATCH
def test_nmos_current_sigma_at_one_point():
    # sqrt(10 um * 1 um) = 3.1623 um
    # vth 10 /V * 3.9 mV um / 3.1623 um = 12.333e-3, mobility 0.5e-2 um / 3.1623 um = 1.5811e-3
    # length 2 nm / 1 um / sqrt(4) = 1.0e-3, width 4 nm / 2.5 um / sqrt(4) = 0.8e-3
    # total sqrt(152.10 + 2.50 + 1.00 + 0.64) e-6 = 12.500e-3
    sigma = equations.device_current_sigma("nmos", 10.0, 10e-6, 1e-6, fingers=4)
    assert sigma == pytest.approx(
        {"vth": 12.333e-3, "mobility": 1.5811e-3, "length": 1.0e-3, "width": 0.8e-3, "total": 12.500e-3}, rel=TIGHT)


def test_nmos_current_sigma_with_width_and_length_swapped():
    # length 2 nm / 10 um / 2 = 0.1e-3, width 4 nm / 0.25 um / 2 = 8.0e-3
    sigma = equations.device_current_sigma("nmos", 10.0, 1e-6, 10e-6, fingers=4)
    assert sigma["length"] == pytest.approx(0.1e-3, rel=TIGHT)
    assert sigma["width"] == pytest.approx(8.0e-3, rel=TIGHT)


def test_pmos_current_sigma_with_a_table_length_slope():
    # sqrt(600 um * 1 um) = 24.495 um
    # vth 15 /V * 2.2 mV um / 24.495 um = 1.3472e-3, mobility 0.33e-2 um / 24.495 um = 0.13472e-3
    # length 1.2 /um * 2 nm / sqrt(20) = 0.53666e-3, width 4 nm / 30 um / sqrt(20) = 0.029814e-3
    # total sqrt(1.8150 + 0.01815 + 0.2880 + 0.00089) e-6 = 1.4567e-3
    for slope in (-1.2e6, 1.2e6):
        sigma = equations.device_current_sigma("pmos", 15.0, 600e-6, 1e-6, fingers=20, dln_id_dl=slope)
        assert sigma == pytest.approx(
            {"vth": 1.3472e-3, "mobility": 0.13472e-3, "length": 0.53666e-3, "width": 0.029814e-3,
             "total": 1.4567e-3}, rel=TIGHT)


def test_fingers_leave_the_area_terms_alone():
    single = equations.device_current_sigma("nmos", 10.0, 10e-6, 1e-6, fingers=1)
    split = equations.device_current_sigma("nmos", 10.0, 10e-6, 1e-6, fingers=4)
    assert split["vth"] == single["vth"]
    assert split["mobility"] == single["mobility"]
    assert split["length"] == pytest.approx(single["length"] / 2, rel=1e-12)
    assert split["width"] == pytest.approx(single["width"] * 2, rel=1e-12)


def test_pair_offset_at_one_point():
    # vth sqrt(2) * 3.9 mV um / 3.1623 um = 1.7441 mV, total sqrt(2) * 12.500e-3 / 10 /V = 1.7678 mV
    offset = equations.pair_offset("nmos", 10.0, 10e-6, 1e-6, fingers=4)
    assert offset["vth"] == pytest.approx(1.7441e-3, rel=TIGHT)
    assert offset["total"] == pytest.approx(1.7678e-3, rel=TIGHT)
    assert offset["width"] == pytest.approx(0.11314e-3, rel=TIGHT)


def test_sink_offset_at_one_point():
    # sqrt(2) * 0.4 % * 550 uA / 3.6 mS = 3.1113 uA / 3.6 mS = 0.86424 mV
    assert equations.sink_offset(0.004, 550e-6, 3.6e-3) == pytest.approx(0.86424e-3, rel=TIGHT)


@pytest.mark.parametrize("kind", ["nokit", "NMOS", None])
def test_unknown_device_kind_is_refused(kind):
    with pytest.raises(EquationError, match="kind"):
        equations.device_current_sigma(kind, 10.0, 10e-6, 1e-6)
    with pytest.raises(EquationError, match="kind"):
        equations.pair_offset(kind, 10.0, 10e-6, 1e-6)


@pytest.mark.parametrize("fingers", [0, -2, 2.0, True, None])
def test_fingers_must_be_a_whole_number(fingers):
    with pytest.raises(EquationError, match="fingers"):
        equations.device_current_sigma("nmos", 10.0, 10e-6, 1e-6, fingers=fingers)


@pytest.mark.parametrize("slope", [math.nan, math.inf, "1e6"])
def test_garbled_length_slope_is_refused(slope):
    with pytest.raises(EquationError, match="dln_id_dl"):
        equations.device_current_sigma("nmos", 10.0, 10e-6, 1e-6, dln_id_dl=slope)


# FEEDTHROUGH
def test_quad_feedthrough_share_at_one_point():
    # sigma_u = 5 mV / (1.3 * 25.9 mV) = 0.14850, sigma_u^2 = 0.022052
    # 4 * 300 uA * 0.05 * 0.022052 / (3.6 mS * 50 mV * 0.875) = 1.3231e-6 / 1.575e-4 = 8.4009e-3
    share = equations.quad_feedthrough_share(300e-6, 0.05, 5e-3, 1.3, 0.0259, 3.6e-3, 0.05, 0.875)
    assert share == pytest.approx(8.4009e-3, rel=TIGHT)


def test_quad_feedthrough_share_just_past_its_limits():
    arguments = dict(i_pair=300e-6, off_fraction=0.05, quad_offset_sigma=5e-3, slope_factor=1.0,
                     thermal_voltage=0.0259, gm_rf=3.6e-3, amplitude=0.05, efficiency=1.0)
    assert equations.quad_feedthrough_share(**dict(arguments, off_fraction=0.0)) == 0.0
    equations.quad_feedthrough_share(**dict(arguments, off_fraction=0.5))
    cases = [("off_fraction", -1e-9), ("off_fraction", 0.5 + 1e-9), ("slope_factor", 1 - 1e-9),
             ("efficiency", 0.0), ("efficiency", 1 + 1e-9), ("quad_offset_sigma", -1e-12)]
    for name, value in cases:
        with pytest.raises(EquationError, match=name):
            equations.quad_feedthrough_share(**dict(arguments, **{name: value}))


def test_feedthrough_ratio_at_one_point():
    # 2 * 0.5 mV / 50 mV = 0.02, for either sign of the offset
    assert equations.feedthrough_ratio(0.5e-3) == pytest.approx(0.02, rel=TIGHT)
    assert equations.feedthrough_ratio(-0.5e-3, amplitude=0.05) == pytest.approx(0.02, rel=TIGHT)


def test_feedthrough_budget_at_one_point():
    # ratios 2 * 0.6 / 50 = 0.024 and 2 * 0.3 / 50 = 0.012, offset sqrt(0.36 + 0.09) mV = 0.67082 mV
    # ratio sqrt((2 * 0.67082 / 50)^2 + 0.008^2) = sqrt(7.2e-4 + 0.64e-4) = 0.028, three sigma 0.084
    budget = equations.feedthrough_budget({"rf_pair": 0.6e-3, "sinks": 0.3e-3}, amplitude=0.05,
                                          quad_share=0.008, sigmas=3.0)
    assert budget["ratios"] == pytest.approx({"rf_pair": 0.024, "sinks": 0.012}, rel=TIGHT)
    assert budget["offset"] == pytest.approx(0.67082e-3, rel=TIGHT)
    assert budget["quad_share"] == 0.008
    assert budget["ratio"] == pytest.approx(0.028, rel=TIGHT)
    assert budget["ratio_sigmas"] == pytest.approx(0.084, rel=TIGHT)


def test_feedthrough_budget_in_both_orders():
    forward = equations.feedthrough_budget({"rf_pair": 0.6e-3, "sinks": 0.3e-3}, quad_share=0.008)
    backward = equations.feedthrough_budget({"sinks": 0.3e-3, "rf_pair": 0.6e-3}, quad_share=0.008)
    assert forward == backward


@pytest.mark.parametrize("terms", [{}, {"rf_pair": -0.6e-3}, {"rf_pair": 0.6e-3, "sinks": math.nan},
                                   {"rf_pair": None}, [0.6e-3, 0.3e-3], None])
def test_feedthrough_budget_refuses_empty_or_garbled_terms(terms):
    with pytest.raises(EquationError, match="terms"):
        equations.feedthrough_budget(terms)


def test_feedthrough_budget_refuses_a_negative_quad_share():
    with pytest.raises(EquationError, match="quad_share"):
        equations.feedthrough_budget({"rf_pair": 0.6e-3}, quad_share=-1e-12)


# DECIBELS
def test_ratio_db_at_the_feedthrough_limit():
    # 20 log10(0.0316) = 20 * (-1.50031) = -30.006 dB
    assert equations.ratio_db(0.0316) == pytest.approx(-30.006, abs=1e-3)


# BAD INPUTS
VALID = {
    "product_k": dict(gm_id_quad=7.0, gm_rf=3.6e-3, r_load=1.3e3),
    "product_k_weak": dict(i_tail=500e-6, r_load=1.3e3, slope_factor=1.3, thermal_voltage=0.0259),
    "thermal_voltage": dict(temp_c=27.0),
    "xor_states": dict(i0=500e-6, r_load=1.3e3),
    "xor_output": dict(i_a=550e-6, i_b=50e-6, off_a=0.02, off_b=0.1, r_load=1.3e3, sign_x=1),
    "pd_average": dict(phi=1.0, i0=500e-6, r_load=1.3e3),
    "kpd": dict(i0=500e-6, r_load=1.3e3),
    "switching_efficiency": dict(gm_on=3.0e-3, gm_off=0.2e-3),
    "conversion_gain": dict(gm_rf=3.6e-3, r_load=1.3e3, efficiency=0.875),
    "conversion_gain_db": dict(gm_rf=3.6e-3, r_load=1.3e3, efficiency=0.875),
    "if_pole": dict(r_load=1.3e3, c_load=2.0e-12, c_parasitic=0.5e-12),
    "input_noise": dict(gm_rf=3.6e-3, gm_sink=2.0e-3, r_load=1.3e3, temp_c=27.0, gamma=2 / 3, efficiency=0.875),
    "device_current_sigma": dict(kind="nmos", gm_id=10.0, width=10e-6, length=1e-6, fingers=4, dln_id_dl=-1e6),
    "pair_offset": dict(kind="pmos", gm_id=15.0, width=600e-6, length=1e-6, fingers=20, dln_id_dl=-1e6),
    "sink_offset": dict(sink_current_sigma=0.004, i_sink=550e-6, gm_rf=3.6e-3),
    "quad_feedthrough_share": dict(i_pair=300e-6, off_fraction=0.05, quad_offset_sigma=5e-3, slope_factor=1.3,
                                   thermal_voltage=0.0259, gm_rf=3.6e-3, amplitude=0.05, efficiency=0.875),
    "feedthrough_ratio": dict(offset=0.5e-3, amplitude=0.05),
    "feedthrough_budget": dict(terms={"rf_pair": 0.6e-3}, amplitude=0.05, quad_share=0.008, sigmas=3.0),
    "ratio_db": dict(ratio=0.0316),
}
MAY_BE_ZERO = {("switching_efficiency", "gm_off"), ("if_pole", "c_parasitic"), ("sink_offset", "sink_current_sigma"),
               ("quad_feedthrough_share", "off_fraction"), ("quad_feedthrough_share", "quad_offset_sigma"),
               ("feedthrough_budget", "quad_share"), ("xor_output", "off_a"), ("xor_output", "off_b"),
               ("conversion_gain", "efficiency"), ("pd_average", "phi")}
SIGNED = {("thermal_voltage", "temp_c"), ("input_noise", "temp_c"), ("feedthrough_ratio", "offset"), ("xor_output", "sign_x"),
          ("device_current_sigma", "dln_id_dl"), ("pair_offset", "dln_id_dl")}
OPTIONAL = {("device_current_sigma", "dln_id_dl"), ("pair_offset", "dln_id_dl")}
NUMERIC = [(function, name) for function, arguments in VALID.items() for name, value in arguments.items()
           if isinstance(value, float)]
GARBLED = [(function, name, value) for function, name in NUMERIC
           for value in (None, math.nan, math.inf, -math.inf, "1.0")
           if not (value is None and (function, name) in OPTIONAL)]


@pytest.mark.parametrize("function", VALID)
def test_valid_arguments_are_accepted(function):
    getattr(equations, function)(**VALID[function])


@pytest.mark.parametrize("function, name, value", GARBLED)
def test_garbled_argument_is_refused(function, name, value):
    with pytest.raises(EquationError, match=name):
        getattr(equations, function)(**dict(VALID[function], **{name: value}))


@pytest.mark.parametrize("function, name", [case for case in NUMERIC if case not in SIGNED])
def test_negative_argument_is_refused(function, name):
    with pytest.raises(EquationError, match=name):
        getattr(equations, function)(**dict(VALID[function], **{name: -VALID[function][name]}))


@pytest.mark.parametrize("function, name", [case for case in NUMERIC if case not in SIGNED | MAY_BE_ZERO])
def test_zero_argument_is_refused(function, name):
    with pytest.raises(EquationError, match=name):
        getattr(equations, function)(**dict(VALID[function], **{name: 0.0}))


def test_equation_error_is_a_value_error():
    assert issubclass(EquationError, ValueError)
