import json
import math
from pathlib import Path

import jinja2

PORTS = ["VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS"]
MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
ROLE_ORDER = ["quad", "rf_pair", "tail", "sink", "bias", "load", "trim", "ft_trim"]
MOST_TRIM_BITS = 8
# Each DAC's record and role: its sign port, magnitude port stem and the stem of its own nets
DACS = {"trim": ("TSIGN", "TRIM", ""), "ft_trim": ("FSIGN", "FTRIM", "F")}
TEMPLATES = Path(__file__).parent / "templates"


class SizingError(ValueError):
    pass


def um(value):
    """Size in um as ngspice reads it, rounded to the 5 nm grid."""
    return f"{round(value * 200) / 200:g}u"


def _number(device, name, key, positive=True):
    value = device.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"device {name}: {key} must be a number, got {value!r}")
    if positive and value <= 0:
        raise SizingError(f"device {name}: {key} must be positive, got {value!r}")
    return value


def dac_ports(key, bits):
    """Sign first, then the magnitude bits from the largest."""
    sign, stem, _ = DACS[key]
    return [sign] + [f"{stem}{bit}" for bit in reversed(range(bits))]


def trim_ports(bits):
    return dac_ports("trim", bits)


def ports_of(sizing):
    found = list(PORTS)
    for key in DACS:
        if sizing.get(key):
            found += dac_ports(key, sizing[key]["bits"])
    return found


def instance(sizing, trim_nets=None):
    """The bench's instance line, with every trim bit tied to trim_nets (VSS when None)."""
    tied = [(trim_nets or {}).get(name, "0") for name in ports_of(sizing)[len(PORTS):]]
    return " ".join(["x1 vdd 0 lop lon rfp rfn ifp ifn ibias"] + tied + [sizing["cell"]])


def _trim_bits(sizing, source, key="trim"):
    trim = sizing[key]
    if not isinstance(trim, dict):
        raise SizingError(f"{source}: {key} must be a table")
    bits = trim.get("bits")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= MOST_TRIM_BITS:
        raise SizingError(f"{source}: {key} bits must be a whole number from 1 to {MOST_TRIM_BITS}, got {bits!r}")
    return bits


def _check_trim(sizing, source, key="trim"):
    """The DAC's devices must agree with its bits: 2**k units on bit k, one enable and one dump switch a bit."""
    trim = sizing[key]
    _, stem, node = DACS[key]
    bits = _trim_bits(sizing, source, key)
    diodes = trim.get("diode_units")
    if isinstance(diodes, bool) or not isinstance(diodes, int) or diodes < 1:
        raise SizingError(f"{source}: {key} diode_units must be a whole number, got {diodes!r}")
    devices = {name: device for name, device in sizing["devices"].items() if device["role"] == key}
    units = {}
    switches = {"enable": {}, "dump": {}}
    for name, device in devices.items():
        drain, gate = device["nets"][:2]
        if gate == node + "ND" and drain.startswith(node + "U"):
            units[drain] = units.get(drain, 0) + 1
        if gate.startswith(stem):
            kind = "dump" if device["model"].endswith("pmos") else "enable"
            switches[kind].setdefault(gate, []).append(name)
    found_diodes = sum(1 for device in devices.values() if device["nets"][:2] == [node + "ND", node + "ND"])
    if found_diodes != diodes:
        raise SizingError(f"{source}: the {key} reference has {found_diodes} diode units, its record says {diodes}")
    wanted = {f"{node}U{bit}": 2 ** bit for bit in range(bits)}
    for net in sorted(set(units) | set(wanted)):
        if units.get(net, 0) != wanted.get(net, 0):
            raise SizingError(f"{source}: {key} bit {net[len(node) + 1:]} has {units.get(net, 0)} unit devices, "
                              f"but {bits} {key} bits want {wanted.get(net, 0)}")
    names = [f"{stem}{bit}" for bit in range(bits)]
    for kind, found in switches.items():
        for gate in sorted(set(found) | set(names)):
            if len(found.get(gate, [])) != (1 if gate in names else 0):
                raise SizingError(f"{source}: {key} bit {gate} has {len(found.get(gate, []))} {kind} switches, "
                                  f"but {bits} {key} bits want {1 if gate in names else 0}")


def check_sizing(sizing, source="sizing"):
    if not isinstance(sizing, dict):
        raise SizingError(f"{source}: the top level must be a table")
    for key in ("cell", "ports", "devices"):
        if key not in sizing:
            raise SizingError(f"{source}: key {key!r} is missing")
    for key in DACS:
        if key in sizing:
            _trim_bits(sizing, source, key)
    wanted = ports_of(sizing)
    if list(sizing["ports"]) != wanted:
        raise SizingError(f"{source}: ports must be {' '.join(wanted)}, got {sizing['ports']!r}")
    devices = sizing["devices"]
    if not isinstance(devices, dict) or not devices:
        raise SizingError(f"{source}: devices must be a non-empty table")
    for name, device in devices.items():
        if not isinstance(device, dict):
            raise SizingError(f"{source}: device {name} must be a table")
        model = device.get("model")
        if model not in MODELS:
            raise SizingError(f"{source}: device {name} has unknown model {model!r}")
        nets = device.get("nets")
        if not isinstance(nets, list) or len(nets) != MODELS[model] or not all(isinstance(net, str) and net for net in nets):
            raise SizingError(f"{source}: device {name} needs {MODELS[model]} net names, got {nets!r}")
        if device.get("role") not in ROLE_ORDER:
            raise SizingError(f"{source}: device {name} has unknown role {device.get('role')!r}")
        _number(device, name, "w")
        _number(device, name, "l")
        if model != "rppd":
            fingers = device.get("ng")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise SizingError(f"{source}: device {name}: ng must be a whole number of fingers, got {fingers!r}")
    for key in DACS:
        if key in sizing:
            _check_trim(sizing, source, key)
        elif any(device["role"] == key for device in devices.values()):
            raise SizingError(f"{source}: devices of role {key} need a {key} table with their bits")
    return sizing


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} is missing")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as garbled:
        raise SizingError(f"sizing file {path} is not valid JSON: {garbled}") from garbled
    return check_sizing(sizing, str(path))


def render(sizing, source="sizing.json"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["um"] = um
    devices = sizing["devices"]
    groups = [(role, [(name, devices[name]) for name in devices if devices[name]["role"] == role]) for role in ROLE_ORDER]
    return environment.get_template("gilbert.spice.j2").render(
        cell=sizing["cell"], ports=sizing["ports"], source=source, groups=[group for group in groups if group[1]])


def write(sizing_path, output_path):
    sizing = load_sizing(sizing_path)
    text = render(sizing, Path(sizing_path).as_posix())
    Path(output_path).parent.mkdir(parents=True, exist_ok=True)
    Path(output_path).write_text(text)
    return text
