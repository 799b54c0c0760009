# ----------------------------------------------------------------------------
# test_fit.py  known-answer cases for model/fit.py
# ----------------------------------------------------------------------------
# Run: $PYTHON_EXE -m pytest tests/test_fit.py

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit

SCRIPT = ROOT / "model" / "fit.py"
CASES  = ROOT / "tests" / "cases"

# EMF sweep of the pair bench, 1 V down to 11 mV in steps of 2**(1/4)
SWEEP = 2.0 ** (-np.arange(27) / 4)[::-1]

# y = x - x**3/3 gives I1 = A - A**3/4, with its intercept at 2 V EMF
CUBIC_DBM = 20 * math.log10(2) + 10 * math.log10(1.25)

# Bias of the accepted alpha3 and IIP3 under a fifth-order residual, from the
# tolerances in fit.py
ALPHA3_BIAS = 0.07
IIP3_BIAS   = 0.3

# Relative noise on the currents, and what the fit must still hold to
NOISE        = 1e-4
NOISE_ALPHA1 = 2e-4
NOISE_ALPHA3 = 2e-3


def cubic_currents(amplitudes, gain=1.0):
    return gain * (amplitudes - amplitudes**3 / 4)


def fifth_currents(amplitudes):
    return amplitudes + 0.4 * amplitudes**3 - 0.509 * amplitudes**5


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def test_available_power():
    assert fit.available_dbm(2.0) == pytest.approx(6.99, abs=0.001)
    assert fit.available_dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert fit.available_dbm(math.sqrt(0.8) / 10) == pytest.approx(-20.0, abs=1e-12)


def test_emf_of_power():
    assert fit.emf_of_dbm(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-12)
    assert fit.emf_of_dbm(-20.0) == pytest.approx(math.sqrt(0.8) / 10, rel=1e-12)
    assert fit.emf_of_dbm(CUBIC_DBM) == pytest.approx(2.0, rel=1e-12)
    assert fit.available_dbm(fit.emf_of_dbm(-16.0)) == pytest.approx(-16.0, abs=1e-12)


def test_closed_form_intercept():
    assert fit.iip3_emf(1.0, -1 / 3) == pytest.approx(2.0, rel=1e-12)
    assert fit.iip3_emf(0.02, 0.02 / 3) == pytest.approx(2.0, rel=1e-12)
    assert fit.iip3_emf(1.0, -4 / 3) == pytest.approx(1.0, rel=1e-12)
    assert fit.iip3_dbm(1.0, -1 / 3) == pytest.approx(CUBIC_DBM, abs=1e-12)


