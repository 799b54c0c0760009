#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_bench.py  block figures of one draw, then the search on the model
# ----------------------------------------------------------------------------
# Run by signoff as the command bench "trim", once a mismatch draw. One
# ngspice run holds the draw for every figure: the DAC steps and the
# injection gain from operating points with the LO off, the offset at
# mid-scale from a transient with the LO on, and the comparator's trip point
# from a strobed staircase after offset storage.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import tones  # noqa: E402
from bench_runs import (BenchError, compile_model, deck_head, environment,  # noqa: E402
                        read_columns, run_model, run_ngspice)


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
LO_HZ          = 59e9
LO_EMF_SIDE    = math.sqrt(8 * 100 * 1e-3) / 2
# The transients take a relative tolerance of 1e-3 and 0.5 ps steps (the
# operating points keep the run's 1e-4). Against 1e-4 and 0.4 ps, draws 1, 7
# and 12 at tt gave offsets within 0.004 mV and the same trip decisions at
# every level, in three quarters of the CPU time.
STEP_S         = 0.5e-12
TRAN_RELTOL    = 1e-3

# offset with the LO on: settle, then 59 whole LO periods
OFFSET_SETTLE  = 1.5e-9
OFFSET_RECORD  = 1e-9

# trip staircase after storage: release at 1 ns, one level each 5 ns, strobe
# high for the clock's low half. The first strobe comes 7.5 ns after release,
# as in the search after its idle cycle. The first level stands from time
# zero, because the preamplifier took longer than 2 ns to forget a 9 mV step
# on its input. Sixteen levels of 0.5 mV span plus and minus 3.75 mV, three
# sigma of the stored comparator's offset over the 30 draws at tt, since the
# preamplifier's gain of 8 leaves more of the latch's own offset at the input.
RELEASE_S      = 1e-9
FIRST_LEVEL_S  = 6.5e-9
LEVEL_PERIOD_S = 5e-9
STROBE_DELAY_S = 2e-9
STROBE_HIGH_S  = 2.5e-9
DECIDED_S      = 1.5e-9
EDGE_S         = 20e-12
TRIP_LEVELS_MV = [-3.75 + 0.5 * k for k in range(16)]
INJECT_TEST_A  = 10e-6


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def source(name):
    return f"v.xlogic.{name}"


def staircase(vlogic):
    """Strobe, injection and release waveforms, the injection as control-script levels."""
    strobe, current = [(0, 0)], [(0, "$level0")]
    cal = [(0, 0), (RELEASE_S, 0), (RELEASE_S + EDGE_S, vlogic)]
    for index in range(len(TRIP_LEVELS_MV)):
        start = FIRST_LEVEL_S + index * LEVEL_PERIOD_S
        if index:
            current += [(start, f"$level{index - 1}"), (start + 0.1e-9, f"$level{index}")]
        rise = start + STROBE_DELAY_S
        strobe += [(rise, 0), (rise + EDGE_S, vlogic),
                   (rise + STROBE_HIGH_S, vlogic), (rise + STROBE_HIGH_S + EDGE_S, 0)]
    stop = FIRST_LEVEL_S + len(TRIP_LEVELS_MV) * LEVEL_PERIOD_S
    return strobe, current, cal, stop


def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {value}" if isinstance(value, str) else f"{time:.6g} {value:.6g}"
                           for time, value in points) + " ]"


def operating_point(name):
    return ["op",
            "let diff = v(if_p) - v(if_n)",
            f"echo {name} $&diff",
            f"set {name} = $&diff"]


