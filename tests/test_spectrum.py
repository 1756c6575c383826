import numpy
import pytest

from glamix import spectrum

IF, LO, SUM = 1e6, 100e6, 201e6
START, LENGTH = 50e-9, 1e-6


def uneven_times(stop=1.05e-6, seed=7):
    """Steps of 5 to 30 ps in random order, ending exactly at stop as a simulator's record does."""
    steps = numpy.random.default_rng(seed).uniform(5e-12, 30e-12, int(stop / 5e-12))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return numpy.append(time[time < stop - 1e-12], stop)


def tones(time, amplitudes, phases=(0.3, 1.1, 2.0, 0.7)):
    wave = numpy.full_like(time, 0.6)
    for (frequency, amplitude), phase in zip(amplitudes.items(), phases):
        wave += amplitude * numpy.sin(2 * numpy.pi * frequency * time + phase)
    return wave


# KNOWN TONES
def test_three_tones_from_uneven_times():
    time = uneven_times()
    known = {IF: 0.13, LO: 2.1e-3, SUM: 0.09}
    found = spectrum.lines(time, tones(time, known), known, START, LENGTH, IF)
    for frequency, amplitude in known.items():
        assert found[frequency] == pytest.approx(amplitude, rel=1e-3)


def test_sum_product_stays_off_the_if_line():
    """The 201 MHz product alone leaves nothing at 1 MHz or 100 MHz, unlike a 200-point grid."""
    time = uneven_times()
    found = spectrum.lines(time, tones(time, {SUM: 0.1}), (IF, LO), START, LENGTH, IF)
    assert found[IF] < 1e-5
    assert found[LO] < 1e-5


def test_dc_is_the_mean():
    time = uneven_times()
    found = spectrum.lines(time, tones(time, {IF: 0.1}), (0.0,), START, LENGTH, IF)
    assert found[0.0] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0316 * 0.98, 2 * 0.0316 * 0.98])
def test_feedthrough_ratio_at_the_decision_level(ratio):
    time = uneven_times()
    wave = tones(time, {IF: 0.12, LO: 0.12 * ratio, SUM: 0.08, 3 * LO: 0.04})
    found = spectrum.lines(time, wave, (IF, LO), START, LENGTH, IF)
    assert found[LO] / found[IF] == pytest.approx(ratio, rel=5e-3)


def test_uniform_record_needs_no_resampling():
    time = START + spectrum.STEP * numpy.arange(100_000)
    found = spectrum.amplitudes(time, tones(time, {IF: 0.05, LO: 0.01}), (IF, LO))
    assert found[IF] == pytest.approx(0.05, rel=1e-9)
    assert found[LO] == pytest.approx(0.01, rel=1e-9)


# REFUSALS
def test_record_shorter_than_one_if_period():
    time = numpy.linspace(0, 0.9e-6, 5000)
    with pytest.raises(spectrum.SpectrumError, match="shorter than one period"):
        spectrum.lines(time, tones(time, {IF: 0.1}), (IF,), 0.0, LENGTH, IF)


def test_window_past_the_end_of_the_record():
    time = numpy.linspace(0, 1.0e-6, 5000)
    with pytest.raises(spectrum.SpectrumError, match="not inside the record"):
        spectrum.lines(time, tones(time, {IF: 0.1}), (IF,), START, LENGTH, IF)


@pytest.mark.parametrize("length", [0.9e-6, 1.5e-6])
def test_window_of_part_periods(length):
    time = uneven_times(2e-6)
    with pytest.raises(spectrum.SpectrumError, match="not a whole number of periods"):
        spectrum.lines(time, tones(time, {IF: 0.1}), (IF,), START, length, IF)


@pytest.mark.parametrize("vector", ["time", "values"])
def test_nan_is_refused(vector):
    time = uneven_times()
    wave = tones(time, {IF: 0.1})
    (time if vector == "time" else wave)[1234] = numpy.nan
    with pytest.raises(spectrum.SpectrumError, match=f"{vector} holds 1 NaN"):
        spectrum.lines(time, wave, (IF,), START, LENGTH, IF)


def test_repeated_time_is_refused():
    time = uneven_times()
    time[500] = time[499]
    with pytest.raises(spectrum.SpectrumError, match="time does not increase at index 500"):
        spectrum.lines(time, tones(time, {IF: 0.1}), (IF,), START, LENGTH, IF)


def test_falling_time_is_refused():
    time = uneven_times()
    time[500], time[501] = time[501], time[500]
    with pytest.raises(spectrum.SpectrumError, match="time does not increase at index 501"):
        spectrum.lines(time, tones(time, {IF: 0.1}), (IF,), START, LENGTH, IF)


def test_uneven_uniform_record_is_refused():
    time = START + spectrum.STEP * numpy.arange(100_000)
    time[40_000:] += 2e-15
    with pytest.raises(spectrum.SpectrumError, match="not uniform"):
        spectrum.amplitudes(time, tones(time, {IF: 0.1}), (IF,))


def test_repeated_time_in_uniform_record_is_refused():
    time = START + spectrum.STEP * numpy.arange(100_000)
    time[777] = time[776]
    with pytest.raises(spectrum.SpectrumError, match="time does not increase at index 777"):
        spectrum.amplitudes(time, tones(time, {IF: 0.1}), (IF,))


def test_frequency_off_the_grid_is_refused():
    time = START + spectrum.STEP * numpy.arange(100_000)
    with pytest.raises(spectrum.SpectrumError, match="not a whole number of cycles"):
        spectrum.amplitudes(time, tones(time, {IF: 0.1}), (1.5e6,))


def test_frequency_above_nyquist_is_refused():
    time = START + spectrum.STEP * numpy.arange(100_000)
    with pytest.raises(spectrum.SpectrumError, match="Nyquist"):
        spectrum.amplitudes(time, tones(time, {IF: 0.1}), (60e9,))
