import math

import numpy
import pytest

from glamix import phase
from benches import ROOT

CASES = ROOT / "tests" / "cases"
RECORD = (CASES / "pd_record.txt").read_text()
STATES = (CASES / "pd_states.txt").read_text()
PERIOD = 10e-9
EDGE = 0.2e-9
STEP = 5e-12


def grid(stop, step=STEP):
    return numpy.arange(round(stop / step) + 1) * step


def square(time, delay, low=-0.2, high=0.2, duty=0.5, period=PERIOD):
    """The bench's pulse: linear edges of 0.2 ns, duty measured between the edges' midpoints."""
    local = numpy.mod(time - delay, period)
    width = duty * period - EDGE
    level = numpy.where(local < EDGE, local / EDGE, 1.0)
    level = numpy.where(local >= EDGE + width, 1 - (local - EDGE - width) / EDGE, level)
    level = numpy.where(local >= 2 * EDGE + width, 0.0, level)
    return low + (high - low) * level


def xor_record(delay, swing, stop=15e-9):
    time = grid(stop)
    lo = square(time, 0.0)
    rf = square(time, delay)
    return time, swing * (lo / 0.2) * (rf / 0.2), lo, rf


def write_run(folder, swing=0.5, delays=None):
    """A pd run folder from an ideal exclusive-OR, as the deck writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    signs = {"pp": 1, "pn": -1, "np": -1, "nn": 1}
    (folder / phase.STATES_FILE).write_text("".join(f"state_{name} = {sign * swing:.10e}\n"
                                                    for name, sign in signs.items()))
    delays = delays or [value / (2 * math.pi) * PERIOD for value in phase.PHASES]
    for index, delay in enumerate(delays, 1):
        columns = numpy.column_stack(xor_record(delay, swing))
        lines = [" ".join(phase.RECORD_COLUMNS)] + [" ".join(f"{value: .8e}" for value in row) for row in columns]
        (folder / phase.record_file(index)).write_text("\n".join(lines) + "\n")
    return folder


# SLOPE
def test_slope_of_hand_values():
    # mean phase 1, mean average 8/3, sum of products 3 over sum of squares 2
    assert phase.slope([0, 1, 2], [1, 3, 4]) == pytest.approx(1.5, rel=1e-12)


def test_slope_does_not_depend_on_order():
    assert phase.slope([2, 0, 1], [4, 1, 3]) == pytest.approx(1.5, rel=1e-12)
    assert phase.slope([0, 1, 2], [4, 3, 1]) == pytest.approx(-1.5, rel=1e-12)


def test_slope_of_the_ideal_detector():
    averages = [0.5 * (1 - 2 * value / math.pi) for value in phase.PHASES]
    assert phase.slope(phase.PHASES, averages) == pytest.approx(-2 * 0.5 / math.pi, rel=1e-12)


@pytest.mark.parametrize("phases, averages", [([1.0], [0.2]), ([], []), ([1.0, 1.0, 1.0], [0.1, 0.2, 0.3]),
                                              ([0.0, 1.0], [0.1, math.nan]), ([0.0, math.nan], [0.1, 0.2]),
                                              ([0.0, 1.0, 2.0], [0.1, 0.2])])
def test_slope_refuses(phases, averages):
    with pytest.raises(phase.PhaseError):
        phase.slope(phases, averages)


# WHOLE-PERIOD AVERAGE
@pytest.mark.parametrize("low, high, duty", [(-0.1, 0.5, 0.3), (0.5, -0.1, 0.3), (-0.1, 0.5, 0.7)])
def test_average_of_a_square_wave(low, high, duty):
    time = grid(40e-9)
    wave = square(time, 1.3e-9, low, high, duty)
    expected = low + (high - low) * duty
    assert phase.period_average(time, wave, PERIOD, 5e-9) == pytest.approx(expected, abs=1e-9)
    assert phase.period_average(time, wave, PERIOD, 7.77e-9, periods=3) == pytest.approx(expected, abs=1e-9)


def test_average_on_uneven_steps():
    """Steps of 0.37 ns that never meet the period, plus the wave's own corners as ngspice keeps them."""
    edges = numpy.array([0.0, EDGE, 0.3 * PERIOD, 0.3 * PERIOD + EDGE])
    corners = numpy.concatenate([1.3e-9 + edges + k * PERIOD for k in range(3)])
    time = numpy.unique(numpy.concatenate([grid(25e-9, 0.37e-9), corners]))
    wave = square(time, 1.3e-9, 0.0, 1.0, 0.3)
    assert phase.period_average(time, wave, PERIOD, 4.1e-9) == pytest.approx(0.3, abs=1e-9)


