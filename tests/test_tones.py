# ----------------------------------------------------------------------------
# test_tones.py  known-answer cases for model/tones.py
# ----------------------------------------------------------------------------
# Run: $PYTHON_EXE -m pytest tests/test_tones.py

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit
import tones

RF      = 60.0e9
STEP_RF = 1 / RF / 32

# Two-tone plan of the model run
RF_LOW  = 59.9e9
LO      = 59.5e9
IF_PLAN = 10e-9
STEP_IF = 1e-12


def record(step, count, *parts, offset=0.0, start=0.0):
    time = start + step * np.arange(count)
    signal = np.full(count, offset)
    for amplitude, frequency, phase in parts:
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return signal


# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------

def test_sine_amplitude_and_phase():
    samples = 0.37 * np.sin(2 * np.pi * RF * STEP_RF * np.arange(12 * 32))
    phasor = tones.phasors(samples, STEP_RF, [RF])[0]
    assert abs(phasor) == pytest.approx(0.37, rel=1e-12)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-12)


def test_dc_and_second_tone_stay_out():
    samples = record(STEP_RF, 10 * 32, (0.37, RF, 0.3), (0.05, 2 * RF, 1.0), offset=0.5)
    phasor = tones.phasors(samples, STEP_RF, [RF, 2 * RF])
    assert np.abs(phasor) == pytest.approx([0.37, 0.05], rel=1e-12)
    assert np.angle(phasor) == pytest.approx([0.3, 1.0], abs=1e-12)


def test_phase_from_start_time():
    start = 1.25e-9 + 3 * STEP_RF
    samples = record(STEP_RF, 8 * 32, (0.2, RF, 0.3), start=start)
    assert np.angle(tones.phasors(samples, STEP_RF, [RF])[0]) == pytest.approx(0.3 + 2 * np.pi * 3 / 32, abs=1e-9)
    assert np.angle(tones.phasors(samples, STEP_RF, [RF], start=start)[0]) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("order", [[0.4e9, 0.5e9], [0.5e9, 0.4e9]])
def test_order_asked_is_kept(order):
    samples = record(STEP_IF, 10000, (1.0, 0.4e9, 0.0), (0.25, 0.5e9, 2.0))
    expected = {0.4e9: 1.0, 0.5e9: 0.25}
    assert tones.amplitudes(samples, STEP_IF, order) == pytest.approx([expected[f] for f in order], rel=1e-12)


# ----------------------------------------------------------------------------
# Two-tone intercept of a known cubic
# ----------------------------------------------------------------------------
# y = x - x**3/3 of the EMF x, ahead of an ideal mixer at 59.5 GHz. The
# intercept is 2 V EMF, 6.99 dBm, and the IF holds 0.4 and 0.5 GHz with their
# products at 0.3 and 0.6 GHz, every one a whole number of periods in 10 ns.

def test_two_tone_cubic_intercept():
    amplitude = 0.02
    time = STEP_IF * np.arange(round(IF_PLAN / STEP_IF))
    emf = amplitude * (np.cos(2 * np.pi * RF * time) + np.cos(2 * np.pi * RF_LOW * time))
    output = (emf - emf**3 / 3) * np.cos(2 * np.pi * LO * time)

    fundamental_low, fundamental_high, third_low, third_high = tones.amplitudes(
        output, STEP_IF, [0.4e9, 0.5e9, 0.3e9, 0.6e9])

    # Half of each RF amplitude reaches the IF
    assert fundamental_high == pytest.approx(amplitude / 2, rel=1e-3)
    assert third_low == pytest.approx(0.75 / 3 * amplitude**3 / 2, rel=1e-7)
    assert third_high == pytest.approx(third_low, rel=1e-7)

    tone_dbm = fit.available_dbm(amplitude)
    assert fit.two_tone_iip3_dbm(tone_dbm, fundamental_high, third_low) == pytest.approx(6.99, abs=0.01)
    assert fit.two_tone_iip3_dbm(tone_dbm, fundamental_low, third_high) == pytest.approx(6.99, abs=0.01)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_truncated_record_fails():
    samples = record(STEP_RF, 12 * 32, (0.37, RF, 0.0))
    with pytest.raises(tones.RecordError, match="not a whole number"):
        tones.amplitudes(samples[:-5], STEP_RF, [RF])
    with pytest.raises(tones.RecordError, match="fewer than 3"):
        tones.amplitudes(samples[:2 * 32], STEP_RF, [RF])


