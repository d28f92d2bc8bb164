#!/usr/bin/env python3
"""The model's command bench: block simulations, parameter fits, and the whole reference against the model."""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import roan_vref_model as model

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# block sweeps every 5 C; the whole reference every 15 C
BLOCK_TEMPS = [float(t) for t in range(-40, 126, 5)]
TOP_TEMPS = [float(t) for t in range(-40, 126, 15)]
# offset every third block temperature; input step sweeps, V
OFFSET_STRIDE = 3
OFFSET_COARSE = (-0.0005, 0.0005, 5e-6)
OFFSET_FINE = (20e-6, 0.2e-6)
# Without HSPICE compatibility (ngbehavior=hsa): with it, Newton takes several times the
# iterations a sweep point (a lone 1 kOhm resistor: 3 against 2), and in fast mode the
# offset sweeps need gmin stepping at most points. At tt the curvature deck took 3 to 4 min
# against 23 s with no gmin stepping either way, currents within 15 pA; three fast-mode
# coarse offset sweeps 41 s against 1.8 s; the crossing at tt (-40 C, 1.62 V) agrees
# within 0.2 uV.
PLAIN_SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
SUPPLIES = [1.62, 1.8, 1.98]
# core bench: node voltage sweep, V
CORE_SWEEP = (0.25, 1.0, 0.001)
# curvature bench: gate step about the tap, V
CURVE_SPAN = (-0.2, 0.25, 0.002)
# bank gate sweep, V
VG_SWEEP = (0.0, 1.7, 0.002)
# polynomial degrees in temperature
DEGREE = {"vbe1": 5, "delta_vbe": 4, "i_balanced": 5, "n_pnp": 3, "r1": 3, "r2a": 3, "r2b": 3,
          "r4": 3, "beta": 2, "tap_c": 2, "n": 3, "v_offset": 3, "k2": 3, "k3": 3, "kc": 3, "vd": 3,
          "cs": 3}
# curvature law fitted this close to the pair's operating gate voltage, V
LAW_WINDOW = 0.02


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def run_deck(name, circuit, control, start_up=None):
    """One ngspice run in the run folder; a failure is an error."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    env = None
    if start_up:
        # a start-up file of its own, in place of the one that signoff names
        home = folder / f"{name}_home"
        home.mkdir(exist_ok=True)
        (home / ".spiceinit").write_text("\n".join(start_up) + "\n")
        env = {**os.environ, "SPICE_USERINIT_DIR": str(home), "HOME": str(home)}
    deck = folder / f"{name}.sp"
    text = [f"* model {name}", f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}", circuit, ".control",
            "set wr_singlescale", "set wr_vecnames", "set appendwrite", *control, ".endc", ".end", ""]
    deck.write_text("\n".join(text))
    for old in folder.glob(f"{name}*.dat"):
        old.unlink()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    errors = [line for line in (folder / f"{name}.log").read_text(errors="replace").splitlines()
              if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}.sp: {errors[0] if errors else result.returncode}")
    return folder


def read_table(path):
    """wrdata output with repeated header lines from appendwrite."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    header, rows = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if header is None:
                header = fields
            elif fields != header:
                raise BenchError(f"{path.name}: unexpected line {line!r}")
    if header is None or not rows:
        raise BenchError(f"{path.name} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path.name}: ragged table")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def circuit(name):
    return (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))


# CORE