def bench_deck(settings, vlogic):
    strobe, current, cal, stop = staircase(vlogic)
    lines = [deck_head(settings, "trim bench: one mismatch draw"),
             f".include {ROOT / 'benches' / 'trim_fixture.spice'}",
             ".control",
             "set wr_singlescale",
             "save v(if_p) v(if_n) v(cmp)",
             "",
             "* DC points with the LO off",
             f"alter @vlo_p[sin] = [ 0 0 {LO_HZ:.6g} ]",
             f"alter @vlo_n[sin] = [ 0 0 {LO_HZ:.6g} ]"]
    lines += operating_point("dc_mid")
    for bit in range(6):
        on, off = (vlogic, 0) if bit < 5 else (0, vlogic)
        lines += [f"alter {source(f'vtrim{bit}')} dc = {on}"]
        lines += operating_point(f"dc_bit{bit}")
        lines += [f"alter {source(f'vtrim{bit}')} dc = {off}"]
    lines += [f"alter {source('vdone')} dc = {vlogic}"]
    lines += operating_point("dc_done")
    lines += [f"alter {source('vdone')} dc = 0",
              f"alter iinject_p dc = {INJECT_TEST_A:.6g}",
              f"alter iinject_n dc = {INJECT_TEST_A:.6g}"]
    lines += operating_point("dc_inject")
    lines += ["alter iinject_p dc = 0",
              "alter iinject_n dc = 0",
              "",
              "* staircase levels about the LO-off operating point",
              f"let inject_ohm = (($dc_inject) - ($dc_mid)) / {INJECT_TEST_A:.6g}"]
    for index, level in enumerate(TRIP_LEVELS_MV):
        lines += [f"let level{index} = ({level * 1e-3:.6g} - ($dc_mid)) / inject_ohm",
                  f"set level{index} = $&level{index}"]
    lines += ["",
              "* offset at mid-scale with the LO on, RF terminated",
              f"alter @vlo_p[sin] = [ 0 {LO_EMF_SIDE:.9g} {LO_HZ:.6g} ]",
              f"alter @vlo_n[sin] = [ 0 {-LO_EMF_SIDE:.9g} {LO_HZ:.6g} ]",
              f"option reltol={TRAN_RELTOL:.6g}",
              f"tran {STEP_S:.6g} {OFFSET_SETTLE + OFFSET_RECORD:.6g} {OFFSET_SETTLE:.6g} {STEP_S:.6g}",
              "let diff = v(if_p) - v(if_n)",
              "linearize diff",
              "wrdata lo_on.txt diff",
              "destroy all",
              "",
              "* comparator trip: storage, release, strobed staircase, LO off",
              f"alter @vlo_p[sin] = [ 0 0 {LO_HZ:.6g} ]",
              f"alter @vlo_n[sin] = [ 0 0 {LO_HZ:.6g} ]",
              f"alter @{source('vcal')}[pwl] = {pwl(cal)}",
              f"alter @{source('vstrobe')}[pwl] = {pwl(strobe)}",
              f"alter @iinject_p[pwl] = {pwl(current)}",
              f"alter @iinject_n[pwl] = {pwl(current)}",
              f"tran 10p {stop:.6g} 0 50p",
              "let diff = v(if_p) - v(if_n)",
              "wrdata trip.txt diff v(cmp)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def echoed(log, name):
    match = re.search(rf"^{name}\s+(\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"the figures run printed no {name}")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Figures of the draw
# ----------------------------------------------------------------------------

def draw_figures(settings, vlogic):
    work = settings["SIGNOFF_DIR"]
    log = run_ngspice(work, "draw", bench_deck(settings, vlogic))

    mid = echoed(log, "dc_mid")
    steps = [echoed(log, f"dc_bit{bit}") - mid for bit in range(5)]
    steps.append(mid - echoed(log, "dc_bit5"))
    half_step = echoed(log, "dc_done") - mid

    record = read_columns(work / "lo_on.txt", 2)[:-1, 1]
    tones.cycles(record, STEP_S, [LO_HZ])
    offset_mid = float(np.mean(record))

    # The levels are set about the LO-off operating point and read back from
    # the IF itself just ahead of each strobe.
    trip = read_columns(work / "trip.txt", 3)
    time, diff, cmp = trip[:, 0], trip[:, 1], trip[:, 2]

    inputs, decisions = [], []
    for index in range(len(TRIP_LEVELS_MV)):
        rise = FIRST_LEVEL_S + index * LEVEL_PERIOD_S + STROBE_DELAY_S
        inputs.append(float(np.interp(rise - 0.1e-9, time, diff)))
        level = float(np.interp(rise + DECIDED_S, time, cmp))
        if abs(level - vlogic / 2) < 0.25 * vlogic:
            raise BenchError(f"comparator undecided at level {index} ({level:.3f} V)")
        decisions.append(level > vlogic / 2)

    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if decisions[0] or not decisions[-1] or len(flips) != 1:
        raise BenchError("comparator decisions over the staircase are not one rise from 0 to 1: "
                         + "".join("1" if decision else "0" for decision in decisions))
    trip_v = (inputs[flips[0] - 1] + inputs[flips[0]]) / 2

    return {
        "offset_mid_mv":   offset_mid * 1e3,
        "offset_lo_off_mv": mid * 1e3,
        "steps_mv":        [step * 1e3 for step in steps],
        "half_step_mv":    half_step * 1e3,
        "trip_mv":         trip_v * 1e3,
        "trip_step_mv":    (inputs[flips[0]] - inputs[flips[0] - 1]) * 1e3,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    settings = environment("trim_bench")
    work = settings["SIGNOFF_DIR"]
    vlogic_text = os.environ.get("SIGNOFF_VLOGIC")
    if not vlogic_text:
        raise BenchError("SIGNOFF_VLOGIC is not set")
    vlogic = float(vlogic_text)

    figures = draw_figures(settings, vlogic)

    arguments = ["+search", f"+offset_mid_mv={figures['offset_mid_mv']:.9g}",
                 f"+half_step_mv={figures['half_step_mv']:.9g}",
                 f"+trip_mv={figures['trip_mv']:.9g}"]
    arguments += [f"+step{bit}_mv={step:.9g}" for bit, step in enumerate(figures["steps_mv"])]
    output = run_model(work, compile_model(work), "model_search", arguments)

    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    for name in ("final_code", "offset_after_mv", "done_ns", "code_step_min_mv", "code_step_min_at"):
        if name not in found:
            raise BenchError(f"the model's search printed no {name}")

    print(f"offset_after_mv = {abs(float(found['offset_after_mv'])):.4f}")
    print(f"final_code = {int(found['final_code'])}")
    print(f"done_ns = {float(found['done_ns']):.3f}")
    print(f"code_step_min_mv = {float(found['code_step_min_mv']):.4f}")
    print(f"code_step_min_at = {int(found['code_step_min_at'])}")
    print(f"offset_before_mv = {abs(figures['offset_mid_mv']):.4f}")
    print(f"offset_lo_off_mv = {figures['offset_lo_off_mv']:.4f}")
    for bit, step in enumerate(figures["steps_mv"]):
        print(f"step{bit}_mv = {step:.4f}")
    print(f"half_step_mv = {figures['half_step_mv']:.4f}")
    print(f"trip_mv = {figures['trip_mv']:.4f}")
    print(f"trip_resolution_mv = {figures['trip_step_mv']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tones.RecordError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
