import json
import math
from pathlib import Path

import jinja2

PORTS = ["VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS"]
MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
ROLE_ORDER = ["quad", "rf_pair", "tail", "sink", "bias", "load"]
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


def check_sizing(sizing, source="sizing"):
    if not isinstance(sizing, dict):
        raise SizingError(f"{source}: the top level must be a table")
    for key in ("cell", "ports", "devices"):
        if key not in sizing:
            raise SizingError(f"{source}: key {key!r} is missing")
    if list(sizing["ports"]) != PORTS:
        raise SizingError(f"{source}: ports must be {' '.join(PORTS)}, got {sizing['ports']!r}")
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
