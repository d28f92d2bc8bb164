#!/usr/bin/env python3
"""Draws the README's plots from the spec folder of a signoff run."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODES = {0: "low-power", 1: "fast"}


def table(path):
    with open(path) as file:
        header = file.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(header)}


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/roan_vref/spec"

    # VREF OVER TEMPERATURE
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for mode, label in MODES.items():
        sweep = table(spec / f"tempco/tt_mode_{mode}_vdd_1.8/tempco.dat")
        axes.plot(sweep["temperature"], sweep["vref"] * 1e3, marker=".", label=label)
    finish(figure, axes, "temperature (C)", "VREF (mV)", "tt, 1.8 V, settled VREF (extracted core)",
           "vref_temperature.png")

    # ENABLE TRANSIENT
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for mode, label in MODES.items():
        run = table(spec / f"enable/tt_mode_{mode}/settling.dat")
        axes.plot(run["time"] * 1e6, run["v(vref)"], label=label)
    axes.set_xlim(0, 40)
    axes.set_ylim(-0.05, 1.6)
    finish(figure, axes, "time (us), EN rises at 2 us", "VREF (V)", "tt, 1.8 V, 1 pF load (extracted core)",
           "enable_tt.png")


if __name__ == "__main__":
    main()
