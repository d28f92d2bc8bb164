#!/usr/bin/env python3
"""Writes the README's results table from the values.csv of a signoff run."""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
START, END = "<!-- results: made by doc/results.py -->", "<!-- end of results -->"

# row, figure label
ROWS = [
    ("vref_typ", "settled VREF"),
    ("tc_typ", "box-method TC"),
    ("tc_corners", "box-method TC, every corner"),
    ("tc_stretch", "box-method TC, stretch"),
    ("vref_sigma", "mismatch sigma/mean, 30 seeds"),
    ("settle_fast", "settling from EN, fast"),
    ("settle_lp", "settling from EN, low-power"),
    ("startup", "start-up from a supply ramp"),
    ("phase_margin", "loop phase margin"),
    ("psrr_10k", "supply rejection at 10 kHz"),
    ("psrr_min", "supply rejection, 10 Hz to 10 MHz"),
    ("idd_lp", "supply current, low-power"),
    ("idd_fast", "supply current, fast"),
    ("ipd", "power-down current, stretch"),
    ("modestep_glitch", "VREF step at a MODE switch"),
    ("modestep_low", "lowest VREF through MODE switches"),
    ("modestep_high", "highest VREF through MODE switches"),
    ("mode_rise_settle", "settling after MODE rises"),
    ("mode_fall_settle", "settling after MODE falls"),
    ("modestep_recover", "settling after 1 us of EN low"),
    ("modepulse_glitch", "VREF step through MODE pulses of 0.3 to 15 us"),
    ("modewake_settle1", "settling from EN, MODE switched 0.5 us after it"),
    ("modeoff_ipd", "power-down current after EN falls inside a hold"),
    ("modeburst_move", "largest VREF move through 1 ms of MODE bursts"),
    ("supplydip_recover", "settling after a dip of VDDA to 0.9 V"),
    ("deadzone_recover_fast", "recovery from the dead zone, fast"),
    ("deadzone_recover_lp", "recovery from the dead zone, low-power"),
    ("mismatch_start_samples", "mismatch samples from zero current, -40 to 125 C"),
    ("opamp_offset", "op-amp systematic offset X - DA"),
    ("tail_headroom", "op-amp tail source-drain voltage"),
    ("model_fit", "model against transistors"),
    ("model_drift", "box-method drift of the model"),
]


def limits():
    rows = {}
    for name in ("signoff/roan_vref.limits.toml", "signoff/roan_vref.toml"):
        with open(ROOT / name, "rb") as file:
            for spec in tomllib.load(file).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec['unit']}"


def main():
    values = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/roan_vref/spec/values.csv"
    pending = (ROOT / "signoff/pending").read_text()
    specs = limits()
    with open(ROOT / "signoff/roan_vref.toml", "rb") as file:
        drawn = any(cell.get("layout") for cell in tomllib.load(file).get("cell", []))
    found = {}
    with open(values) as file:
        for record in csv.DictReader(file):
            found.setdefault(record["row"], []).append(record)
    lines = [START, "| figure | limit | tt low-power | tt fast | worst over corners | source | status |",
             "|---|---|---|---|---|---|---|"]
    for name, label in ROWS:
        spec = specs[name]
        records = found.get(name, [])
        def pick(mode):
            if spec.get("samples"):
                return "-"
            for record in records:
                where = record["where"]
                if where.startswith("tt") and (f"mode={mode}" in where or ("mode=" not in where and mode == 0)):
                    return f"{float(record['value']):.4g}"
            return "-"
        worst = "-"
        if records:
            numbers = [float(record["value"]) for record in records]
            worst_value = min(numbers) if "min" in spec and "max" not in spec else max(numbers)
            if "min" in spec and "max" in spec:
                middle = (spec["min"] + spec["max"]) / 2
                worst_value = max(numbers, key=lambda value: abs(value - middle))
            worst = f"{worst_value:.4g}"
        if spec.get("stretch") and records:
            inside = all(spec.get("min", -1e300) <= float(record["value"]) <= spec.get("max", 1e300)
                         for record in records)
            status = "stretch, met" if inside else "stretch, missed"
        elif not records:
            status = "open, not built"
        elif f"roan_vref:spec:{name} " in pending:
            status = "open"
        else:
            status = "met"
        # the four undrawn blocks are always schematic; name what the core was
        sources = sorted({"extracted core" if record["netlist"] == "schematic" and drawn else record["netlist"]
                          for record in records}) or ["-"]
        source = " and ".join(sources)
        # the model bench's rows: its own figures, or the model against the transistors
        source = {"model_fit": "model and extracted core", "model_drift": "model"}.get(name, source)
        lines.append(f"| {label} | {bound(spec)} | {pick(0)} | {pick(1)} | {worst} | {source} | {status} |")
    lines.append(END)
    readme = ROOT / "README.md"
    text = readme.read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit("results: README.md has no results block")
    readme.write_text(pattern.sub(lambda match: "\n".join(lines), text))


if __name__ == "__main__":
    main()
