import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))

import firstcut  # noqa: E402


def corner_from(text):
    """A corner of the limits file by name, or PROCESS,VDD,TEMP,RES such as ff,1.08,125,bcs."""
    for corner in firstcut.corners():
        if corner["name"] == text:
            return corner
    try:
        process, vdd, temp, res = text.split(",")
        return {"name": text, "process": process, "vdd": float(vdd), "temp": float(temp), "res": res, "cap": res}
    except ValueError:
        raise SystemExit(f"operating_point: corner {text!r} is neither a corner name nor PROCESS,VDD,TEMP,RES")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default=str(ROOT / "designs" / "gilbert" / "sizing.json"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--state", choices=("balanced", "xor"), default="balanced")
    parser.add_argument("--work", default=str(ROOT / "build" / "operating_point"))
    arguments = parser.parse_args()

    sizing = json.loads(Path(arguments.sizing).read_text())
    bias = sizing["bias"]
    corner = corner_from(arguments.corner)
    point = firstcut.operating_point(sizing, corner, bias["v_locm"], bias["v_rfcm"], arguments.work, arguments.state)

    print(f"corner {corner['name']}, state {arguments.state}, V_LOCM {bias['v_locm']} V, V_RFCM {bias['v_rfcm']} V")
    print(f"IDD {point['idd'] * 1e3:.3f} mA, IFP {point['ifp']:.3f} V, IFN {point['ifn']:.3f} V, "
          f"IFP - IFN {(point['ifp'] - point['ifn']) * 1e3:.1f} mV")
    print()
    print("| device | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | margin (mV) | gm (mS) | gm/ID (1/V) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, values in point.items():
        if not isinstance(values, dict):
            continue
        current = abs(values["ids"])
        margin = abs(values["vds"]) - abs(values["vdss"])
        print(f"| {name} | {current * 1e6:.1f} | {abs(values['vgs']):.3f} | {abs(values['vds']):.3f} | "
              f"{abs(values['vdss']):.3f} | {margin * 1e3:.1f} | {values['gm'] * 1e3:.3f} | {values['gm'] / current:.1f} |")


if __name__ == "__main__":
    main()
