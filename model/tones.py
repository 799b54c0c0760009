# ----------------------------------------------------------------------------
# tones.py  tone amplitudes of a whole-period record
# ----------------------------------------------------------------------------

import math

import numpy as np


# ----------------------------------------------------------------------------
# Record limits
# ----------------------------------------------------------------------------
# A record must hold every tone asked as a whole number of periods, to within
# CYCLE_TOLERANCE of a period. A fractional cycle e leaks about e times a
# neighbour's amplitude into each bin, and a third-order product can lie
# 60 dB under its fundamental, so the leak is held near 1e-3 of the product.
#
# With fewer than eight samples a period the highest tone has a low harmonic
# that folds back onto it (the seventh at eight samples, the third at four).

MIN_PERIODS            = 3
MIN_SAMPLES_PER_PERIOD = 8
CYCLE_TOLERANCE        = 1e-6


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{what} are not numbers: {error}")
    if array.ndim != 1:
        raise RecordError(f"{what} must be one row of numbers, not shape {array.shape}")
    if array.size == 0:
        raise RecordError(f"{what} are empty")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{what} hold NaN or infinity")
    return array


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"{what} {value!r} is not a number")
    if not math.isfinite(number) or number <= 0:
        raise RecordError(f"{what} {number} s must be positive")
    return number


def cycles(samples, step, frequencies):
    """Whole cycles of each tone in the record, after every check."""
    record = _vector(samples, "samples")
    step = _positive(step, "sample step")
    frequency = _vector(frequencies, "tone frequencies")
    if np.any(frequency <= 0):
        raise RecordError("tone frequencies must be positive")

    # Sample rate
    highest = frequency.max()
    if highest * step >= 0.5:
        raise RecordError(f"tone {highest:.6g} Hz is at or above Nyquist, {0.5 / step:.6g} Hz")
    if 1.0 / (highest * step) < MIN_SAMPLES_PER_PERIOD:
        raise RecordError(f"tone {highest:.6g} Hz has {1.0 / (highest * step):.3g} samples a period, "
                          f"fewer than {MIN_SAMPLES_PER_PERIOD}")

    # Record length
    duration = record.size * step
    lowest = frequency.min()
    if lowest * duration < MIN_PERIODS - CYCLE_TOLERANCE:
        raise RecordError(f"record of {duration:.6g} s holds {lowest * duration:.4g} periods of "
                          f"{lowest:.6g} Hz, fewer than {MIN_PERIODS}")

    # Whole periods
    exact = frequency * duration
    counts = np.rint(exact)
    for tone, value, count in zip(frequency, exact, counts):
        if abs(value - count) > CYCLE_TOLERANCE:
            raise RecordError(f"record of {duration:.6g} s holds {value:.6f} periods of "
                              f"{tone:.6g} Hz, not a whole number")
    return counts.astype(np.int64)


# ----------------------------------------------------------------------------
# Projection
# ----------------------------------------------------------------------------

def phasors(samples, step, frequencies, start=0.0):
    """Peak phasor of each tone, in the order asked.

    The record is x(t) sampled at t = start + n*step, and each phasor is
    a*exp(j*phase) of the part a*cos(2*pi*f*t + phase) of x.
    """
    counts = cycles(samples, step, frequencies)
    try:
        origin = float(start)
    except (TypeError, ValueError):
        raise RecordError(f"start time {start!r} is not a number")
    if not math.isfinite(origin):
        raise RecordError(f"start time {origin} s is not finite")
    record = np.asarray(samples, dtype=float)
    size = record.size
    index = np.arange(size, dtype=np.int64)

    # The product k*n is reduced modulo the record length in integers, so
    # the angle keeps full precision on long records.
    result = np.empty(counts.size, dtype=complex)
    for i, count in enumerate(counts):
        angle = (2 * np.pi / size) * ((count * index) % size)
        result[i] = 2.0 / size * np.dot(record, np.exp(-1j * angle))

    # Time origin
    frequency = np.asarray(frequencies, dtype=float)
    return result * np.exp(-2j * np.pi * frequency * origin)


def amplitudes(samples, step, frequencies):
    """Peak amplitude of each tone, in the order asked."""
    return np.abs(phasors(samples, step, frequencies))


# ----------------------------------------------------------------------------
# Steady-state span
# ----------------------------------------------------------------------------

def last_periods(samples, step, period, count=None):
    """The last count whole periods of a record, or as many as it holds.

    The period must be a whole number of sample steps, to within 1e-9 of
    a step per period.
    """
    record = _vector(samples, "samples")
    step = _positive(step, "sample step")
    period = _positive(period, "period")

    per_period = period / step
    whole = round(per_period)
    if whole < 1 or abs(per_period - whole) > 1e-9 * per_period:
        raise RecordError(f"period {period:.6g} s is not a whole number of {step:.6g} s steps")

    available = record.size // whole
    if count is None:
        count = available
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise RecordError(f"period count {count!r} must be a positive integer")
    if count > available:
        raise RecordError(f"record holds {available} whole periods, {count} asked")
    return record[record.size - count * whole:]
