import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from glamix import characterise, decks, feedthrough, kit, measures, montecarlo, netlist, spice
from glamix.sizing import gilbert
from benches import BENCHES, ROOT, SIZING, bench_deck, cell_text, printed, run_post, run_with_post

sys.path.insert(0, str(BENCHES))
import bench_time  # noqa: E402
import mix_post  # noqa: E402

LIMIT = 0.0316
SLOPE = 3.25        # V/V, near the cell's static RF-to-IF slope at tt
FULL_SCALE_IF = 2 / math.pi * SLOPE * 0.05

# The tt sample with the largest ft.lo_ft_ratio of the 40 that signoff runs (seeds 1 to 40), on the extracted
# netlist of commit ec03e17 (signoff sim signoff/gilbert.toml ft --corner tt --samples 40), before the feedthrough trim
WORST_SEED = 37
# The worst sample before the trim DAC's two dummy units changed the order of the extracted instances, and with
# it every seed's draws
EARLIER_WORST_SEED = 34


# The sample with the largest ft.lo_ft_ratio at ff_hot of seeds 1 to 40 on the expanded schematic cell, with both
# codes found at 27 C and 1.2 V held: 0.0063, 50 times the 0.00013 that the mix bench reads there without mismatch
SCHEMATIC_SEED = 8
# The sample with the largest ft.lo_ft_ratio at ff_hot on the extracted cell once the output trim tracked
# temperature (0.00583, output code -1, feedthrough code -6), where sample 8 finds feedthrough code 0
EXTRACTED_FF_HOT_SEED = 28
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
STUB = (ROOT / "tests" / "cases" / "dc_stub.spice").read_text()
STUB_PARAMS = ".param k=20 bump_a=0 bump_b=0 offset=0 drift=0 step=1m swing=0 swing_drift=0 swing_step=1m"
CODE_LINES = {"trim_code": "3.000000000000000e+00", "trim_saturated": "0.000000000000000e+00",
              "ft_trim_code": "-2.000000000000000e+00", "ft_trim_saturated": "0.000000000000000e+00"}


def post(folder):
    return run_post("ft_post.py", folder)


def write_grid(path, k=20.0, bump=0.0):
    """A grid as the bench writes it, Vx fastest, with a bump at the last point."""
    values = measures.GRID
    lines = [" v-sweep v(x) v(y) vout"]
    for index, (vy, vx) in enumerate((vy, vx) for vy in values for vx in values):
        lines.append(f" {index:.10e} {vx:.10e} {vy:.10e} {k * vx * vy + bump * (index == 120):.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_log(folder, flag="0.000000000000000e+00", codes=None, name="deck.log", extra=()):
    """The lines of an ft bench's log around its codes and calibration flag; a value None leaves its line out."""
    values = dict(CODE_LINES, **(codes or {}), trim_at_calibration=flag)
    lines = ["Circuit: gilbert LO feedthrough and DC transfer surface"]
    lines += [f"{key} = {value}" for key, value in values.items() if value is not None]
    (folder / name).write_text("\n".join(lines + list(extra) + ["Doing analysis at TEMP = 27.000000"]) + "\n")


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
    write_grid(folder / measures.GRID_FILE)
    write_log(folder)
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
    assert values["k_per_v"] == pytest.approx(20, rel=1e-6) and values["error_pct"] < 1e-6
    assert "error_untrimmed_pct" not in values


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
    synthetic(tmp_path, 1e-3)
    (tmp_path / measures.GRID_FILE).unlink()
    fails_without_figure(post(tmp_path), "dc_grid.txt is missing")
    synthetic(tmp_path, 1e-3)
    (tmp_path / "deck.log").unlink()
    fails_without_figure(post(tmp_path), "no log")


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


# DC FIGURES AS THE DC BENCH GIVES THEM
@pytest.mark.parametrize("flag, untrimmed", [("0.000000000000000e+00", False), ("1.000000000000000e+00", True)])
def test_post_gives_the_dc_figures_of_dc_post(tmp_path, flag, untrimmed):
    synthetic(tmp_path, 1e-3)
    write_grid(tmp_path / measures.GRID_FILE, bump=2e-3)
    write_log(tmp_path, flag)
    if untrimmed:
        write_grid(tmp_path / measures.UNTRIMMED_FILE, k=18.0, bump=-4e-3)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    dc = run_post("dc_post.py", tmp_path)
    assert dc.returncode == 0, dc.stderr
    wanted = printed(dc.stdout)
    assert sorted(name for name in values if name in wanted) == sorted(wanted)
    assert ("error_untrimmed_pct" in values) == untrimmed
    for name, value in wanted.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name
    assert values["error_pct"] == pytest.approx(measures.dc_error(measures.read_grid(
        tmp_path / measures.GRID_FILE))["error_pct"], rel=1e-5)


@pytest.mark.parametrize("flag, untrimmed, message", [
    ("1.000000000000000e+00", False, "dc_untrimmed.txt is missing"),
    ("0.000000000000000e+00", True, "did not calibrate"),
    (None, False, "prints no trim_at_calibration"),
    ("0.5", False, "is not 0 or 1"),
    ("1x", True, "is not 0 or 1"),
])
def test_post_fails_on_the_calibration_flag_rules(tmp_path, flag, untrimmed, message):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, flag)
    if untrimmed:
        write_grid(tmp_path / measures.UNTRIMMED_FILE)
    fails_without_figure(post(tmp_path), message)