def core_bench():
    low, high, step = CORE_SWEEP
    control = []
    for temp in BLOCK_TEMPS:
        control += [f"option temp = {temp}",
                    # reverse-biased pnps: the resistors alone
                    "dc va -0.3 -0.1 0.1",
                    f"let temperature = v(a)*0 + {temp}",
                    "let ib = -i(vb)", "let ia = -i(va) - ib",
                    "wrdata core_reverse.dat temperature ia ib", "destroy all",
                    f"dc va {low} {high} {step}",
                    f"let temperature = v(a)*0 + {temp}",
                    "let ib = -i(vb)", "let ia = -i(va) - ib",
                    "let vc = v(tc)", "let ve2 = v(xdut.e2)", "let vr4 = v(vref)", "let vrt = v(vrt)",
                    "wrdata core.dat temperature ia ib vc ve2 vr4 vrt", "destroy all"]
    folder = run_deck("core", circuit("core"), control)
    sweep, reverse = read_table(folder / "core.dat"), read_table(folder / "core_reverse.dat")
    rows = []
    for temp in BLOCK_TEMPS:
        rows.append(core_point(temp, select(sweep, temp), select(reverse, temp)))
    return {key: np.array([row[key] for row in rows]) for key in rows[0]}


def select(table, temp):
    rows = np.abs(table["temperature"] - temp) < 1e-6
    if rows.sum() < 3:
        raise BenchError(f"too few points at {temp:g} C")
    return {name: column[rows] for name, column in table.items()}


def core_point(temp, sweep, reverse):
    vt = model.thermal_voltage(temp)
    voltage = sweep["v-sweep"]
    r2a = np.mean(reverse["v-sweep"] / reverse["ia"])
    r2b = np.mean(reverse["v-sweep"] / reverse["ib"])
    # balanced point: equal branch currents at equal voltages
    difference = sweep["ia"] - sweep["ib"]
    sign = np.nonzero(np.diff(np.sign(difference)))[0]
    if len(sign) != 1:
        raise BenchError(f"core: {len(sign)} balanced points at {temp:g} C")
    k = sign[0]
    share = difference[k] / (difference[k] - difference[k + 1])

    def at(column):
        return column[k] + share * (column[k + 1] - column[k])

    va = at(voltage)
    i_balanced = at(sweep["ia"])
    ve2 = at(sweep["ve2"])
    # pnp slope factor of Q1 over +-10 mV
    i_q1 = sweep["ia"] - voltage / r2a
    near = np.abs(voltage - va) <= 0.0105
    slope = np.polyfit(voltage[near], np.log(i_q1[near]), 1)[0]
    i_q2 = i_balanced - va / r2b
    return {"vbe1": va, "delta_vbe": va - ve2, "i_balanced": i_balanced, "n_pnp": 1.0 / (slope * vt),
            "r1": (va - ve2) / i_q2, "r2a": r2a, "r2b": r2b,
            "r4": np.mean(sweep["vr4"]) / 3.2e-6, "beta": np.mean(sweep["vrt"] / sweep["vr4"]),
            "tap_c": np.mean(sweep["vc"] / voltage)}


# CURVATURE PAIR AND BANK

