import itertools
import re

import numpy
import pytest
from scipy.optimize import brentq

from glamix import measures, spice
from benches import BENCHES, ROOT, bench_deck, bias, cell_deck, cell_text, printed, run_post, run_with_post

STUB = (ROOT / "tests" / "cases" / "dc_stub.spice").read_text()
GRID = numpy.round(numpy.arange(-0.05, 0.0501, 0.01), 4)
BUMP_A = (0.05, 0.05)
BUMP_B = (-0.03, 0.02)


def expected_error(k, bump_a, bump_b):
    """The bench's figure recomputed from its definition on the stub's surface."""
    vx, vy = numpy.meshgrid(GRID, GRID, indexing="ij")
    product = vx * vy
    vout = k * product
    vout = vout + bump_a * ((vx == BUMP_A[0]) & (vy == BUMP_A[1])) + bump_b * ((vx == BUMP_B[0]) & (vy == BUMP_B[1]))
    fitted = (vout * product).sum() / (product * product).sum()
    return numpy.abs(vout - fitted * product).max() / (abs(fitted) * 0.05 ** 2) * 100


def stub_run(tmp_path, k=20, bump_a=0.0, bump_b=0.0):
    stub = STUB.replace(".param k=20 bump_a=0 bump_b=0", f".param k={k} bump_a={bump_a} bump_b={bump_b}")
    tag = f"{k}_{bump_a:.6g}_{bump_b:.6g}"
    return run_with_post("dc", bench_deck("dc", stub, models=False), tmp_path / tag).printed


# MEASUREMENT ON A KNOWN SURFACE
def test_exact_multiplier_reads_zero_error(tmp_path):
    printed = stub_run(tmp_path)
    assert printed["k_per_v"] == pytest.approx(20, rel=1e-6)
    assert printed["error_pct"] < 1e-6


@pytest.mark.parametrize("bump_a, bump_b", [(2e-3, 1e-3), (1e-3, 2e-3), (-2e-3, 1e-3)])
def test_worst_point_is_found_in_either_order(tmp_path, bump_a, bump_b):
    printed = stub_run(tmp_path, 20, bump_a, bump_b)
    assert printed["error_pct"] == pytest.approx(expected_error(20, bump_a, bump_b), abs=0.01)


@pytest.mark.parametrize("target", [4.95, 5.05])
def test_reading_either_side_of_the_limit(tmp_path, target):
    bump = brentq(lambda bump: expected_error(20, bump, 0.0) - target, 1e-5, 5e-3)
    printed = stub_run(tmp_path, 20, bump, 0.0)
    assert printed["error_pct"] == pytest.approx(target, abs=0.01)
    assert (printed["error_pct"] > 5) == (target > 5)


def test_negative_gain_gives_positive_full_scale(tmp_path):
    printed = stub_run(tmp_path, -20, 2e-3, 0.0)
    assert printed["k_per_v"] < 0
    assert printed["error_pct"] == pytest.approx(expected_error(-20, 2e-3, 0.0), abs=0.01)


def test_dead_core_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        stub_run(tmp_path, 0)


# POST SCRIPT ON WRITTEN GRIDS
def write_grid(path, k=20.0, rows=None, header=" v-sweep v(x) v(y) vout"):
    """A grid file as the dc bench writes it, Vx fastest; rows replaces the point lines."""
    vx, vy = numpy.meshgrid(GRID, GRID, indexing="xy")
    points = [f" {index:.10e} {x:.10e} {y:.10e} {k * x * y:.10e}"
              for index, (x, y) in enumerate(zip(vx.ravel(), vy.ravel()))]
    path.write_text("\n".join([header] + (points if rows is None else rows(points))) + "\n")


def write_log(folder, flag, name="deck.log"):
    """The lines of a dc bench's log around its calibration flag; flag None leaves the flag out."""
    lines = ["Circuit: gilbert DC transfer surface", "trim_code = 3.0000000000e+00", "trim_saturated = 0.0000000000e+00",
             "trim_offset_left_mv = -1.2000000000e-02"]
    if flag is not None:
        lines.append(f"trim_at_calibration = {flag}")
    (folder / name).write_text("\n".join(lines + ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]) + "\n")


def post(folder):
    done = run_post("dc_post.py", folder)
    return done.returncode, printed(done.stdout), done.stderr


