import math
import re

import pytest

from glamix import equations, spice
from benches import BENCHES, ROOT, bench_deck, bias, cell_text

STUB = (ROOT / "tests" / "cases" / "noise_stub.spice").read_text()
STUB_PARAMS = ".param gain=2 rout=1k rshunt=1e12"
GAIN_FLOOR = 1e-3
ROOM_C = 27


def stub_run(tmp_path, gain=2, rout=1000, rshunt=1e12):
    assert STUB_PARAMS in STUB
    stub = STUB.replace(STUB_PARAMS, f".param gain={gain:.6g} rout={rout:.6g} rshunt={rshunt:.6g}")
    return spice.run(bench_deck("noise", stub, models=False), tmp_path / f"g{gain:.6g}_r{rshunt:.6g}", raw=False)


def assert_refused(tmp_path, **stub):
    with pytest.raises(spice.SpiceError, match="no valid input noise") as failure:
        stub_run(tmp_path, **stub)
    log = (failure.value.folder / "deck.log").read_text()
    assert "vin_nv" not in spice.printed_values(log)


# MEASUREMENT ON A KNOWN CELL
def test_stub_density_against_resistor_noise(tmp_path):
    """Two 1 kOhm resistors behind an exact gain of 2, so vin is sqrt(2 4kT R) / 2."""
    printed = stub_run(tmp_path).printed
    four_kt = 4 * equations.BOLTZMANN * (ROOM_C + equations.ZERO_CELSIUS)
    vout_nv = math.sqrt(2 * four_kt * 1000) * 1e9
    assert printed["gain"] == pytest.approx(2, rel=1e-4)
    assert printed["vout_nv"] == pytest.approx(vout_nv, rel=1e-4)
    assert printed["vin_nv"] == pytest.approx(vout_nv / 2, rel=1e-4)


@pytest.mark.parametrize("gain", [1.1 * GAIN_FLOOR, 5.0])
def test_input_density_follows_the_gain(tmp_path, gain):
    printed = stub_run(tmp_path, gain).printed
    assert printed["gain"] == pytest.approx(gain, rel=1e-4)
    assert printed["vin_nv"] == pytest.approx(printed["vout_nv"] / gain, rel=1e-4)


def test_gain_just_under_the_floor_is_refused(tmp_path):
    assert_refused(tmp_path, gain=0.9 * GAIN_FLOOR)


def test_dead_path_gives_no_figure(tmp_path):
    """ngspice would refer the noise through its 1e-10 gain clamp and print a large finite figure."""
    assert_refused(tmp_path, gain=0)


def test_nan_density_gives_no_figure(tmp_path):
    # A negative shunt of half rout makes the output noise power negative, and ngspice reads its root as NaN.
    assert_refused(tmp_path, rshunt=-500)


def test_bench_common_modes_equal_sizing():
    text = (BENCHES / "noise.sp").read_text()
    values = dict(re.findall(r"(\w+)=([0-9.]+u?)", text.split("\n")[1]))
    assert float(values["vlocm"]) == bias()["v_locm"]
    assert float(values["vrfcm"]) == bias()["v_rfcm"]


# HAND CALCULATION ON THE SIZED CELL
# The bench's own sources with its analyses swapped for an operating point and a
# DC step of the RF input, so that the state is exactly the bench's.
OPERATING_POINT = """.control
save all @n.x1.xm5.nsg13_lv_pmos[gm] @n.x1.xm8.nsg13_lv_nmos[gm] @n.x1.xm2.nsg13_lv_nmos[ids] @n.x1.xm4.nsg13_lv_nmos[ids]
op
let gm_rf = @n.x1.xm5.nsg13_lv_pmos[gm]
let gm_sink = @n.x1.xm8.nsg13_lv_nmos[gm]
let r_load = (v(vdd) - v(ifp)) / (@n.x1.xm2.nsg13_lv_nmos[ids] + @n.x1.xm4.nsg13_lv_nmos[ids])
let lo_v = v(lop) - v(lon)
print gm_rf gm_sink r_load lo_v
dc vy -5m 5m 10m
let vout = v(ifp) - v(ifn)
let slope = (vout[1] - vout[0]) / 10m
print slope
.endc
"""


@pytest.fixture(scope="module")
def cell_bench(tmp_path_factory):
    return spice.run(bench_deck("noise", cell_text()), tmp_path_factory.mktemp("noise") / "bench", raw=False).printed


@pytest.fixture(scope="module")
def cell_point(tmp_path_factory):
    deck = re.sub(r"\.control.*?\.endc\n", lambda _: OPERATING_POINT, bench_deck("noise", cell_text()), flags=re.S)
    return spice.run(deck, tmp_path_factory.mktemp("noise") / "point", raw=False).printed


def test_cell_density_against_hand_calculation(cell_bench, cell_point):
    assert cell_point["lo_v"] == pytest.approx(0.2, abs=1e-9)
    hand_nv = equations.input_noise(cell_point["gm_rf"], cell_point["gm_sink"], cell_point["r_load"], ROOM_C) * 1e9
    assert 1 / 1.5 < cell_bench["vin_nv"] / hand_nv < 1.5


def test_cell_input_density_is_output_over_gain(cell_bench):
    assert cell_bench["vin_nv"] == pytest.approx(cell_bench["vout_nv"] / cell_bench["gain"], rel=0.01)


def test_cell_gain_against_dc_slope(cell_bench, cell_point):
    """The IF pole is far above 1 MHz, so the gain there equals the DC slope of Vout over Vy."""
    assert cell_bench["gain"] == pytest.approx(abs(cell_point["slope"]), rel=0.02)
