import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "measure")]

import bench  # noqa: E402
import roan_vref_model as model  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
# kT/q at 27 C times ln 8, V
VT_LN8_27 = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8)


def ideal(r1=115e3, r2=1.12e6, r4=187.5e3, vbe27=0.66, slope=-2e-3, tail=0.0, vd=0.0, k3=3.0):
    """A core with ideal pnps: delta VBE = VT ln8 exactly, VBE linear in temperature."""
    temps = np.arange(-40.0, 126.0, 5.0)
    vt = model.thermal_voltage(temps)
    vbe1 = vbe27 + slope * (temps - 27)
    i_balanced = vt * math.log(8) / r1 + vbe1 / r2

    def fit(values, degree=5):
        return model.fit_polynomial(temps, np.broadcast_to(values, temps.shape), degree)

    record = {
        "corner": "ideal", "vdd": [1.62, 1.8, 1.98],
        "core": {"vbe1": fit(vbe1), "delta_vbe": fit(vt * math.log(8)), "i_balanced": fit(i_balanced),
                 "n_pnp": fit(1.0), "r1": fit(r1), "r2a": fit(r2), "r2b": fit(r2), "r4": fit(r4),
                 "beta": fit(0.46), "tap_c": fit(0.6)},
        "curvature": {"n": fit(1.5), "v_offset": fit(0.0)},
        "bias": {"k2": [fit(1.0)] * 3, "k3": [fit(k3)] * 3, "kc": [fit(tail)] * 3, "cs": [fit(1.2)] * 3},
        "offset": {"0": [fit(vd)] * 3, "1": [fit(vd)] * 3},
    }
    return model.Parameters(record)


def test_thermal_voltage_ln8():
    assert model.thermal_voltage(27.0) * math.log(8) == pytest.approx(0.0537846, abs=1e-7)
    assert model.thermal_voltage(27.0) * math.log(8) == pytest.approx(VT_LN8_27, rel=1e-12)


def test_core_law():
    # I0 = VT ln8 / R1 + VBE1 / R2, and VREF = 3 R4 I0 with no curvature current
    p = ideal()
    point = model.operating_point(p, 27.0, 1.8, 0)
    i0 = VT_LN8_27 / 115e3 + 0.66 / 1.12e6
    assert point["i0"] == pytest.approx(i0, rel=1e-6)
    assert point["va"] == pytest.approx(0.66, abs=1e-6)
    assert point["vref"] == pytest.approx(3 * 187.5e3 * i0, rel=1e-6)
    assert point["i_nl"] == 0.0


def test_offset_moves_vref():
    # VA - VB = +1 mV takes about 1 mV from R1: VREF falls by about 3 R4 / R1 times it
    # (Q2's own slope and R2B's share make it some 20 % more)
    base = model.vref(ideal(), 27.0, 1.8, 0)
    moved = model.vref(ideal(vd=1e-3), 27.0, 1.8, 0)
    assert (moved - base) == pytest.approx(-3 * 187.5e3 / 115e3 * 1e-3, rel=0.3)
    assert model.vref(ideal(vd=-1e-3), 27.0, 1.8, 0) > base


def test_curvature_half_at_offset():
    # equal gate voltages less the pair's offset share the tail equally
    p = ideal()
    assert model.curvature_current(p, 27.0, 100e-9, 0.3, 0.3) == pytest.approx(50e-9)
    # one n VT more on the far gate: 1 / (1 + e)
    vt = model.thermal_voltage(27.0)
    assert model.curvature_current(p, 27.0, 100e-9, 0.3 + 1.5 * vt, 0.3) == pytest.approx(100e-9 / (1 + math.e))


def test_curvature_current_adds_to_vref():
    plain = model.operating_point(ideal(), 125.0, 1.8, 0)
    curved = model.operating_point(ideal(tail=0.14), 125.0, 1.8, 0)
    assert curved["i_nl"] > 0
    assert curved["vref"] - plain["vref"] == pytest.approx(187.5e3 * curved["i_nl"], rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_parabola_drift(order):
    # VREF = 0.6 + a (T - 42.5)^2: the box drift is a 82.5^2 / (mean 165)
    temps = np.arange(-40.0, 125.5, 0.5)[::order]
    a = 1e-7
    vref = 0.6 + a * (temps - 42.5) ** 2
    expected = a * 82.5 ** 2 / (vref.mean() * 165) * 1e6
    assert model.box_tc(temps, vref) == pytest.approx(expected, rel=1e-9)


def test_model_drift_of_linear_vref():
    # VBE slope chosen so the PTAT and CTAT parts cancel: a flat reference has no drift
    p = ideal(slope=-(VT_LN8_27 / 300.15) * 1.12e6 / 115e3)
    assert model.drift(p, 1.8, 0) < 0.5
    assert model.drift(ideal(slope=-2.5e-3), 1.8, 0) > 10


def test_supply_interpolation():
    assert model.quadratic_in_supply([1.62, 1.8, 1.98], [1.0, 2.0, 5.0], 1.8) == pytest.approx(2.0)
    assert model.quadratic_in_supply([1.62, 1.8, 1.98], [1.0, 2.0, 3.0], 1.89) == pytest.approx(2.5)


def test_root_needs_a_sign_change():
    assert model.root(lambda x: x - 0.25, 0.0, 1.0) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        model.root(lambda x: x + 1.0, 0.0, 1.0)


def test_parameters_round_trip(tmp_path):
    p = ideal(tail=0.1)
    p.save(tmp_path / "p.json")
    q = model.Parameters.load(tmp_path / "p.json")
    assert model.vref(q, 80.0, 1.7, 1) == model.vref(p, 80.0, 1.7, 1)


def test_table_reads_repeated_headers():
    table = bench.read_table(CASES / "model" / "table.dat")
    assert list(table["temperature"]) == [-40.0, -40.0, 27.0]
    assert table["vref"][2] == pytest.approx(0.6011)


@pytest.mark.parametrize("name", ["model/table_garbled.dat", "model/table_ragged.dat", "empty.dat", "model/missing.dat"])
def test_table_refuses_bad_input(name):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment("SIGNOFF_DIR")


def test_box_refuses_short_range():
    with pytest.raises(MeasureError):
        model.box_tc(np.array([0.0, 20.0, 40.0]), np.array([0.6, 0.6, 0.6]))