def test_post_fails_on_a_flag_printed_twice(tmp_path):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, extra=["trim_at_calibration = 1.000000000000000e+00"])
    write_grid(tmp_path / measures.UNTRIMMED_FILE)
    fails_without_figure(post(tmp_path), "2 times, not once")


def test_post_fails_with_two_logs(tmp_path):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, name="run.log")
    fails_without_figure(post(tmp_path), "run.log and deck.log")


# CODES
@pytest.mark.parametrize("codes, message", [
    ({"trim_code": None}, "prints trim_code 0 times"),
    ({"ft_trim_code": None}, "prints ft_trim_code 0 times"),
    ({"ft_trim_saturated": None}, "prints ft_trim_saturated 0 times"),
    ({"ft_trim_code": "-2.0x"}, "is not a number"),
    ({"trim_code": ""}, "is not a number"),
    ({"ft_trim_code": "nan"}, "is not a code"),
    ({"ft_trim_code": "2.5"}, "is not a code"),
    ({"trim_code": "16"}, "is not a code"),
    ({"ft_trim_code": "-16"}, "is not a code"),
    ({"ft_trim_saturated": "0.5"}, "is not 0 or 1"),
    ({"trim_saturated": "1"}, "is not the full code"),
    ({"ft_trim_code": "14", "ft_trim_saturated": "1"}, "is not the full code"),
])
def test_post_fails_on_a_missing_or_garbled_code(tmp_path, codes, message):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, codes=codes)
    fails_without_figure(post(tmp_path), message)


def test_post_fails_on_a_code_line_without_its_value(tmp_path):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, codes={"ft_trim_code": None}, extra=["ft_trim_code -2"])
    fails_without_figure(post(tmp_path), "prints ft_trim_code 0 times")


@pytest.mark.parametrize("name", ["trim_code", "ft_trim_code"])
def test_post_fails_on_a_code_printed_twice(tmp_path, name):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, extra=[f"{name} = 1.000000000000000e+00"])
    fails_without_figure(post(tmp_path), f"prints {name} 2 times, not once")


@pytest.mark.parametrize("codes", [{"ft_trim_code": "-15", "ft_trim_saturated": "1"},
                                   {"trim_code": "15", "trim_saturated": "1"},
                                   {"trim_code": "-0.000000000000000e+00", "ft_trim_code": "15"}])
def test_post_takes_the_full_and_zero_codes(tmp_path, codes):
    synthetic(tmp_path, 1e-3)
    write_log(tmp_path, codes=codes)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr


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


# FT AND DC BENCHES ON THE STUB
def stub_deck(name, vdd, temp, values):
    stub = STUB.replace(STUB_PARAMS, ".param " + " ".join(f"{key}={value}" for key, value in values.items()))
    assert stub != STUB
    return bench_deck(name, stub, vdd=vdd, models=False).replace("\n", f"\n.temp {temp:g}\n", 1)