def test_post_places_points_by_their_inputs(tmp_path):
    write_log(tmp_path, "0.0000000000e+00")
    write_grid(tmp_path / measures.GRID_FILE, rows=lambda points: points[::-1])
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["k_per_v"] == pytest.approx(20, rel=1e-9) and figures["error_pct"] < 1e-6
    assert "error_untrimmed_pct" not in figures


@pytest.mark.parametrize("log", ["run.log", "deck.log"])
def test_post_reads_the_untrimmed_grid_where_written(tmp_path, log):
    write_log(tmp_path, "1.0000000000e+00", log)
    write_grid(tmp_path / measures.GRID_FILE)
    bump = expected_error(20, 1e-3, 0.0)
    write_grid(tmp_path / measures.UNTRIMMED_FILE,
               rows=lambda points: points[:-1] + [points[-1].rsplit(" ", 1)[0] + f" {20 * 0.05 * 0.05 + 1e-3:.10e}"])
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["error_untrimmed_pct"] == pytest.approx(bump, rel=1e-6)


@pytest.mark.parametrize("rows, message", [
    (lambda points: points[:-1], "holds 120 of the 121"),
    (lambda points: points + points[:1], "given twice"),
    (lambda points: points[:5] + [" 0 0.005 0 0"] + points[6:], "not a point of the dc grid"),
    (lambda points: points[:5] + [" 0 0 0"] + points[6:], "cannot read"),
    (lambda points: points[:5] + [" 0 0.01 -0.05 nanx"] + points[6:], "cannot read"),
    (lambda points: points[:5] + [" 0 0 -0.05 nan"] + points[6:], "is nan"),
])
def test_post_fails_on_a_garbled_grid(tmp_path, rows, message):
    write_log(tmp_path, "0.0000000000e+00")
    write_grid(tmp_path / measures.GRID_FILE, rows=rows)
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and message in stderr


def test_post_fails_on_another_header(tmp_path):
    write_log(tmp_path, "0.0000000000e+00")
    write_grid(tmp_path / measures.GRID_FILE, header=" v-sweep v(y) v(x) vout")
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "expected the header" in stderr


def test_post_fails_without_its_grid_or_on_a_garbled_untrimmed_one(tmp_path):
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "dc_grid.txt is missing" in stderr
    write_log(tmp_path, "1.0000000000e+00")
    write_grid(tmp_path / measures.GRID_FILE)
    write_grid(tmp_path / measures.UNTRIMMED_FILE, rows=lambda points: points[1:])
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "dc_untrimmed.txt holds 120 of the 121" in stderr


# CALIBRATION FLAG
@pytest.mark.parametrize("log", ["run.log", "deck.log"])
def test_post_fails_when_calibrated_without_the_untrimmed_grid(tmp_path, log):
    write_log(tmp_path, "1.0000000000e+00", log)
    write_grid(tmp_path / measures.GRID_FILE)
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "dc_untrimmed.txt is missing" in stderr


@pytest.mark.parametrize("log", ["run.log", "deck.log"])
def test_post_fails_on_an_untrimmed_grid_off_calibration(tmp_path, log):
    write_log(tmp_path, "0.0000000000e+00", log)
    write_grid(tmp_path / measures.GRID_FILE)
    write_grid(tmp_path / measures.UNTRIMMED_FILE)
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "did not calibrate" in stderr


