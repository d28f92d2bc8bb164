#!/usr/bin/env python3
"""Draws the README's plots from the spec folder of a signoff run (first argument) into doc/ (or the second)."""
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from waveform import MeasureError, read_columns  # noqa: E402

MODES = {0: "low-power", 1: "fast"}
# mode's line where colour tells the corner
STYLES = {0: "-", 1: "--"}
SIZE, DPI = (5, 3.2), 100
# MODE edges of the bench that starts in low-power mode, us
SWITCHES = {60: "MODE rises at 60 us", 120: "MODE falls at 120 us"}
# shown around each edge, us
BEFORE, AFTER = 2, 40


def corners():
    # name: "name, supply, temperature"
    with open(ROOT / "signoff/roan_vref.limits.toml", "rb") as file:
        rows = tomllib.load(file)["corner"]
    return {row["name"]: f"{row['name']}, {row['vdd']:g} V, {row['temp']} C" for row in rows}


CORNERS = corners()
COLOURS = {name: f"C{index}" for index, name in enumerate(CORNERS)}


def table(path, *names):
    # a missing file stops the run, never skips a plot
    try:
        return read_columns(path, names)
    except MeasureError as error:
        raise SystemExit(f"doc/plots.py: {error}")


def finish(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def temperature(spec, out):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axes, (mode, label) in zip(panels, MODES.items()):
        for corner, colour in COLOURS.items():
            # the model bench's own transistor run, at the corner's supply
            sweep, vref, model = table(spec / f"model/{corner}_mode_{mode}/model_curve.dat",
                                       "temperature", "vref_sim", "vref_model")
            axes.plot(sweep, vref * 1e3, ".", color=colour, label=corner)
            axes.plot(sweep, model * 1e3, "-", color=colour)
        finish(axes, "temperature (C)", "VREF (mV)" if mode == 0 else "", f"{label} mode")
    panels[0].legend()
    figure.suptitle("each corner's supply, extracted core (dots) and model (lines)")
    save(figure, out, "vref_temperature.png")


def enable(spec, out, corner):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for mode, label in MODES.items():
        time, vref = table(spec / f"enable/{corner}_mode_{mode}/settling.dat", "time", "v(vref)")
        axes.plot(time * 1e6, vref, label=label)
    axes.set_xlim(0, 40)
    finish(axes, "time (us), EN rises at 2 us", "VREF (V)", f"{CORNERS[corner]}, 1 pF load (extracted core)")
    axes.legend()
    save(figure, out, f"enable_{corner}.png")


def modestep(spec, out):
    # the bench starting in fast mode makes the same two edges in the other order
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for corner, colour in COLOURS.items():
        time, vref = table(spec / f"modestep/{corner}_mode_0/modestep.dat", "time", "v(vref)")
        for axes, switch in zip(panels, SWITCHES):
            since = time * 1e6 - switch
            shown = (since >= -BEFORE) & (since <= AFTER)
            axes.plot(since[shown], vref[shown] * 1e3, color=colour, label=CORNERS[corner])
    for axes, (switch, title) in zip(panels, SWITCHES.items()):
        axes.set_xlim(-BEFORE, AFTER)
        finish(axes, "time from the edge (us)", "VREF (mV)" if switch == 60 else "", title)
    panels[1].legend()
    figure.suptitle("low-power to fast mode and back, 1 pF load (extracted core)")
    save(figure, out, "modestep.png")


def spectrum(spec, name, column, scale):
    # every corner in colour, both modes by line
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in COLOURS.items():
        for mode in MODES:
            frequency, value = table(spec / f"{corner}_mode_{mode}" / name, "frequency", column)
            axes.plot(frequency, value * scale, STYLES[mode], color=colour,
                      label=CORNERS[corner] if mode == 0 else None)
    axes.set_xscale("log")
    return figure, axes


def psrr(spec, out):
    figure, axes = spectrum(spec / "psrr", "psrr_curve.dat", "rejection_db", 1)
    finish(axes, "frequency (Hz)", "supply rejection (dB)",
           "1 pF load (extracted core), low-power solid, fast dashed")
    axes.legend(loc="lower left")
    save(figure, out, "psrr.png")


def noise(spec, out):
    figure, axes = spectrum(spec / "model", "noise_curve.dat", "onoise_spectrum", 1e9)
    axes.set_yscale("log")
    finish(axes, "frequency (Hz)", "VREF noise (nV/rtHz)",
           "estimate from .noise (model bench), low-power solid, fast dashed")
    axes.legend()
    save(figure, out, "noise.png")


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/roan_vref/spec"
    out = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
    plt.rcParams["font.size"] = 8
    temperature(spec, out)
    for corner in CORNERS:
        enable(spec, out, corner)
    modestep(spec, out)
    psrr(spec, out)
    noise(spec, out)


if __name__ == "__main__":
    main()
