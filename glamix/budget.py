import math
from dataclasses import dataclass

from scipy.optimize import brentq

from glamix import equations
from glamix.tables import TableError

FULL_SCALE = 0.05       # V, each input of the dc grid
RF_AMPLITUDE = 0.05     # V, the mix bench's RF peak
LO_DRIVE = 0.2          # V differential, the mix bench's LO
TRIM_SIGMAS = 3.5       # output-offset range that a trim must cover
KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One device at its operating point: model, size and bias magnitudes."""
    model: str
    width: float        # um, all fingers
    length: float       # um
    fingers: int
    current: float      # A
    vgs: float
    vds: float
    vsb: float


def _lookup(tables, corner, device, **at):
    vds = min(max(device.vds, 0.1), 1.2)
    vsb = min(max(device.vsb, 0.0), 0.8)
    return tables.lookup(device.model, corner.process, corner.temp, at.pop("length", device.length), vds, vsb, **at)


def dln_id_dl(tables, corner, device, step=0.02):
    """d ln(ID)/dL at fixed VGS in 1/m, from the tables' lengths around the device's.

    The tables interpolate linearly in log L between nodes, so a central
    difference of 2% either side spans the two segments at a node.
    """
    low, high = device.length * (1 - step), device.length * (1 + step)
    try:
        down = _lookup(tables, corner, device, length=low, vgs=device.vgs)["id_w"]
    except TableError:
        low, down = device.length, _lookup(tables, corner, device, vgs=device.vgs)["id_w"]
    try:
        up = _lookup(tables, corner, device, length=high, vgs=device.vgs)["id_w"]
    except TableError:
        high, up = device.length, _lookup(tables, corner, device, vgs=device.vgs)["id_w"]
    if not (down > 0 and up > 0) or high == low:
        raise BudgetError(f"no length slope of {device.model} at L = {device.length:g} um")
    return (math.log(up) - math.log(down)) / ((high - low) * 1e-6)


def gate_sigma(tables, corner, device):
    """Gate-referred sigma of one device in V, and its terms."""
    found = _lookup(tables, corner, device, vgs=device.vgs)
    gm_id = found["gm_id"]
    terms = equations.device_current_sigma(KIND[device.model], gm_id, device.width * 1e-6, device.length * 1e-6,
                                           device.fingers, dln_id_dl(tables, corner, device))
    return {name: value / gm_id for name, value in terms.items()}, gm_id


def current_sigma(tables, corner, device):
    """Sigma of dI/I of one device at fixed VGS (a mirror output)."""
    found = _lookup(tables, corner, device, vgs=device.vgs)
    return equations.device_current_sigma(KIND[device.model], found["gm_id"], device.width * 1e-6,
                                          device.length * 1e-6, device.fingers,
                                          dln_id_dl(tables, corner, device))["total"]


def pair_output(tables, corner, device, i_pair, vx):
    """I1 - I2 of a pair of two such devices sharing i_pair, at differential input vx, from the tables."""
    def current(vgs):
        return _lookup(tables, corner, device, vgs=min(max(vgs, 0.0), 1.2))["id_w"] * device.width * 1e-6

    def balance(shift):
        return current(device.vgs + shift + vx / 2) + current(device.vgs + shift - vx / 2) - i_pair

    shift = brentq(balance, -0.6, 0.6, xtol=1e-9)
    return current(device.vgs + shift + vx / 2) - current(device.vgs + shift - vx / 2)


def pair_gm(tables, corner, device, i_pair, vx, step=2e-3):
    """Differential transconductance d(I1 - I2)/dvx of the pair at vx."""
    return (pair_output(tables, corner, device, i_pair, vx + step)
            - pair_output(tables, corner, device, i_pair, vx - step)) / (2 * step)


def offset_budget(tables, corner, quad, rf, sink, load, i_pair, gm_rf, i_sink, nonlinearity_pct,
                  trim_residual_pct=0.0, full_scale=None):
    """The dc error's terms at one sigma in % of full scale, and mean + 3 sigma untrimmed and trimmed.

    quad, rf and sink are Device records of one device each; load is (W, L) of
    one load resistor in um; i_pair is one quad pair's current, gm_rf one RF
    device's gm and i_sink one sink's current at balance. full_scale, the
    full-scale output current in A, replaces the tables' small-signal figure
    where a simulation gives it.
    """
    for name, value in (("i_pair", i_pair), ("gm_rf", gm_rf), ("i_sink", i_sink)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} must be a positive number, got {value!r}")
    quad_terms, gm_id_quad = gate_sigma(tables, corner, quad)
    rf_terms, _ = gate_sigma(tables, corner, rf)
    sigma_quad = quad_terms["total"]

    # Output current per volt of Vx at balance, its change with the pair
    # current, and the full-scale output current K (50 mV)^2 / R.
    gm_pair = pair_gm(tables, corner, quad, i_pair, 0.0)
    step = 0.02 * i_pair
    slope = (pair_gm(tables, corner, quad, i_pair + step, 0.0)
             - pair_gm(tables, corner, quad, i_pair - step, 0.0)) / (2 * step)
    if not slope > 0:
        raise BudgetError(f"the quad's gm does not rise with its current at {corner.name}")
    table_full_scale = slope * gm_rf * FULL_SCALE ** 2
    if full_scale is None:
        full_scale = table_full_scale
    elif not (isinstance(full_scale, (int, float)) and math.isfinite(full_scale) and full_scale > 0):
        raise BudgetError(f"full_scale must be a positive current, got {full_scale!r}")
    compression = 1 - pair_gm(tables, corner, quad, i_pair, FULL_SCALE) / gm_pair

    sigma_load = equations.resistor_sigma(*load)
    sink_sigma = current_sigma(tables, corner, sink)
    terms = {
        "quad_output": gm_pair * 2 * sigma_quad / full_scale * 100,
        "load_output": math.sqrt(2) * sigma_load * i_pair / full_scale * 100,
        "quad_x": sigma_quad / FULL_SCALE * 100,
        "rf_pair_y": math.sqrt(2) * rf_terms["total"] / FULL_SCALE * 100,
        "sink_y": equations.sink_offset(sink_sigma, i_sink, gm_rf) / FULL_SCALE * 100,
    }
    # The quad's own feedthrough share (DR2): its off devices conduct at the
    # LO drive, and the share grows with the square of the quad offset.
    swing = pair_output(tables, corner, quad, i_pair, LO_DRIVE) / i_pair
    off_fraction = min(max((1 - swing) / 2, 0.0), 0.5)
    thermal = equations.thermal_voltage(corner.temp)
    slope_factor = max(1.0, 1 / (gm_id_quad * thermal))
    quad_share = equations.quad_feedthrough_share(i_pair, off_fraction, 2 * sigma_quad, slope_factor, thermal,
                                                   gm_rf, RF_AMPLITUDE, max(swing, 1e-6))
    output = math.hypot(terms["quad_output"], terms["load_output"])
    y = math.hypot(terms["rf_pair_y"], terms["sink_y"])
    untrimmed = equations.folded_3sigma([output, terms["quad_x"], y], nonlinearity_pct)
    trimmed = equations.folded_3sigma([compression * terms["quad_output"], terms["quad_x"], y],
                                      nonlinearity_pct + trim_residual_pct)
    return {
        "corner": corner.name,
        "terms_pct": terms,
        "output_pct": output,
        "y_pct": y,
        "nonlinearity_pct": nonlinearity_pct,
        "compression": compression,
        "trim_residual_pct": trim_residual_pct,
        "untrimmed_3sigma_pct": untrimmed,
        "trimmed_3sigma_pct": trimmed,
        "full_scale_ua": full_scale * 1e6,
        "table_full_scale_ua": table_full_scale * 1e6,
        "output_sigma_ua": output / 100 * full_scale * 1e6,
        "trim_range_ua": TRIM_SIGMAS * output / 100 * full_scale * 1e6,
        "sigma_quad_mv": sigma_quad * 1e3,
        "sigma_rf_mv": rf_terms["total"] * 1e3,
        "sigma_sink_pct": sink_sigma * 100,
        "sigma_load_pct": sigma_load * 100,
        "quad_off_fraction": off_fraction,
        "quad_feedthrough_share": quad_share,
    }


def feedthrough(terms_pct, quad_share=0.0):
    """LO-to-IF ratio at one sigma and at mean + 3 sigma, from the Y offsets of an offset budget.

    The mix bench's ratio is 2 |Vos| / A for an RF-input offset Vos (DR2), with
    the quad's share added in quadrature, and its mean + 3 sigma over samples
    is that of a folded normal.
    """
    offset = math.hypot(terms_pct["rf_pair_y"], terms_pct["sink_y"]) / 100 * FULL_SCALE
    ratio = math.hypot(equations.feedthrough_ratio(offset, RF_AMPLITUDE), quad_share)
    return {"offset_mv": offset * 1e3, "quad_share": quad_share, "ratio_sigma": ratio,
            "ratio_3sigma": equations.folded_3sigma([ratio])}


def device_at(sizing, point, name):
    entry, values = sizing["devices"][name], point[name]
    return Device(entry["model"], entry["w"], entry["l"], entry["ng"], values["id"], values["vgs"], values["vds"],
                  values["vsb"])


def cell_budget(sizing, tables, corner, point, nonlinearity_pct, trim_residual_pct=0.0, full_scale=None):
    """Offset budget of the Gilbert cell at one corner, from its balanced operating point."""
    quad, rf, sink = (device_at(sizing, point, name) for name in ("M1", "M5", "M8"))
    load = sizing["devices"]["RLP"]
    found = offset_budget(tables, corner, quad, rf, sink, (load["w"], load["l"]), 2 * quad.current,
                          point["M5"]["gm"], sink.current, nonlinearity_pct, trim_residual_pct, full_scale)
    found["feedthrough"] = feedthrough(found["terms_pct"], found["quad_feedthrough_share"])
    return found


# FEEDTHROUGH TRIM
def imbalance_terms(tables, corner, rf, sink):
    """dI of the two quad pairs at one sigma in A, per mismatch term of the RF pair and of the sinks.

    Each term is one parameter of the kit's mismatch (threshold, mobility,
    length, width), which a sample keeps at every corner, so a term's share
    of dI at two corners comes from one draw.
    """
    found = {}
    for label, device in (("rf_pair", rf), ("sink", sink)):
        gm_id = _lookup(tables, corner, device, vgs=device.vgs)["gm_id"]
        terms = equations.device_current_sigma(KIND[device.model], gm_id, device.width * 1e-6, device.length * 1e-6,
                                               device.fingers, dln_id_dl(tables, corner, device))
        for name in ("vth", "mobility", "length", "width"):
            found[f"{label}_{name}"] = math.sqrt(2) * device.current * terms[name]
    return found


def _held(calibrated, corner_terms, unit_ratio, step):
    """Sigma at the corner in A, untrimmed and with the code held. Each term keeps the sign of its draw."""
    if set(calibrated) != set(corner_terms):
        raise BudgetError("the calibration point and the corner carry different terms")
    for name, value in (("unit_ratio", unit_ratio), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} must be a positive number, got {value!r}")
    untrimmed = math.sqrt(sum(value ** 2 for value in corner_terms.values()))
    left = math.sqrt(sum((corner_terms[name] - calibrated[name] * unit_ratio) ** 2 for name in corner_terms)
                     + (step * unit_ratio) ** 2 / 12)
    return untrimmed, left


def drift_residual(calibrated, corner_terms, unit_ratio, step, gm_rf, quad_share=0.0):
    """Feedthrough left at a corner by the code found at calibration and held, at one sigma and mean + 3 sigma.

    calibrated and corner_terms are imbalance_terms at the calibration point
    and at the corner; unit_ratio is the DAC's unit current at the corner over
    that at calibration, and step the unit current at calibration in A. The
    code leaves at most half a step, taken as uniform.
    """
    if not (isinstance(gm_rf, (int, float)) and math.isfinite(gm_rf) and gm_rf > 0):
        raise BudgetError(f"gm_rf must be a positive number, got {gm_rf!r}")
    untrimmed, left = _held(calibrated, corner_terms, unit_ratio, step)
    ratio = math.hypot(2 * left / (gm_rf * RF_AMPLITUDE), quad_share)
    return {"untrimmed_sigma_ua": untrimmed * 1e6, "residual_sigma_ua": left * 1e6,
            "residual_share": left / untrimmed if untrimmed > 0 else 0.0, "unit_ratio": unit_ratio,
            "ratio_sigma": ratio, "ratio_3sigma": equations.folded_3sigma([ratio])}


# OUTPUT-OFFSET TRIM
def output_terms(tables, corner, quad, load, i_pair):
    """Output offset current at one sigma in A, per mismatch term of the quad and of the loads.

    The quad's terms are those of offset_budget's quad_output, each through
    the pair's gm at this point, and the loads' is dR/R times the pair current.
    The load's own resistance drops out, because the DAC's step goes through it too.
    """
    gate, _ = gate_sigma(tables, corner, quad)
    gm_pair = pair_gm(tables, corner, quad, i_pair, 0.0)
    found = {f"quad_{name}": gm_pair * 2 * gate[name] for name in ("vth", "mobility", "length", "width")}
    found["load"] = math.sqrt(2) * equations.resistor_sigma(*load) * i_pair
    return found


def offset_drift(calibrated, corner_terms, unit_ratio, step, corner_budget):
    """Output offset left at a corner by the code found at calibration and held, and the dc error with it.

    The arguments are those of drift_residual with output_terms, and
    corner_budget is offset_budget at the corner. The offset left, its
    quantisation included, joins the corner's trimmed terms as one more folded
    term and takes the place of offset_budget's half step.
    """
    try:
        terms, full_scale = corner_budget["terms_pct"], corner_budget["full_scale_ua"]
        sigmas = [corner_budget["compression"] * terms["quad_output"], terms["quad_x"], corner_budget["y_pct"]]
        nonlinearity = corner_budget["nonlinearity_pct"]
    except KeyError as missing:
        raise BudgetError(f"the corner's budget has no {missing}") from None
    if not (isinstance(full_scale, (int, float)) and math.isfinite(full_scale) and full_scale > 0):
        raise BudgetError(f"the corner's full_scale_ua must be a positive number, got {full_scale!r}")
    untrimmed, left = _held(calibrated, corner_terms, unit_ratio, step)
    residual = left / (full_scale * 1e-6) * 100
    return {"untrimmed_sigma_ua": untrimmed * 1e6, "residual_sigma_ua": left * 1e6,
            "residual_share": left / untrimmed if untrimmed > 0 else 0.0, "unit_ratio": unit_ratio,
            "residual_pct": residual, "trimmed_3sigma_pct": equations.folded_3sigma(sigmas + [residual], nonlinearity)}
