import math

from scipy.optimize import brentq

from glamix import netlist
from glamix.sizing.errors import SizingRefused, TargetError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
KEYS = {
    "unit_w_um": (0.5, 20),
    "unit_l_um": (0.13, 20),
    "diode_units": (1, 64),
    "reference_w_um": (0.5, 50),
    "switch_w_um": (0.5, 20),
    "switch_l_um": (0.13, 2),
    "dummies": (0, 8),
}
WHOLE = ("diode_units", "dummies")


# TARGETS
def load_trim(raw, where):
    """The [trim] section of a targets file: the DAC's unit, reference and switches."""
    table = raw.get("trim")
    if not isinstance(table, dict):
        raise TargetError(f"{where}: section [trim] is missing")
    found = {}
    for key, (low, high) in KEYS.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TargetError(f"{where} [trim]: {key} must be a number, got {value!r}")
        if key in WHOLE and not isinstance(value, int):
            raise TargetError(f"{where} [trim]: {key} must be a whole number, got {value!r}")
        if not low <= value <= high:
            raise TargetError(f"{where} [trim]: {key} = {value} is outside {low} to {high}")
        found[key] = value
    if found["dummies"] % 2:
        raise TargetError(f"{where} [trim]: dummies must be even, one half at each end of the array")
    return found


# SIZES
def bits_for(range_wanted, unit):
    """Fewest magnitude bits whose full code reaches the wanted range."""
    if not (range_wanted > 0 and unit > 0):
        raise TargetError(f"the trim range and unit must be positive, got {range_wanted!r} and {unit!r}")
    return max(1, math.ceil(math.log2(range_wanted / unit + 1) - 1e-9))


def unit_current(circuit, wanted, v_out, bits=None):
    """Reference and unit current from the tables at tt, with every device at its own drain voltage.

    MTR copies MB3 at a larger VSD, and the units sit under the switches at a
    higher VDS than the diode, so a plain width ratio reads several percent
    low at each step. Returns (reference, unit, V(ND), unit drain voltage).
    """
    corner, tables = circuit.corner, circuit.tables
    vdd = corner.vdd
    _, v_pb = circuit.bias()
    reference_length = circuit.devices["MB3"]["l"]
    pmos = tables.current(PMOS, corner.process, corner.temp, reference_length)
    unit_model = tables.current(NMOS, corner.process, corner.temp, wanted["unit_l_um"])
    switch = tables.current(NMOS, corner.process, corner.temp, wanted["switch_l_um"])
    unit_width = wanted["unit_w_um"] * 1e-6

    def reference_at(v_nd):
        return wanted["reference_w_um"] * 1e-6 * float(pmos(vdd - v_pb, vdd - v_nd, 0.0))

    v_nd = brentq(lambda v: wanted["diode_units"] * unit_width * float(unit_model(v, v, 0.0)) - reference_at(v),
                  0.05, vdd - 0.05, xtol=1e-7)
    reference = reference_at(v_nd)
    diode_unit = reference / wanted["diode_units"]
    if bits is None:
        return reference, diode_unit, v_nd, v_nd

    # The largest bit's current through a switch held at VDD sets the units' drain.
    msb = diode_unit * 2 ** (bits - 1)
    v_drain = brentq(lambda v: wanted["switch_w_um"] * 1e-6 * float(switch(vdd - v, v_out - v, v)) - msb,
                     0.0, v_out - 1e-3, xtol=1e-7)
    return reference, unit_width * float(unit_model(v_nd, v_drain, 0.0)), v_nd, v_drain


