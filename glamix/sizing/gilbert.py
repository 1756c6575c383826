import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from scipy.optimize import brentq

from glamix import budget, kit, montecarlo, netlist, passives
from glamix.files import read_toml
from glamix.sizing import design, trim
from glamix.sizing.errors import SizingRefused, TargetError
from glamix.tables import TableError, Tables

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FINGER = 10.0           # um, the finger of the tables; the kit's models scale with it
STATES = {"balanced": (0, 0), "xor_pp": (1, 1), "xor_pn": (1, -1), "xor_np": (-1, 1), "xor_nn": (-1, -1)}
ORDER = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "MB1", "MB2", "MB3", "RLP", "RLN"]
NETS = {
    "M1": ["IFN", "LOP", "SA", "VSS"], "M2": ["IFP", "LON", "SA", "VSS"],
    "M3": ["IFN", "LON", "SB", "VSS"], "M4": ["IFP", "LOP", "SB", "VSS"],
    "M5": ["SA", "RFP", "TAIL", "VDD"], "M6": ["SB", "RFN", "TAIL", "VDD"],
    "M7": ["TAIL", "PB", "VDD", "VDD"],
    "M8": ["SA", "IBIAS", "VSS", "VSS"], "M9": ["SB", "IBIAS", "VSS", "VSS"],
    "MB1": ["IBIAS", "IBIAS", "VSS", "VSS"], "MB2": ["PB", "IBIAS", "VSS", "VSS"], "MB3": ["PB", "PB", "VDD", "VDD"],
    "RLP": ["VDD", "IFP", "VSS"], "RLN": ["VDD", "IFN", "VSS"],
}
ROLES = {"M1": "quad", "M2": "quad", "M3": "quad", "M4": "quad", "M5": "rf_pair", "M6": "rf_pair", "M7": "tail",
         "M8": "sink", "M9": "sink", "MB1": "bias", "MB2": "bias", "MB3": "bias", "RLP": "load", "RLN": "load"}
MODELS = {"quad": NMOS, "rf_pair": PMOS, "tail": PMOS, "sink": NMOS}

# In a static exclusive-OR state the quad device that feeds the low output runs
# in triode, which lowers I0 and is taken in by Kpd, so the headroom of that
# state is checked on the devices that set the currents. Diodes are saturated by
# their connection and are not checked.
CHECKED = {"balanced": ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "MB2"),
           "xor": ("M5", "M6", "M7", "M8", "M9")}

# The circuit solve stops once no node moves by TOLERANCE (V) in a round.
ROUNDS = 12
TOLERANCE = 1e-5

Corner = kit.Corner


# TARGETS
def corners_from_limits(path):
    limits = read_toml(path, "limits file", TargetError)
    found = []
    for corner in limits.get("corner", []):
        try:
            found.append(Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                corner.get("res", "typ"), corner.get("cap", corner.get("res", "typ"))))
        except (KeyError, TypeError, ValueError) as garbled:
            raise TargetError(f"limits file {path} has a corner without name, process, vdd or temp") from garbled
    if not found:
        raise TargetError(f"limits file {path} lists no corner")
    return found


