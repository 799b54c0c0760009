#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  alpha1, alpha3 and IIP3 from a single-tone sweep
# ----------------------------------------------------------------------------
# Run: python3 model/fit.py SWEEP
# SWEEP holds two columns, EMF amplitude in V and fundamental current in A.

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np


# ----------------------------------------------------------------------------
# Acceptance of a range
# ----------------------------------------------------------------------------
# A range is accepted when halving its top moves alpha1 by at most
# ALPHA1_TOLERANCE and alpha3 by at most ALPHA3_TOLERANCE, each relative to
# the fit of the halved range. A fifth-order term biases the cubic fit by
# about four times as much over the whole range as over its lower half, so
# the accepted alpha3 is then within about 4/3 of ALPHA3_TOLERANCE (7 %) of
# its small-signal value, and IIP3 within 0.3 dB. Under odd-order
# compression alpha3 moves long before alpha1 does, so alpha3 normally
# decides.

ALPHA1_TOLERANCE = 0.005
ALPHA3_TOLERANCE = 0.05
MIN_HALF_POINTS  = 5

# Amplitudes within this fraction of half the top count as in the lower
# half, so that a sweep of ratio 2**(1/4) lands on its own points.
HALF_MARGIN = 1e-9

# Available power from an EMF of peak A behind 100 ohm is A**2/800 W.
SOURCE_DB = 10 * math.log10(1000 / 800)


class FitError(ValueError):
    pass


class Fit(NamedTuple):
    alpha1: float
    alpha3: float
    span:   tuple


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{what} are not numbers: {error}")
    if array.ndim != 1:
        raise FitError(f"{what} must be one row of numbers, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} hold NaN or infinity")
    return array


def _sweep(amplitudes, currents):
    amplitude = _vector(amplitudes, "amplitudes")
    current = _vector(currents, "currents")
    if amplitude.size != current.size:
        raise FitError(f"{amplitude.size} amplitudes against {current.size} currents")
    if amplitude.size < MIN_HALF_POINTS + 1:
        raise FitError(f"{amplitude.size} points, at least {MIN_HALF_POINTS + 1} needed")
    if np.any(amplitude <= 0):
        raise FitError("amplitudes must be positive")
    if np.any(np.diff(amplitude) <= 0):
        raise FitError("amplitudes must rise strictly")
    return amplitude, current


# ----------------------------------------------------------------------------
# Cubic fit
# ----------------------------------------------------------------------------
# The fit is made on I1/A against A**2, which weights every point by its
# relative error, as a simulator's tolerances set it.

def cubic(amplitudes, currents):
    """Least-squares alpha1, alpha3 of I1 = alpha1*A + 3/4*alpha3*A**3 over every point."""
    amplitude = _vector(amplitudes, "amplitudes")
    current = _vector(currents, "currents")
    if amplitude.size != current.size:
        raise FitError(f"{amplitude.size} amplitudes against {current.size} currents")
    if np.any(amplitude <= 0):
        raise FitError("amplitudes must be positive")
    design = np.column_stack([np.ones(amplitude.size), 0.75 * amplitude**2])
    solution, _, rank, _ = np.linalg.lstsq(design, current / amplitude, rcond=None)
    if rank < 2:
        raise FitError("fewer than two distinct amplitudes")
    return float(solution[0]), float(solution[1])


def _shift(value, reference):
    if reference == 0:
        return math.inf
    return abs(value - reference) / abs(reference)


