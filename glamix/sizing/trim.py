import math
from dataclasses import dataclass
from pathlib import Path

from glamix import kit, netlist, spice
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
    "degeneration_w_um": (0.5, 10),
}
WHOLE = ("diode_units", "dummies")
OPTIONAL = ("degeneration_w_um",)
DEGENERATION_L_UM = (2.0, 400.0)


@dataclass(frozen=True)
class Dac:
    """Names of one sign-magnitude DAC: record, role, device stem, net stem, ports and the nets it draws from."""
    key: str
    prefix: str
    node: str
    sign: str
    bit: str
    outputs: tuple      # drawn from with the sign high, and low

    def ports(self, bits):
        """Sign first, then the magnitude bits from the largest."""
        return [self.sign] + [f"{self.bit}{bit}" for bit in reversed(range(bits))]


OUTPUT = Dac("trim", "MT", "", "TSIGN", "TRIM", ("IFP", "IFN"))
FEEDTHROUGH = Dac("ft_trim", "MF", "F", "FSIGN", "FTRIM", ("SA", "SB"))


# TARGETS
def load_trim(raw, where, section="trim"):
    """A DAC's section of a targets file: its unit, reference and switches.

    The feedthrough trim has no diode_units, because glamix size picks them
    from the step that the feedthrough allows.
    """
    table = raw.get(section)
    if not isinstance(table, dict):
        raise TargetError(f"{where}: section [{section}] is missing")
    found = {}
    for key, (low, high) in KEYS.items():
        if section != "trim" and key == "diode_units":
            continue
        if key in OPTIONAL and key not in table:
            continue
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TargetError(f"{where} [{section}]: {key} must be a number, got {value!r}")
        if key in WHOLE and not isinstance(value, int):
            raise TargetError(f"{where} [{section}]: {key} must be a whole number, got {value!r}")
        if not low <= value <= high:
            raise TargetError(f"{where} [{section}]: {key} = {value} is outside {low} to {high}")
        found[key] = value
    if found["dummies"] % 2:
        raise TargetError(f"{where} [{section}]: dummies must be even, one half at each end of the array")
    return found


# SIZES
def bits_for(range_wanted, unit):
    """Fewest magnitude bits whose full code reaches the wanted range."""
    if not (range_wanted > 0 and unit > 0):
        raise TargetError(f"the trim range and unit must be positive, got {range_wanted!r} and {unit!r}")
    return max(1, math.ceil(math.log2(range_wanted / unit + 1) - 1e-9))


