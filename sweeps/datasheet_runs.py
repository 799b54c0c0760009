#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_runs.py  transistor runs behind the datasheet's curves
# ----------------------------------------------------------------------------
# Run by signoff as a command bench of sweeps/datasheet.toml, one curve a
# bench: python3 sweeps/datasheet_runs.py CURVE. Each writes its data to
# build/datasheet/CURVE.csv and prints its main figures.

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import tones  # noqa: E402
from bench_runs import (BenchError, deck_head, environment, read_columns,  # noqa: E402
                        run_ngspice)

OUTPUT = ROOT / "build" / "datasheet"
STEP_S = 0.4e-12
SETTLE = 2e-9


def whole_circuit(settings, title, sources, control):
    return (deck_head(settings, f"datasheet: {title}")
            + f".include {ROOT / 'benches' / 'datasheet_fixture.spice'}\n"
            + sources + "\n.control\nset wr_singlescale\n" + control + "\nquit\n.endc\n.end\n")


def rf_sources(tones_emf):
    lines = []
    for index, (frequency, emf) in enumerate(tones_emf):
        lines += [f"vrf{index}_p srf{index}_p srf{index + 1}_p sin(0 {emf / 2:.9g} {frequency:.9g})",
                  f"vrf{index}_n srf{index}_n srf{index + 1}_n sin(0 {-emf / 2:.9g} {frequency:.9g})"]
    last = len(tones_emf)
    lines = [line.replace(f"srf{last}_p", "0").replace(f"srf{last}_n", "0") for line in lines]
    lines += ["rrf_p srf0_p rf_p 50", "rrf_n srf0_n rf_n 50"]
    return "\n".join(lines)


def lo_sources(frequency):
    amplitude = math.sqrt(8 * 100 * 1e-3) / 2
    return "\n".join([f"vlo_p slo_p 0 sin(0 {amplitude:.9g} {frequency:.9g})",
                      f"vlo_n slo_n 0 sin(0 {-amplitude:.9g} {frequency:.9g})",
                      "rlo_p slo_p lo_p 50", "rlo_n slo_n lo_n 50"])


def if_record(settings, name, text, record_s):
    run_ngspice(settings["SIGNOFF_DIR"], name, text)
    data = read_columns(settings["SIGNOFF_DIR"] / f"{name}.txt", 2)[:-1]
    samples = data[:, 1]
    count = int(round(record_s / STEP_S))
    if samples.size < count:
        raise BenchError(f"{name} holds {samples.size} samples, {count} needed")
    return samples[-count:]


def if_control(stop):
    return "\n".join([f"tran {STEP_S:.6g} {stop:.6g} {SETTLE:.6g} {STEP_S:.6g}",
                      "let diff = v(if_p) - v(if_n)",
                      "linearize diff"])


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def if_response(settings):
    """Conversion gain against IF, RF at LO + IF, -30 dBm, LO 59 GHz."""
    emf = math.sqrt(8 * 100 * 1e-6)
    rows = []
    for if_hz in (0.25e9, 0.5e9, 1.0e9, 2.0e9):
        record = 3 / if_hz
        name = f"if_{if_hz / 1e9:g}ghz".replace(".", "p")
        text = whole_circuit(settings, "gain against IF",
                             rf_sources([(59e9 + if_hz, emf)]) + "\n" + lo_sources(59e9),
                             if_control(SETTLE + record) + f"\nwrdata {name}.txt diff")
        samples = if_record(settings, name, text, record)
        amplitude = tones.amplitudes(samples, STEP_S, [if_hz])[0]
        gain = 20 * math.log10(amplitude / (emf / 2))
        rows.append((if_hz, gain))
        print(f"gain_{name}_db = {gain:.3f}")
    np.savetxt(OUTPUT / "if_response.csv", rows, delimiter=",", header="if_hz,gain_db", comments="")


def calibration(settings):
    """The whole circuit with its logic: code and IF offset against time."""
    # signoff fills in $ROOT only in its own decks
    logic = settings["SIGNOFF_DIR"] / "sar_logic.spice"
    logic.write_text((ROOT / "benches" / "sar_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    text = (deck_head(settings, "datasheet: calibration")
            + f".include {logic}\n"
            + f".include {ROOT / 'benches' / 'datasheet_calibration.spice'}\n"
            + ".control\nset wr_singlescale\n"
            + "tran 0.4p 52n 0 0.4p\n"
            + "let diff = v(if_p) - v(if_n)\n"
            + "linearize diff v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(done)\n"
            + "wrdata calibration.txt diff v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(done)\n"
            + "quit\n.endc\n.end\n")
    run_ngspice(settings["SIGNOFF_DIR"], "calibration", text)
    data = read_columns(settings["SIGNOFF_DIR"] / "calibration.txt", 9)

    # IF as the mean over each 1 ns, which holds 59 LO periods, and code and
    # done as they stand at the end of it. A mean of the bits would show a
    # code that never stood when two bits change inside one nanosecond.
    per_block = int(round(1e-9 / STEP_S))
    count = data.shape[0] // per_block * per_block
    shaped = data[:count].reshape(-1, per_block, 9)
    blocks = shaped.mean(axis=1)
    ends = shaped[:, -1, :]
    vlogic = settings["VLOGIC"]
    code = sum((ends[:, 2 + bit] > vlogic / 2) * 2 ** bit for bit in range(6))
    done = ends[:, 8] > vlogic / 2
    curve = np.column_stack([blocks[:, 0], blocks[:, 1], code, done])
    np.savetxt(OUTPUT / "calibration.csv", curve, delimiter=",",
               header="time_s,if_offset_v,code,done", comments="")
    print(f"final_code = {int(code[-1])}")
    print(f"offset_after_mv = {abs(blocks[-1, 1]) * 1e3:.3f}")


def reflection(settings):
    """Differential S11 from 57 to 64 GHz."""
    text = (deck_head(settings, "datasheet: input reflection")
            + f".include {ROOT / 'benches' / 'datasheet_fixture.spice'}\n"
            + f".include {ROOT / 'benches' / 'reflection_port.spice'}\n"
            + ".control\nset wr_singlescale\nop\nac lin 71 57g 64g\n"
            + "let s11 = vdb(gam)\nwrdata s11.txt s11\nquit\n.endc\n.end\n")
    run_ngspice(settings["SIGNOFF_DIR"], "s11", text)
    data = read_columns(settings["SIGNOFF_DIR"] / "s11.txt", 2)
    np.savetxt(OUTPUT / "s11.csv", data, delimiter=",", header="frequency_hz,s11_db", comments="")
    print(f"s11_worst_db = {data[:, 1].max():.3f}")


CURVES = {"if_response": if_response,
          "calibration": calibration, "reflection": reflection}


def main(argv):
    if len(argv) != 2 or argv[1] not in CURVES:
        raise BenchError(f"give one of {', '.join(CURVES)}")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    settings = environment(f"datasheet_{argv[1]}")
    settings["VLOGIC"] = float(os.environ.get("SIGNOFF_VLOGIC", "nan"))
    if not math.isfinite(settings["VLOGIC"]):
        raise BenchError("SIGNOFF_VLOGIC is not set")
    CURVES[argv[1]](settings)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, tones.RecordError, OSError, ValueError) as error:
        print(f"datasheet run failed: {error}", file=sys.stderr)
        sys.exit(1)
