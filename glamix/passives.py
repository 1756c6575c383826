import tempfile
from functools import lru_cache
from pathlib import Path

from glamix import kit, spice

RPPD_DECK = """rppd at one corner
{models}
.temp {temp}
XR1 a 0 0 rppd w={width}u l={length}u
va a 0 1
.control
op
let current = -i(va)
print current
.endc
.end
"""


class PassiveError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def rppd_resistance(width, length, res="typ", temp=27.0, work=None):
    """Resistance of one rppd body at a passive corner and temperature, from an ngspice operating point."""
    if width <= 0 or length <= 0:
        raise PassiveError(f"rppd needs a positive width and length, got w = {width} um, l = {length} um")
    deck = RPPD_DECK.format(models=kit.model_lines("tt", res=res), temp=temp, width=f"{width:g}", length=f"{length:g}")
    with tempfile.TemporaryDirectory(dir=work) as folder:
        result = spice.run(deck, Path(folder) / "rppd", raw=False)
    current = result.printed.get("current")
    if current is None or not current > 0:
        raise PassiveError(f"the rppd run printed no current (w = {width} um, l = {length} um, {res}, {temp} C)")
    return 1.0 / current


def rppd_length(resistance, width, res="typ", temp=27.0):
    """Body length that gives a resistance, from two operating points (the model is linear in length)."""
    short, long = 2.0, 20.0
    r_short, r_long = rppd_resistance(width, short, res, temp), rppd_resistance(width, long, res, temp)
    per_um = (r_long - r_short) / (long - short)
    length = short + (resistance - r_short) / per_um
    if length <= 0:
        raise PassiveError(f"{resistance:g} ohm is below the end resistance of a {width:g} um rppd")
    return round(length * 200) / 200
