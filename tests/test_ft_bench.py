import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from glamix import characterise, feedthrough, spice
from benches import BENCHES, bench_deck, cell_text, printed, run_post

sys.path.insert(0, str(BENCHES))
import bench_time  # noqa: E402
import mix_post  # noqa: E402

LIMIT = 0.0316
SLOPE = 3.25        # V/V, near the cell's static RF-to-IF slope at tt
FULL_SCALE_IF = 2 / math.pi * SLOPE * 0.05

# The tt sample with the largest ft.lo_ft_ratio of the 40 that signoff runs (seeds 1 to 40), on the extracted
# netlist of commit ec03e17 (signoff sim signoff/gilbert.toml ft --corner tt --samples 40)
WORST_SEED = 37
# The worst sample before the trim DAC's two dummy units changed the order of the extracted instances, and with
# it every seed's draws
EARLIER_WORST_SEED = 34


def post(folder):
    return run_post("ft_post.py", folder)


def fails_without_figure(result, message):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert message in result.stderr


def write_static(folder, high=SLOPE, low=-SLOPE, lines=None):
    values = {"out_high_plus": high * 0.05, "out_high_minus": -high * 0.05,
              "out_low_plus": low * 0.05, "out_low_minus": -low * 0.05}
    if lines is None:
        lines = [f"{name} = {value:.15e}" for name, value in values.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / feedthrough.STATIC_FILE).write_text("\n".join(lines) + "\n")


def synthetic(folder, lo_peak, stop=220e-9, high=SLOPE, low=-SLOPE):
    """An output with an LO line, its third harmonic, a settling tail and an offset, on uneven steps."""
    steps = numpy.random.default_rng(5).uniform(5e-12, 40e-12, int(stop / 5e-12))
    time = numpy.cumsum(steps)
    time = numpy.concatenate([[0.0], time[time < stop - 1e-12], [stop]])
    vout = (2e-3 + lo_peak * numpy.sin(2 * math.pi * 100e6 * time + 0.3) + 0.2 * lo_peak * numpy.sin(2 * math.pi * 300e6 * time)
            + 0.05 * numpy.exp(-time / 1e-9))
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time                   vout                  "]
    lines += [f" {moment:.15e}  {value:.15e} " for moment, value in zip(time, vout)]
    (folder / feedthrough.WAVEFORM_FILE).write_text("\n".join(lines) + "\n")
    write_static(folder, high, low)
    return folder


# FULL-SCALE IF BY HAND
def test_full_scale_if_written_out():
    static = {"out_high_plus": 0.1625, "out_high_minus": -0.1625, "out_low_plus": -0.1625, "out_low_minus": 0.1625}
    # slope 3.25 V/V each way: (2/pi) x 3.25 x 50 mV = 103.45 mV
    assert feedthrough.full_scale_if(static)["if_full_scale"] == pytest.approx(0.10345, rel=1e-4)


@pytest.mark.parametrize("high, low", [(3.4, -3.1), (-3.1, 3.4), (3.1, -3.4)])
def test_full_scale_if_takes_half_the_slope_difference_in_either_sense(high, low):
    static = {"out_high_plus": high * 0.05, "out_high_minus": -high * 0.05,
              "out_low_plus": low * 0.05, "out_low_minus": -low * 0.05}
    assert feedthrough.full_scale_if(static)["if_full_scale"] == pytest.approx(2 / math.pi * 3.25 * 0.05, rel=1e-9)


@pytest.mark.parametrize("low, refused", [(1e-4, True), (0.0, True), (-1e-4, False)])
def test_slopes_that_do_not_reverse_are_refused(low, refused):
    static = {"out_high_plus": 0.16, "out_high_minus": -0.16, "out_low_plus": low * 0.05, "out_low_minus": -low * 0.05}
    if refused:
        with pytest.raises(feedthrough.FeedthroughError, match="does not reverse"):
            feedthrough.full_scale_if(static)
    else:
        assert feedthrough.full_scale_if(static)["if_full_scale"] > 0


# POST SCRIPT ON KNOWN WAVEFORMS
@pytest.mark.parametrize("ratio", [LIMIT * 1.01, LIMIT * 0.99, 0.0011])
def test_post_reads_a_known_line(tmp_path, ratio):
    result = post(synthetic(tmp_path, ratio * FULL_SCALE_IF))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["lo_ft_ratio"] == pytest.approx(ratio, rel=2e-3)
    assert values["if_full_scale_mv"] == pytest.approx(FULL_SCALE_IF * 1e3, rel=1e-5)
    assert values["lo_ft_dbc"] == pytest.approx(20 * math.log10(ratio), abs=0.02)
    assert (values["lo_ft_ratio"] <= LIMIT) == (ratio <= LIMIT)


def test_record_of_a_part_period_is_refused(tmp_path):
    folder = synthetic(tmp_path, 1e-3)
    time, vout = mix_post.read_waveform(folder / feedthrough.WAVEFORM_FILE)
    assert feedthrough.lo_line(time, vout) == pytest.approx(1e-3, rel=2e-3)
    for periods, message in ((19.5, "whole number of LO periods"), (0, "whole number of LO periods"),
                             (21, "not inside the record")):
        with pytest.raises(feedthrough.FeedthroughError, match=message):
            feedthrough.lo_line(time, vout, periods=periods)