def deck(devices, corner, reference, v_out, bits, dac=OUTPUT):
    """The bias branch and the DAC at full code with its sign high, the nets it draws from held at v_out.

    The units are single narrow fingers, far from the tables' 10 um finger, so
    the DAC's currents come from ngspice with the devices as drawn. The other
    devices of the cell draw no dc current from PB or IBIAS and are left out.
    """
    msb = bits - 1
    lines = ["trim DAC at full code, written by glamix size", kit.model_lines(corner.process, corner.res, corner.cap),
             f".temp {corner.temp:g}", f"vvdd vdd 0 {corner.vdd:g}", f"ibias vdd ibias {reference:.6g}",
             *(f"v{net.lower()} {net.lower()} 0 {v_out:.6g}" for net in dac.outputs)]
    lines += [f"v{port.lower()} {port.lower()} 0 {corner.vdd:g}" for port in dac.ports(bits)]
    for name, device in devices.items():
        if device["role"] not in ("bias", dac.key):
            continue
        nets = " ".join("0" if net == "VSS" else net.lower() for net in device["nets"])
        size = f"w={netlist.um(device['w'])} l={netlist.um(device['l'])}"
        lines.append(f"X{name} {nets} {device['model']} {size}" if device["model"] == "rppd"
                     else f"X{name} {nets} {device['model']} {size} ng={device['ng']}")
    lines += [".control", "op",
              f"let reference = @n.x{dac.prefix.lower()}r.n{PMOS}[ids]",
              f"let msb = @n.x{dac.prefix.lower()}e{msb}.n{NMOS}[ids]",
              f"let v_nd = v({dac.node.lower()}nd)",
              f"let v_drain = v({dac.node.lower()}u{msb})",
              "print reference msb v_nd v_drain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(printed, bits, folder, dac=OUTPUT):
    """Reference current, unit current of the largest bit, V(ND) and the largest bit's unit drain."""
    found = {}
    for name in ("reference", "msb", "v_nd", "v_drain"):
        value = printed.get(name)
        if value is None or not math.isfinite(value):
            raise spice.SpiceError(folder, f"the {dac.key} DAC's run printed no {name}")
        found[name] = value
    if not (found["reference"] > 0 and found["msb"] > 0):
        raise spice.SpiceError(folder, f"the {dac.key} DAC carries no current ({dac.prefix}R {found['reference']:g} A, "
                                       f"largest bit {found['msb']:g} A)")
    return found["reference"], found["msb"] / 2 ** (bits - 1), found["v_nd"], found["v_drain"]


def dac_point(sizing, wanted, circuit, v_out, bits, work, dac=OUTPUT):
    found = dict(sizing["devices"], **devices(bits, wanted, circuit.devices["MB3"]["l"], dac))
    folder = Path(work) / f"{dac.key}_{bits}bits_{wanted['diode_units']}diodes"
    result = spice.run(deck(found, circuit.corner, circuit.reference, v_out, bits, dac), folder, raw=False)
    return read_point(result.printed, bits, folder, dac)


def unit_in(sizing, here, v_out, folder, dac=OUTPUT):
    """The unit current of the DAC as sized, at the point of the circuit here."""
    bits = sizing[dac.key]["bits"]
    result = spice.run(deck(sizing["devices"], here.corner, here.reference, v_out, bits, dac), folder, raw=False)
    return read_point(result.printed, bits, folder, dac)[1]


def settle_bits(sizing, wanted, circuit, v_out, range_wanted, work, dac, what):
    """One bit first, then the bits that its unit asks for, until they settle; the last point's figures."""
    bits, tried = 1, []
    while bits not in tried:
        tried.append(bits)
        point = dac_point(sizing, wanted, circuit, v_out, bits, work, dac)
        bits = bits_for(range_wanted, point[1])
        if bits > netlist.MOST_TRIM_BITS:
            raise SizingRefused(what, "tt", f"{dac.prefix}U",
                                f"{range_wanted * 1e6:.2f} uA needs {bits} bits of {point[1] * 1e6:.3f} uA, "
                                f"at most {netlist.MOST_TRIM_BITS} are drawn")
    return tried[-1], point


def dac_record(bits, point, diodes, dummies, wanted_range_ua, extra, sign):
    """The DAC's record in sizing.json; extra holds the figures of the DAC's own target."""
    reference, unit, v_nd, v_drain = point
    return {
        "bits": bits,
        "diode_units": diodes,
        "dummies": dummies,
        "reference_ua": round(reference * 1e6, 4),
        "unit_ua": round(unit * 1e6, 4),
        "v_nd": round(v_nd, 4),
        "v_unit_drain": round(v_drain, 4),
        "range_ua": round(unit * (2 ** bits - 1) * 1e6, 4),
        "wanted_range_ua": wanted_range_ua,
        **extra,
        "supply_ua": round((reference + unit * (2 ** bits - 1)) * 1e6, 4),
        "sign": sign,
    }


def size_trim(sizing, wanted, step_pct, circuit, work, tracking=None):
    """The DAC record and devices for the trim range in sizing['design']['trim'], or a refusal.

    The step must stay under step_pct of the tt full scale and the full code
    must reach the range.
    """
    found = sizing["design"]["trim"]
    full_scale = sizing["design"]["budget"]["tt"]["full_scale_ua"] * 1e-6
    tracked = None
    if "degeneration_w_um" in wanted:
        length, tracked = degeneration(sizing, wanted, tracking, work)
        wanted = dict(wanted, degeneration_l_um=length)

    bits, point = settle_bits(sizing, wanted, circuit, sizing["predicted"]["tt"]["nodes"]["IFP"],
                              found["range_ua"] * 1e-6, work, OUTPUT, "trim range")
    step = point[1] / full_scale * 100
    if step >= step_pct:
        raise SizingRefused("trim step", "tt", "MTR, MTD",
                            f"{step:.2f}% of full scale ({point[1] * 1e6:.3f} uA of {full_scale * 1e6:.1f} uA), "
                            f"under {step_pct:g}% wanted")
    record = dac_record(bits, point, wanted["diode_units"], wanted["dummies"], found["range_ua"],
                        {"step_pct_tt": round(step, 4)},
                        "TSIGN high steers the current from IFP, which lowers V(IFP) - V(IFN)")
    if tracked is not None:
        record["degeneration_l_um"] = wanted["degeneration_l_um"]
        record["tracking"] = tracked
    return record, devices(bits, wanted, circuit.devices["MB3"]["l"])


def offset_ratio(quad_pct, load_pct, gm_ratio, current_ratio):
    """The output offset at a corner over that at calibration: the quad's share follows its gm, the loads' their
    current, each weighted by its variance."""
    for name, value in (("quad_pct", quad_pct), ("load_pct", load_pct), ("gm_ratio", gm_ratio),
                        ("current_ratio", current_ratio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TargetError(f"{name} must be a positive number, got {value!r}")
    quad, load = quad_pct ** 2, load_pct ** 2
    return (quad * gm_ratio + load * current_ratio) / (quad + load)


def unit_ratio(sizing, wanted, points, work, tag):
    """The largest bit's unit current at a corner over that at its calibration point."""
    units = []
    for label in ("calibration", "corner"):
        here, v_out = points[label]
        _, unit, _, _ = dac_point(sizing, wanted, here, v_out, 1, Path(work) / f"{tag}_{label}")
        units.append(unit)
    return units[1] / units[0]


def degeneration(sizing, wanted, tracking, work, steps=10):
    """rppd length whose unit ratio follows the output offset's ratio best at the worst extreme corner.

    tracking maps each extreme corner to the offset's ratio (corner over
    calibration at 27 C and 1.2 V) and to both points as (circuit, V(IFP)).
    Each corner's error moves monotonically with the length, so their
    largest is searched by golden section on the logarithm of the length.
    """
    if not tracking:
        raise TargetError("[trim] degeneration_w_um needs the extreme corners to track the output offset")
    found = {}

    def ratios(length):
        key = round(length * 200) / 200
        if key not in found:
            chosen = dict(wanted, degeneration_l_um=key)
            found[key] = {name: unit_ratio(sizing, chosen, entry, work, f"degeneration_{name}_{key:.3f}")
                          for name, entry in tracking.items()}
        return found[key]

    def worst(length):
        return max(abs(ratio - tracking[name]["offset_ratio"]) for name, ratio in ratios(length).items())

    low, high = ends = tuple(math.log(value) for value in DEGENERATION_L_UM)
    golden = (math.sqrt(5) - 1) / 2
    left, right = high - golden * (high - low), low + golden * (high - low)
    for _ in range(steps):
        if worst(math.exp(left)) < worst(math.exp(right)):
            high, right = right, left
            left = high - golden * (high - low)
        else:
            low, left = left, right
            right = low + golden * (high - low)
    length = round(math.exp((low + high) / 2) * 200) / 200
    if low == ends[0] or high == ends[1]:
        raise SizingRefused("trim tracking", "every extreme corner", "RTS",
                            f"the best rppd length ({length:g} um) lies at the end of the "
                            f"{DEGENERATION_L_UM[0]:g} to {DEGENERATION_L_UM[1]:g} um searched")
    tracked = {name: {"gm_ratio": round(tracking[name]["gm_ratio"], 4),
                      "offset_ratio": round(tracking[name]["offset_ratio"], 4),
                      "unit_ratio": round(ratio, 4)} for name, ratio in ratios(length).items()}
    return length, tracked


def devices(bits, wanted, reference_length, dac=OUTPUT):
    """Reference, diode units, binary-weighted units, dummies, switches, inverter.

    A bit that is off dumps its current to VDD through a PMOS, so its units
    never leave saturation and no node of the DAC floats. With a degeneration
    length, an rppd lifts the diodes' sources, so the units carry a multiple of
    the diode current that falls with temperature as the quad's gm does.
    """
    def mos(model, size, nets):
        return {"role": dac.key, "model": model, "w": size[0], "l": size[1], "ng": 1, "nets": nets}

    unit = (wanted["unit_w_um"], wanted["unit_l_um"])
    switch = (wanted["switch_w_um"], wanted["switch_l_um"])
    name, node = dac.prefix, dac.node
    diode, drain, inverted = node + "ND", node + "D", dac.sign + "B"
    found = {f"{name}R": mos(PMOS, (wanted["reference_w_um"], reference_length), [diode, "PB", "VDD", "VDD"])}
    source = "VSS"
    if "degeneration_l_um" in wanted:
        source = node + "NS"
        found[f"R{name[1:]}S"] = {"role": dac.key, "model": "rppd", "w": wanted["degeneration_w_um"],
                                  "l": wanted["degeneration_l_um"], "nets": [source, "VSS", "VSS"]}
    for index in range(wanted["diode_units"]):
        found[f"{name}D{index}"] = mos(NMOS, unit, [diode, diode, source, "VSS"])
    for bit in reversed(range(bits)):
        for index in range(2 ** bit):
            found[f"{name}U{bit}_{index}"] = mos(NMOS, unit, [f"{node}U{bit}", diode, "VSS", "VSS"])
    for index in range(wanted["dummies"]):
        found[f"{name}X{index}"] = mos(NMOS, unit, ["VSS", diode, "VSS", "VSS"])
    for bit in reversed(range(bits)):
        found[f"{name}E{bit}"] = mos(NMOS, switch, [drain, f"{dac.bit}{bit}", f"{node}U{bit}", "VSS"])
    for bit in reversed(range(bits)):
        found[f"{name}Q{bit}"] = mos(PMOS, switch, [f"{node}U{bit}", f"{dac.bit}{bit}", "VDD", "VDD"])
    found[f"{name}SP"] = mos(NMOS, switch, [dac.outputs[0], dac.sign, drain, "VSS"])
    found[f"{name}SN"] = mos(NMOS, switch, [dac.outputs[1], inverted, drain, "VSS"])
    found[f"{name}IN"] = mos(NMOS, switch, [inverted, dac.sign, "VSS", "VSS"])
    found[f"{name}IP"] = mos(PMOS, switch, [inverted, dac.sign, "VDD", "VDD"])
    return found


def size_ft_trim(sizing, wanted, circuit, work):
    """The feedthrough DAC's record and devices, or a refusal.

    The diode units set the unit current to at most the step that
    sizing['design']['ft_trim'] allows, and the bits reach its range.
    """
    found = sizing["design"]["ft_trim"]
    step_wanted = found["step_ua_max"] * 1e-6
    v_out = sizing["predicted"]["tt"]["nodes"]["SA"]

    # A single diode unit carries the reference current, which the diodes then divide
    reference, _, _, _ = dac_point(sizing, dict(wanted, diode_units=1), circuit, v_out, 1, work, FEEDTHROUGH)
    diodes = math.ceil(reference / step_wanted - 1e-9)
    for _ in range(8):
        chosen = dict(wanted, diode_units=diodes)
        bits, point = settle_bits(sizing, chosen, circuit, v_out, found["range_ua"] * 1e-6, work, FEEDTHROUGH,
                                  "feedthrough trim range")
        if point[1] <= step_wanted:
            break
        diodes += 1
    else:
        raise SizingRefused("feedthrough trim step", "tt", "MFR, MFD",
                            f"{point[1] * 1e6:.3f} uA with {diodes} diode units, at most {step_wanted * 1e6:.3f} uA "
                            f"wanted")
    record = dac_record(bits, point, diodes, wanted["dummies"], found["range_ua"],
                        {"wanted_step_ua": found["step_ua_max"]},
                        "FSIGN high draws the current from SA, which raises O(LO high) - O(LO low)")
    return record, devices(bits, chosen, circuit.devices["MB3"]["l"], FEEDTHROUGH)


def ports(sizing):
    found = list(netlist.PORTS)
    for dac in (OUTPUT, FEEDTHROUGH):
        if dac.key in sizing:
            found += dac.ports(sizing[dac.key]["bits"])
    return found


def check_supply(sizing):
    """sizing with the supply of every DAC at full code added; refuses one over the target."""
    dacs = [dac for dac in (OUTPUT, FEEDTHROUGH) if dac.key in sizing]
    extra = sum(sizing[dac.key]["supply_ua"] for dac in dacs) * 1e-3
    target = sizing["design"]["targets"]["supply_ma"]
    supply = {name: round(value + extra, 4) for name, value in sizing["design"]["supply_ma"].items()}
    sizing["design"] = dict(sizing["design"], supply_with_trim_ma=supply)
    worst = max(supply, key=supply.get)
    if supply[worst] > target:
        raise SizingRefused("supply current", worst, ", ".join(f"{dac.prefix}R and the {dac.prefix}U units"
                                                                  for dac in dacs),
                            f"{supply[worst]:.4f} mA predicted with the trims at their full code, "
                            f"at most {target:g} mA wanted")
    return sizing


def add_trim(sizing, wanted, step_pct, circuit, work, tracking=None):
    """sizing with the DAC's devices, ports and record; refuses a sizing whose supply then passes its target."""
    record, found = size_trim(sizing, wanted, step_pct, circuit, work, tracking)
    sizing = dict(sizing, trim=record)
    sizing["ports"] = ports(sizing)
    sizing["devices"] = dict(sizing["devices"], **found)
    return check_supply(sizing)


def add_ft_trim(sizing, wanted, circuit, work):
    """sizing with the feedthrough DAC's devices, ports and record, within the supply target."""
    record, found = size_ft_trim(sizing, wanted, circuit, work)
    sizing = dict(sizing, ft_trim=record)
    sizing["ports"] = ports(sizing)
    sizing["devices"] = dict(sizing["devices"], **found)
    return check_supply(sizing)
