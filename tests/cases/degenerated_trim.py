import json
from pathlib import Path

SIZING = Path(__file__).resolve().parents[2] / "designs" / "gilbert" / "sizing.json"
LENGTH = 106.0   # um, longer than the committed RTS


def sizing():
    """The committed sizing with RTS at LENGTH from NS to VSS and the diode units' sources on NS, a longer
    degeneration than glamix size picks."""
    data = json.loads(SIZING.read_text())
    devices = data["devices"]
    devices["RTS"] = {"role": "trim", "model": "rppd", "w": 0.5, "l": LENGTH, "nets": ["NS", "VSS", "VSS"]}
    for device in devices.values():
        nets = device["nets"]
        if device["role"] == "trim" and device["model"] == "sg13_lv_nmos" and nets[0] == nets[1]:
            nets[2] = "NS"
    return data
