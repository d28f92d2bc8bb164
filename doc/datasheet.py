#!/usr/bin/env python3
"""Writes the generated blocks of doc/datasheet.md from the spec folder of a signoff run."""
import csv
import json
import pathlib
import re
import sys

from results import bound, limits

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLUMNS = [(corner, mode) for corner in CORNERS for mode in (0, 1)]
MODES = {0: "low-power", 1: "fast"}

# row, figure, source
ROWS = [
    ("vref_typ", "settled VREF, tt", "extracted core"),
    ("vref_corners", "settled VREF", "extracted core"),
    ("tc_corners", "box-method TC at 1.8 V", "extracted core"),
    ("tc_typ", "box-method TC at 1.8 V, tt", "extracted core"),
    ("tc_stretch", "box-method TC, stretch", "extracted core"),
    ("vref_sigma", "mismatch sigma/mean, 30 seeds, 27 C", "extracted core"),
    ("settle_fast", "settling from EN, fast", "extracted core"),
    ("settle_lp", "settling from EN, low-power", "extracted core"),
    ("startup", "start-up from a supply ramp", "extracted core"),
    ("phase_margin", "loop phase margin", "extracted core"),
    ("psrr_10k", "supply rejection at 10 kHz", "extracted core"),
    ("psrr_min", "supply rejection, 10 Hz to 10 MHz", "extracted core"),
    ("idd_lp", "supply current, low-power", "extracted core"),
    ("idd_fast", "supply current, fast", "extracted core"),
    ("ipd", "power-down current at 27 C, stretch", "extracted core"),
    ("modestep_glitch", "VREF step at a MODE switch", "extracted core"),
    ("modestep_low", "lowest VREF through MODE switches", "extracted core"),
    ("modestep_high", "highest VREF through MODE switches", "extracted core"),
    ("mode_rise_settle", "settling after MODE rises", "extracted core"),
    ("mode_fall_settle", "settling after MODE falls", "extracted core"),
    ("modestep_recover", "settling after 1 us of EN low", "extracted core"),
    ("modepulse_glitch", "VREF step through MODE pulses of 0.3 to 15 us", "extracted core"),
    ("modepulse_low", "lowest VREF through MODE pulses", "extracted core"),
    ("modepulse_high", "highest VREF through MODE pulses", "extracted core"),
    ("modepulse_settle_lp", "settling after the last pulse, into low power", "extracted core"),
    ("modepulse_settle_fast", "settling after the last pulse, into fast mode", "extracted core"),
    ("modewake_settle1", "settling from EN, MODE switched 0.5 us after it", "extracted core"),
    ("modewake_settle2", "settling from EN, MODE switched 1.5 us after it", "extracted core"),
    ("modewake_settle3", "settling from EN, MODE switched 3 us after it", "extracted core"),
    ("modeoff_ipd", "power-down current after EN falls inside a hold, 27 C", "extracted core"),
    ("modeoff_reenable", "settling after EN low inside a hold", "extracted core"),
    ("modeburst_move", "largest VREF move through 1 ms of 4 us MODE bursts", "extracted core"),
    ("supplydip_recover", "settling after a dip of VDDA to 0.9 V", "extracted core"),
    ("deadzone_forced", "bank held in the dead zone, share of its settled current", "extracted core"),
    ("deadzone_recover_fast", "recovery from the dead zone, fast", "extracted core"),
    ("deadzone_recover_lp", "recovery from the dead zone, low-power", "extracted core"),
    ("deadzone_vref", "settled VREF after the dead zone", "extracted core"),
    ("supplydip_vref", "VREF after the dip", "extracted core"),
    ("modeburst_vref", "settled VREF after the MODE bursts", "extracted core"),
    ("mismatch_start_samples", "mismatch samples from zero current, -40 to 125 C", "extracted core"),
    ("opamp_offset", "op-amp systematic offset X - DA", "extracted core"),
    ("tail_headroom", "op-amp tail source-drain voltage", "extracted core"),
    ("model_fit", "model against transistors, -40 to 125 C", "model and extracted core"),
    ("model_drift", "box-method drift of the model's VREF", "model"),
    ("noise_resistors", "poly resistors' share of the output noise", "estimate from .noise"),
]

