# ----------------------------------------------------------------------------
# bench_runs.py  settings, ngspice and model runs of the benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

import fit
import tones

ROOT = Path(__file__).resolve().parent.parent

MODEL_SOURCES = ["model/downmixer_model.sv", "model/trim_dac_model.sv",
                 "model/comparator_model.sv", "model/model_tb.sv",
                 "rtl/sar_calibration.sv"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment(bench):
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise BenchError(f"{name} names no file ({value!r})")
        settings[name] = Path(value).resolve()
    work = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / bench)
    settings["SIGNOFF_DIR"] = Path(work).resolve()
    settings["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    settings["CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    settings["STDCELL"] = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not settings["STDCELL"].is_file():
        raise BenchError(f"no standard-cell netlist at {settings['STDCELL']}")
    return settings


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(work, name, text):
    """Runs a deck in work and returns its standard output.

    Standard error goes to a file of its own, because ngspice's notes there
    are unbuffered and would split an echoed figure from its value.
    """
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    errors = work / f"{name}.err"
    with open(log, "w") as output, open(errors, "w") as error_output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                                stdout=output, stderr=error_output).returncode
    log_text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice stopped with {status} on {deck} (log {log})")
    for line in (log_text + errors.read_text(errors="replace")).splitlines():
        if (re.match(r"\s*error\b", line, re.IGNORECASE)
                or re.search(r"no such vector|cannot open|failed to load|simulation interrupted",
                             line, re.IGNORECASE)):
            raise BenchError(f"ngspice error on {deck}: {line.strip()}")
    return log_text


def deck_head(settings, title):
    return "\n".join([
        f"fogfree-downmixer {title}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {settings['STDCELL']}",
    ]) + "\n"


def read_columns(path, columns):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2:
        raise BenchError(f"{path} holds {data.shape}, not {columns} columns")
    return data


# ----------------------------------------------------------------------------
# Two-tone IIP3
# ----------------------------------------------------------------------------

def two_tone_iip3(samples, step, tone_dbm, rf_hz, lo_hz):
    """IF amplitudes (first, second, lower product, upper product) and the
    IIP3 of each product, in dBm, from a whole-period IF record."""
    first_if = abs(rf_hz[0] - lo_hz)
    second_if = abs(rf_hz[1] - lo_hz)
    first, second, lower, upper = tones.amplitudes(
        samples, step, [first_if, second_if, 2 * second_if - first_if, 2 * first_if - second_if])
    return ((first, second, lower, upper),
            fit.two_tone_iip3_dbm(tone_dbm, second, lower),
            fit.two_tone_iip3_dbm(tone_dbm, first, upper))


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def compile_model(work):
    binary = work / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    return binary


def run_model(work, binary, name, arguments):
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments,
                            capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        raise BenchError(f"model run {name} failed:\n{output}")
    return result.stdout