def curvature_bench(core):
    low, high, step = CURVE_SPAN
    vrt = float(np.mean(core["beta"])) * 0.6
    control = [f"alter vrt dc = {vrt}"]
    for vdd in SUPPLIES:
        for index, temp in enumerate(BLOCK_TEMPS):
            va = core["vbe1"][index]
            control += [f"option temp = {temp}", f"alter vdd dc = {vdd}", f"alter va dc = {va}",
                        f"alter vb dc = {va}", f"alter vbt dc = {core['tap_c'][index] * va}",
                        # VG where P1 gives I0
                        f"dc vvg {VG_SWEEP[0]} {VG_SWEEP[1]} {VG_SWEEP[2]}",
                        f"meas dc vg_set when i(va)={core['i_balanced'][index]}",
                        "alter vvg dc = $&vg_set", "destroy all",
                        f"dc vbt {vrt + low} {vrt + high} {step}",
                        f"let temperature = v(vbt)*0 + {temp}", f"let supply = v(vbt)*0 + {vdd}",
                        "let i1 = i(vnl)", "let i2 = i(vss2)", "let ip1 = i(va)", "let ip2 = i(vb)",
                        "let ip3 = i(vref)", "let vcs = v(cs)",
                        "wrdata curvature.dat temperature supply i1 i2 ip1 ip2 ip3 vcs", "destroy all"]
    folder = run_deck("curvature", circuit("curvature"), control, start_up=PLAIN_SPICEINIT)
    table = read_table(folder / "curvature.dat")
    result = {"vrt": vrt}
    for name in ("k2", "k3", "kc", "cs"):
        result[name] = np.zeros((len(SUPPLIES), len(BLOCK_TEMPS)))
    result["n"] = np.zeros(len(BLOCK_TEMPS))
    result["v_offset"] = np.zeros(len(BLOCK_TEMPS))
    supply_rows = table["supply"]
    for s, vdd in enumerate(SUPPLIES):
        for index, temp in enumerate(BLOCK_TEMPS):
            rows = (np.abs(supply_rows - vdd) < 1e-6) & (np.abs(table["temperature"] - temp) < 1e-6)
            if rows.sum() < 10:
                raise BenchError(f"curvature: too few points at {temp:g} C, {vdd:g} V")
            point = {name: column[rows] for name, column in table.items()}
            gate = point["v-sweep"]
            if abs(point["ip1"][0] / core["i_balanced"][index] - 1) > 0.01:
                raise BenchError(f"curvature: bank servo missed I0 at {temp:g} C, {vdd:g} V")
            # ratios at the tap's own voltage
            v_tap = core["tap_c"][index] * core["vbe1"][index]
            tail = point["i1"] + point["i2"]
            result["k2"][s, index] = np.interp(v_tap, gate, point["ip2"] / point["ip1"])
            result["k3"][s, index] = np.interp(v_tap, gate, point["ip3"] / point["ip1"])
            result["kc"][s, index] = np.interp(v_tap, gate, tail / point["ip1"])
            result["cs"][s, index] = np.interp(v_tap, gate, point["vcs"])
            if vdd == SUPPLIES[1]:
                # the law about the pair's own operating point
                use = np.abs(gate - v_tap) <= LAW_WINDOW
                if use.sum() < 5:
                    raise BenchError(f"curvature: law has {use.sum()} points at {temp:g} C")
                # ln(I2 / I1) = (VBT - VRT - v_offset) / (n VT)
                slope, intercept = np.polyfit(gate[use] - vrt, np.log(point["i2"][use] / point["i1"][use]), 1)
                result["n"][index] = 1.0 / (slope * model.thermal_voltage(temp))
                result["v_offset"][index] = -intercept / slope
    return result


# OP-AMP OFFSET

def offset_bench(core, curvature, mode):
    """VA - VB at which P1 gives the core its own current.

    Both sweeps run down from the side where the bank is on, so the op-amp, which biases
    its own tail from VG, is not met in its zero-current state. The coarse sweep can
    cross zero more than once; the crossing with the op-amp's own sign nearest zero is
    taken, and the fine sweep is centred on it."""
    temps = BLOCK_TEMPS[::OFFSET_STRIDE]
    points = [(s, vdd, index, temp) for s, vdd in enumerate(SUPPLIES) for index, temp in enumerate(temps)]

    def setup(s, vdd, index):
        block = index * OFFSET_STRIDE
        return [f"option temp = {temps[index]}", f"alter vdd dc = {vdd}", f"alter vmode dc = {mode * vdd}",
                f"alter va dc = {core['vbe1'][block]}", f"alter vcs dc = {curvature['cs'][s, block]}"]

    low, high, step = OFFSET_COARSE
    control = []
    for s, vdd, index, temp in points:
        control += setup(s, vdd, index) + [
            f"dc vdiff {high} {low} {-step}", "let ia = i(va)",
            f"let temperature = ia*0 + {temp}", f"let supply = ia*0 + {vdd}",
            f"wrdata offset{mode}_coarse.dat temperature supply ia", "destroy all"]
    folder = run_deck(f"offset{mode}_coarse", circuit("offset"), control, start_up=PLAIN_SPICEINIT)
    coarse = read_table(folder / f"offset{mode}_coarse.dat")
    centres = [coarse_crossing(coarse, temp, vdd) for s, vdd, index, temp in points]

    span, fine_step = OFFSET_FINE
    control = []
    for (s, vdd, index, temp), centre in zip(points, centres):
        control += setup(s, vdd, index) + [
            f"dc vdiff {centre + span} {centre - span} {-fine_step}",
            "let vd = 1", "meas dc vd when i(va)=0", "set vd = $&vd", "destroy all",
            # one row a point
            "setplot new", "let vd = $vd", f"let temperature = {temp}", f"let supply = {vdd}",
            f"wrdata offset{mode}.dat temperature supply vd", "destroy all"]
    folder = run_deck(f"offset{mode}", circuit("offset"), control, start_up=PLAIN_SPICEINIT)
    table = read_table(folder / f"offset{mode}.dat")
    check_points(table, points)
    if np.max(np.abs(table["vd"] - np.array(centres))) > span:
        raise BenchError("offset: a fine crossing left its window")
    return table["vd"].reshape(len(SUPPLIES), len(temps))