def _number(table, key, where, low=None, high=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where}: {key} must be a number, got {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise TargetError(f"{where}: {key} = {value} is outside {low} to {high}")
    return float(value)


def load_targets(path):
    raw = read_toml(path, "targets file", TargetError)
    where = str(path)
    for section in ("bias", "quad", "rf_pair", "tail", "sink", "load", "headroom"):
        if not isinstance(raw.get(section), dict):
            raise TargetError(f"{where}: section [{section}] is missing")
    bias, headroom = raw["bias"], raw["headroom"]
    targets = {
        "cell": raw.get("cell", "gilbert"),
        "limits": raw.get("limits", "signoff/gilbert.limits.toml"),
        "i_reference": _number(bias, "reference_ua", f"{where} [bias]", 1, 200) * 1e-6,
        "i_tail": _number(bias, "tail_ua", f"{where} [bias]", 10, 5000) * 1e-6,
        "i_sink": _number(bias, "sink_ua", f"{where} [bias]", 10, 5000) * 1e-6,
        "load_ohm": _number(raw["load"], "ohm", f"{where} [load]", 50, 1e5),
        "load_width": _number(raw["load"], "width_um", f"{where} [load]", 0.5, 20),
        "margin": _number(headroom, "margin_mv", f"{where} [headroom]", 0, 500) * 1e-3,
        "lo_drive": _number(headroom, "lo_drive_v", f"{where} [headroom]", 0, 1),
        "rf_drive": _number(headroom, "rf_drive_v", f"{where} [headroom]", 0, 1),
        "step": _number(headroom, "step_mv", f"{where} [headroom]", 1, 100) * 1e-3,
    }
    for key in ("locm_v", "rfcm_v"):
        window = headroom.get(key)
        if not (isinstance(window, list) and len(window) == 2 and all(isinstance(v, (int, float)) for v in window)
                and window[0] < window[1]):
            raise TargetError(f"{where} [headroom]: {key} must be [low, high], got {window!r}")
        targets[key[:4]] = (float(window[0]), float(window[1]))
    for role in ("quad", "rf_pair", "tail", "sink"):
        targets[role] = {"gm_id": _number(raw[role], "gm_id", f"{where} [{role}]", 1, 40),
                         "length": _number(raw[role], "length_um", f"{where} [{role}]", 0.13, 8)}
        if "fingers" in raw[role]:
            # A finger count set by the offset budget (quad) takes the place of the gm/ID sizing.
            fingers = raw[role]["fingers"]
            if role not in ("quad", "rf_pair") or isinstance(fingers, bool) or not isinstance(fingers, int) \
                    or not 1 <= fingers <= 400:
                raise TargetError(f"{where} [{role}]: fingers must be a whole number from 1 to 400 on the quad or "
                                  f"the RF pair, got {fingers!r}")
            targets[role]["fingers"] = fingers
    targets["design"] = {key: raw[key] for key in ("design", "montecarlo") if key in raw}
    targets["trim"] = trim.load_trim(raw, where) if "trim" in raw else None
    targets["ft_trim"] = trim.load_trim(raw, where, "ft_trim") if "ft_trim" in raw else None
    if targets["i_sink"] <= targets["i_tail"]:
        raise TargetError(f"{where}: sink_ua must exceed tail_ua, or the quad turns off under a hard RF drive")
    return targets


# DEVICE SIZES
def ratio_fingers(ratio, most=8):
    """Smallest whole finger counts (reference, mirror) whose ratio is within 0.5% of the target."""
    for reference in range(1, most + 1):
        mirror = round(ratio * reference)
        if mirror >= 1 and abs(mirror / reference - ratio) <= 0.005 * ratio:
            return reference, mirror
    raise TargetError(f"no mirror of at most {most} reference fingers gives a ratio of {ratio:.3f}")


def fingers_for(current, id_w):
    return max(1, round(current / (id_w * FINGER * 1e-6)))


def device(name, length, fingers, **extra):
    role = ROLES[name]
    entry = {"role": role, "model": MODELS.get(role, NMOS if name in ("MB1", "MB2") else PMOS),
             "w": round(fingers * FINGER, 3), "l": length, "ng": fingers, "nets": NETS[name]}
    entry.update(extra)
    return entry


def gm_id_at(tables, model, corner, length, current, width, vds, vsb):
    """gm/ID of a device of a given width at its current, found from the vectorised ID/W."""
    vgs = vgs_for(tables, model, corner, length, current / (width * 1e-6), vds, vsb)
    return tables.lookup(model, corner.process, corner.temp, length, vds, vsb, vgs=vgs)["gm_id"]


def vgs_for(tables, model, corner, length, id_w, vds, vsb):
    current = tables.current(model, corner.process, corner.temp, length)
    low, high = tables.vgs[0], tables.vgs[-1]
    if not current(low, vds, vsb) < id_w < current(high, vds, vsb):
        raise SizingRefused("the device current", corner.name, model,
                            f"ID/W = {id_w:.3g} A/m is outside the table at L = {length:g} um")
    return brentq(lambda vgs: math.log(current(vgs, vds, vsb) / id_w), low, high, xtol=1e-7)


def size_devices(targets, tables, corner, bias_point=None):
    """Finger counts of every device at the typical corner, from gm/ID and the mirror ratios."""
    point = bias_point or {"quad": (0.4, 0.35), "rf_pair": (0.4, 0.45), "sink": (0.35, 0.0), "tail": (0.4, 0.0)}
    devices = {}

    for role, names, current in (("quad", ("M1", "M2", "M3", "M4"), (targets["i_sink"] - targets["i_tail"] / 2) / 2),
                                 ("rf_pair", ("M5", "M6"), targets["i_tail"] / 2)):
        wanted = targets[role]
        vds, vsb = point[role]
        found = tables.lookup(MODELS[role], corner.process, corner.temp, wanted["length"], vds, vsb,
                              gm_id=wanted["gm_id"])
        fingers = wanted.get("fingers") or fingers_for(current, found["id_w"])
        for name in names:
            devices[name] = device(name, wanted["length"], fingers)

    # Mirrors: whole finger counts, then the multiple whose gm/ID is nearest the target.
    for role, mirror_names, reference_names, ratio in (
            ("sink", ("M8", "M9"), ("MB1", "MB2"), targets["i_sink"] / targets["i_reference"]),
            ("tail", ("M7",), ("MB3",), targets["i_tail"] / targets["i_reference"])):
        wanted = targets[role]
        reference, mirror = ratio_fingers(ratio)
        vds, vsb = point[role]
        current = targets[f"i_{role}"]
        best = None
        for multiple in range(1, 9):
            gm_id = gm_id_at(tables, MODELS[role], corner, wanted["length"], current, mirror * multiple * FINGER,
                             vds, vsb)
            if best is None or abs(gm_id - wanted["gm_id"]) < abs(best[1] - wanted["gm_id"]):
                best = (multiple, gm_id)
        multiple = best[0]
        for name in mirror_names:
            devices[name] = device(name, wanted["length"], mirror * multiple)
        for name in reference_names:
            devices[name] = device(name, wanted["length"], reference * multiple)

    length = passives.rppd_length(targets["load_ohm"], targets["load_width"])
    for name in ("RLP", "RLN"):
        devices[name] = {"role": "load", "model": "rppd", "w": targets["load_width"], "l": length, "nets": NETS[name]}
    return {name: devices[name] for name in ORDER}


# CIRCUIT SOLVE
class Circuit:
    """The cell's DC operating point from the tables: mirrors, RF pair, quad pairs and loads."""

    def __init__(self, devices, tables, corner, reference, r_load=None):
        self.devices, self.tables, self.corner, self.reference = devices, tables, corner, reference
        self.r_load = r_load if r_load is not None else passives.rppd_resistance(
            devices["RLP"]["w"], devices["RLP"]["l"], corner.res, corner.temp)
        self.model = {name: tables.current(entry["model"], corner.process, corner.temp, entry["l"])
                      for name, entry in devices.items() if entry["model"] != "rppd"}
        self.vdss = {name: tables.fast(entry["model"], corner.process, corner.temp, entry["l"], "vdss")
                     for name, entry in devices.items() if entry["model"] != "rppd"}
        self._bias = None
        self._last = {}

    def ids(self, name, vgs, vds, vsb):
        return float(self.devices[name]["w"] * 1e-6 * self.model[name](vgs, vds, vsb))

    def bias(self):
        if self._bias is None:
            vdd = self.corner.vdd
            vgs_b = brentq(lambda v: self.ids("MB1", v, v, 0.0) - self.reference, 0.05, vdd, xtol=1e-7)
            v_pb = brentq(lambda v: self.ids("MB2", vgs_b, v, 0.0) - self.ids("MB3", vdd - v, vdd - v, 0.0),
                          1e-3, vdd - 1e-3, xtol=1e-7)
            self._bias = (vgs_b, v_pb)
        return self._bias

    def solve(self, v_locm, v_rfcm, vx=0.0, vy=0.0, rounds=ROUNDS, tolerance=TOLERANCE):
        vdd = self.corner.vdd
        vgs_b, v_pb = self.bias()
        gates = {"LOP": v_locm + vx / 2, "LON": v_locm - vx / 2, "RFP": v_rfcm + vy / 2, "RFN": v_rfcm - vy / 2}
        state = (round(vx, 6), round(vy, 6))
        if state in self._last:
            nodes = dict(self._last[state])
        else:
            tail_guess = self.ids("M7", vdd - v_pb, 0.3, 0.0)
            sink_guess = self.ids("M8", vgs_b, 0.3, 0.0)
            nodes = {"SA": max(v_locm - 0.4, 0.05), "SB": max(v_locm - 0.4, 0.05)}
            nodes["IFP"] = nodes["IFN"] = vdd - self.r_load * (sink_guess - tail_guess / 2)
        for _ in range(rounds):
            before = dict(nodes)
            nodes["TAIL"], rf = self._rf_pair(gates, nodes, v_pb)
            for pair, quads, rf_name, sink in (("SA", ("M1", "M2"), "M5", "M8"), ("SB", ("M3", "M4"), "M6", "M9")):
                nodes[pair] = self._quad_pair(pair, quads, rf[rf_name], sink, gates, nodes, vgs_b)
            currents = self.currents(gates, nodes, vgs_b, v_pb)
            nodes["IFN"] = vdd - self.r_load * (currents["M1"] + currents["M3"])
            nodes["IFP"] = vdd - self.r_load * (currents["M2"] + currents["M4"])
            moved = {key: abs(nodes[key] - before.get(key, 0.0)) for key in nodes}
            node = max(moved, key=moved.get)
            if moved[node] < tolerance:
                break
        else:
            raise SizingRefused("the operating point", self.corner.name, node,
                                f"the solve at V_LOCM = {v_locm:.3f} V, V_RFCM = {v_rfcm:.3f} V, LO {vx:+.3f} V, "
                                f"RF {vy:+.3f} V did not settle in {rounds} rounds, {node} still moved by "
                                f"{moved[node] * 1e3:.4g} mV in the last against {tolerance * 1e3:g} mV")
        self._last[state] = {key: nodes[key] for key in ("SA", "SB", "IFP", "IFN", "TAIL")}
        nodes.update({"IBIAS": vgs_b, "PB": v_pb, "VDD": vdd, "VSS": 0.0}, **gates)
        return nodes

    def _rf_pair(self, gates, nodes, v_pb):
        vdd = self.corner.vdd

        def rf(v_tail):
            return {name: self.ids(name, v_tail - gates[gate], v_tail - nodes[drain], vdd - v_tail)
                    for name, gate, drain in (("M5", "RFP", "SA"), ("M6", "RFN", "SB"))}

        def balance(v_tail):
            return self.ids("M7", vdd - v_pb, vdd - v_tail, 0.0) - sum(rf(v_tail).values())

        low = max(gates["RFP"], gates["RFN"], 0.0)
        v_tail = brentq(balance, low, vdd, xtol=1e-7)
        return v_tail, rf(v_tail)

    def _quad_pair(self, pair, quads, rf_current, sink, gates, nodes, vgs_b):
        def balance(v_source):
            total = sum(self.ids(name, gates[self.devices[name]["nets"][1]] - v_source,
                                 nodes[self.devices[name]["nets"][0]] - v_source, v_source) for name in quads)
            return total - (self.ids(sink, vgs_b, v_source, 0.0) - rf_current)

        high = max(gates["LOP"], gates["LON"])
        return brentq(balance, 0.0, high, xtol=1e-7)

    def currents(self, gates, nodes, vgs_b=None, v_pb=None):
        vgs_b, v_pb = (vgs_b, v_pb) if vgs_b is not None else self.bias()
        voltages = dict(nodes, **gates, IBIAS=vgs_b, PB=v_pb, VDD=self.corner.vdd, VSS=0.0)
        return {name: self.ids(name, *bias) for name, bias in self.biases(voltages).items()}

    def biases(self, voltages):
        """(vgs, vds, vsb) magnitudes of every MOS device at the node voltages given."""
        found = {}
        for name, entry in self.devices.items():
            if entry["model"] == "rppd":
                continue
            drain, gate, source, bulk = (voltages[net] for net in entry["nets"])
            if entry["model"] == PMOS:
                found[name] = (source - gate, source - drain, bulk - source)
            else:
                found[name] = (gate - source, drain - source, source - bulk)
        return found

    def margins(self, nodes):
        """Saturation margin |VDS| - VDSsat of every MOS device, from the fast tables."""
        return {name: vds - self.vdss[name](vgs, vds, vsb) for name, (vgs, vds, vsb) in self.biases(nodes).items()}

    def operating_point(self, nodes):
        """Every MOS device at the solved nodes: current, gm and saturation margin from the tables."""
        point = {}
        for name, (vgs, vds, vsb) in self.biases(nodes).items():
            entry = self.devices[name]
            current = self.ids(name, vgs, vds, vsb)
            try:
                found = self.tables.lookup(entry["model"], self.corner.process, self.corner.temp, entry["l"],
                                           min(max(vds, 0.1), 1.2), min(max(vsb, 0.0), 0.8),
                                           vgs=min(max(vgs, 0.0), 1.2))
            except TableError as failure:
                raise SizingRefused("the operating point", self.corner.name, name, str(failure)) from failure
            point[name] = {"id": current, "gm": found["gm_id"] * current, "vgs": vgs, "vds": vds, "vsb": vsb,
                           "vdss": found["vdss"], "margin": vds - found["vdss"]}
        return point

    def output(self, nodes):
        return nodes["IFP"] - nodes["IFN"]


# HEADROOM
def worst_margin(points, minimum):
    """Smallest saturation margin over (state, device) points, with where it is; margins are in V."""
    worst = None
    for (state, name), margin in points.items():
        if worst is None or margin < worst[0]:
            worst = (margin, state, name)
    if worst is None:
        raise TargetError("no operating point to check")
    return worst[0] - minimum, worst[1], worst[2]


def check_headroom(corner_margins, minimum):
    """Refuse when any corner's smallest margin is below the minimum; returns the tightest case."""
    tightest = None
    for corner, points in corner_margins.items():
        left, state, name = worst_margin(points, minimum)
        if tightest is None or left < tightest[0]:
            tightest = (left, corner, state, name)
    if tightest is None:
        raise TargetError("no corner to check")
    left, corner, state, name = tightest
    if left < 0:
        raise SizingRefused("headroom", corner, name, f"saturation margin {(left + minimum) * 1e3:.1f} mV in the "
                            f"{state} state, {minimum * 1e3:.0f} mV needed")
    return tightest


def margins_at(circuits, targets, v_locm, v_rfcm, states=STATES, fast=False):
    found = {}
    for corner, circuit in circuits.items():
        found[corner] = {}
        for state, (sign_x, sign_y) in states.items():
            nodes = circuit.solve(v_locm, v_rfcm, sign_x * targets["lo_drive"], sign_y * targets["rf_drive"])
            if fast:
                margins = circuit.margins(nodes)
            else:
                margins = {name: values["margin"] for name, values in circuit.operating_point(nodes).items()}
            checked = CHECKED["balanced" if state == "balanced" else "xor"]
            for name, margin in margins.items():
                if name in checked:
                    found[corner][(state, name)] = margin
    return found


def window(circuits, targets):
    """Common modes with the largest smallest margin over every corner, balanced and exclusive-OR.

    A grid of four target steps covers the whole range, then a grid of single
    steps covers the best coarse cell and its neighbours. A corner that is already
    below the best score so far ends the score of that pair.
    """
    step = targets["step"]
    scan_states = {"balanced": STATES["balanced"], "xor_pp": STATES["xor_pp"], "xor_pn": STATES["xor_pn"]}
    order = list(circuits)
    best = [-math.inf, None]

    def score(v_locm, v_rfcm):
        worst = math.inf
        for corner in order:
            try:
                found = margins_at({corner: circuits[corner]}, targets, v_locm, v_rfcm, scan_states, fast=True)
            except (ValueError, SizingRefused):
                return -math.inf
            worst = min(worst, worst_margin(found[corner], 0.0)[0])
            if worst <= best[0]:
                # The tightest corner is tried first from now on.
                order.remove(corner)
                order.insert(0, corner)
                return worst
        return worst

    def search(locm_values, rfcm_values):
        for v_locm in locm_values:
            for v_rfcm in rfcm_values:
                found = score(float(v_locm), float(v_rfcm))
                if found > best[0]:
                    best[0], best[1] = found, (round(float(v_locm), 4), round(float(v_rfcm), 4))

    def axis(span, spacing, centre=None, reach=None):
        low, high = span
        if centre is not None:
            low, high = max(low, centre - reach), min(high, centre + reach)
        return numpy.arange(low, high + spacing / 2, spacing)

    coarse = 4 * step
    search(axis(targets["locm"], coarse), axis(targets["rfcm"], coarse))
    if best[1] is None:
        raise SizingRefused("headroom", order[0], "every device", "no common mode in the targets' ranges gives an "
                            "operating point at every corner")
    centre = best[1]
    search(axis(targets["locm"], step, centre[0], coarse), axis(targets["rfcm"], step, centre[1], coarse))
    return best[1]


# SIZING
def size(targets_path, tables_folder="build/tables", limits_path=None, targets=None, check=False,
         work="build/sizing/work", jobs=1, log=print):
    """Sizing of the cell from its targets; with check, the design targets and the Monte Carlo step too."""
    targets = targets or load_targets(targets_path)
    corners = corners_from_limits(limits_path or targets["limits"])
    wanted = design.load_design(targets["design"], str(targets_path), [corner.name for corner in corners]) \
        if check else None
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise TargetError("the limits file has no tt corner to size at")
    tables = Tables(tables_folder)

    devices = size_devices(targets, tables, typical)
    seen = []
    for _ in range(6):
        circuits = {corner.name: Circuit(devices, tables, corner, targets["i_reference"]) for corner in corners}
        v_locm, v_rfcm = window(circuits, targets)
        point = circuits["tt"].operating_point(circuits["tt"].solve(v_locm, v_rfcm))
        bias_point = {role: (point[name]["vds"], point[name]["vsb"])
                      for role, name in (("quad", "M1"), ("rf_pair", "M5"), ("sink", "M8"), ("tail", "M7"))}
        resized = calibrate(size_devices(targets, tables, typical, bias_point), devices, point, targets)
        if resized == devices:
            break
        if resized in seen:
            # Whole fingers can step back and forth between two counts; the
            # last solved sizing is kept, and its currents are in the record.
            break
        seen.append(devices)
        devices = resized
    else:
        raise SizingRefused("the mirror currents", "tt", "M7, M8, M9", "finger counts did not settle in six rounds")

    margins = margins_at(circuits, targets, v_locm, v_rfcm)
    left, corner, state, name = check_headroom(margins, targets["margin"])
    by_corner = {}
    for corner_name, points in margins.items():
        by_corner[corner_name] = {}
        for kind in ("balanced", "xor"):
            chosen = {key: value for key, value in points.items() if (key[0] == "balanced") == (kind == "balanced")}
            margin, worst_state, device_name = worst_margin(chosen, 0.0)
            by_corner[corner_name][kind] = {"margin_mv": round(margin * 1e3, 1), "device": device_name,
                                            "state": worst_state}
    sizing = sizing_record(targets, targets_path, devices, circuits, v_locm, v_rfcm,
                           {"smallest_margin_mv": round((left + targets["margin"]) * 1e3, 1), "corner": corner,
                            "state": state, "device": name, "required_mv": round(targets["margin"] * 1e3, 1),
                            "corners": by_corner})
    if wanted is not None:
        sizing["design"] = design.check(sizing, circuits, tables, wanted, work, jobs, log)
        points = extreme_points(sizing, tables, circuits, targets)
        if sizing["design"]["trim"]["needed"]:
            if targets["trim"] is None:
                raise TargetError(f"{targets_path}: the sizing needs an output-offset trim, and section [trim] "
                                  f"is missing")
            tracking = quad_tracking(sizing, points) if "degeneration_w_um" in targets["trim"] else None
            sizing = trim.add_trim(sizing, targets["trim"], wanted["trim_step_pct"], circuits["tt"], work, tracking)
            sizing["design"]["dc_drift"] = dc_drift(sizing, tables, points, work, jobs, log)
        if targets["ft_trim"] is not None:
            if wanted["ft_trim_step_ratio"] is None:
                raise TargetError(f"{targets_path}: section [ft_trim] needs ft_trim_step_ratio in [design]")
            sizing = trim.add_ft_trim(sizing, targets["ft_trim"], circuits["tt"], work)
            sizing["design"]["ft_drift"] = ft_drift(sizing, tables, points, work, log)
    return sizing


def extreme_points(sizing, tables, circuits, targets):
    """Each extreme corner's circuit and its calibration circuit (the corner's process at 27 C and 1.2 V), each
    with its balanced nodes and operating point."""
    bias, found = sizing["bias"], {}
    for name, circuit in circuits.items():
        if name == "tt":
            continue
        found[name] = {}
        for label, here in (("calibration", calibration_circuit(circuit, tables, targets)), ("corner", circuit)):
            nodes = here.solve(bias["v_locm"], bias["v_rfcm"])
            found[name][label] = (here, nodes, here.operating_point(nodes))
    return found


def quad_tracking(sizing, points):
    """How the output offset moves from the calibration point to each extreme corner, with both points.

    The quad's share of the offset follows its gm and the loads' share their
    current, so the ratio is the mean of the two weighted by their variance in
    the tt budget. The output trim's unit is made to follow it.
    """
    terms = sizing["design"]["budget"]["tt"]["terms_pct"]
    found = {}
    for name, entry in points.items():
        (held, held_nodes, held_point), (here, nodes, point) = entry["calibration"], entry["corner"]
        gm_ratio = point["M1"]["gm"] / held_point["M1"]["gm"]
        current_ratio = point["M1"]["id"] / held_point["M1"]["id"]
        found[name] = {"calibration": (held, held_nodes["IFP"]), "corner": (here, nodes["IFP"]), "gm_ratio": gm_ratio,
                       "offset_ratio": trim.offset_ratio(terms["quad_output"], terms["load_output"], gm_ratio,
                                                         current_ratio)}
    return found


def ft_drift(sizing, tables, points, work, log=print):
    """The feedthrough left at each extreme corner with the code found on its process at 27 C and 1.2 V held."""
    found = {}
    for name, entry in points.items():
        held = {}
        for label, (here, nodes, point) in entry.items():
            unit = trim.unit_in(sizing, here, nodes["SA"], Path(work) / f"ft_drift_{name}_{label}", trim.FEEDTHROUGH)
            devices = {key: budget.device_at(sizing, point, key) for key in ("M5", "M8")}
            held[label] = (budget.imbalance_terms(tables, here.corner, devices["M5"], devices["M8"]), unit,
                           point["M5"]["gm"])
        (calibrated, unit_held, _), (terms, unit, gm_rf) = held["calibration"], held["corner"]
        quad_share = sizing["design"]["budget"].get(name, {}).get("quad_feedthrough_share", 0.0)
        result = budget.drift_residual(calibrated, terms, unit / unit_held, unit_held, gm_rf, quad_share)
        found[name] = {key: float(f"{value:.5g}") for key, value in result.items()}
        log(f"ft drift {name}: {result['residual_share'] * 100:.0f}% of dI left, lo_ft_ratio "
            f"{result['ratio_3sigma']:.4f} at mean + 3 sigma")
    return found


def dc_drift(sizing, tables, points, work, jobs=1, log=print):
    """The output offset left and the dc error at each extreme corner with the code found at 27 C and 1.2 V held."""
    recorded = sizing["design"]["budget"]

    # Nonlinearity and full scale of the corners that the design check left out
    seed = sizing["design"]["montecarlo"]["seeds"][0]
    corners = {name: entry["corner"][0].corner for name, entry in points.items()}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(montecarlo.run_static, sizing, corner, seed,
                                  Path(work) / f"dc_drift_nominal_{name}", mismatched=())
                for name, corner in corners.items() if name not in recorded}
        nominals = {name: run.result() for name, run in runs.items()}
    budgets = {name: budget.cell_budget(sizing, tables, corners[name], sizing["predicted"][name]["devices"],
                                        nominal.error_pct, 0.0,
                                        nominal.full_scale / sizing["predicted"][name]["r_load_ohm"])
               for name, nominal in nominals.items()}

    load = sizing["devices"]["RLP"]
    found = {}
    for name, entry in points.items():
        held = {}
        for label, (here, nodes, point) in entry.items():
            quad = budget.device_at(sizing, point, "M1")
            unit = trim.unit_in(sizing, here, nodes["IFP"], Path(work) / f"dc_drift_{name}_{label}")
            held[label] = (budget.output_terms(tables, here.corner, quad, (load["w"], load["l"]), 2 * quad.current),
                           unit)
        (calibrated, unit_held), (terms, unit) = held["calibration"], held["corner"]
        result = budget.offset_drift(calibrated, terms, unit / unit_held, unit_held, recorded.get(name) or budgets[name])
        found[name] = {key: float(f"{value:.5g}") for key, value in result.items()}
        log(f"dc drift {name}: {result['residual_share'] * 100:.0f}% of the output offset left, "
            f"{result['residual_pct']:.2f}% of full scale, dc error {result['trimmed_3sigma_pct']:.2f}% "
            f"at mean + 3 sigma")
    return found


