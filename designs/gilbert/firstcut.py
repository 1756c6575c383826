import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glamix import kit, netlist, spice  # noqa: E402

# TARGETS
IBIAS = 20e-6
I_TAIL = 500e-6
I_SINK = 550e-6
GRID = 0.005            # um, drawing grid of the sizes

# CORE SIZES
# Checked starting point of the plan; the bias legs are sized below from their mirror ratios.
CORE = {
    "M1": ("quad", "sg13_lv_nmos", 80.0, 0.18, 8, ["IFN", "LOP", "SA", "VSS"]),
    "M2": ("quad", "sg13_lv_nmos", 80.0, 0.18, 8, ["IFP", "LON", "SA", "VSS"]),
    "M3": ("quad", "sg13_lv_nmos", 80.0, 0.18, 8, ["IFN", "LON", "SB", "VSS"]),
    "M4": ("quad", "sg13_lv_nmos", 80.0, 0.18, 8, ["IFP", "LOP", "SB", "VSS"]),
    "M5": ("rf_pair", "sg13_lv_pmos", 600.0, 1.0, 20, ["SA", "RFP", "TAIL", "VDD"]),
    "M6": ("rf_pair", "sg13_lv_pmos", 600.0, 1.0, 20, ["SB", "RFN", "TAIL", "VDD"]),
    "M8": ("sink", "sg13_lv_nmos", 300.0, 8.0, 10, ["SA", "IBIAS", "VSS", "VSS"]),
    "M9": ("sink", "sg13_lv_nmos", 300.0, 8.0, 10, ["SB", "IBIAS", "VSS", "VSS"]),
    "RLP": ("load", "rppd", 2.0, 9.7, 1, ["VDD", "IFP", "VSS"]),
    "RLN": ("load", "rppd", 2.0, 9.7, 1, ["VDD", "IFN", "VSS"]),
}
TAIL_LENGTH = 1.0
TAIL_FINGER = 20.0      # um per finger of M7
BIAS_FINGER_PMOS = 8.0  # um, width of the PMOS diode MB3 before ratioing


def snap(value):
    return round(value / GRID) * GRID


def sizing_for(tail_fingers, v_locm=0.8, v_rfcm=0.25, reference_scale=1.0, diode_scale=1.0):
    devices = {}
    for name, (role, model, width, length, fingers, nets) in CORE.items():
        devices[name] = {"role": role, "model": model, "w": width, "l": length, "ng": fingers, "nets": nets}
        if model == "rppd":
            del devices[name]["ng"]
    tail_width = tail_fingers * TAIL_FINGER
    devices["M7"] = {"role": "tail", "model": "sg13_lv_pmos", "w": tail_width, "l": TAIL_LENGTH, "ng": tail_fingers,
                     "nets": ["TAIL", "PB", "VDD", "VDD"]}

    # Bias legs: W ratios at equal L set the mirror ratios.
    sink = CORE["M8"]
    reference_width = snap(sink[2] * IBIAS / I_SINK * reference_scale)
    devices["MB1"] = {"role": "bias", "model": "sg13_lv_nmos", "w": reference_width, "l": sink[3], "ng": 1,
                      "nets": ["IBIAS", "IBIAS", "VSS", "VSS"]}
    devices["MB2"] = {"role": "bias", "model": "sg13_lv_nmos", "w": reference_width, "l": sink[3], "ng": 1,
                      "nets": ["PB", "IBIAS", "VSS", "VSS"]}
    devices["MB3"] = {"role": "bias", "model": "sg13_lv_pmos", "w": snap(tail_width * IBIAS / I_TAIL * diode_scale), "l": TAIL_LENGTH,
                      "ng": 1, "nets": ["PB", "PB", "VDD", "VDD"]}
    order = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "MB1", "MB2", "MB3", "RLP", "RLN"]
    return {
        "cell": "gilbert",
        "made_by": "designs/gilbert/firstcut.py",
        "ports": netlist.PORTS,
        "bias": {"ibias_ua": IBIAS * 1e6, "i_tail_ua": I_TAIL * 1e6, "i_sink_ua": I_SINK * 1e6,
                 "v_locm": v_locm, "v_rfcm": v_rfcm},
        "devices": {name: devices[name] for name in order},
    }


