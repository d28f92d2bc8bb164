"""VREF of ROAN-VREF from the design's equations, with parameters from block simulations."""
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from box_tc import box_tc  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
# polynomials in x = (T - T_CENTRE) / T_SCALE
T_CENTRE = 27.0
T_SCALE = 100.0
MODES = {0: "low-power", 1: "fast"}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def polynomial(coefficients, temp_c):
    x = (np.asarray(temp_c, float) - T_CENTRE) / T_SCALE
    return np.polynomial.polynomial.polyval(x, coefficients)


def fit_polynomial(temp_c, values, degree):
    x = (np.asarray(temp_c, float) - T_CENTRE) / T_SCALE
    return list(np.polynomial.polynomial.polyfit(x, values, degree))


def quadratic_in_supply(vdds, values, vdd):
    # through the three simulated supplies
    coefficients = np.polyfit(vdds, values, min(2, len(vdds) - 1))
    return float(np.polyval(coefficients, vdd))


def root(function, low, high, count=200):
    # bisection, a fixed count
    f_low = function(low)
    if f_low == 0:
        return low
    if f_low * function(high) > 0:
        raise ValueError(f"no root between {low:g} and {high:g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


class Parameters:
    """Block parameters of one corner: polynomials in temperature, three supplies, two modes."""

    def __init__(self, record):
        self.record = record
        self.corner = record["corner"]
        self.vdds = record["vdd"]

    @classmethod
    def load(cls, path):
        with open(path) as file:
            return cls(json.load(file))

    def save(self, path):
        with open(path, "w") as file:
            json.dump(self.record, file, indent=1)

    def core(self, name, temp_c):
        return float(polynomial(self.record["core"][name], temp_c))

    def curvature(self, name, temp_c):
        return float(polynomial(self.record["curvature"][name], temp_c))

    def bias(self, name, temp_c, vdd):
        values = [polynomial(c, temp_c) for c in self.record["bias"][name]]
        return quadratic_in_supply(self.vdds, values, vdd)

    def offset(self, temp_c, vdd, mode):
        values = [polynomial(c, temp_c) for c in self.record["offset"][str(mode)]]
        return quadratic_in_supply(self.vdds, values, vdd)


def core_balanced(p, temp_c):
    """I0 = VT ln8 / R1 + VBE1 / R2 at equal branch voltages: the core's own law."""
    vbe1 = p.core("vbe1", temp_c)
    delta_vbe = p.core("delta_vbe", temp_c)
    r1, r2a = p.core("r1", temp_c), p.core("r2a", temp_c)
    return vbe1, delta_vbe / r1 + vbe1 / r2a


def core_node_a(p, temp_c, vd, k2):
    """Node A with the op-amp's offset vd = VA - VB and the mirror ratio k2 = I_P2 / I_P1."""
    vt = thermal_voltage(temp_c)
    vbe1, delta_vbe = p.core("vbe1", temp_c), p.core("delta_vbe", temp_c)
    r1, r2a, r2b = p.core("r1", temp_c), p.core("r2a", temp_c), p.core("r2b", temp_c)
    n = p.core("n_pnp", temp_c)
    # balanced point of the core bench
    i_q1_balanced = p.core("i_balanced", temp_c) - vbe1 / r2a
    i_q2_balanced = p.core("i_balanced", temp_c) - vbe1 / r2b
    vbe2_balanced = vbe1 - delta_vbe

    def i_a(va):
        # Q1 and R2A
        return va / r2a + i_q1_balanced * math.exp((va - vbe1) / (n * vt))

    def mismatch(va):
        vb = va - vd
        i_q2 = k2 * i_a(va) - vb / r2b
        if i_q2 <= 0:
            return -1.0
        # Q2 array and R1 between B and ground
        return vbe2_balanced + n * vt * math.log(i_q2 / i_q2_balanced) + i_q2 * r1 - vb

    va = root(mismatch, vbe1 - 0.1, vbe1 + 0.1)
    return va, i_a(va)


def curvature_current(p, temp_c, tail, v_tap, v_rt):
    """I_NL: the curvature pair's share of its tail, subthreshold law with its own n."""
    vt = thermal_voltage(temp_c)
    n = p.curvature("n", temp_c)
    v_offset = p.curvature("v_offset", temp_c)
    return tail / (1.0 + math.exp((v_tap - v_rt - v_offset) / (n * vt)))


def operating_point(p, temp_c, vdd, mode):
    """VREF = R4 (3 I0 + I_NL), with the bank's ratios and the op-amp's offset."""
    vd = p.offset(temp_c, vdd, mode)
    k2, k3, kc = (p.bias(name, temp_c, vdd) for name in ("k2", "k3", "kc"))
    va, i0 = core_node_a(p, temp_c, vd, k2)
    r4, beta, tap = p.core("r4", temp_c), p.core("beta", temp_c), p.core("tap_c", temp_c)
    tail = kc * i0

    def balance(vref):
        i_nl = curvature_current(p, temp_c, tail, tap * va, beta * vref)
        return r4 * (k3 * i0 + i_nl) - vref

    vref = root(balance, 0.0, 2.0)
    i_nl = curvature_current(p, temp_c, tail, tap * va, beta * vref)
    return {"vref": vref, "va": va, "i0": i0, "i_nl": i_nl, "tail": tail, "vd": vd}


def vref(p, temp_c, vdd, mode):
    return operating_point(p, temp_c, vdd, mode)["vref"]


def drift(p, vdd, mode, step=1.0):
    """Box-method drift of the model's VREF over -40 to 125 C, ppm/C."""
    temps = np.arange(-40.0, 125.0 + step / 2, step)
    return box_tc(temps, np.array([vref(p, t, vdd, mode) for t in temps]))