def test_average_covers_exactly_the_whole_periods():
    """A ramp averages to its value at the window's middle, so a window off by any amount shows."""
    time = grid(30e-9)
    assert phase.period_average(time, time, PERIOD, 5e-9, periods=2) == pytest.approx(15e-9, rel=1e-9)


@pytest.mark.parametrize("stop, start, periods", [(9.9e-9, 0.0, 1), (15e-9, 5e-9, 2), (15e-9, 5.1e-9, 1),
                                                  (15e-9, -1e-9, 1)])
def test_average_refuses_a_short_record(stop, start, periods):
    time = grid(stop)
    with pytest.raises(phase.PhaseError):
        phase.period_average(time, numpy.zeros_like(time), PERIOD, start, periods)


def test_average_accepts_a_record_that_just_covers():
    time = grid(15e-9)
    assert phase.period_average(time, numpy.ones_like(time), PERIOD, 5e-9) == pytest.approx(1.0)


def test_average_refuses_a_nan():
    time = grid(20e-9)
    wave = numpy.zeros_like(time)
    wave[1500] = math.nan
    with pytest.raises(phase.PhaseError, match="not finite"):
        phase.period_average(time, wave, PERIOD, 5e-9)


@pytest.mark.parametrize("fault", ["repeat", "reverse"])
def test_average_refuses_times_that_do_not_increase(fault):
    time = grid(20e-9)
    time[800] = time[799] if fault == "repeat" else time[798]
    with pytest.raises(phase.PhaseError, match="does not increase"):
        phase.period_average(time, numpy.zeros_like(time), PERIOD, 5e-9)


@pytest.mark.parametrize("periods", [0, 1.5, True])
def test_average_refuses_a_part_period(periods):
    time = grid(40e-9)
    with pytest.raises(phase.PhaseError):
        phase.period_average(time, numpy.zeros_like(time), PERIOD, 5e-9, periods)


# LAG
@pytest.mark.parametrize("delay", [1.25e-9, 3.75e-9, 8.0e-9])
def test_lag_of_two_squares(delay):
    time = grid(20e-9)
    lag = phase.lag(time, square(time, 0.0), square(time, delay), PERIOD, 5e-9)
    assert lag == pytest.approx(2 * math.pi * delay / PERIOD, abs=1e-9)


def test_lag_is_not_symmetric():
    time = grid(30e-9)
    lag = phase.lag(time, square(time, 1.25e-9), square(time, 0.0), PERIOD, 5e-9)
    assert lag == pytest.approx(2 * math.pi * (1 - 0.125), abs=1e-9)


def test_lag_refuses_a_flat_input():
    time = grid(20e-9)
    with pytest.raises(phase.PhaseError, match="RF has no rising"):
        phase.lag(time, square(time, 0.0), numpy.full_like(time, -0.2), PERIOD, 5e-9)
    with pytest.raises(phase.PhaseError, match="LO has no rising"):
        phase.lag(time, numpy.full_like(time, 0.2), square(time, 0.0), PERIOD, 5e-9)


# KPD FROM STATES AND AVERAGES
def states(swing):
    return {(1, 1): swing, (1, -1): -swing, (-1, 1): -swing, (-1, -1): swing}


def test_kpd_of_the_ideal_detector():
    averages = [0.4 * (1 - 2 * value / math.pi) for value in phase.PHASES]
    figures = phase.kpd_figures(states(0.4), phase.PHASES, averages)
    assert figures["i0rc_v"] == pytest.approx(0.4)
    assert figures["kpd_v_per_rad"] == pytest.approx(0.8 / math.pi)
    assert figures["kpd_ratio"] == pytest.approx(1.0)


