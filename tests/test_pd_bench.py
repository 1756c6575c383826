import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy
import pytest

from glamix import netlist, phase, spice
from benches import BENCHES, ROOT, SIZING, bench_deck, bias, cell_deck, cell_text

POST = ROOT / "benches" / "gilbert" / "pd_post.py"
TRAN = "tran 50p 15n 0 50p"


def kpd_row():
    limits = tomllib.loads((ROOT / "signoff" / "gilbert.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == "kpd")


def run_bench(folder, edit=None):
    deck = bench_deck("pd", cell_text())
    if edit:
        deck = edit(deck)
    return spice.run(deck, folder, raw=False)


def post(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    return done.returncode, spice.printed_values(done.stdout), done.stderr


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pd")
    run_bench(folder)
    return folder


@pytest.fixture(scope="module")
def figures(bench):
    code, printed, error = post(bench)
    assert code == 0, error
    return printed


# THE SCHEMATIC CELL
def test_working_detector_meets_the_row(figures):
    row = kpd_row()
    assert row["min"] <= figures["kpd_ratio"] <= row["max"]
    assert figures["i0rc_v"] > 0
    assert figures["kpd_v_per_rad"] == pytest.approx(figures["kpd_ratio"] * 2 * figures["i0rc_v"] / math.pi, rel=1e-6)
    averages = [figures[name] for name in ("avg45_v", "avg67p5_v", "avg90_v", "avg112p5_v", "avg135_v")]
    assert numpy.all(numpy.diff(averages) < 0)


def test_bench_finds_both_codes(bench):
    """The cell without mismatch needs neither trim, at the calibration point as at any other."""
    printed = spice.printed_values((bench / "deck.log").read_text())
    assert printed["trim_code"] == 0 and printed["ft_trim_code"] == 0
    assert printed["trim_saturated"] == 0 and printed["ft_trim_saturated"] == 0
    assert abs(printed["ft_trim_swing_untrimmed_mv"]) < 0.1


def test_i0rc_against_branch_currents(tmp_path, figures):
    """The like-sign state's output is R_L times the current into IFN less the current into IFP."""
    load = json.loads(SIZING.read_text())["devices"]["RLP"]
    locm, rfcm = bias()["v_locm"], bias()["v_rfcm"]
    saves = " ".join(f"@n.x1.xm{number}.nsg13_lv_nmos[ids]" for number in range(1, 5))
    sources = f"""vlop lop 0 {locm + 0.1}
vlon lon 0 {locm - 0.1}
vrfp rfp 0 {rfcm + 0.1}
vrfn rfn 0 {rfcm - 0.1}
vload vdd alone 0
xload alone tied 0 rppd w={load["w"]}u l={load["l"]}u
vtied tied 0 0.2
"""
    control = f""".control
op
let r_load = 1 / i(vload)
let vout = v(ifp) - v(ifn)
print r_load vout {saves}
.endc
"""
    deck = cell_deck("gilbert like-sign state and one load alone", sources, control)
    printed = spice.run(deck, tmp_path / "op", raw=False).printed
    current = {number: printed[f"@n.x1.xm{number}.nsg13_lv_nmos[ids]"] for number in range(1, 5)}
    by_hand = printed["r_load"] * (current[1] + current[3] - current[2] - current[4])
    # 1 / i(vload) at 1 V across one load against the sizing's prediction at tt (700 Ohm target)
    assert printed["r_load"] == pytest.approx(json.loads(SIZING.read_text())["predicted"]["tt"]["r_load_ohm"], rel=0.05)
    assert printed["vout"] == pytest.approx(by_hand, rel=0.02)
    assert figures["i0rc_v"] == pytest.approx(by_hand, rel=0.02)
    assert figures["state_pp"] == pytest.approx(printed["vout"], rel=1e-6)


def test_averages_against_ngspice_measure(tmp_path, figures):
    """ngspice's own average over the same window, and the slope of those five by numpy."""
    window = f"from={phase.SETTLE:g} to={phase.SETTLE + phase.PERIODS * phase.PERIOD:g}"
    measure = f"wrdata pd_phase_{{$index}}.txt vout v(x) v(y)\n  meas tran pdavg avg vout {window}\n  print pdavg"
    result = run_bench(tmp_path / "measured", lambda deck: replaced(deck, "wrdata pd_phase_{$index}.txt vout v(x) v(y)",
                                                                     measure))
    measured = [float(value) for value in re.findall(r"^pdavg\s*=\s*(\S+)\s*$", result.log, re.MULTILINE)]
    assert len(measured) == 5
    names = ("avg45_v", "avg67p5_v", "avg90_v", "avg112p5_v", "avg135_v")

    # ngspice's measure starts at the first time point it takes to be inside the
    # window and does not interpolate, which moved its average by 0.3 mV here.
    for name, value in zip(names, measured):
        assert figures[name] == pytest.approx(value, abs=1e-3)
    assert figures["kpd_v_per_rad"] == pytest.approx(-numpy.polyfit(phase.PHASES, measured, 1)[0], rel=0.005)


def test_longer_settling_moves_the_ratio_little(tmp_path, figures):
    longer = 40e-9
    stop = phase.SETTLE + longer + phase.PERIODS * phase.PERIOD
    folder = tmp_path / "long"
    run_bench(folder, lambda deck: replaced(deck, TRAN, f"tran 50p {stop * 1e9:g}n 0 50p"))
    short = phase.bench_figures(folder)
    settled = phase.bench_figures(folder, settle=phase.SETTLE + longer)
    assert short["kpd_ratio"] == pytest.approx(figures["kpd_ratio"], rel=1e-6)
    assert short["kpd_ratio"] == pytest.approx(settled["kpd_ratio"], rel=0.01)


# A SWAPPED OUTPUT
def bench_instance():
    """The bench's instance line, with the bits of both DACs on their own sources."""
    sizing = netlist.load_sizing(SIZING)
    return netlist.instance(sizing, {port: port.lower() for port in netlist.ports_of(sizing)[len(netlist.PORTS):]})


def test_swapped_output_fails_the_row(tmp_path):
    folder = tmp_path / "swapped"
    instance = bench_instance()
    run_bench(folder, lambda deck: replaced(deck, instance, instance.replace("ifp ifn", "ifn ifp")))
    code, printed, error = post(folder)
    assert code == 0, error
    assert printed["i0rc_v"] < 0
    assert printed["kpd_ratio"] == pytest.approx(-1, abs=0.2)
    assert printed["kpd_ratio"] < kpd_row()["min"]


# POST SCRIPT ON BAD INPUT
def spoiled(bench, tmp_path, name, change):
    folder = tmp_path / "spoiled"
    shutil.copytree(bench, folder, ignore=shutil.ignore_patterns(".spiceinit"))
    path = folder / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    return folder


def short_record(text):
    lines = text.splitlines()
    end = phase.SETTLE + phase.PERIODS * phase.PERIOD
    return "\n".join([lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < end - 0.5e-9]) + "\n"


def garbled_line(text):
    lines = text.splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:20] + " ?"
    return "\n".join(lines) + "\n"


def nan_value(text):
    lines = text.splitlines()
    fields = lines[len(lines) // 2].split()
    lines[len(lines) // 2] = " ".join([fields[0], "nan"] + fields[2:])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, change, message", [
    ("pd_phase_3.txt", None, "missing"),
    ("pd_states.txt", None, "missing"),
    ("pd_phase_2.txt", garbled_line, "cannot read"),
    ("pd_phase_5.txt", short_record, "the average needs"),
    ("pd_phase_1.txt", nan_value, "not finite"),
    ("pd_states.txt", lambda text: text.replace("state_np", "state_xp"), "cannot read"),
])
def test_post_fails_with_no_figure(bench, tmp_path, name, change, message):
    code, printed, error = post(spoiled(bench, tmp_path, name, change))
    assert code != 0
    assert printed == {}
    assert message in error


def test_post_fails_without_a_run_folder(tmp_path):
    for folder in (None, tmp_path / "absent"):
        code, printed, error = post(folder)
        assert code != 0
        assert printed == {}
        assert error


# DECK AGREES WITH THE POST SCRIPT
def test_deck_timing_matches_the_post_script():
    text = (BENCHES / "pd.sp").read_text()
    assert TRAN in text
    assert float(TRAN.split()[2].rstrip("n")) * 1e-9 == pytest.approx(phase.SETTLE + phase.PERIODS * phase.PERIOD)
    delays = re.search(r"set delays = \(([^)]*)\)", text).group(1).split()
    lags = [2 * math.pi * float(delay.rstrip("n")) * 1e-9 / phase.PERIOD for delay in delays]
    assert lags == pytest.approx(list(phase.PHASES), abs=1e-9)


def test_deck_common_modes_equal_sizing():
    values = dict(re.findall(r"(\w+)=([0-9.]+u?)", (BENCHES / "pd.sp").read_text().split("\n")[1]))
    assert float(values["vlocm"]) == bias()["v_locm"]
    assert float(values["vrfcm"]) == bias()["v_rfcm"]