def test_two_tone_extrapolation():
    assert fit.two_tone_iip3_dbm(-20.0, 1.0, 0.01) == pytest.approx(0.0, abs=1e-12)
    assert fit.two_tone_iip3_dbm(-30.0, 2e-3, 2e-7) == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("call", [
    lambda: fit.available_dbm(0.0),
    lambda: fit.available_dbm(-1.0),
    lambda: fit.available_dbm(math.nan),
    lambda: fit.emf_of_dbm(math.nan),
    lambda: fit.emf_of_dbm(math.inf),
    lambda: fit.iip3_emf(1.0, 0.0),
    lambda: fit.iip3_emf(math.nan, 1.0),
    lambda: fit.two_tone_iip3_dbm(-20.0, 1.0, 0.0),
    lambda: fit.two_tone_iip3_dbm(-20.0, math.nan, 0.01),
])
def test_closed_forms_refuse_bad_values(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Known cubic
# ----------------------------------------------------------------------------

def test_cubic_sweep():
    result = fit.fit(SWEEP, cubic_currents(SWEEP))
    assert result.alpha1 == pytest.approx(1.0, rel=1e-9)
    assert result.alpha3 == pytest.approx(-1 / 3, rel=1e-9)
    assert result.span == (SWEEP[0], 1.0)
    assert fit.iip3_emf(result.alpha1, result.alpha3) == pytest.approx(2.0, rel=1e-9)
    assert fit.iip3_dbm(result.alpha1, result.alpha3) == pytest.approx(6.99, abs=0.001)


def test_scaled_and_inverted_cubic():
    alpha1, alpha3, span = fit.fit(SWEEP, cubic_currents(SWEEP, gain=-0.02))
    assert alpha1 == pytest.approx(-0.02, rel=1e-9)
    assert alpha3 == pytest.approx(0.02 / 3, rel=1e-9)
    assert fit.iip3_dbm(alpha1, alpha3) == pytest.approx(CUBIC_DBM, abs=1e-6)


def test_expansive_cubic_keeps_sign():
    result = fit.fit(SWEEP, SWEEP + 0.1 * SWEEP**3)
    assert result.alpha3 == pytest.approx(0.4 / 3, rel=1e-9)


def test_uneven_sweep():
    amplitudes = np.array([0.01, 0.013, 0.02, 0.045, 0.05, 0.11, 0.2, 0.3, 0.33, 0.5, 0.71, 0.9])
    result = fit.fit(amplitudes, cubic_currents(amplitudes))
    assert result.alpha3 == pytest.approx(-1 / 3, rel=1e-9)
    assert result.span == (0.01, 0.9)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_cubic(seed):
    noise = np.random.default_rng(seed).standard_normal(SWEEP.size)
    result = fit.fit(SWEEP, cubic_currents(SWEEP) * (1 + NOISE * noise))
    assert result.alpha1 == pytest.approx(1.0, rel=NOISE_ALPHA1)
    assert result.alpha3 == pytest.approx(-1 / 3, rel=NOISE_ALPHA3)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
# The fifth-order case loses 1 dB at 1 V, and over the whole sweep its cubic
# fit puts the intercept more than 8 dB high. Its small-signal alpha3 is
# positive.

def test_fifth_order_gives_small_signal_term():
    currents = fifth_currents(SWEEP)
    expected = 0.4 * 4 / 3
    assert fifth_currents(1.0) == pytest.approx(10 ** (-1 / 20), abs=0.002)

    whole = fit.cubic(SWEEP, currents)
    assert fit.iip3_dbm(*whole) - fit.iip3_dbm(1.0, expected) > 8

    result = fit.fit(SWEEP, currents)
    assert result.alpha3 > 0
    assert result.alpha3 == pytest.approx(expected, rel=ALPHA3_BIAS)
    assert result.alpha1 == pytest.approx(1.0, rel=1e-3)
    assert fit.iip3_dbm(result.alpha1, result.alpha3) == pytest.approx(fit.iip3_dbm(1.0, expected), abs=IIP3_BIAS)
    assert result.span[1] < 0.5

    used = SWEEP <= result.span[1]
    assert (result.alpha1, result.alpha3) == fit.cubic(SWEEP[used], currents[used])


@pytest.mark.parametrize("cubic_sign", [1, -1])
@pytest.mark.parametrize("fifth", [-2.0, -0.509, -0.1, 0.3, 1.0])
def test_fifth_order_bias_bound(cubic_sign, fifth):
    currents = SWEEP + cubic_sign * 0.4 * SWEEP**3 + fifth * SWEEP**5
    expected = cubic_sign * 0.4 * 4 / 3
    result = fit.fit(SWEEP, currents)
    assert result.alpha3 == pytest.approx(expected, rel=ALPHA3_BIAS)
    assert fit.iip3_dbm(result.alpha1, result.alpha3) == pytest.approx(fit.iip3_dbm(1.0, expected), abs=IIP3_BIAS)


def test_compressed_everywhere_fails():
    amplitudes = 2.0 ** (np.arange(25) / 8)
    with pytest.raises(fit.FitError, match="no range"):
        fit.fit(amplitudes, np.tanh(amplitudes))


def test_upper_part_of_fifth_order_fails():
    amplitudes = 0.25 * 2.0 ** (np.arange(33) / 16)
    with pytest.raises(fit.FitError, match="no range"):
        fit.fit(amplitudes, fifth_currents(amplitudes))


def test_rounded_half_point_counts():
    amplitudes = 0.3 * 2.0 ** (np.arange(9) / 4)
    amplitudes[4] = amplitudes[8] / 2 * (1 + 1e-12)
    result = fit.fit(amplitudes, cubic_currents(amplitudes))
    assert result.span == (0.3, amplitudes[8])


def test_short_halved_range_fails():
    amplitudes = 0.4 * 2.0 ** (np.arange(7) / 4)
    with pytest.raises(fit.FitError, match="below its half"):
        fit.fit(amplitudes, cubic_currents(amplitudes))


# ----------------------------------------------------------------------------
# Sweeps that must fail
# ----------------------------------------------------------------------------

def bad_sweeps():
    currents = cubic_currents(SWEEP)
    unsorted = SWEEP.copy()
    unsorted[[3, 4]] = unsorted[[4, 3]]
    repeated = SWEEP.copy()
    repeated[5] = repeated[4]
    negative = SWEEP - SWEEP[2]
    holed = currents.copy()
    holed[7] = math.nan
    return [
        ("unsorted",        unsorted,           currents),
        ("descending",      SWEEP[::-1],        currents[::-1]),
        ("repeated",        repeated,           currents),
        ("non-positive",    negative,           currents),
        ("length mismatch", SWEEP,              currents[:-1]),
        ("NaN current",     SWEEP,              holed),
        ("NaN amplitude",   np.where(SWEEP > 0.5, math.nan, SWEEP), currents),
        ("too few",         SWEEP[:5],          currents[:5]),
        ("empty",           [],                 []),
        ("two rows",        [SWEEP, SWEEP],     [currents, currents]),
        ("text",            ["0.1", "x"] * 4,   [0.1] * 8),
        ("none",            None,               None),
    ]


@pytest.mark.parametrize("name, amplitudes, currents", bad_sweeps(), ids=[case[0] for case in bad_sweeps()])
def test_bad_sweep_fails(name, amplitudes, currents):
    with pytest.raises(fit.FitError):
        fit.fit(amplitudes, currents)
    assert issubclass(fit.FitError, ValueError)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_command_line_cubic(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f"{a:.17g}, {i:.17g}" for a, i in zip(SWEEP, cubic_currents(SWEEP, gain=0.02)))
    path.write_text("# EMF (V), I1 (A)\n" + rows + "\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["alpha1"] == pytest.approx(0.02, rel=1e-6)
    assert values["alpha3"] == pytest.approx(-0.02 / 3, rel=1e-6)
    assert values["iip3_dbm"] == pytest.approx(6.99, abs=0.001)


def test_command_line_failed_fit(tmp_path):
    amplitudes = 2.0 ** (np.arange(25) / 8)
    path = tmp_path / "compressed.txt"
    path.write_text("".join(f"{a:.17g} {i:.17g}\n" for a, i in zip(amplitudes, np.tanh(amplitudes))))
    result = run(path)
    assert result.returncode != 0
    assert "no range" in result.stderr
    assert "alpha1" not in result.stdout


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_one_column.txt", "sweep_comments_only.txt"])
def test_command_line_garbled_input(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fit.py:" in result.stderr


def test_command_line_missing_input(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