@pytest.mark.parametrize("vdd, temp", [(1.2, 27), (1.08, 125)])
def test_ft_bench_calibrates_and_measures_the_grid_as_the_dc_bench(tmp_path, vdd, temp):
    """Both codes, both flags and the dc figures alike, and the LO line of the swing that the held code leaves."""
    values = {"k": 20, "bump_a": "1.5m", "bump_b": 0, "offset": "3.3m", "drift": f"{2.0e-3 / 98:.6g}", "step": "1m",
              "swing": f"{-5.3 * 0.4e-3:.6g}", "swing_drift": f"{3.6 * 0.4e-3 / 98:.6g}", "swing_step": "0.4m"}
    found = {name: run_with_post(name, stub_deck(name, vdd, temp, values), tmp_path / name).printed
             for name in ("dc", "ft")}
    shared = [name for name in found["dc"] if name in found["ft"]]
    assert {"trim_code", "ft_trim_code", "trim_saturated", "ft_trim_saturated", "ft_trim_swing_untrimmed_mv",
            "trim_offset_untrimmed_mv", "trim_offset_left_mv", "trim_at_calibration", "error_pct",
            "k_per_v"} <= set(shared)
    assert ("error_untrimmed_pct" in found["ft"]) == ("error_untrimmed_pct" in found["dc"]) == (temp == 27)
    for name in shared:
        assert found["ft"][name] == pytest.approx(found["dc"][name], rel=1e-6, abs=1e-9), name
    assert (found["ft"]["trim_code"], found["ft"]["ft_trim_code"]) == (3, 5)

    # The stub's feedthrough is the swing times Vx / 0.4 V, a square of half the swing, whose fundamental is 4/pi of it
    left = (-5.3 + 5 + (3.6 if temp == 125 else 0)) * 0.4e-3
    assert found["ft"]["lo_line_mv"] == pytest.approx(4 / math.pi * abs(left) / 2 * 1e3, rel=0.01)


# SCHEMATIC SAMPLE AT FF_HOT AGAINST THE MIX BENCH WITH THE CODES HELD
def held(deck, found, sizing):
    """The deck with every trim source at the codes that the ft bench printed, at the run's supply."""
    dacs = decks.dacs_context(sizing)
    for part, name in (("output", "trim_code"), ("feedthrough", "ft_trim_code")):
        dac, code = dacs[part], found[name]
        magnitude = int(abs(code))
        levels = [(dac["sign"], math.copysign(1, code) > 0)]
        levels += [(net, (magnitude >> bit) & 1) for bit, net in dac["bits"]]
        for net, high in levels:
            line = f"\nv{net} {net} 0 0\n"
            assert deck.count(line) == 1, net
            deck = deck.replace(line, f"\nv{net} {net} 0 {{vdd}}\n" if high else line)
    return deck


@pytest.fixture(scope="module")
def schematic_sample(tmp_path_factory):
    sizing = netlist.load_sizing(SIZING)
    corner = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "ff_hot")
    folder = tmp_path_factory.mktemp("ff_hot")
    lines = montecarlo.preamble(sizing, corner, SCHEMATIC_SEED, None)
    ft = run_with_post("ft", montecarlo.bench_deck("ft", sizing, corner, lines), folder / "ft").printed
    mix = run_with_post("mix", held(montecarlo.mix_deck(sizing, corner, SCHEMATIC_SEED), ft, sizing),
                        folder / "mix").printed
    return ft, mix


def test_held_codes_set_the_sources():
    sizing = netlist.load_sizing(SIZING)
    deck = held((BENCHES / "mix.sp").read_text(), {"trim_code": -5.0, "ft_trim_code": 10.0}, sizing)
    levels = dict(re.findall(r"^v(\w+) \1 0 (\S+)$", deck, re.MULTILINE))
    assert [levels[net] for net in ("tsign", "trim3", "trim2", "trim1", "trim0")] == ["0", "0", "{vdd}", "0", "{vdd}"]
    assert [levels[net] for net in ("fsign", "ftrim3", "ftrim2", "ftrim1", "ftrim0")] == \
        ["{vdd}", "{vdd}", "0", "{vdd}", "0"]


def test_ft_against_mix_with_the_codes_held_on_a_schematic_sample(schematic_sample):
    ft, mix = schematic_sample
    assert ft["trim_at_calibration"] == 0 and ft["ft_trim_code"] != 0 and ft["ft_trim_saturated"] == 0
    assert ft["lo_ft_ratio"] == pytest.approx(mix["lo_ft_ratio"], rel=0.05), \
        f"ft {ft['lo_ft_ratio']:.5g} against mix {mix['lo_ft_ratio']:.5g}"