def coarse_crossing(table, temp, vdd):
    """Where P1's surplus rises through zero with VA - VB, nearest zero."""
    rows = (np.abs(table["temperature"] - temp) < 1e-6) & (np.abs(table["supply"] - vdd) < 1e-6)
    vd, surplus = table["v-sweep"][rows], table["ia"][rows]
    order = np.argsort(vd)
    vd, surplus = vd[order], surplus[order]
    rising = np.nonzero((surplus[:-1] < 0) & (surplus[1:] >= 0))[0]
    if len(rising) == 0:
        raise BenchError(f"offset: no crossing at {temp:g} C, {vdd:g} V")
    crossings = [vd[k] - surplus[k] * (vd[k + 1] - vd[k]) / (surplus[k + 1] - surplus[k]) for k in rising]
    return min(crossings, key=abs)


def check_points(table, points):
    """One row a point, in order, each with a crossing."""
    if len(table["temperature"]) != len(points):
        raise BenchError(f"offset: {len(table['temperature'])} rows for {len(points)} points")
    for k, (s, vdd, index, temp) in enumerate(points):
        if abs(table["temperature"][k] - temp) > 1e-6 or abs(table["supply"][k] - vdd) > 1e-6:
            raise BenchError(f"offset: row {k} is not {temp:g} C, {vdd:g} V")
        if "vd" in table and abs(table["vd"][k]) > OFFSET_COARSE[1]:
            raise BenchError(f"offset: no crossing at {temp:g} C, {vdd:g} V")


# WHOLE REFERENCE

def top_bench(vdd, mode):
    control = ["save v(vref)"]
    for temp in TOP_TEMPS:
        control += [f"option temp = {temp}", "tran 20n 100u",
                    "meas tran settled avg v(vref) from=95u to=100u", "set settled = $&settled", "destroy all",
                    "setplot new", f"let temperature = {temp}", "let vref = $settled",
                    "wrdata top.dat temperature vref", "destroy all"]
    folder = run_deck("top", circuit("top"), control)
    table = read_table(folder / "top.dat")
    if len(table["temperature"]) != len(TOP_TEMPS) or not np.allclose(table["temperature"], TOP_TEMPS):
        raise BenchError("top: temperature points missing")
    return table["vref"]


# NOISE ESTIMATE

NOISE_FIGURES = ["noise_10_nv", "noise_1k_nv", "noise_100k_nv", "noise_lf_uv", "noise_wide_uv", "noise_res_share"]


