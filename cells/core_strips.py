#!/usr/bin/env python3
"""Writes the resistor strips of cells/vref_core.spice from the resistor values below."""
import pathlib
import re

CORE = pathlib.Path(__file__).resolve().parent / "vref_core.spice"
MODEL = "sky130_fd_pr__res_high_po_0p69"
# body length of one head of the kit's res_high_po, 0.69 um wide
HEAD = 1.116

# name, top net, bottom net, length of one equal device (um), strips, comment
PTAT = [("xr1", "B", "E2", 243.0, 7, "R1 115k, PTAT part of I0")]
CTAT = [
    ("xr2at", "A", "TC", 950.1, 26, "R2A top 448k, R2 1.12M for a flat slope"),
    ("xr2am", "TC", "TA", 474.5, 13, "R2A middle 224k, curvature tap at 0.6"),
    ("xr2ab", "TA", "VSSA", 950.1, 26, "R2A bottom 448k, alpha 0.4 for pair headroom"),
    ("xr2bt", "B", "TCB", 950.1, 26, "R2B, same segments as R2A"),
    ("xr2bm", "TCB", "TB", 474.5, 13, ""),
    ("xr2bb", "TB", "VSSA", 950.1, 26, ""),
]
OUTPUT = [
    ("xr4t", "VREF", "VRT", 213.9, 6, "R4 upper, 187.5k sets 0.6 V with 3 I0"),
    ("xr4b", "VRT", "VSSA", 182.0, 5, "R4 lower, beta 0.46 sets curvature onset"),
]


def strips(name, top, bottom, length, count, comment):
    # same value as one device of this length: N heads in place of one
    strip = (length + HEAD) / count - HEAD
    prefix = name[1:].upper()
    nets = [top] + [f"{prefix}_{index}" for index in range(1, count)] + [bottom]
    lines = []
    for index in range(count):
        line = f"{name}_{index + 1} {nets[index]} {nets[index + 1]} VSSA {MODEL} l={strip:.2f}"
        if index == 0 and comment:
            line += f"   $ {comment}"
        lines.append(line)
    return lines


def render(text):
    start, end = text.index("* PTAT RESISTOR\n"), text.index("* INPUT PAIR")
    capacitors = [line for line in text[start:end].splitlines() if line.startswith("xc2")]
    block = ["* PTAT RESISTOR",
             "* Strips in series as drawn, written by cells/core_strips.py. Each strip has its own"
             " head resistance, so l holds the value, not the length sum."]
    for entry in PTAT:
        block += strips(*entry)
    block += ["", "* CTAT LEGS, TAPPED AT ALPHA"]
    for entry in CTAT:
        block += strips(*entry)
    block += capacitors + ["", "* OUTPUT RESISTOR, TAPPED AT BETA"]
    for entry in OUTPUT:
        block += strips(*entry)
    return text[:start] + "\n".join(block) + "\n\n" + text[end:]


def main():
    CORE.write_text(render(CORE.read_text()))


if __name__ == "__main__":
    main()