def test_kpd_of_a_swapped_output_reads_minus_one():
    averages = [-0.4 * (1 - 2 * value / math.pi) for value in phase.PHASES]
    figures = phase.kpd_figures(states(-0.4), phase.PHASES, averages)
    assert figures["i0rc_v"] == pytest.approx(-0.4)
    assert figures["kpd_ratio"] == pytest.approx(-1.0)


@pytest.mark.parametrize("swing, refused", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_kpd_refuses_a_dead_cell(swing, refused):
    averages = [swing * (1 - 2 * value / math.pi) for value in phase.PHASES]
    if refused:
        with pytest.raises(phase.PhaseError, match="swing"):
            phase.kpd_figures(states(swing), phase.PHASES, averages)
    else:
        ratio = phase.kpd_figures(states(swing), phase.PHASES, averages)["kpd_ratio"]
        assert ratio == pytest.approx(math.copysign(1.0, swing))


# BENCH FILES
def test_bench_figures_of_an_ideal_run(tmp_path):
    figures = phase.bench_figures(write_run(tmp_path / "run", 0.5))
    assert figures["i0rc_v"] == pytest.approx(0.5, rel=1e-8)
    assert figures["kpd_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert figures["avg45_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["avg90_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["avg135_v"] == pytest.approx(-0.25, abs=1e-6)
    assert list(figures)[-5:] == ["avg45_v", "avg67p5_v", "avg90_v", "avg112p5_v", "avg135_v"]


def test_bench_figures_refuse_a_wrong_delay(tmp_path):
    delays = [value / (2 * math.pi) * PERIOD for value in phase.PHASES]
    delays[2] += 5e-12
    with pytest.raises(phase.PhaseError, match="pd_phase_3.txt: the RF lags"):
        phase.bench_figures(write_run(tmp_path / "run", 0.5, delays))


def test_states_are_read_by_name():
    assert phase.read_states(CASES / "pd_states.txt") == {(-1, -1): 0.4, (1, 1): 0.3, (-1, 1): -0.2, (1, -1): -0.1}


@pytest.mark.parametrize("text, message", [
    (STATES.replace("state_nn = 4e-1\n", ""), "no state_nn"),
    (STATES.replace("4e-1", "nan"), "nan"),
    (STATES.replace("4e-1", "4.0.1"), "not a number"),
    (STATES + "state_pp = 2\n", "twice"),
    (STATES.replace("state_nn =", "state_nn"), "cannot read"),
    (STATES.replace("state_np", "state_xp"), "cannot read"),
])
def test_states_refuse_garbled_files(tmp_path, text, message):
    path = tmp_path / "states.txt"
    path.write_text(text)
    with pytest.raises(phase.PhaseError, match=message):
        phase.read_states(path)


def test_states_refuse_a_missing_file(tmp_path):
    with pytest.raises(phase.PhaseError, match="missing"):
        phase.read_states(tmp_path / "states.txt")


def test_record_columns():
    time, vout, lo, rf = phase.read_record(CASES / "pd_record.txt")
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(vout) == [0.1, 0.2, 0.3]
    assert list(lo) == [-0.2, 0.2, 0.2]
    assert list(rf) == [-0.2, -0.2, 0.2]


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("vout", "v(out)"), "header"),
    (RECORD.replace("1e-9 0.2 0.2 -0.2", "1e-9 0.2 0.2"), "3 columns"),
    (RECORD.replace("1e-9 0.2 0.2 -0.2", "1e-9 0.2 0.2 -0.2 0.1"), "5 columns"),
    (RECORD.replace("1e-9 0.2 0.2 -0.2", "1e-9 0.2 0.2 x"), "cannot read"),
    (RECORD.replace("1e-9 0.2 0.2 -0.2", "1e-9 nan 0.2 -0.2"), "not finite"),
    (RECORD.replace("2e-9 0.3", "1e-9 0.3"), "does not increase"),
    ("time vout v(x) v(y)\n0 0.1 -0.2 -0.2\n", "1 data lines"),
    ("", "header"),
])
def test_record_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(phase.PhaseError, match=message):
        phase.read_record(path)
