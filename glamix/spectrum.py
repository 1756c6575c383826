import numpy

STEP = 10e-12  # s, uniform resampling step

# Relative slack on times and periods, far below one resampling step.
TIME_TOLERANCE = 1e-9


class SpectrumError(ValueError):
    pass


# INPUT CHECKS
def _record(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise SpectrumError(f"time and values must be two vectors of one length, got shapes {time.shape} and {values.shape}")
    if time.size < 2:
        raise SpectrumError(f"the record holds {time.size} point(s), at least 2 are needed")
    for name, vector in (("time", time), ("values", values)):
        bad = numpy.flatnonzero(~numpy.isfinite(vector))
        if bad.size:
            raise SpectrumError(f"{name} holds {bad.size} NaN or infinite point(s), the first at index {bad[0]}")
    steps = numpy.diff(time)
    bad = numpy.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0]
        raise SpectrumError(f"time does not increase at index {index + 1} ({time[index]:.6g} s, then {time[index + 1]:.6g} s)")
    return time, values


def _whole(name, value, unit, what):
    count = round(value / unit)
    if count < 1 or abs(value - count * unit) > TIME_TOLERANCE * max(abs(value), unit):
        raise SpectrumError(f"{name} of {value:.9g} is not a whole number of {what} ({unit:.9g})")
    return count


# RESAMPLING
def resample(time, values, start, length, fundamental, step=STEP):
    """Uniform samples at start + k step over a window of whole periods of the fundamental."""
    time, values = _record(time, values)
    period = 1.0 / fundamental
    span = time[-1] - time[0]
    if span < period * (1 - TIME_TOLERANCE):
        raise SpectrumError(f"the record spans {span:.6g} s, shorter than one period of {fundamental:.6g} Hz ({period:.6g} s)")
    _whole("window length", length, period, "periods of the fundamental")
    count = _whole("window length", length, step, "resampling steps")
    slack = TIME_TOLERANCE * length
    if start < time[0] - slack or start + length > time[-1] + slack:
        raise SpectrumError(f"the window {start:.6g} s to {start + length:.6g} s is not inside the record "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    grid = start + step * numpy.arange(count)
    return grid, numpy.interp(grid, time, values)


# DFT AT CHOSEN FREQUENCIES
def amplitudes(time, values, frequencies):
    """Peak amplitude of each frequency in a uniform record of whole cycles, rectangular window."""
    time, values = _record(time, values)
    steps = numpy.diff(time)
    step = steps.mean()
    if numpy.abs(steps - step).max() > 1e-6 * step:
        worst = numpy.abs(steps - step).argmax()
        raise SpectrumError(f"the record is not uniform: step {steps[worst]:.9g} s at index {worst + 1}, mean {step:.9g} s")
    length = step * time.size
    found = {}
    for frequency in frequencies:
        if frequency < 0:
            raise SpectrumError(f"frequency {frequency:.6g} Hz is negative")
        if frequency > 0:
            _whole(f"{frequency:.6g} Hz over the window", frequency * length, 1.0, "cycles")
        if frequency >= 0.5 / step:
            raise SpectrumError(f"{frequency:.6g} Hz is not below the Nyquist frequency {0.5 / step:.6g} Hz")
        phasor = numpy.exp(-2j * numpy.pi * frequency * (time - time[0]))
        scale = 1.0 if frequency == 0 else 2.0
        found[frequency] = scale * abs(numpy.dot(values, phasor)) / time.size
    return found


def lines(time, values, frequencies, start, length, fundamental, step=STEP):
    grid, samples = resample(time, values, start, length, fundamental, step)
    return amplitudes(grid, samples, frequencies)