def test_partial_period_fails():
    samples = record(STEP_IF, 10000, (1.0, 0.4e9, 0.0), (0.25, 0.5e9, 0.0))
    tones.amplitudes(samples, STEP_IF, [0.4e9, 0.5e9])
    with pytest.raises(tones.RecordError, match="not a whole number"):
        tones.amplitudes(samples, STEP_IF, [0.4e9, 0.45e9])
    with pytest.raises(tones.RecordError, match="not a whole number"):
        tones.amplitudes(samples[:8125], STEP_IF, [0.4e9])


def test_cycle_tolerance_edge():
    samples = record(STEP_RF, 12 * 32, (0.37, RF, 0.0))
    tones.amplitudes(samples, STEP_RF, [RF * (1 + 0.5 * tones.CYCLE_TOLERANCE / 12)])
    with pytest.raises(tones.RecordError, match="not a whole number"):
        tones.amplitudes(samples, STEP_RF, [RF * (1 + 2 * tones.CYCLE_TOLERANCE / 12)])


def test_sample_rate_limits():
    samples = record(STEP_RF, 12 * 32, (0.37, RF, 0.0))
    assert tones.amplitudes(samples, STEP_RF, [4 * RF]) == pytest.approx([0.0], abs=1e-12)
    with pytest.raises(tones.RecordError, match="samples a period"):
        tones.amplitudes(samples, STEP_RF, [6 * RF])
    with pytest.raises(tones.RecordError, match="Nyquist"):
        tones.amplitudes(samples, STEP_RF, [16 * RF])


@pytest.mark.parametrize("samples, step, frequencies", [
    ([], STEP_RF, [RF]),
    ([0.0] * 100 + [math.nan] + [0.0] * 283, STEP_RF, [RF]),
    ([[0.0] * 384], STEP_RF, [RF]),
    (["0.1", "garbled"] * 192, STEP_RF, [RF]),
    (None, STEP_RF, [RF]),
    ([0.0] * 384, 0.0, [RF]),
    ([0.0] * 384, -STEP_RF, [RF]),
    ([0.0] * 384, "step", [RF]),
    ([0.0] * 384, STEP_RF, []),
    ([0.0] * 384, STEP_RF, [0.0]),
    ([0.0] * 384, STEP_RF, [math.nan]),
])
def test_garbled_input_fails(samples, step, frequencies):
    with pytest.raises(tones.RecordError):
        tones.amplitudes(samples, step, frequencies)
    assert issubclass(tones.RecordError, ValueError)


def test_bad_start_time_fails():
    samples = record(STEP_RF, 8 * 32, (0.2, RF, 0.3))
    with pytest.raises(tones.RecordError, match="start time"):
        tones.phasors(samples, STEP_RF, [RF], start=math.nan)


# ----------------------------------------------------------------------------
# Steady-state span
# ----------------------------------------------------------------------------

def test_last_periods_after_settling():
    count = 37000
    time = STEP_IF * np.arange(count)
    settling = 0.3 * np.exp(-time / 2e-9)
    samples = settling + record(STEP_IF, count, (1.0, 0.4e9, 0.0), (0.25, 0.5e9, 0.0))

    span = tones.last_periods(samples, STEP_IF, IF_PLAN)
    assert span.size == 30000
    assert span[0] == samples[7000]

    # Two periods from 17 ns leave 6e-5 of the settling term
    steady = tones.last_periods(samples, STEP_IF, IF_PLAN, count=2)
    assert steady.size == 20000
    assert tones.amplitudes(steady, STEP_IF, [0.5e9, 0.4e9]) == pytest.approx([0.25, 1.0], rel=1e-4)


def test_last_periods_failures():
    samples = np.zeros(25000)
    with pytest.raises(tones.RecordError, match="whole number"):
        tones.last_periods(samples, STEP_IF, 10.0005e-9)
    with pytest.raises(tones.RecordError, match="2 whole periods"):
        tones.last_periods(samples, STEP_IF, IF_PLAN, count=3)
    with pytest.raises(tones.RecordError):
        tones.last_periods(samples, STEP_IF, IF_PLAN, count=0)
    with pytest.raises(tones.RecordError):
        tones.last_periods([], STEP_IF, IF_PLAN)
