#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block figures, model runs and gain agreement
# ----------------------------------------------------------------------------
# Run by signoff as the command bench "model", once a corner, from the
# project's root. Every figure fed to the model is simulated here at the
# corner that signoff sets, on the netlists that it supplies.

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit    # noqa: E402
import tones  # noqa: E402
from bench_runs import (BenchError, compile_model, deck_head, environment,  # noqa: E402
                        read_columns, run_model, run_ngspice, two_tone_iip3)


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
RF_HZ          = 60e9
LO_HZ          = 59e9
IF_HZ          = 1e9

# EMF sweep of the 100 ohm source, ratio sqrt(2), so that halving a top
# lands on a point. A 0.4 ps step leaves a level-dependent error of about
# 0.2 % in the pair current, as large as the third-order term at 60 mV, so
# the sweep takes 0.2 ps. The record holds three IF periods, the fewest that
# the tone extraction takes.
SWEEP_EMF      = [0.01 * 2 ** (k / 2) for k in range(14)]
SWEEP_STEP_S   = 0.2e-12
SWEEP_SETTLE_S = 0.6e-9
SWEEP_RECORD_S = 3e-9

# gain fixture: -30 dBm, 0.4 ps step, three IF periods from 2 to 5 ns
GAIN_EMF       = math.sqrt(8 * 100 * 1e-6)
GAIN_STEP_S    = 0.4e-12
GAIN_PERIODS   = 3
LOAD_BAND_HZ   = 1e8

# model runs
TWO_TONE_HZ   = (60.0e9, 59.9e9)
TWO_TONE_LO   = 59.5e9
MODEL_SETTLE  = 2e-9
TWO_TONE_REC  = 10e-9
GAIN_REC      = 3e-9

# Transistor two-tone runs of the drawn core at tt, 3 dB apart. The lowest
# level only gives the next one its IM3 slope. Products that rise by less
# than 2.7 or more than 3.3 dB a dB are not third-order alone (the
# transient's numerical floor at low levels, higher orders at high ones), so
# such a point is not compared.
TWO_TONE_CORNER   = "tt"
TWO_TONE_LEVELS   = (-30.0, -27.0, -24.0)
TWO_TONE_SETTLE_S = 1e-9
SLOPE_LIMITS      = (2.7, 3.3)

# ----------------------------------------------------------------------------
# Collector probes of the pair and the quad
# ----------------------------------------------------------------------------
# The extracted core is flat and renumbers the quad's merged devices, so the
# devices are found by their nets: the pair's collectors are tail_p and
# tail_n, the quad's run from c_p and c_n to the tails. The schematic core
# keeps its three blocks, whose own port names serve the same way.

NPN = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b", re.IGNORECASE)


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match.group(0) if match else None


def npn_devices(body):
    devices = []
    for line in body.splitlines():
        match = NPN.match(line)
        if match:
            name, collector, base, emitter, _ = match.groups()
            devices.append((name.lower(), collector.lower(), base.lower(), emitter.lower()))
    return devices


def current(prefix, device):
    return f"@q.{prefix}.{device}.qnpn13g2[ic]"


def collector_devices(netlist_path):
    """The pair's and the quad's npn13G2 devices under mixer_core, each as its
    path inside the core and the sign of its collector's side."""
    text = netlist_path.read_text()
    core = subcircuit(text, "mixer_core")
    if core is None:
        raise BenchError(f"{netlist_path} holds no mixer_core")

    pair, quad = [], []
    flat = npn_devices(core)
    if flat:
        for name, collector, _, emitter in flat:
            if collector in ("tail_p", "tail_n"):
                pair.append((name, 1 if collector == "tail_p" else -1))
            elif collector in ("c_p", "c_n") and emitter in ("tail_p", "tail_n"):
                quad.append((name, 1 if collector == "c_p" else -1))
    else:
        for block, instance, outputs in (("gm_pair", "xgm", pair), ("switching_quad", "xsw", quad)):
            body = subcircuit(text, block)
            if body is None:
                raise BenchError(f"{netlist_path} holds neither a flat core nor {block}")
            for name, collector, _, _ in npn_devices(body):
                if collector in ("out_p", "out_n"):
                    outputs.append((f"{instance}.{name}", 1 if collector == "out_p" else -1))

    for what, devices in (("pair", pair), ("quad", quad)):
        plus = sum(1 for _, sign in devices if sign > 0)
        if plus == 0 or plus * 2 != len(devices):
            raise BenchError(f"found {plus} of {len(devices)} {what} devices on the positive side")
    return pair, quad


