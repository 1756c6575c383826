import math
from collections.abc import Mapping
from numbers import Integral, Real

BOLTZMANN = 1.380649e-23            # J/K
ELEMENTARY_CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15               # K

STATES = ((+1, +1), (+1, -1), (-1, +1), (-1, -1))
LIKE_STATES = ((+1, +1), (-1, -1))
UNLIKE_STATES = ((+1, -1), (-1, +1))

# Kit mismatch figures per device and instance. The vth and mobility
# coefficients are divided by sqrt(W L) in metres. Length and width are
# absolute sigmas of one instance and do not scale with area.
MISMATCH = {
    "nmos": {"vth": 3.9e-3 * 1e-6, "mobility": 0.5e-2 * 1e-6, "length": 2e-9, "width": 4e-9},
    "pmos": {"vth": 2.2e-3 * 1e-6, "mobility": 0.33e-2 * 1e-6, "length": 2e-9, "width": 4e-9},
}


class EquationError(ValueError):
    pass


# INPUT CHECKS
def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise EquationError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise EquationError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise EquationError(f"{name} must not be negative, got {value!r}")
    return value


def _within(name, value, low, high):
    value = _finite(name, value)
    if not low <= value <= high:
        raise EquationError(f"{name} must lie within {low:g} to {high:g}, got {value!r}")
    return value