def calibration_circuit(circuit, tables, targets):
    """The circuit on the corner's process at 27 C and 1.2 V, where the benches calibrate the trims."""
    corner = circuit.corner
    return Circuit(circuit.devices, tables, kit.Corner(f"{corner.process}_27", corner.process, 1.2, 27.0, corner.res,
                                                       corner.cap), targets["i_reference"])


def calibrate(resized, devices, point, targets):
    """Mirror outputs trimmed so that the sinks and the tail carry their targets at tt.

    The reference and the mirror see different drain voltages, which moves the
    plain finger ratio by several percent (the tail copy through MB2 most).
    """
    for names, wanted in ((("M8", "M9"), targets["i_sink"]), (("M7",), targets["i_tail"])):
        fingers = max(1, round(devices[names[0]]["ng"] * wanted / point[names[0]]["id"]))
        for name in names:
            resized[name] = device(name, resized[name]["l"], fingers)
    return resized


def sizing_record(targets, targets_path, devices, circuits, v_locm, v_rfcm, headroom):
    predicted = {}
    for corner_name, circuit in circuits.items():
        nodes = circuit.solve(v_locm, v_rfcm)
        point = circuit.operating_point(nodes)
        predicted[corner_name] = {
            "r_load_ohm": round(circuit.r_load, 2),
            "nodes": {key: round(value, 5) for key, value in nodes.items()},
            "devices": {name: {key: float(f"{value:.6g}") for key, value in values.items()}
                        for name, values in point.items()},
        }
    return {
        "cell": targets["cell"],
        "made_by": "glamix size",
        "targets": str(targets_path),
        "ports": netlist.PORTS,
        "bias": {"ibias_ua": round(targets["i_reference"] * 1e6, 3), "i_tail_ua": round(targets["i_tail"] * 1e6, 3),
                 "i_sink_ua": round(targets["i_sink"] * 1e6, 3), "v_locm": v_locm, "v_rfcm": v_rfcm},
        "headroom": headroom,
        "devices": devices,
        "predicted": predicted,
    }


def write(sizing, out):
    netlist.check_sizing(sizing, str(out))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizing, indent=1) + "\n")
    return out