# printed by the model bench, figure, unit, source
MODEL_FIGURES = [
    ("model_vref_27_v", "VREF at 27 C", "V", "model"),
    ("model_tc_ppm", "box-method drift, -40 to 125 C", "ppm/C", "model"),
    ("sim_tc_ppm", "box-method drift of the same run's transistors (12 points)", "ppm/C", "extracted core"),
    ("model_i0_27_ua", "core current I0 at 27 C", "uA", "model"),
    ("model_ln8_27", "delta VBE / VT at 27 C (ln 8 = 2.079)", "", "model"),
    ("model_inl_125_na", "curvature current I_NL at 125 C", "nA", "model"),
    ("model_vnl_125_mv", "R4 I_NL at 125 C", "mV", "model"),
    ("model_line_mv_v", "VREF against supply at 27 C, 1.62 to 1.98 V", "mV/V", "model"),
]
NOISE_FIGURES = [
    ("noise_10_nv_est", "spot noise at 10 Hz", "nV/rtHz"),
    ("noise_1k_nv_est", "spot noise at 1 kHz", "nV/rtHz"),
    ("noise_100k_nv_est", "spot noise at 100 kHz", "nV/rtHz"),
    ("noise_lf_uv_est", "integrated, 0.1 to 10 Hz", "uV rms"),
    ("noise_wide_uv_est", "integrated, 10 Hz to 100 kHz", "uV rms"),
    ("noise_res_share_est", "poly resistors' share, 10 Hz to 100 kHz", ""),
]


def column_of(where):
    fields = where.split()
    mode = re.search(r"mode=(\d)", where)
    return fields[0], int(mode.group(1)) if mode else 0


def margin(spec, value):
    # distance inside the limit, negative when missed
    candidates = []
    if "min" in spec:
        candidates.append(value - spec["min"])
    if "max" in spec:
        candidates.append(spec["max"] - value)
    return min(candidates)


def results_block(spec_folder, pending):
    specs = limits()
    found = {}
    with open(spec_folder / "values.csv") as file:
        for record in csv.DictReader(file):
            found.setdefault(record["row"], []).append(record)
    head = " | ".join(f"{corner} {MODES[mode]}" for corner, mode in COLUMNS)
    lines = [f"| figure | limit | {head} | worst margin | source | status |",
             "|---" * (len(COLUMNS) + 5) + "|"]
    for name, label, source in ROWS:
        spec = specs[name]
        records = found.get(name, [])
        cells = {}
        for record in records:
            key = column_of(record["where"])
            value = float(record["value"])
            # the worst of several values in one column (temperatures, samples)
            if key not in cells or margin(spec, value) < margin(spec, cells[key]):
                cells[key] = value
        values = [f"{cells[key]:.4g}" if key in cells else "-" for key in COLUMNS]
        if records:
            worst = min(margin(spec, float(record["value"])) for record in records)
            worst_text = f"{worst:.3g}"
        else:
            worst_text = "-"
        if not records:
            status = "not measured"
        elif spec.get("stretch"):
            status = "stretch, met" if worst >= 0 else "stretch, missed"
        elif f"roan_vref:spec:{name} " in pending:
            status = "open" if worst < 0 else "met, listed"
        else:
            status = "met" if worst >= 0 else "missed"
        lines.append(f"| {label} | {bound(spec)} | {' | '.join(values)} | {worst_text} | {source} | {status} |")
    return lines


