#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py  OpenROAD flow of the search, with its slack and DRC
# ----------------------------------------------------------------------------
import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2") / "sar_calibration" / "base"


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        value = float(json.loads(path.read_text())[key])
    except (ValueError, KeyError, TypeError) as error:
        fail(f"{path}: no number under {key} ({error})")
    # OpenSTA reports an unconstrained design as a slack of about 1e30.
    if not math.isfinite(value) or abs(value) > 1e3:
        fail(f"{path}: {key} is {value}, so nothing was timed")
    return value


def drc_count(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return sum(line.startswith("violation type:") for line in path.read_text().splitlines())


# Work folder
work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
flow_home = os.environ.get("FLOW_HOME")
if not flow_home:
    fail("FLOW_HOME is not set")
for folder in ("results", "logs", "reports", "objects"):
    shutil.rmtree(work / folder, ignore_errors=True)
work.mkdir(parents=True, exist_ok=True)

# Flow, one thread
environment = dict(os.environ, NUM_CORES="1")
command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
with open(work / "flow.log", "w") as log:
    status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
used = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"run_flow: {used.ru_utime + used.ru_stime:.0f} s of CPU, log in {work / 'flow.log'}", file=sys.stderr)
if status != 0:
    fail(f"the flow stopped with status {status}")

# Final figures
logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
listed = drc_count(reports / "5_route_drc.rpt")
if listed != violations:
    fail(f"the router counted {violations:g} violations and its report lists {listed}")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {listed}")