def _sign(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or value not in (+1, -1):
        raise EquationError(f"{name} must be +1 or -1, got {value!r}")
    return int(value)


def _slope_factor(value):
    value = _finite("slope_factor", value)
    if value < 1:
        raise EquationError(f"slope_factor must be at least 1, got {value!r}")
    return value


def _efficiency(value, allow_zero=False):
    value = _within("efficiency", value, 0.0, 1.0)
    if value == 0 and not allow_zero:
        raise EquationError("efficiency must be positive, got 0.0")
    return value


def _kelvin(temp_c):
    kelvin = _finite("temp_c", temp_c) + ZERO_CELSIUS
    if kelvin <= 0:
        raise EquationError(f"temp_c must be above -273.15 C, got {temp_c!r}")
    return kelvin


def _kind(kind):
    if kind not in MISMATCH:
        raise EquationError(f"kind must be one of {', '.join(MISMATCH)}, got {kind!r}")
    return MISMATCH[kind]


# PRODUCT
def product_k(gm_id_quad, gm_rf, r_load):
    """K in 1/V with Vout = K Vx Vy, Vout = IFP - IFN, Vx = LOP - LON, Vy = RFP - RFN."""
    gm_id_quad = _positive("gm_id_quad", gm_id_quad)
    gm_rf = _positive("gm_rf", gm_rf)
    r_load = _positive("r_load", r_load)
    return r_load * gm_id_quad / 2 * gm_rf


def product_k_weak(i_tail, r_load, slope_factor, thermal_voltage):
    i_tail = _positive("i_tail", i_tail)
    r_load = _positive("r_load", r_load)
    slope_factor = _slope_factor(slope_factor)
    thermal_voltage = _positive("thermal_voltage", thermal_voltage)
    return r_load * i_tail / (4 * slope_factor ** 2 * thermal_voltage ** 2)


def thermal_voltage(temp_c):
    return BOLTZMANN * _kelvin(temp_c) / ELEMENTARY_CHARGE


# EXCLUSIVE-OR
def xor_states(i0, r_load):
    """Static Vout of the four hard-switched states, keyed by (sign of Vx, sign of Vy)."""
    swing = _positive("i0", i0) * _positive("r_load", r_load)
    return {(sign_x, sign_y): sign_x * sign_y * swing for sign_x, sign_y in STATES}


def xor_output(i_a, i_b, off_a, off_b, r_load, sign_x):
    i_a = _positive("i_a", i_a)
    i_b = _positive("i_b", i_b)
    off_a = _within("off_a", off_a, 0.0, 0.5)
    off_b = _within("off_b", off_b, 0.0, 0.5)
    r_load = _positive("r_load", r_load)
    sign_x = _sign("sign_x", sign_x)

    # M1 and M4 conduct for sign_x = +1, M2 and M3 for sign_x = -1
    through_on = i_a * (1 - off_a) + i_b * off_b
    through_off = i_a * off_a + i_b * (1 - off_b)
    if sign_x > 0:
        i_ifn, i_ifp = through_on, through_off
    else:
        i_ifn, i_ifp = through_off, through_on
    return r_load * (i_ifn - i_ifp)


def i0rc_from_states(states):
    if not isinstance(states, Mapping):
        raise EquationError(f"states must be a dict keyed by (sign_x, sign_y), got {states!r}")
    missing = [state for state in STATES if state not in states]
    if missing:
        raise EquationError(f"states has no value for {', '.join(map(str, missing))}")
    extra = [key for key in states if key not in STATES]
    if extra:
        raise EquationError(f"states has unknown keys {', '.join(map(repr, extra))}")
    vout = {state: _finite(f"states[{state}]", states[state]) for state in STATES}

    like = sum(vout[state] for state in LIKE_STATES) / 2
    unlike = sum(vout[state] for state in UNLIKE_STATES) / 2
    return (like - unlike) / 2


# PHASE DETECTOR
def pd_average(phi, i0, r_load):
    """The lecture's average, -I0 Rc at phi = 0. The average of IFP - IFN is its negative."""
    phi = _within("phi", phi, 0.0, math.pi)
    return _positive("i0", i0) * _positive("r_load", r_load) * (2 * phi / math.pi - 1)


def kpd(i0, r_load):
    return 2 * _positive("i0", i0) * _positive("r_load", r_load) / math.pi


# CONVERSION GAIN
def switching_efficiency(gm_on, gm_off):
    gm_on = _positive("gm_on", gm_on)
    gm_off = _not_negative("gm_off", gm_off)
    if gm_off > gm_on:
        raise EquationError(f"gm_off ({gm_off!r}) must not exceed gm_on ({gm_on!r})")
    return (gm_on - gm_off) / (gm_on + gm_off)


def conversion_gain(gm_rf, r_load, efficiency):
    gm_rf = _positive("gm_rf", gm_rf)
    r_load = _positive("r_load", r_load)
    efficiency = _efficiency(efficiency, allow_zero=True)
    return 2 / math.pi * gm_rf * r_load * efficiency


def conversion_gain_db(gm_rf, r_load, efficiency):
    return ratio_db(conversion_gain(gm_rf, r_load, _efficiency(efficiency)))


# IF POLE AND NOISE
def if_pole(r_load, c_load, c_parasitic):
    r_load = _positive("r_load", r_load)
    c_load = _positive("c_load", c_load)
    c_parasitic = _not_negative("c_parasitic", c_parasitic)
    return 1 / (2 * math.pi * r_load * (c_load + c_parasitic))


def input_noise(gm_rf, gm_sink, r_load, temp_c, gamma=2 / 3, efficiency=1.0):
    """White noise at the RF input in V/rtHz with the LO static. The on quad devices add nothing."""
    gm_rf = _positive("gm_rf", gm_rf)
    gm_sink = _positive("gm_sink", gm_sink)
    r_load = _positive("r_load", r_load)
    gamma = _positive("gamma", gamma)
    efficiency = _efficiency(efficiency)
    four_kt = 4 * BOLTZMANN * _kelvin(temp_c)

    # two devices each of RF pair, sinks and loads
    rf_pair = 2 * four_kt * gamma / gm_rf
    sinks = 2 * four_kt * gamma * gm_sink / gm_rf ** 2
    loads = 2 * four_kt / (r_load * (gm_rf * efficiency) ** 2)
    return math.sqrt(rf_pair + sinks + loads)


# MISMATCH
def device_current_sigma(kind, gm_id, width, length, fingers=1, dln_id_dl=None):
    """Sigma of dI/I of one device at fixed VGS. W and L in metres, W the total of all fingers."""
    figures = _kind(kind)
    gm_id = _positive("gm_id", gm_id)
    width = _positive("width", width)
    length = _positive("length", length)
    if isinstance(fingers, bool) or not isinstance(fingers, Integral) or fingers < 1:
        raise EquationError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    root_area = math.sqrt(width * length)

    # Each finger is its own instance in an extracted netlist, so the length
    # and width terms average over fingers while the area terms do not.
    instances = math.sqrt(fingers)
    if dln_id_dl is None:
        length_term = figures["length"] / length / instances
    else:
        length_term = abs(_finite("dln_id_dl", dln_id_dl)) * figures["length"] / instances
    terms = {
        "vth": gm_id * figures["vth"] / root_area,
        "mobility": figures["mobility"] / root_area,
        "length": length_term,
        "width": figures["width"] / (width / fingers) / instances,
    }
    terms["total"] = math.sqrt(sum(term ** 2 for term in terms.values()))
    return terms


def pair_offset(kind, gm_id, width, length, fingers=1, dln_id_dl=None):
    device = device_current_sigma(kind, gm_id, width, length, fingers, dln_id_dl)
    return {name: math.sqrt(2) * term / gm_id for name, term in device.items()}


def sink_offset(sink_current_sigma, i_sink, gm_rf):
    sink_current_sigma = _not_negative("sink_current_sigma", sink_current_sigma)
    i_sink = _positive("i_sink", i_sink)
    gm_rf = _positive("gm_rf", gm_rf)
    return math.sqrt(2) * sink_current_sigma * i_sink / gm_rf


# Kit mismatch of rppd (resistors_mod_mismatch.lib): sheet resistance 1.5 % um
# over sqrt(W L), width and length 0.01 um each, which average along the other
# side. W and L in um; the fit was checked against 200 resistors of one run.
RPPD_MISMATCH = {"sheet": 1.5e-2, "width": 0.01, "length": 0.01}


def resistor_sigma(width_um, length_um):
    """Sigma of dR/R of one rppd resistor, with W and L in um."""
    width = _positive("width_um", width_um)
    length = _positive("length_um", length_um)
    sheet = RPPD_MISMATCH["sheet"] / math.sqrt(width * length)
    edge_w = RPPD_MISMATCH["width"] / (width * math.sqrt(length))
    edge_l = RPPD_MISMATCH["length"] / (length * math.sqrt(width))
    return math.sqrt(sheet ** 2 + edge_w ** 2 + edge_l ** 2)


def folded_3sigma(sigmas, constant=0.0):
    """Mean + 3 sigma of constant + |x1| + |x2| + ..., for independent zero-mean normal xi.

    The dc error of one sample is close to this sum: the grid corners pick
    every sign of the X and Y offsets, so their magnitudes add to the output
    offset's and to the nonlinearity.
    """
    if not sigmas:
        raise EquationError("folded_3sigma needs at least one sigma")
    values = [_not_negative(f"sigma {index}", value) for index, value in enumerate(sigmas)]
    constant = _not_negative("constant", constant)
    mean = constant + math.sqrt(2 / math.pi) * sum(values)
    spread = math.sqrt((1 - 2 / math.pi) * sum(value ** 2 for value in values))
    return mean + 3 * spread


# FEEDTHROUGH
def quad_feedthrough_share(i_pair, off_fraction, quad_offset_sigma, slope_factor, thermal_voltage,
                           gm_rf, amplitude, efficiency):
    """Quad share of the LO-to-IF ratio, from the off devices at second order in the quad offset."""
    i_pair = _positive("i_pair", i_pair)
    off_fraction = _within("off_fraction", off_fraction, 0.0, 0.5)
    quad_offset_sigma = _not_negative("quad_offset_sigma", quad_offset_sigma)
    slope_factor = _slope_factor(slope_factor)
    thermal_voltage = _positive("thermal_voltage", thermal_voltage)
    gm_rf = _positive("gm_rf", gm_rf)
    amplitude = _positive("amplitude", amplitude)
    efficiency = _efficiency(efficiency)

    sigma_u = quad_offset_sigma / (slope_factor * thermal_voltage)
    return 4 * i_pair * off_fraction * sigma_u ** 2 / (gm_rf * amplitude * efficiency)


def feedthrough_ratio(offset, amplitude=0.05):
    """LO fundamental over IF for an RF-input offset of either sign, 2 |Vos| / A."""
    offset = _finite("offset", offset)
    amplitude = _positive("amplitude", amplitude)
    return 2 * abs(offset) / amplitude


def feedthrough_budget(terms, amplitude=0.05, quad_share=0.0, sigmas=3.0):
    """1-sigma RF-input offset terms in V to their ratios, the RSS offset and the total ratio."""
    if not isinstance(terms, Mapping) or not terms:
        raise EquationError(f"terms must be a non-empty dict of offsets in V, got {terms!r}")
    offsets = {name: _not_negative(f"terms[{name!r}]", value) for name, value in terms.items()}
    amplitude = _positive("amplitude", amplitude)
    quad_share = _not_negative("quad_share", quad_share)
    sigmas = _positive("sigmas", sigmas)

    offset = math.sqrt(sum(value ** 2 for value in offsets.values()))
    ratio = math.hypot(feedthrough_ratio(offset, amplitude), quad_share)
    return {
        "ratios": {name: feedthrough_ratio(value, amplitude) for name, value in offsets.items()},
        "offset": offset,
        "quad_share": quad_share,
        "ratio": ratio,
        "ratio_sigmas": sigmas * ratio,
    }


# DECIBELS
def ratio_db(ratio):
    return 20 * math.log10(_positive("ratio", ratio))