def fit(amplitudes, currents):
    """alpha1, alpha3 and the amplitude span over which they hold as its top is halved.

    Raises FitError when no span with MIN_HALF_POINTS in its lower half
    holds its coefficients, rather than fit a compressed range.
    """
    amplitude, current = _sweep(amplitudes, currents)
    low = amplitude[0]

    # Whole sweep first, then lower tops
    worst = None
    for top_index in range(amplitude.size - 1, 0, -1):
        top = amplitude[top_index]
        half = np.count_nonzero(amplitude <= 0.5 * top * (1 + HALF_MARGIN))
        if half < MIN_HALF_POINTS:
            break

        alpha1, alpha3 = cubic(amplitude[:top_index + 1], current[:top_index + 1])
        half_alpha1, half_alpha3 = cubic(amplitude[:half], current[:half])
        shift1 = _shift(alpha1, half_alpha1)
        shift3 = _shift(alpha3, half_alpha3)
        if shift1 <= ALPHA1_TOLERANCE and shift3 <= ALPHA3_TOLERANCE:
            return Fit(alpha1, alpha3, (float(low), float(top)))

        if worst is None or shift3 < worst[1]:
            worst = (float(top), shift3, shift1)

    if worst is None:
        raise FitError(f"no top amplitude leaves {MIN_HALF_POINTS} points below its half")
    raise FitError(f"alpha1 and alpha3 hold on no range as its top is halved "
                   f"(least alpha3 shift {worst[1]:.1%} at top {worst[0]:.4g} V, "
                   f"alpha1 shift {worst[2]:.2%} there)")


# ----------------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------------

def available_dbm(emf):
    """Available power in dBm of a peak EMF in volts behind 100 ohm."""
    value = float(emf)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"EMF {emf!r} must be positive")
    return 20 * math.log10(value) + SOURCE_DB


def emf_of_dbm(dbm):
    """Peak EMF in volts behind 100 ohm of an available power in dBm."""
    value = float(dbm)
    if not math.isfinite(value):
        raise ValueError(f"power {dbm!r} dBm is not finite")
    return 10 ** ((value - SOURCE_DB) / 20)


def iip3_emf(alpha1, alpha3):
    """Input intercept as a peak EMF in volts."""
    alpha1, alpha3 = float(alpha1), float(alpha3)
    if not (math.isfinite(alpha1) and math.isfinite(alpha3)) or alpha1 == 0 or alpha3 == 0:
        raise ValueError(f"no intercept for alpha1 = {alpha1}, alpha3 = {alpha3}")
    return math.sqrt(4 / 3 * abs(alpha1 / alpha3))


def iip3_dbm(alpha1, alpha3):
    """Input intercept as available power in dBm."""
    return available_dbm(iip3_emf(alpha1, alpha3))


def two_tone_iip3_dbm(tone_dbm, fundamental, third):
    """Intercept extrapolated from one tone's power and the output amplitudes."""
    values = [float(tone_dbm), float(fundamental), float(third)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"two-tone inputs {values} are not all finite")
    if values[1] <= 0 or values[2] <= 0:
        raise ValueError("fundamental and third-order amplitudes must be positive")
    return values[0] + (20 * math.log10(values[1]) - 20 * math.log10(values[2])) / 2


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def read_sweep(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")

    amplitudes, currents = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].replace(",", " ").split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: {len(fields)} columns, 2 expected")
        try:
            amplitude, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}")
        amplitudes.append(amplitude)
        currents.append(current)

    if not amplitudes:
        raise FitError(f"{path} holds no points")
    return amplitudes, currents


def main(argv=None):
    parser = argparse.ArgumentParser(description="alpha1, alpha3 and IIP3 of a single-tone sweep")
    parser.add_argument("sweep", help="two columns: EMF amplitude (V peak), fundamental current (A peak)")
    arguments = parser.parse_args(argv)

    try:
        amplitudes, currents = read_sweep(arguments.sweep)
        result = fit(amplitudes, currents)
        intercept = iip3_emf(result.alpha1, result.alpha3)
    except ValueError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    print(f"alpha1 = {result.alpha1:.6e}")
    print(f"alpha3 = {result.alpha3:.6e}")
    print(f"iip3_v = {intercept:.6g}")
    print(f"iip3_dbm = {available_dbm(intercept):.3f}")
    print(f"fit_low_v = {result.span[0]:.6g}")
    print(f"fit_top_v = {result.span[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