def test_post_fails_on_record_that_ends_early(tmp_path):
    fails_without_figure(post(synthetic(tmp_path, 1e-3, stop=219e-9)), "not inside the record")


def test_post_fails_on_flat_output(tmp_path):
    folder = synthetic(tmp_path, 0.0)
    lines = [" time                   vout                  "]
    lines += [f" {moment:.15e}  {0.0:.15e} " for moment in numpy.linspace(0, 220e-9, 5_000)]
    (folder / feedthrough.WAVEFORM_FILE).write_text("\n".join(lines) + "\n")
    fails_without_figure(post(folder), "no LO line")


def test_post_fails_without_its_files(tmp_path):
    fails_without_figure(post(tmp_path), "ft.txt is missing")
    synthetic(tmp_path, 1e-3)
    (tmp_path / feedthrough.STATIC_FILE).unlink()
    fails_without_figure(post(tmp_path), "ft_static.txt is missing")


@pytest.mark.parametrize("lines, message", [
    (["out_high_plus = 0.16", "out_high_minus = -0.16", "out_low_plus = -0.16"], "has no out_low_minus"),
    (["out_high_plus = 0.16", "out_high_minus = -0.16", "out_low_plus = -0.16", "out_low_minus = nan"],
     "out_low_minus is nan"),
    (["out_high_plus = 0.16", "out_high_plus = 0.16", "out_low_plus = -0.16", "out_low_minus = 0.16"], "given twice"),
    (["out_high_plus = 0.16", "out_high_minus = -0.16", "out_low_plus = -0.16", "out_low_minus 0.16"],
     "cannot read"),
    (["out_high_plus = 0.16", "out_high_minus = -0.16x", "out_low_plus = -0.16", "out_low_minus = 0.16"],
     "is not a number"),
])
def test_post_fails_on_garbled_static_points(tmp_path, lines, message):
    synthetic(tmp_path, 1e-3)
    write_static(tmp_path, lines=lines)
    fails_without_figure(post(tmp_path), message)


# DECK AND POST AGREE
def spice_seconds(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]]


def test_transient_ends_after_the_record():
    words = re.search(r"^tran .*$", (BENCHES / "ft.sp").read_text(), re.MULTILINE).group(0).split()
    assert spice_seconds(words[2]) == pytest.approx(feedthrough.SETTLE + feedthrough.PERIODS / feedthrough.LO, rel=1e-9)


def test_lo_drive_is_the_mix_bench_square():
    ft = (BENCHES / "ft.sp").read_text()
    mix = (BENCHES / "mix.sp").read_text()
    assert "vx x 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)" in ft
    assert "blop lop 0 v={vlocm} + v(x) / 2" in ft and "blon lon 0 v={vlocm} - v(x) / 2" in ft
    assert "vlop lop 0 pulse({vlocm - 0.1} {vlocm + 0.1} 0 0.2n 0.2n 4.8n 10n)" in mix
    assert ft.split("\n")[1] == mix.split("\n")[1]


# SCHEMATIC AT TT
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    runs = {}
    for bench in ("ft", "mix"):
        folder = tmp_path_factory.mktemp(bench)
        spice.run(bench_deck(bench, cell_text()), folder, raw=False)
        result = run_post(f"{bench}_post.py", folder)
        assert result.returncode == 0, result.stderr
        runs[bench] = printed(result.stdout)
    return runs


def test_full_scale_if_against_the_mix_bench(schematic):
    # The static slope over the full scale counts more compression than the
    # fundamental of a full-scale sine, so the ft bench's IF reads a little low.
    mix_if_mv = 50 * 10 ** (schematic["mix"]["conv_gain_db"] / 20)
    difference_db = 20 * math.log10(schematic["ft"]["if_full_scale_mv"] / mix_if_mv)
    assert -0.3 < difference_db < 0.02


# EXTRACTED CELL AGAINST THE MIX BENCH
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not bench_time.EXTRACTED.is_file():
        pytest.fail(f"{bench_time.EXTRACTED} is missing; `make extracted` writes it from the layout")
    jobs = [(bench, seed) for seed in (None, WORST_SEED, EARLIER_WORST_SEED) for bench in ("mix", "ft")]
    runs = tmp_path_factory.mktemp("extracted")

    def run(job):
        bench, seed = job
        deck = bench_time.extracted_deck(bench, seed=seed)
        folder = runs / f"{bench}_{seed or 'nominal'}"
        return bench_time.timed_run(bench, deck, folder)[0]

    with ThreadPoolExecutor(max_workers=characterise.workers()) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


@pytest.mark.parametrize("seed, tolerance", [
    (None, 0.10),
    (WORST_SEED, 0.05),
    pytest.param(EARLIER_WORST_SEED, 0.05, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: on the layout of commit ec03e17 sample 34 reads 0.00346 on the ft bench "
                            "against 0.00323 on the mix bench, 7.2% apart")),
])
def test_ft_against_mix_on_the_extracted_cell(extracted, seed, tolerance):
    ft, mix = extracted["ft", seed]["lo_ft_ratio"], extracted["mix", seed]["lo_ft_ratio"]
    assert ft == pytest.approx(mix, rel=tolerance), f"ft {ft:.5g} against mix {mix:.5g}"