@pytest.mark.parametrize("flag, untrimmed", [("0.0000000000e+00", False), ("1.0000000000e+00", True)])
def test_post_gives_the_untrimmed_figure_only_when_calibrated(tmp_path, flag, untrimmed):
    write_log(tmp_path, flag)
    write_grid(tmp_path / measures.GRID_FILE)
    if untrimmed:
        write_grid(tmp_path / measures.UNTRIMMED_FILE, k=10.0)
    code, figures, stderr = post(tmp_path)
    assert code == 0, stderr
    assert ("error_untrimmed_pct" in figures) == untrimmed and figures["k_per_v"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("lines, message", [
    ({}, "no log"),
    ({"deck.log": None}, "prints no trim_at_calibration"),
    ({"deck.log": ""}, "is not 0 or 1"),
    ({"deck.log": "nan"}, "is not 0 or 1"),
    ({"deck.log": "1x"}, "is not 0 or 1"),
    ({"deck.log": "1.0000000001e+00"}, "is not 0 or 1"),
    ({"deck.log": "-1.000000000e-10"}, "is not 0 or 1"),
    ({"deck.log": "5.0000000000e-01"}, "is not 0 or 1"),
    ({"run.log": "1.0000000000e+00", "deck.log": "1.0000000000e+00"}, "run.log and deck.log"),
])
def test_post_fails_on_a_missing_or_garbled_flag(tmp_path, lines, message):
    for name, flag in lines.items():
        write_log(tmp_path, flag, name)
    write_grid(tmp_path / measures.GRID_FILE)
    write_grid(tmp_path / measures.UNTRIMMED_FILE)
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and message in stderr


def test_post_fails_on_a_flag_printed_twice(tmp_path):
    write_log(tmp_path, "1.0000000000e+00")
    with open(tmp_path / "deck.log", "a") as log:
        log.write("trim_at_calibration = 0.0000000000e+00\n")
    write_grid(tmp_path / measures.GRID_FILE)
    write_grid(tmp_path / measures.UNTRIMMED_FILE)
    code, figures, stderr = post(tmp_path)
    assert code == 1 and figures == {} and "2 times, not once" in stderr


# BENCHES USE THE SIZED COMMON MODES
@pytest.mark.parametrize("name", ["supply", "dc"])
def test_bench_common_modes_equal_sizing(name):
    text = (BENCHES / f"{name}.sp").read_text()
    values = dict(re.findall(r"(\w+)=([0-9.]+u?)", text.split("\n")[1]))
    assert float(values["vlocm"]) == bias()["v_locm"]
    assert float(values["vrfcm"]) == bias()["v_rfcm"]


# CALIBRATION FLAG OF THE SIZED CELL
@pytest.mark.parametrize("vdd, temp, calibrated", [(1.2, 27, 1), (1.08, 27, 0), (1.2, 125, 0)])
def test_dc_bench_flags_its_calibration_point(tmp_path, vdd, temp, calibrated):
    deck = bench_deck("dc", cell_text(), vdd=vdd).replace("\n", f"\n.temp {temp:g}\n", 1)
    result = run_with_post("dc", deck, tmp_path / f"{vdd:g}_{temp:g}")
    assert result.printed["trim_at_calibration"] == calibrated
    assert ("error_untrimmed_pct" in result.printed) == bool(calibrated)
    assert (result.folder / measures.UNTRIMMED_FILE).exists() == bool(calibrated)
    assert result.printed["ft_trim_code"] == 0 and result.printed["ft_trim_saturated"] == 0


# HAND CALCULATION ON THE SIZED CELL
OP_SOURCES = """vlop lop 0 {lop}
vlon lon 0 {lon}
vrfp rfp 0 {rfp}
vrfn rfn 0 {rfn}
"""
OP_CONTROL = """.control
op
let vout = v(ifp) - v(ifn)
print vout
.endc
"""


def output_at(tmp_path, vx, vy):
    locm, rfcm = bias()["v_locm"], bias()["v_rfcm"]
    deck = cell_deck("gilbert operating point",
                     OP_SOURCES.format(lop=locm + vx / 2, lon=locm - vx / 2, rfp=rfcm + vy / 2, rfn=rfcm - vy / 2),
                     OP_CONTROL)
    return spice.run(deck, tmp_path / f"op_{vx}_{vy}", raw=False).printed["vout"]


def test_dc_bench_against_hand_calculation(tmp_path):
    """K from four operating points at the grid's corners, K*Vx*Vy at one point."""
    printed = run_with_post("dc", bench_deck("dc", cell_text()), tmp_path / "bench").printed
    corners = {(sx, sy): output_at(tmp_path, 0.05 * sx, 0.05 * sy) for sx, sy in itertools.product((1, -1), repeat=2)}
    hand_k = (corners[1, 1] - corners[1, -1] - corners[-1, 1] + corners[-1, -1]) / (4 * 0.05 * 0.05)
    assert printed["k_per_v"] == pytest.approx(hand_k, rel=0.05)
    assert printed["k_per_v"] > 0

    # One point off the diagonal: the residual stays inside the reported worst error.
    vout = output_at(tmp_path, 0.03, -0.05)
    predicted = printed["k_per_v"] * 0.03 * -0.05
    full_scale = printed["k_per_v"] * 0.05 ** 2
    assert abs(vout - predicted) / full_scale * 100 <= printed["error_pct"] + 0.01
    assert vout == pytest.approx(predicted, rel=0.1)

    # A product, not a sum: one input alone gives almost nothing.
    assert abs(output_at(tmp_path, 0.05, 0.0)) < 0.02 * full_scale
    assert abs(output_at(tmp_path, 0.0, 0.05)) < 0.02 * full_scale
