#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from the recorded runs
# ----------------------------------------------------------------------------
# python3 sweeps/datasheet_plots.py [--model DIR] [--trim DIR]
# DIR is a signoff run folder that holds spec/model/tt or spec/trim/tt_sample_*.
# Writes doc/datasheet_*.png.

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
SIZE = (4.8, 3.2)


class PlotError(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
    if not found:
        raise PlotError(f"{path} holds no figures")
    return {name: float(value) for name, value in found.items()}


def table(name):
    path = DATA / f"{name}.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make datasheet")
    return np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / f"datasheet_{name}.png", dpi=110)
    plot.close(figure)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def calibration():
    data = table("calibration")
    figure, offset_axis = plot.subplots(figsize=SIZE)
    offset_axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, color="tab:blue")
    offset_axis.set_xlabel("time (ns)")
    offset_axis.set_ylabel("IF offset (mV)", color="tab:blue")
    code_axis = offset_axis.twinx()
    code_axis.step(data[:, 0] * 1e9, data[:, 2], where="post", color="tab:red")
    code_axis.set_ylabel("trim code", color="tab:red")
    offset_axis.set_title("Calibration at tt, every block extracted", fontsize=9)
    save(figure, "calibration")


def reflection():
    data = table("s11")
    figure, axis = plot.subplots(figsize=SIZE)
    axis.plot(data[:, 0] / 1e9, data[:, 1])
    axis.axhline(-8, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential S11 (dB)")
    axis.set_title("Input reflection at tt, every block extracted", fontsize=9)
    save(figure, "s11")


def model_gain(model, frequency):
    transimpedance = model["load_ohm"] / np.sqrt(1 + (frequency / (model["if_pole_ghz"] * 1e9)) ** 2)
    return 20 * np.log10(2 * model["alpha1_ma_per_v"] * 1e-3 * model["quad_conversion"] * transimpedance)


def if_response(model):
    data = table("if_response")
    frequency = np.linspace(0.1e9, 2.5e9, 100)
    figure, axis = plot.subplots(figsize=SIZE)
    axis.plot(frequency / 1e9, model_gain(model, frequency), label="model")
    axis.plot(data[:, 0] / 1e9, data[:, 1], "o", label="transistors")
    axis.set_xlabel("IF (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=8)
    axis.set_title("Gain against IF at tt, LO 59 GHz", fontsize=9)
    save(figure, "if_response")


def two_tone(model, points_path):
    if not points_path.is_file():
        raise PlotError(f"{points_path} is missing: the model bench writes it at tt")
    data = np.loadtxt(points_path, delimiter=",", skiprows=1, ndmin=2)
    tone_dbm = np.linspace(-45, 0, 100)
    emf = 10 ** ((tone_dbm - 10 * math.log10(1000 / 800)) / 20)
    alpha1 = model["alpha1_ma_per_v"] * 1e-3
    alpha3 = model["alpha3_ma_per_v3"] * 1e-3
    chain_alpha3 = alpha3 + model["chain_cubic_per_a2"] * alpha1 ** 3

    # IF transimpedance at 0.4 GHz (fundamental) and 0.3 GHz (product)
    def load(frequency):
        return model["quad_conversion"] * model["load_ohm"] / math.sqrt(
            1 + (frequency / (model["if_pole_ghz"] * 1e9)) ** 2)

    fundamental = 20 * np.log10(alpha1 * emf * load(0.4e9))
    figure, axis = plot.subplots(figsize=SIZE)
    axis.plot(tone_dbm, fundamental, color="tab:blue", label="model, 0.4 GHz")
    for name, cubic, style in (("pair", alpha3, ":"), ("whole chain", chain_alpha3, "-")):
        third = 20 * np.log10(0.75 * abs(cubic) * emf ** 3 * load(0.3e9))
        axis.plot(tone_dbm, third, style, color="tab:orange", label=f"model, 0.3 GHz product, {name}")
    axis.plot(data[:, 0], 20 * np.log10(data[:, 2]), "o", color="tab:blue", label="drawn core, transistors")
    axis.plot(data[:, 0], 20 * np.log10(data[:, 3]), "s", color="tab:orange")
    axis.axvline(model["iip3_dbm"], color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(model["chain_iip3_dbm"], color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("IF amplitude (dBV)")
    axis.legend(fontsize=6)
    axis.set_title("Two tones at 60.0 and 59.9 GHz, LO 59.5 GHz, tt", fontsize=9)
    save(figure, "two_tone")


def offsets(trim_folders):
    before, after = [], []
    for folder in trim_folders:
        found = figures(folder / "command.log")
        before.append(found["offset_before_mv"])
        after.append(found["offset_after_mv"])
    draws = np.arange(1, len(before) + 1)
    figure, axis = plot.subplots(figsize=SIZE)
    axis.plot(draws, before, "o", label="before calibration, transistors")
    axis.plot(draws, after, "s", label="after calibration, model's search")
    axis.axhline(6, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("mismatch draw at tt")
    axis.set_ylabel("|IF offset| (mV)")
    axis.legend(fontsize=8)
    axis.set_title("IF offset over 30 draws at tt, trim bench", fontsize=9)
    save(figure, "offsets")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(ROOT / "build/signoff/downmixer.sim.model"))
    parser.add_argument("--trim", default=str(ROOT / "build/signoff/downmixer.sim.trim"))
    options = parser.parse_args(argv)

    model_folder = Path(options.model) / "spec/model/tt"
    model = figures(model_folder / "command.log")
    trim_folders = sorted((Path(options.trim) / "spec/trim").glob("tt_sample_*"),
                          key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(trim_folders) != 30:
        raise PlotError(f"{options.trim} holds {len(trim_folders)} trim draws, not 30")

    calibration()
    reflection()
    if_response(model)
    two_tone(model, model_folder / "two_tone_core.csv")
    offsets(trim_folders)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
