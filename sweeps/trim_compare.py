#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_compare.py  model search against whole circuit, same draws
# ----------------------------------------------------------------------------
# python3 sweeps/trim_compare.py RUN, with RUN a signoff run folder holding
# spec/system/tt_sample_* and spec/trim/tt_sample_*.

import re
import sys
from pathlib import Path


def figures(path, names):
    if not path.is_file():
        raise SystemExit(f"trim_compare: {path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"trim_compare: {path} holds no {name}")
        found[name] = float(match.group(1))
    return found


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: trim_compare.py RUN")
    run = Path(argv[1]) / "spec"
    samples = sorted(int(path.name.rsplit("_", 1)[1]) for path in (run / "system").glob("tt_sample_*"))
    if not samples:
        raise SystemExit(f"trim_compare: no whole-circuit draws at tt under {run / 'system'}")

    print("| draw | code, whole circuit | code, model | offset after, whole circuit (mV) | offset after, model (mV) | offset before, whole circuit (mV) | offset before, trim bench (mV) |")
    print("|---|---|---|---|---|---|---|")
    differ = 0
    for sample in samples:
        whole = figures(run / "system" / f"tt_sample_{sample}" / "run.log",
                        ["final_code", "offset_after_mv", "offset_before_mv"])
        model = figures(run / "trim" / f"tt_sample_{sample}" / "command.log",
                        ["final_code", "offset_after_mv", "offset_before_mv"])
        differ += abs(whole["final_code"] - model["final_code"]) > 0.5
        print(f"| {sample} | {whole['final_code']:.0f} | {model['final_code']:.0f} "
              f"| {whole['offset_after_mv']:.2f} | {model['offset_after_mv']:.2f} "
              f"| {whole['offset_before_mv']:.2f} | {model['offset_before_mv']:.2f} |")
    print(f"codes_differing = {differ}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