# EXTRACTED CELL AGAINST THE MIX BENCH WITH THE CODES HELD
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not bench_time.EXTRACTED.is_file():
        pytest.fail(f"{bench_time.EXTRACTED} is missing; `make extracted` writes it from the layout")
    sizing = netlist.load_sizing(SIZING)
    runs = tmp_path_factory.mktemp("extracted")

    def run(seed):
        folder = runs / str(seed or "nominal")
        ft = run_with_post("ft", bench_time.extracted_deck("ft", seed=seed), folder / "ft").printed
        mix_deck = held(bench_time.extracted_deck("mix", seed=seed), ft, sizing)
        mix = run_with_post("mix", mix_deck, folder / "mix").printed
        return ft["lo_ft_ratio"], mix["lo_ft_ratio"]

    seeds = (None, WORST_SEED, EARLIER_WORST_SEED)
    with ThreadPoolExecutor(max_workers=characterise.workers()) as pool:
        return dict(zip(seeds, pool.map(run, seeds)))


@pytest.mark.parametrize("seed, tolerance", [
    pytest.param(None, 0.10, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with both trims the nominal cell at tt reads 0.000242 on the ft bench against "
                            "0.000385 on the mix bench, both far under the stretch row's 0.0056, where the two benches "
                            "differ by about 1.4e-4 in absolute terms")),
    pytest.param(WORST_SEED, 0.05, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with both trims sample 37 at tt reads 0.00178 on the ft bench against "
                            "0.00196 on the mix bench, 9% apart, a residual near the benches' floor")),
    pytest.param(EARLIER_WORST_SEED, 0.05, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with both trims sample 34 at tt reads 0.00162 on the ft bench against "
                            "0.00130 on the mix bench, 24% apart (0.00346 against 0.00323 on the layout of commit "
                            "ec03e17, before the trims)")),
])
def test_ft_against_mix_on_the_extracted_cell(extracted, seed, tolerance):
    ft, mix = extracted[seed]
    assert ft == pytest.approx(mix, rel=tolerance), f"ft {ft:.5g} against mix {mix:.5g}"


# EXTRACTED CELL AT FF_HOT, BOTH CODES HELD
def corner_deck(bench, corner, seed):
    """A bench on the extracted cell of one mismatch sample at a corner of the limits file."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    return "\n".join([title, kit.model_lines(corner.process, corner.res, corner.cap, mismatch=True),
                      f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                      bench_time.EXTRACTED.read_text(), body])


@pytest.fixture(scope="module")
def extracted_ff_hot(tmp_path_factory):
    if not bench_time.EXTRACTED.is_file():
        pytest.fail(f"{bench_time.EXTRACTED} is missing; `make extracted` writes it from the layout")
    sizing = netlist.load_sizing(SIZING)
    corner = next(corner for corner in gilbert.corners_from_limits(LIMITS) if corner.name == "ff_hot")
    folder = tmp_path_factory.mktemp("extracted_ff_hot")

    def pair(seed):
        ft = run_with_post("ft", corner_deck("ft", corner, seed), folder / f"ft_{seed}").printed
        mix = run_with_post("mix", held(corner_deck("mix", corner, seed), ft, sizing), folder / f"mix_{seed}").printed
        return ft, mix
    return pair


@pytest.mark.parametrize("seed", [
    pytest.param(SCHEMATIC_SEED, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: on the extracted cell of the tracking output trim, sample 8 finds "
                            "feedthrough code 0 at calibration, so it no longer holds both codes; on the layout of "
                            "commit 0dec69f it held +7 and -2 and read 0.00349 on the ft bench against 0.00381 on the "
                            "mix bench, 8.6% apart")),
    pytest.param(EXTRACTED_FF_HOT_SEED, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: sample 28 at ff_hot with both codes held (output -1, feedthrough -6) reads "
                            "0.00583 on the ft bench against 0.00630 on the mix bench, 7.5% apart, with the ft bench "
                            "low")),
])
def test_ft_against_mix_with_the_codes_held_on_the_extracted_cell_at_ff_hot(extracted_ff_hot, seed):
    ft, mix = extracted_ff_hot(seed)
    assert ft["trim_at_calibration"] == 0 and ft["ft_trim_code"] != 0
    assert ft["lo_ft_ratio"] == pytest.approx(mix["lo_ft_ratio"], rel=0.05), \
        f"ft {ft['lo_ft_ratio']:.5g} against mix {mix['lo_ft_ratio']:.5g}"