def probes(prefix, devices):
    """Collector-current vectors of the devices, with the core at prefix."""
    return [(current(prefix, path), sign) for path, sign in devices]


def difference(probes):
    return " ".join(("+ " if sign > 0 else "- ") + vector for vector, sign in probes).lstrip("+ ")


# ----------------------------------------------------------------------------
# Single-tone sweep of the core
# ----------------------------------------------------------------------------
# One run gives both the pair's 60 GHz current and the 1 GHz IF that the
# quad, loads and followers make of it.

def core_sweep(settings, pair):
    work = settings["SIGNOFF_DIR"]
    lines = [deck_head(settings, "model bench: single-tone sweep"),
             f".include {ROOT / 'benches' / 'model_pair.spice'}",
             ".control",
             "set wr_singlescale",
             "save v(if_p) v(if_n) " + " ".join(vector for vector, _ in pair)]
    for index, emf in enumerate(SWEEP_EMF):
        lines += [f"alter @vrf_p[sin] = [ 0 {emf / 2:.9g} {RF_HZ:.6g} ]",
                  f"alter @vrf_n[sin] = [ 0 {-emf / 2:.9g} {RF_HZ:.6g} ]",
                  f"tran {SWEEP_STEP_S:.6g} {SWEEP_SETTLE_S + SWEEP_RECORD_S:.6g} "
                  f"{SWEEP_SETTLE_S:.6g} {SWEEP_STEP_S:.6g}",
                  f"let i_pair = {difference(pair)}",
                  "let v_if = v(if_p) - v(if_n)",
                  "linearize i_pair v_if",
                  f"wrdata sweep_{index}.txt i_pair v_if",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run_ngspice(work, "sweep", "\n".join(lines) + "\n")

    pair_current, if_voltage = [], []
    for index in range(len(SWEEP_EMF)):
        data = read_columns(work / f"sweep_{index}.txt", 3)[:-1]
        pair_current.append(tones.amplitudes(data[:, 1], SWEEP_STEP_S, [RF_HZ])[0])
        if_voltage.append(tones.amplitudes(data[:, 2], SWEEP_STEP_S, [IF_HZ])[0])

    with open(work / "core_sweep.txt", "w") as sweep_file:
        sweep_file.write("# EMF (V)  60 GHz pair current (A)  1 GHz IF (V)\n")
        for row in zip(SWEEP_EMF, pair_current, if_voltage):
            sweep_file.write("{:.9e} {:.9e} {:.9e}\n".format(*row))
    return np.array(SWEEP_EMF), np.array(pair_current), np.array(if_voltage)


# ----------------------------------------------------------------------------
# Transistor two-tone runs of the core
# ----------------------------------------------------------------------------

def transistor_two_tone(settings):
    """IF amplitudes and IIP3 of the drawn core at each of TWO_TONE_LEVELS."""
    work = settings["SIGNOFF_DIR"]
    lo = math.sqrt(8 * 100 * 1e-3) / 2
    lines = [deck_head(settings, "model bench: transistor two-tone runs"),
             f".include {ROOT / 'benches' / 'model_pair.spice'}",
             ".control",
             "set wr_singlescale",
             "save v(if_p) v(if_n)",
             f"alter @vlo_p[sin] = [ 0 {lo:.9g} {TWO_TONE_LO:.6g} ]",
             f"alter @vlo_n[sin] = [ 0 {-lo:.9g} {TWO_TONE_LO:.6g} ]"]
    for index, tone_dbm in enumerate(TWO_TONE_LEVELS):
        emf = fit.emf_of_dbm(tone_dbm)
        for source, frequency in (("vrf", TWO_TONE_HZ[0]), ("vrf2", TWO_TONE_HZ[1])):
            lines += [f"alter @{source}_p[sin] = [ 0 {emf / 2:.9g} {frequency:.6g} ]",
                      f"alter @{source}_n[sin] = [ 0 {-emf / 2:.9g} {frequency:.6g} ]"]
        lines += [f"tran {SWEEP_STEP_S:.6g} {TWO_TONE_SETTLE_S + TWO_TONE_REC:.6g} "
                  f"{TWO_TONE_SETTLE_S:.6g} {SWEEP_STEP_S:.6g}",
                  "let v_if = v(if_p) - v(if_n)",
                  "linearize v_if",
                  f"wrdata two_tone_{index}.txt v_if",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run_ngspice(work, "two_tone", "\n".join(lines) + "\n")

    points, rows = [], []
    for index, tone_dbm in enumerate(TWO_TONE_LEVELS):
        samples = read_columns(work / f"two_tone_{index}.txt", 2)[:-1, 1]
        amplitudes, iip3_lower, iip3_upper = two_tone_iip3(samples, SWEEP_STEP_S, tone_dbm,
                                                           TWO_TONE_HZ, TWO_TONE_LO)
        product = math.sqrt((amplitudes[2] ** 2 + amplitudes[3] ** 2) / 2)
        points.append((tone_dbm, product, min(iip3_lower, iip3_upper)))
        rows.append((tone_dbm, *amplitudes, min(iip3_lower, iip3_upper)))
    np.savetxt(work / "two_tone_core.csv", rows, delimiter=",",
               header="tone_dbm,if_0p5ghz_v,if_0p4ghz_v,im3_0p3ghz_v,im3_0p6ghz_v,iip3_dbm",
               comments="")
    return points


def im3_slopes(points):
    """Each level above the lowest with the rise of its products in dB a dB
    from the level below, and its IIP3."""
    return [(upper[0], 20 * math.log10(upper[1] / lower[1]) / (upper[0] - lower[0]), upper[2])
            for lower, upper in zip(points, points[1:])]


# ----------------------------------------------------------------------------
# Loads, quad conversion and gain on the whole circuit
# ----------------------------------------------------------------------------
# The loads take one unit of AC current each way, so the differential current
# is 2 and the transimpedance is half the differential IF. The gain fixture's
# own transient gives the quad's conversion from the same currents.

def whole_circuit(settings, pair, quad):
    work = settings["SIGNOFF_DIR"]
    text = (deck_head(settings, "model bench: loads, quad conversion and gain")
            + f".include {ROOT / 'benches' / 'model_whole.spice'}\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "save v(if_p) v(if_n) v(if_i) v(if_q) "
            + " ".join(vector for vector, _ in pair + quad) + "\n"
            + "ac dec 20 1e7 1e10\n"
            + "let z_if = mag(v(if_p) - v(if_n)) / 2\n"
            + "wrdata load_ac.txt z_if\n"
            + "destroy all\n"
            + "run\n"
            + f"let i_pair = {difference(pair)}\n"
            + f"let i_if = {difference(quad)}\n"
            + "linearize i_pair i_if\n"
            + "wrdata currents.txt i_pair i_if\n"
            + "quit\n"
            + ".endc\n.end\n")
    log = run_ngspice(work, "whole", text)

    match = re.search(r"^conversion_gain_db\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError("the whole-circuit run printed no conversion_gain_db")
    gain_db = float(match.group(1))

    data = read_columns(work / "currents.txt", 3)[:-1]
    pair_current = tones.amplitudes(
        tones.last_periods(data[:, 1], GAIN_STEP_S, 1 / IF_HZ, GAIN_PERIODS), GAIN_STEP_S, [RF_HZ])[0]
    load_current = tones.amplitudes(
        tones.last_periods(data[:, 2], GAIN_STEP_S, 1 / IF_HZ, GAIN_PERIODS), GAIN_STEP_S, [IF_HZ])[0]
    quad_conversion = load_current / pair_current

    data = read_columns(work / "load_ac.txt", 2)
    frequency, impedance = data[:, 0], data[:, 1]
    band = impedance[np.argmin(np.abs(frequency - LOAD_BAND_HZ))]
    at_if = impedance[np.argmin(np.abs(frequency - IF_HZ))]
    if not 0 < at_if < band:
        raise BenchError(f"IF transimpedance {at_if:.4g} ohm at 1 GHz is not below {band:.4g} ohm at 100 MHz")

    # one pole through the 1 GHz magnitude
    pole_hz = IF_HZ / math.sqrt((band / at_if) ** 2 - 1)
    below = np.nonzero((frequency > LOAD_BAND_HZ) & (impedance < band / math.sqrt(2)))[0]
    corner_hz = frequency[below[0]] if below.size else math.nan
    return gain_db, quad_conversion, band, pole_hz, corner_hz


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_tones(work, binary, figures, name, rf, lo_hz, record_s):
    samples = work / f"{name}.txt"
    arguments = [f"+{key}={value:.12g}" for key, value in figures.items()]
    (rf1_hz, rf1_emf), (rf2_hz, rf2_emf) = rf
    arguments += ["+tones", f"+rf1_hz={rf1_hz:.12g}", f"+rf1_emf={rf1_emf:.12g}",
                  f"+rf2_hz={rf2_hz:.12g}", f"+rf2_emf={rf2_emf:.12g}",
                  f"+lo_hz={lo_hz:.12g}", f"+settle_s={MODEL_SETTLE:.6g}",
                  f"+record_s={record_s:.6g}", f"+samples={samples}"]
    run_model(work, binary, name, arguments)

    header = samples.read_text().splitlines()[0]
    step_match = re.match(r"# step_s (\S+)", header)
    if not step_match:
        raise BenchError(f"{samples} has no step line")
    return np.loadtxt(samples, comments="#"), float(step_match.group(1))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    settings = environment("model_bench")
    work = settings["SIGNOFF_DIR"]
    pair, quad = collector_devices(settings["SIGNOFF_NETLIST"])
    amplitudes, pair_current, if_voltage = core_sweep(settings, probes("xcore", pair))
    pair_fit = fit.fit(amplitudes, pair_current)

    # The IF of the same sweep holds the whole chain's odd term. Less the
    # pair's, that leaves the quad, loads and followers, which the model
    # applies to the pair current: i + chain_cubic i^3.
    chain_fit = fit.fit(amplitudes, if_voltage)
    chain_cubic = (chain_fit.alpha3 / chain_fit.alpha1
                   - pair_fit.alpha3 / pair_fit.alpha1) / pair_fit.alpha1 ** 2

    gain_transistor_db, quad_conversion, load_ohm, pole_hz, corner_hz = whole_circuit(
        settings, probes("xdut.xcore", pair), probes("xdut.xcore", quad))

    figures = {
        "alpha1":          pair_fit.alpha1,
        "alpha3":          pair_fit.alpha3,
        "quad_conversion": quad_conversion,
        "chain_cubic":     chain_cubic,
        "load_ohm":        load_ohm,
        "if_pole_hz":      pole_hz,
    }
    binary = compile_model(work)

    # conversion gain at -30 dBm
    samples, step = model_tones(work, binary, figures, "model_gain",
                                ((RF_HZ, GAIN_EMF), (RF_HZ + IF_HZ, 0.0)), LO_HZ, GAIN_REC)
    if_amplitude = tones.amplitudes(samples, step, [IF_HZ])[0]
    gain_model_db = 20 * math.log10(if_amplitude / (GAIN_EMF / 2))

    # two tones, each at -30 dBm: the pair alone, as IIP3 is defined, then
    # the whole chain
    two_tones = ((TWO_TONE_HZ[0], GAIN_EMF), (TWO_TONE_HZ[1], GAIN_EMF))
    iip3 = {}
    for name, cubic in (("pair", 0.0), ("chain", chain_cubic)):
        samples, step = model_tones(work, binary, dict(figures, chain_cubic=cubic),
                                    f"model_two_tone_{name}", two_tones, TWO_TONE_LO, TWO_TONE_REC)
        _, lower, upper = two_tone_iip3(samples, step, fit.available_dbm(GAIN_EMF),
                                        TWO_TONE_HZ, TWO_TONE_LO)
        iip3[name] = (min(lower, upper), lower, upper)

    print(f"iip3_dbm = {iip3['pair'][0]:.4f}")
    print(f"iip3_closed_form_dbm = {fit.iip3_dbm(pair_fit.alpha1, pair_fit.alpha3):.4f}")
    print(f"iip3_lower_product_dbm = {iip3['pair'][1]:.4f}")
    print(f"iip3_upper_product_dbm = {iip3['pair'][2]:.4f}")
    print(f"chain_iip3_dbm = {iip3['chain'][0]:.4f}")
    print(f"chain_iip3_closed_form_dbm = {fit.iip3_dbm(chain_fit.alpha1, chain_fit.alpha3):.4f}")
    print(f"gain_error_db = {abs(gain_model_db - gain_transistor_db):.4f}")
    print(f"gain_model_db = {gain_model_db:.4f}")
    print(f"gain_transistor_db = {gain_transistor_db:.4f}")
    print(f"alpha1_ma_per_v = {pair_fit.alpha1 * 1e3:.6g}")
    print(f"alpha3_ma_per_v3 = {pair_fit.alpha3 * 1e3:.6g}")
    print(f"fit_top_mv = {pair_fit.span[1] * 1e3:.4g}")
    print(f"chain_cubic_per_a2 = {chain_cubic:.6g}")
    print(f"chain_fit_top_mv = {chain_fit.span[1] * 1e3:.4g}")
    print(f"quad_conversion = {quad_conversion:.5f}")
    print(f"load_ohm = {load_ohm:.3f}")
    print(f"if_pole_ghz = {pole_hz / 1e9:.4f}")
    print(f"if_corner_ghz = {corner_hz / 1e9:.4f}")

    # The model's whole chain against transistor two-tone runs, at the
    # corner where its row is judged
    if settings["CORNER"] == TWO_TONE_CORNER:
        compared = []
        for tone_dbm, slope, transistor_iip3 in im3_slopes(transistor_two_tone(settings)):
            level = f"m{-tone_dbm:g}dbm"
            print(f"transistor_iip3_{level} = {transistor_iip3:.4f}")
            print(f"im3_slope_{level} = {slope:.3f}")
            if SLOPE_LIMITS[0] <= slope <= SLOPE_LIMITS[1]:
                compared.append(transistor_iip3)
        if compared:
            transistor_iip3 = sum(compared) / len(compared)
            print(f"chain_iip3_transistor_dbm = {transistor_iip3:.4f}")
            print(f"chain_iip3_error_db = {abs(iip3['chain'][0] - transistor_iip3):.4f}")
        else:
            print("chain_iip3_error_db = nan")
            print("model bench: no transistor two-tone level has its IM3 slope within "
                  f"{SLOPE_LIMITS[0]} to {SLOPE_LIMITS[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, tones.RecordError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
