import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from glamix import decks, kit, netlist

TEMPLATES = Path(__file__).parent / "templates"
XSCHEM_VERSION = "3.4.7"
PITCH = 240
ROW = 200
MOST_IN_ROW = 8
PORT_STEP = 40
XSCHEM_TIMEOUT = 120

# Pin offsets of the kit's symbols at rotation 0, in netlist order
PINS = {
    "sg13_lv_nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "sg13_lv_pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "rppd": [(0, -30), (0, 30)],
}
SYMBOLS = {"sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "rppd": "sg13g2_pr/rppd.sym"}

# Rows of the core from the top, as (role, first column); the bias branch and the DAC sit beside them
CORE_ROWS = [("load", 1), ("quad", 0), ("tail", 1.5), ("rf_pair", 1), ("sink", 1)]
BIAS_X = -3 * PITCH
TRIM_X = 5 * PITCH
PORT_X = -5 * PITCH

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IFP": "out", "IFN": "out"}


class SchematicError(RuntimeError):
    pass


def rppd_ohms(width, length):
    """Nominal resistance of a straight rppd, by the formula of the kit's symbol with no bends.

    xschem 3.4.7 does not evaluate the symbol's own expr_eng() value, which would print as text.
    """
    return 70.0e-6 / width + 260.0 * length / (width + 6.0e-9)


def _stub(model, pin, x, y):
    """End of a short wire that leads a pin away from its symbol, and the side of its label."""
    dx, dy = PINS[model][pin]
    if dx < 0:
        return (x + dx - 20, y + dy), "left"
    if dy == 0:
        return (x + dx + 20, y + dy), "right"
    return (x + dx, y + dy + (20 if dy > 0 else -20)), "right"


def _place(name, device, x, y):
    model = device["model"]
    pieces = {"name": name, "symbol": SYMBOLS[model], "x": x, "y": y, "wires": [], "labels": [],
              "model": model, "w": netlist.um(device["w"]), "l": netlist.um(device["l"])}
    if model == "rppd":
        pieces["body"] = device["nets"][2]
        pieces["value"] = f"{rppd_ohms(device['w'] * 1e-6, device['l'] * 1e-6):.1f}"
    else:
        pieces["ng"] = device["ng"]
    for pin, net in enumerate(device["nets"][:len(PINS[model])]):
        dx, dy = PINS[model][pin]
        end, side = _stub(model, pin, x, y)
        pieces["wires"].append((x + dx, y + dy, end[0], end[1]))
        pieces["labels"].append({"x": end[0], "y": end[1], "net": net, "flip": 1 if side == "right" else 0})
    return pieces


def _trim_rows(names):
    """The DAC's devices in rows by their name's stem, at most MOST_IN_ROW to a row."""
    rows = []
    for name in names:
        stem = name[:3]
        if rows and (rows[-1][-1][:3] == stem or len(rows[-1]) < MOST_IN_ROW - 2) and len(rows[-1]) < MOST_IN_ROW:
            rows[-1].append(name)
        else:
            rows.append([name])
    return rows


def layout(sizing):
    """Places of every device, the group captions and the port pins."""
    devices = sizing["devices"]
    by_role = {role: [name for name in devices if devices[name]["role"] == role] for role in netlist.ROLE_ORDER}
    places, captions = [], []

    y = -2 * ROW
    for role, column in CORE_ROWS:
        names = by_role[role]
        if not names:
            continue
        captions.append({"text": role.replace("_", " ").upper(), "x": -PITCH // 2, "y": y - 60})
        for index, name in enumerate(names):
            places.append(_place(name, devices[name], int((column + index) * PITCH), y))
        y += ROW

    names = by_role["bias"]
    if names:
        captions.append({"text": "BIAS", "x": BIAS_X - PITCH // 2, "y": -ROW - 60})
        pmos = [name for name in names if devices[name]["model"] == "sg13_lv_pmos"]
        others = [name for name in names if name not in pmos]
        for index, name in enumerate(pmos):
            places.append(_place(name, devices[name], BIAS_X + index * PITCH, -ROW))
        for index, name in enumerate(others):
            places.append(_place(name, devices[name], BIAS_X + (index - len(others) + 1) * PITCH, 0))

    # Both DACs in one column, the feedthrough trim's rows below the output trim's
    first = -2
    for role, caption in (("trim", "TRIM DAC"), ("ft_trim", "FEEDTHROUGH TRIM DAC")):
        names = by_role[role]
        if not names:
            continue
        captions.append({"text": caption, "x": TRIM_X - PITCH // 2, "y": first * ROW - 60})
        rows = _trim_rows(names)
        for row, members in enumerate(rows):
            for index, name in enumerate(members):
                places.append(_place(name, devices[name], TRIM_X + index * PITCH, (first + row) * ROW))
        first += len(rows) + 1

    right = max(place["x"] for place in places) + 2 * PITCH
    inputs = [port for port in sizing["ports"] if DIRECTIONS.get(port, "in") == "in"]
    supplies = [port for port in sizing["ports"] if DIRECTIONS.get(port) == "inout"]
    outputs = [port for port in sizing["ports"] if DIRECTIONS.get(port) == "out"]
    top = -2 * ROW - 40
    pins = []
    for index, port in enumerate(supplies):
        pins.append({"symbol": "iopin.sym", "lab": port, "x": PORT_X, "y": top + index * PORT_STEP})
    for index, port in enumerate(inputs):
        pins.append({"symbol": "ipin.sym", "lab": port, "x": PORT_X, "y": top + (len(supplies) + 1 + index) * PORT_STEP})
    for index, port in enumerate(outputs):
        pins.append({"symbol": "opin.sym", "lab": port, "x": right, "y": top + index * PORT_STEP})
    return {"places": places, "captions": captions, "pins": pins}


def symbol_pins(ports):
    """Symbol pins: inputs down the left side, outputs on the right, VDD on top and VSS at the bottom."""
    inputs = [port for port in ports if DIRECTIONS.get(port, "in") == "in"]
    outputs = [port for port in ports if DIRECTIONS.get(port) == "out"]
    half = (len(inputs) + 1) // 2 * 20
    pins = []
    for port in ports:
        direction = DIRECTIONS.get(port, "in")
        if port == "VDD":
            x, y, side = 0, -half - 40, "top"
        elif port == "VSS":
            x, y, side = 0, half + 40, "bottom"
        elif direction == "out":
            x, y, side = 140, -half + 20 + 40 * outputs.index(port) + (half - 20 * len(outputs)), "right"
        else:
            x, y, side = -140, -half + 20 * inputs.index(port), "left"
        pins.append({"name": port, "direction": direction, "x": x, "y": y, "side": side})
    return {"pins": pins, "half": half}


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment


def bench_sources(sizing):
    """The dc bench's sources and loads, as (name, symbol, plus, minus, attributes)."""
    braced = lambda name: "\\{" + name + "\\}"
    behavioural = lambda expression: f'VAR=V FUNC="{expression}" m=1'
    sources = [
        ("vdd", "vsource.sym", "VDD", "GND", f"value={braced('vdd')}"),
        ("ibias", "isource.sym", "VDD", "IBIAS", f"value={braced('ibias')}"),
        ("vx", "vsource.sym", "X", "GND", "value=0"),
        ("vy", "vsource.sym", "Y", "GND", "value=0"),
        ("blop", "bsource.sym", "LOP", "GND", behavioural(braced("vlocm") + " + v(x) / 2")),
        ("blon", "bsource.sym", "LON", "GND", behavioural(braced("vlocm") + " - v(x) / 2")),
        ("brfp", "bsource.sym", "RFP", "GND", behavioural(braced("vrfcm") + " + v(y) / 2")),
        ("brfn", "bsource.sym", "RFN", "GND", behavioural(braced("vrfcm") + " - v(y) / 2")),
        ("cp", "capa.sym", "IFP", "GND", "value=0.5p m=1"),
        ("cn", "capa.sym", "IFN", "GND", "value=0.5p m=1"),
    ]
    for port in sizing["ports"][len(netlist.PORTS):]:
        sources.append((f"v{port.lower()}", "vsource.sym", port, "GND", "value=0"))
    sources += [
        ("btemperature", "bsource.sym", "TEMPERATURE", "GND", behavioural("temper")),
        ("rtemperature", "res.sym", "TEMPERATURE", "GND", "value=1k m=1"),
    ]
    return [{"name": name, "symbol": symbol, "plus": plus, "minus": minus, "attributes": attributes,
             "x": -1000 + index * 160} for index, (name, symbol, plus, minus, attributes) in enumerate(sources)]


def bench_code(sizing):
    """The dc bench's parameters, guesses and control block, after the models of tt and a 1.2 V supply."""
    kept, in_control = [], False
    for line in decks.render("dc", sizing).splitlines()[1:]:
        lowered = line.strip().lower()
        in_control = in_control or lowered.startswith(".control")
        if in_control or (lowered.startswith(".") and lowered != ".end"):
            kept.append(line)
        in_control = in_control and not lowered.startswith(".endc")
    return "\n".join([kit.model_lines("tt"), ".param vdd=1.2"] + kept)


def render(sizing, source="sizing.json"):
    """The cell's schematic, symbol and testbench as xschem files."""
    environment = _environment()
    drawing = layout(sizing)
    shape = symbol_pins(sizing["ports"])
    common = {"cell": sizing["cell"], "source": source, "version": XSCHEM_VERSION}
    bench_ports = {port: port for port in sizing["ports"]}
    bench_ports["VSS"] = "GND"
    code = bench_code(sizing)
    return {
        f"{sizing['cell']}.sch": environment.get_template("gilbert.sch.j2").render(**common, **drawing),
        f"{sizing['cell']}.sym": environment.get_template("gilbert.sym.j2").render(**common, **shape),
        f"{sizing['cell']}_tb.sch": environment.get_template("gilbert_tb.sch.j2").render(
            **common, shape=shape, bench_ports=bench_ports, sources=bench_sources(sizing), code=code),
    }


def write(sizing_path, folder):
    sizing = netlist.load_sizing(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in render(sizing, Path(sizing_path).as_posix()).items():
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def xschem_netlist(schematic, out, subcircuit=True, timeout=XSCHEM_TIMEOUT):
    """Netlist a schematic with xschem in batch mode and the kit's xschemrc; returns the netlist's path."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} is missing")
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH")
    rcfile = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"the kit's xschemrc {rcfile} is missing")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="glamix_xschem_") as scratch:
        home = Path(scratch) / "home"
        home.mkdir()
        folder = Path(scratch) / "netlist"
        environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
        environment.update(HOME=str(home), PDK_ROOT=str(kit.pdk_root()), PDK="ihp-sg13g2", PWD=str(schematic.parent))
        command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                   "--tcl", f"set top_is_subckt {1 if subcircuit else 0}", "-o", str(folder), "-N", out.name,
                   str(schematic)]
        try:
            done = subprocess.run(command, cwd=schematic.parent, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as late:
            raise SchematicError(f"xschem did not finish netlisting {schematic} in {timeout} s") from late
        written = folder / out.name
        # xschem exits 0 on a missing symbol and only leaves a comment in the netlist
        text = written.read_text() if written.is_file() else ""
        errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
                  if "error" in line.lower() or "symbol not found" in line.lower()]
        errors += [line.strip("* ") for line in text.splitlines() if "IS MISSING" in line]
        if done.returncode != 0 or errors or not written.is_file():
            detail = "; ".join(errors) or (done.stderr.strip().splitlines() or ["no output"])[-1]
            raise SchematicError(f"xschem failed on {schematic} (exit {done.returncode}): {detail}")
    out.write_text(text if text.endswith("\n") else text + "\n")
    return out


def xschem_svg(schematic, out, timeout=XSCHEM_TIMEOUT):
    """SVG of a schematic, exported by xschem without an X server."""
    schematic = Path(schematic).resolve()
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    rcfile = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    with tempfile.TemporaryDirectory(prefix="glamix_xschem_") as scratch:
        environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
        environment.update(HOME=scratch, PDK_ROOT=str(kit.pdk_root()), PDK="ihp-sg13g2", PWD=str(schematic.parent))
        command = ["xschem", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "set dark_colorscheme 0",
                   "--command", f"xschem zoom_full; xschem print svg {out}", str(schematic)]
        try:
            done = subprocess.run(command, cwd=schematic.parent, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=timeout)
        except (subprocess.TimeoutExpired, FileNotFoundError) as failed:
            raise SchematicError(f"xschem could not export {schematic}: {failed}") from failed
    if done.returncode != 0 or not out.is_file():
        raise SchematicError(f"xschem wrote no SVG of {schematic} (exit {done.returncode})")
    return out

