import math
import re
import sys

import pytest

from glamix import spectrum, spice
from benches import BENCHES, ROOT, bench_deck, bias, cell_deck, cell_text

sys.path.insert(0, str(BENCHES))
import mix_post  # noqa: E402

STUB = (ROOT / "tests" / "cases" / "ifbw_stub.spice").read_text()
STUB_DEFAULTS = ".param gm_positive=2m gm_negative=2m r_positive=1k r_negative=1k"
LOAD = 0.5e-12


def pole(resistance):
    return 1 / (2 * math.pi * resistance * LOAD)


def stub_run(tmp_path, r_positive, r_negative, gm_positive=2e-3, gm_negative=2e-3):
    values = f".param gm_positive={gm_positive:.9g} gm_negative={gm_negative:.9g} " \
             f"r_positive={r_positive:.9g} r_negative={r_negative:.9g}"
    stub = STUB.replace(STUB_DEFAULTS, values)
    tag = f"{r_positive:.6g}_{r_negative:.6g}_{gm_positive:.3g}_{gm_negative:.3g}"
    return spice.run(bench_deck("ifbw", stub, models=False), tmp_path / tag, raw=False).printed


# SINGLE POLE OF A KNOWN STUB
@pytest.mark.parametrize("r_positive, r_negative", [(1200.0, 800.0), (800.0, 1200.0)])
def test_lower_bandwidth_is_reported_in_either_order(tmp_path, r_positive, r_negative):
    printed = stub_run(tmp_path, r_positive, r_negative)
    assert printed["f3db_mhz"] == pytest.approx(pole(max(r_positive, r_negative)) / 1e6, rel=1e-3)
    assert printed["f_positive"] == pytest.approx(pole(r_positive), rel=1e-3)
    assert printed["f_negative"] == pytest.approx(pole(r_negative), rel=1e-3)


def test_each_lo_state_has_its_own_reference(tmp_path):
    """The LO- state has 0.6 of the gain, so a shared reference would miss its -3 dB point."""
    printed = stub_run(tmp_path, 800.0, 1200.0, gm_positive=2e-3, gm_negative=0.8e-3)
    assert printed["gain_1mhz"] == pytest.approx(2e-3 * 800, rel=1e-4)
    assert printed["gain_negative"] == pytest.approx(0.8e-3 * 1200, rel=1e-4)
    assert printed["f3db_mhz"] == pytest.approx(pole(1200.0) / 1e6, rel=1e-3)


@pytest.mark.parametrize("target_mhz", [149.0, 151.0])
def test_reading_either_side_of_the_limit(tmp_path, target_mhz):
    resistance = 1 / (2 * math.pi * target_mhz * 1e6 * LOAD)
    printed = stub_run(tmp_path, resistance, resistance * 0.9)
    assert printed["f3db_mhz"] == pytest.approx(target_mhz, rel=1e-3)
    assert (printed["f3db_mhz"] >= 150) == (target_mhz >= 150)


def test_bandwidth_beyond_the_sweep_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure"):
        stub_run(tmp_path, 10.0, 1000.0)


def test_ifbw_common_modes_equal_sizing():
    values = dict(re.findall(r"(\w+)=([0-9.]+u?)", (BENCHES / "ifbw.sp").read_text().split("\n")[1]))
    assert float(values["vlocm"]) == bias()["v_locm"]
    assert float(values["vrfcm"]) == bias()["v_rfcm"]


# SCHEMATIC AGAINST A TRANSIENT
SINE_SOURCES = """vlop lop 0 {lop}
vlon lon 0 {lon}
vrfp rfp 0 sin({rfcm} {half} {frequency})
vrfn rfn 0 sin({rfcm} -{half} {frequency})
cp ifp 0 0.5p
cn ifn 0 0.5p
"""
SINE_CONTROL = """.control
tran {step} {stop} 0 {step}
let vout = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mix.txt vout
.endc
"""
SINE_PEAK = 10e-3
PERIODS = 20


def sine_gain(folder, frequency, lo):
    period = 1 / frequency
    sources = SINE_SOURCES.format(lop=bias()["v_locm"] + lo / 2, lon=bias()["v_locm"] - lo / 2,
                                  rfcm=bias()["v_rfcm"], half=SINE_PEAK / 2, frequency=f"{frequency:.9g}")
    control = SINE_CONTROL.format(step=f"{period / 200:.6g}", stop=f"{(2 * PERIODS + 1) * period:.9g}")
    deck = cell_deck("gilbert small-signal sine, LO static", sources, control)
    result = spice.run(deck, folder, raw=False)
    time, vout = mix_post.read_waveform(result.folder / mix_post.WAVEFORM)
    length = PERIODS * period
    found = spectrum.lines(time, vout, (frequency,), PERIODS * period, length, frequency, step=length / 4000)
    return found[frequency] / SINE_PEAK


def test_schematic_bandwidth_against_transient(tmp_path):
    """At the reported frequency a transient sine comes out 3 dB below the 1 MHz gain."""
    printed = spice.run(bench_deck("ifbw", cell_text()), tmp_path / "ifbw", raw=False).printed
    assert printed["f3db_mhz"] > 150
    lo = 0.2 if printed["f_positive"] <= printed["f_negative"] else -0.2
    reference = printed["gain_1mhz"] if lo > 0 else printed["gain_negative"]
    gain = sine_gain(tmp_path / "sine", printed["f3db_mhz"] * 1e6, lo)
    assert gain == pytest.approx(reference / math.sqrt(2), rel=0.03)