def noise_bench():
    """The noise bench's deck on the same kit header and cells; its figures are estimates from .noise."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include cells/", f".include {ROOT}/cells/")
    (folder / "noise.sp").write_text("\n".join([lines[0], f".include {environment('SIGNOFF_HEADER')}",
                                                f".include {environment('SIGNOFF_NETLIST')}", body, ""]))
    with open(folder / "noise.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    printed = {}
    for line in (folder / "noise.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in NOISE_FIGURES if name not in printed]
    if result.returncode != 0 or missing:
        raise BenchError(f"noise run failed or printed no {', '.join(missing)}; see noise.log")
    return {name: printed[name] for name in NOISE_FIGURES}


# PARAMETERS

def block_parameters(corner, core, curvature):
    record = {"corner": corner, "vdd": SUPPLIES, "core": {}, "curvature": {}, "bias": {}, "offset": {},
              "fit_residual": {}}
    for name, values in core.items():
        record["core"][name] = fit(record, name, BLOCK_TEMPS, values)
    for name in ("n", "v_offset"):
        record["curvature"][name] = fit(record, name, BLOCK_TEMPS, curvature[name])
    for name in ("k2", "k3", "kc", "cs"):
        record["bias"][name] = [fit(record, f"{name}@{vdd}", BLOCK_TEMPS, curvature[name][s], DEGREE[name])
                                for s, vdd in enumerate(SUPPLIES)]
    return record


def offset_parameters(record, mode, vd):
    record["offset"][str(mode)] = [fit(record, f"vd{mode}@{vdd}", BLOCK_TEMPS[::OFFSET_STRIDE], vd[s], DEGREE["vd"])
                                   for s, vdd in enumerate(SUPPLIES)]


def fit(record, name, temps, values, degree=None):
    coefficients = model.fit_polynomial(temps, values, degree or DEGREE[name])
    residual = np.max(np.abs(model.polynomial(coefficients, temps) - values))
    record["fit_residual"][name] = float(residual)
    return coefficients


def main():
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    mode = int(float(environment("SIGNOFF_MODE")))
    folder = pathlib.Path(environment("SIGNOFF_DIR"))

    core = core_bench()
    curvature = curvature_bench(core)
    record = block_parameters(corner, core, curvature)
    # the offset of this run's mode only; the other mode's run makes its own
    offset_parameters(record, mode, offset_bench(core, curvature, mode))
    p = model.Parameters(record)
    p.save(folder / "model_parameters.json")

    simulated = top_bench(vdd, mode)
    modelled = np.array([model.vref(p, t, vdd, mode) for t in TOP_TEMPS])
    gap = (modelled - simulated) * 1e3
    with open(folder / "model_curve.dat", "w") as file:
        file.write("temperature vref_sim vref_model\n")
        for t, s, m in zip(TOP_TEMPS, simulated, modelled):
            file.write(f"{t:g} {s:.7f} {m:.7f}\n")

    # MODEL FIGURES
    hot = model.operating_point(p, 125.0, vdd, mode)
    room = model.operating_point(p, 27.0, vdd, mode)
    figures = {
        "err_mv": float(np.max(np.abs(gap))),
        "model_vref_27_v": room["vref"],
        "model_tc_ppm": model.drift(p, vdd, mode),
        "model_i0_27_ua": room["i0"] * 1e6,
        "model_ln8_27": p.core("delta_vbe", 27.0) / model.thermal_voltage(27.0),
        "model_inl_125_na": hot["i_nl"] * 1e9,
        "model_vnl_125_mv": hot["i_nl"] * p.core("r4", 125.0) * 1e3,
        "model_line_mv_v": (model.vref(p, 27.0, 1.98, mode) - model.vref(p, 27.0, 1.62, mode)) / 0.36 * 1e3,
        "sim_tc_ppm": model.box_tc(np.array(TOP_TEMPS), simulated),
    }
    for name, value in noise_bench().items():
        figures[f"{name}_est"] = value
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    # one line a point, for the log
    with open(folder / "model_report.txt", "w") as file:
        for t, s, m, g in zip(TOP_TEMPS, simulated, modelled, gap):
            file.write(f"{t:6.1f} C  VREF {s:.6f} V transistors  {m:.6f} V model  gap {g:+.3f} mV\n")
        file.write(json.dumps(p.record["fit_residual"], indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