def size_trim(sizing, wanted, step_pct, circuit):
    """The DAC record and devices for the trim range in sizing['design']['trim'], or a refusal.

    The step must stay under step_pct of the tt full scale and the full code
    must reach the range.
    """
    found = sizing["design"]["trim"]
    range_wanted = found["range_ua"] * 1e-6
    full_scale = sizing["design"]["budget"]["tt"]["full_scale_ua"] * 1e-6
    v_out = sizing["predicted"]["tt"]["nodes"]["IFP"]
    _, first_guess, _, _ = unit_current(circuit, wanted, v_out)
    bits = bits_for(range_wanted, first_guess)
    reference, unit, v_nd, v_drain = unit_current(circuit, wanted, v_out, bits)
    bits = bits_for(range_wanted, unit)
    if bits > netlist.MOST_TRIM_BITS:
        raise SizingRefused("trim range", "tt", "MTU",
                            f"{range_wanted * 1e6:.2f} uA needs {bits} bits of {unit * 1e6:.3f} uA, "
                            f"at most {netlist.MOST_TRIM_BITS} are drawn")
    step = unit / full_scale * 100
    if step >= step_pct:
        raise SizingRefused("trim step", "tt", "MTR, MTD",
                            f"{step:.2f}% of full scale ({unit * 1e6:.3f} uA of {full_scale * 1e6:.1f} uA), "
                            f"under {step_pct:g}% wanted")
    record = {
        "bits": bits,
        "diode_units": wanted["diode_units"],
        "dummies": wanted["dummies"],
        "reference_ua": round(reference * 1e6, 4),
        "unit_ua": round(unit * 1e6, 4),
        "v_nd": round(v_nd, 4),
        "v_unit_drain": round(v_drain, 4),
        "range_ua": round(unit * (2 ** bits - 1) * 1e6, 4),
        "wanted_range_ua": found["range_ua"],
        "step_pct_tt": round(step, 4),
        "supply_ua": round((reference + unit * (2 ** bits - 1)) * 1e6, 4),
        "sign": "TSIGN high steers the current from IFP, which lowers V(IFP) - V(IFN)",
    }
    return record, devices(bits, wanted, circuit.devices["MB3"]["l"])


def _mos(model, w, l, nets):
    return {"role": "trim", "model": model, "w": w, "l": l, "ng": 1, "nets": nets}


def devices(bits, wanted, reference_length):
    """Reference, diode units, binary-weighted units, dummies, switches, inverter.

    A bit that is off dumps its current to VDD through a PMOS, so its units
    never leave saturation and no node of the DAC floats.
    """
    unit = (wanted["unit_w_um"], wanted["unit_l_um"])
    switch = (wanted["switch_w_um"], wanted["switch_l_um"])
    found = {"MTR": _mos(PMOS, wanted["reference_w_um"], reference_length, ["ND", "PB", "VDD", "VDD"])}
    for index in range(wanted["diode_units"]):
        found[f"MTD{index}"] = _mos(NMOS, *unit, ["ND", "ND", "VSS", "VSS"])
    for bit in reversed(range(bits)):
        for index in range(2 ** bit):
            found[f"MTU{bit}_{index}"] = _mos(NMOS, *unit, [f"U{bit}", "ND", "VSS", "VSS"])
    for index in range(wanted["dummies"]):
        found[f"MTX{index}"] = _mos(NMOS, *unit, ["VSS", "ND", "VSS", "VSS"])
    for bit in reversed(range(bits)):
        found[f"MTE{bit}"] = _mos(NMOS, *switch, ["D", f"TRIM{bit}", f"U{bit}", "VSS"])
    for bit in reversed(range(bits)):
        found[f"MTQ{bit}"] = _mos(PMOS, *switch, [f"U{bit}", f"TRIM{bit}", "VDD", "VDD"])
    found["MTSP"] = _mos(NMOS, *switch, ["IFP", "TSIGN", "D", "VSS"])
    found["MTSN"] = _mos(NMOS, *switch, ["IFN", "TSIGNB", "D", "VSS"])
    found["MTIN"] = _mos(NMOS, *switch, ["TSIGNB", "TSIGN", "VSS", "VSS"])
    found["MTIP"] = _mos(PMOS, *switch, ["TSIGNB", "TSIGN", "VDD", "VDD"])
    return found


def add_trim(sizing, wanted, step_pct, circuit):
    """sizing with the DAC's devices, ports and record; refuses a sizing whose supply then passes its target."""
    record, found = size_trim(sizing, wanted, step_pct, circuit)
    sizing = dict(sizing, trim=record, ports=netlist.PORTS + netlist.trim_ports(record["bits"]))
    sizing["devices"] = dict(sizing["devices"], **found)
    target = sizing["design"]["targets"]["supply_ma"]
    supply = {name: round(value + record["supply_ua"] * 1e-3, 4)
              for name, value in sizing["design"]["supply_ma"].items()}
    sizing["design"] = dict(sizing["design"], supply_with_trim_ma=supply)
    worst = max(supply, key=supply.get)
    if supply[worst] > target:
        raise SizingRefused("supply current", worst, "MTR and the trim units",
                            f"{supply[worst]:.4f} mA predicted with the trim at its full code, "
                            f"at most {target:g} mA wanted")
    return sizing