def printed(spec_folder, corner, mode):
    path = spec_folder / "model" / f"{corner}_mode_{mode}" / "command.log"
    if not path.exists():
        sys.exit(f"datasheet: {path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_block(spec_folder):
    runs = {key: printed(spec_folder, *key) for key in COLUMNS}
    head = " | ".join(f"{corner} {MODES[mode]}" for corner, mode in COLUMNS)
    lines = [f"| figure | unit | {head} | source |", "|---" * (len(COLUMNS) + 3) + "|"]
    for name, label, unit, source in [("err_mv", "largest gap, model to transistors", "mV",
                                       "model and extracted core")] + MODEL_FIGURES:
        cells = [f"{runs[key][name]:.4g}" if name in runs[key] else "missing" for key in COLUMNS]
        lines.append(f"| {label} | {unit} | {' | '.join(cells)} | {source} |")
    lines += ["", "Block parameters at 27 C (`model_parameters.json` of each run; the op-amp's offset from"
              " the run of its own mode):", "",
              "| parameter | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    sys.path.insert(0, str(ROOT / "model"))
    import roan_vref_model as model
    parameters = {}
    for corner, mode in COLUMNS:
        path = spec_folder / "model" / f"{corner}_mode_{mode}" / "model_parameters.json"
        if not path.exists():
            sys.exit(f"datasheet: {path} is missing")
        parameters[corner, mode] = model.Parameters(json.loads(path.read_text()))
    rows = [("VBE1 of Q1 at its balanced current", 0, lambda p: f"{p.core('vbe1', 27) * 1e3:.2f} mV"),
            ("delta VBE of the array", 0, lambda p: f"{p.core('delta_vbe', 27) * 1e3:.3f} mV"),
            ("R1", 0, lambda p: f"{p.core('r1', 27) / 1e3:.2f} kOhm"),
            ("R2A", 0, lambda p: f"{p.core('r2a', 27) / 1e3:.1f} kOhm"),
            ("R4", 0, lambda p: f"{p.core('r4', 27) / 1e3:.2f} kOhm"),
            ("R4 tap beta", 0, lambda p: f"{p.core('beta', 27):.4f}"),
            ("pnp slope factor", 0, lambda p: f"{p.core('n_pnp', 27):.4f}"),
            ("P3 ratio k3 at 1.8 V", 0, lambda p: f"{p.bias('k3', 27, 1.8):.5f}"),
            ("curvature tail ratio kc at 1.8 V", 0, lambda p: f"{p.bias('kc', 27, 1.8):.4f}"),
            ("curvature pair n", 0, lambda p: f"{p.curvature('n', 27):.3f}"),
            ("curvature pair offset", 0, lambda p: f"{p.curvature('v_offset', 27) * 1e3:.2f} mV"),
            ("op-amp VA - VB, low-power, 1.8 V", 0, lambda p: f"{p.offset(27, 1.8, 0) * 1e6:.2f} uV"),
            ("op-amp VA - VB, fast, 1.8 V", 1, lambda p: f"{p.offset(27, 1.8, 1) * 1e6:.2f} uV")]
    for label, mode, text in rows:
        cells = [text(parameters[corner, mode]) for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return lines


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def noise_block(spec_folder):
    runs = {key: printed(spec_folder, *key) for key in COLUMNS}
    head = " | ".join(f"{corner} {MODES[mode]}" for corner, mode in COLUMNS)
    lines = [f"| estimate from .noise | unit | {head} |", "|---" * (len(COLUMNS) + 2) + "|"]
    for name, label, unit in NOISE_FIGURES:
        cells = [number(runs[key][name]) if name in runs[key] else "missing" for key in COLUMNS]
        lines.append(f"| {label} | {unit} | {' | '.join(cells)} |")
    return lines


def device_area(line):
    """Drawn area of one device, um2, with its own spacing: a rule of thumb, not a layout."""
    fields = dict(re.findall(r"(\w+)=([0-9.]+)", line))
    if "pfet" in line or "nfet" in line:
        return (float(fields["w"]) + 0.6) * (float(fields["l"]) + 1.0)
    if "res_high_po" in line:
        return (0.69 + 1.4) * (float(fields["l"]) + 4.3)
    if "cap_mim" in line:
        return (float(fields["w"]) + 1.0) * (float(fields["l"]) + 1.0)
    if "pnp_05v5" in line:
        return 11.6 * 11.6
    return 0.0


def area_block(core_area):
    lines = ["| block | devices, um2 | estimated block, um2 |", "|---|---|---|"]
    total = core_area
    for cell in ("vref_bias", "vref_opamp", "vref_curv", "vref_startup"):
        devices = sum(device_area(line) for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
                      if line.startswith("x"))
        block = devices * ROUTING
        total += block
        lines.append(f"| {cell} | {devices:.0f} | {block:.0f} |")
    lines.append(f"| vref_core, drawn | - | {core_area:.0f} |")
    lines.append(f"| macro, estimate | - | {total:.0f} ({total / 1e6:.3f} mm2) |")
    return lines


# undrawn blocks: wiring, wells and guard rings over their devices' own area
ROUTING = 2.0


def fill(text, name, lines):
    start, end = f"<!-- {name}: made by doc/datasheet.py -->", f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        sys.exit(f"datasheet: doc/datasheet.md has no {name} block")
    return pattern.sub(lambda match: "\n".join([start, *lines, end]), text)


def main():
    spec_folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/roan_vref/spec"
    core_report = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/signoff/vref_core/report.json"
    if not (spec_folder / "values.csv").exists() or not core_report.exists():
        sys.exit(f"datasheet: {spec_folder}/values.csv or {core_report} is missing")
    figures = json.loads(core_report.read_text()).get("figures", {})
    core_area = next((value for key, value in figures.items() if key.endswith("area_um2")), None)
    if core_area is None:
        sys.exit("datasheet: the vref_core report gives no area")
    pending = (ROOT / "signoff/pending").read_text()
    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    text = fill(text, "results", results_block(spec_folder, pending))
    text = fill(text, "model", model_block(spec_folder))
    text = fill(text, "noise", noise_block(spec_folder))
    text = fill(text, "area", area_block(float(core_area)))
    path.write_text(text)


if __name__ == "__main__":
    main()