# OPERATING POINT DECK
def deck(sizing, corner, v_locm, v_rfcm, state="balanced"):
    mos = [name for name, device in sizing["devices"].items() if device["model"] != "rppd"]
    saves = " ".join(f"@n.x1.x{name.lower()}.n{sizing['devices'][name]['model']}[{quantity}]"
                     for name in mos for quantity in ("ids", "vds", "vdss", "vgs", "vth", "gm"))
    drive = {"balanced": (0.0, 0.0), "xor": (0.2, 0.2)}[state]
    lines = [
        f"gilbert first cut, {corner['name']}, {state}",
        kit.model_lines(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")),
        netlist.render(sizing),
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        f"ibias vdd ibias {IBIAS}",
        f"vlop lop 0 {v_locm + drive[0] / 2}",
        f"vlon lon 0 {v_locm - drive[0] / 2}",
        f"vrfp rfp 0 {v_rfcm + drive[1] / 2}",
        f"vrfn rfn 0 {v_rfcm - drive[1] / 2}",
        netlist.instance(sizing),
        "cp ifp 0 0.5p",
        "cn ifn 0 0.5p",
        f".save all {saves}",
        ".op",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(sizing, corner, v_locm, v_rfcm, folder, state="balanced"):
    result = spice.run(deck(sizing, corner, v_locm, v_rfcm, state), folder)
    point = {"idd": -float(result.trace("i(vdd)")[0]),
             "ifp": float(result.trace("v(ifp)")[0]), "ifn": float(result.trace("v(ifn)")[0])}
    for name, device in sizing["devices"].items():
        if device["model"] == "rppd":
            continue
        probe = f"@n.x1.x{name.lower()}.n{device['model']}"
        point[name] = {quantity: float(result.trace(f"{probe}[{quantity}]")[0])
                       for quantity in ("ids", "vds", "vdss", "vgs", "vth", "gm")}
    return point


def calibrate(tail_fingers, work, v_locm=0.8, v_rfcm=0.25, rounds=3):
    """Scale the two diode widths until the sinks and the tail carry their targets at tt.

    The kit's narrow-width and output-conductance effects put the plain W ratios
    about 20% off, so the ratios are trimmed from operating points.
    """
    typical = next(corner for corner in corners() if corner["name"] == "tt")
    reference_scale = diode_scale = 1.0
    for step in range(rounds):
        sizing = sizing_for(tail_fingers, v_locm, v_rfcm, reference_scale, diode_scale)
        point = operating_point(sizing, typical, v_locm, v_rfcm, Path(work) / f"calibrate{step}")
        reference_scale *= abs(point["M8"]["ids"]) / I_SINK
        diode_scale *= abs(point["M7"]["ids"]) / I_TAIL
    return reference_scale, diode_scale


def margins(point):
    """Saturation margin |vds| - |vdss| of every MOS device, in V."""
    return {name: abs(values["vds"]) - abs(values["vdss"]) for name, values in point.items() if isinstance(values, dict)}


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "gilbert.limits.toml").read_text())
    return limits["corner"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "designs" / "gilbert" / "sizing.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "firstcut"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--tail-fingers", type=int, default=16)
    arguments = parser.parse_args()

    all_corners = corners()
    locm_grid = numpy.round(numpy.arange(0.70, 0.901, 0.025), 3)
    rfcm_grid = numpy.round(numpy.arange(0.15, 0.351, 0.025), 3)
    scales = calibrate(arguments.tail_fingers, arguments.work)
    sizing = sizing_for(arguments.tail_fingers, 0.8, 0.25, *scales)
    cases = [(corner, locm, rfcm, state) for corner in all_corners for locm in locm_grid for rfcm in rfcm_grid
             for state in ("balanced",)]

    def one(index_case):
        index, (corner, locm, rfcm, state) = index_case
        folder = Path(arguments.work) / f"run{index:04d}"
        return operating_point(sizing, corner, locm, rfcm, folder, state)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        points = list(pool.map(one, enumerate(cases)))

    # Worst margin over corners for each common-mode pair
    table = {}
    for (corner, locm, rfcm, state), point in zip(cases, points):
        worst_device, worst = min(margins(point).items(), key=lambda item: item[1])
        key = (float(locm), float(rfcm))
        if key not in table or worst < table[key][0]:
            table[key] = (worst, corner["name"], worst_device)
    (locm, rfcm), (worst, corner_name, device) = max(table.items(), key=lambda item: item[1][0])
    print(f"chosen V_LOCM = {locm:.3f} V, V_RFCM = {rfcm:.3f} V")
    print(f"smallest saturation margin {worst * 1e3:.1f} mV at {corner_name}, device {device}")

    sizing = sizing_for(arguments.tail_fingers, locm, rfcm, *scales)
    report = {}
    for index, corner in enumerate(all_corners):
        point = operating_point(sizing, corner, locm, rfcm, Path(arguments.work) / f"final{index}")
        report[corner["name"]] = {"idd_ma": round(point["idd"] * 1e3, 4),
                                  "margins_mv": {name: round(value * 1e3, 1) for name, value in margins(point).items()}}
        print(corner["name"], f"idd {point['idd'] * 1e3:.3f} mA",
              " ".join(f"{name}:{value * 1e3:.0f}" for name, value in margins(point).items()))
    sizing["headroom"] = {"state": "balanced", "smallest_margin_mv": round(worst * 1e3, 1), "corner": corner_name,
                          "device": device, "corners": report}
    Path(arguments.out).write_text(json.dumps(sizing, indent=2) + "\n")


if __name__ == "__main__":
    main()
