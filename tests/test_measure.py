import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "measure"), str(CASES)]

import box_tc  # noqa: E402
import make_cases as case  # noqa: E402
import settling  # noqa: E402
from waveform import MeasureError, read_columns  # noqa: E402

# linear interpolation between 50 ns samples, us
TIME_TOLERANCE = 1e-3


def signoff(tmp_path, script, default_name, file_name, *options):
    # run as a bench post command
    if file_name is not None:
        shutil.copy(CASES / file_name, tmp_path / default_name)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(ROOT / "measure" / script), *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    key, value = result.stdout.rstrip("\n").split(" = ")
    assert "\n" not in result.stdout.rstrip("\n") and key == name
    return float(value)


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


def tc(tmp_path, file_name, *options):
    return signoff(tmp_path, "box_tc.py", "tempco.dat", file_name, *options)


def settle(tmp_path, file_name, *options):
    return signoff(tmp_path, "settling.py", "settling.dat", file_name, *options)


# box TC, expected values

def parabola_tc():
    # grid -40..125 step 1: mean of (T - PEAK)^2 is variance plus offset squared
    count = 166
    mean_square = (count ** 2 - 1) / 12 + (case.CENTRE - case.PEAK) ** 2
    far = max(case.HIGH - case.PEAK, case.PEAK - case.LOW)
    return case.CURVATURE * far ** 2 / ((1 - case.CURVATURE * mean_square) * 165) * 1e6


def cubic_tc():
    # extrema at CENTRE -+ EXTREMUM, odd powers average to zero on the symmetric grid
    return case.CUBIC * 4 / 3 * case.EXTREMUM ** 3 / 165 * 1e6


def exponential_settle(amplitude, tau=case.TAU, length=case.END - case.EDGE):
    # |A| (exp(-x/tau) - E) = BAND |1 + A E|, E = exp(-length/tau)
    tail = math.exp(-length / tau)
    return -tau * math.log(tail + case.BAND * abs(1 + amplitude * tail) / abs(amplitude)) * 1e6


# box TC

@pytest.mark.parametrize("file_name", ["tempco_parabola.dat", "tempco_parabola_descending.dat",
                                       "tempco_parabola_wide.dat"])
def test_parabola(tmp_path, file_name):
    assert figure(tc(tmp_path, file_name), "tc_ppm") == pytest.approx(parabola_tc(), rel=1e-5)


def test_cubic(tmp_path):
    assert figure(tc(tmp_path, "tempco_cubic.dat"), "tc_ppm") == pytest.approx(cubic_tc(), rel=1e-5)


def test_cubic_direct():
    temperature, vref = read_columns(CASES / "tempco_cubic.dat", ["temp-sweep", "v(vref)"])
    assert box_tc.box_tc(temperature, vref) == pytest.approx(cubic_tc(), rel=1e-8)
    # endpoints alone would give a far smaller box
    assert box_tc.box_tc(temperature[[0, 1, -1]], vref[[0, 1, -1]]) < cubic_tc() / 10


def test_rising_and_falling_agree(tmp_path):
    rising = figure(tc(tmp_path, "tempco_rising.dat"), "tc_ppm")
    falling = figure(tc(tmp_path, "tempco_falling.dat"), "tc_ppm")
    assert rising == pytest.approx(case.SLOPE * 1e6, rel=1e-5)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_ends_within_tolerance(tmp_path):
    # span divisor stays 165 K; grid mean is CENTRE
    expected = case.SLOPE * (case.NEAR_HIGH - case.NEAR_LOW) / 165 * 1e6
    assert figure(tc(tmp_path, "tempco_near_ends.dat"), "tc_ppm") == pytest.approx(expected, rel=1e-5)


def test_range_and_name_options(tmp_path):
    low, high = 0.0, 100.0
    mean = case.VREF * (1 + case.SLOPE * ((low + high) / 2 - case.CENTRE))
    expected = case.VREF * case.SLOPE * (high - low) / (mean * (high - low)) * 1e6
    result = tc(tmp_path, "tempco_rising.dat", "--low", "0", "--high", "100", "--name", "tc_core_ppm")
    assert figure(result, "tc_core_ppm") == pytest.approx(expected, rel=1e-5)


def test_column_options(tmp_path):
    failure(tc(tmp_path, "tempco_other_column.dat"))
    result = tc(tmp_path, "tempco_other_column.dat", "--temperature", "temp-sweep", "--output", "v(out)")
    assert figure(result, "tc_ppm") == pytest.approx(case.SLOPE * 1e6, rel=1e-5)


def test_explicit_path(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "box_tc.py"),
                             str(CASES / "tempco_rising.dat")], cwd=ROOT, capture_output=True,
                            text=True, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert figure(result, "tc_ppm") == pytest.approx(case.SLOPE * 1e6, rel=1e-5)


@pytest.mark.parametrize("file_name, message", [
    ("tempco_short_high.dat", "does not cover"),
    ("tempco_short_low.dat", "does not cover"),
    ("tempco_two_points.dat", "points"),
    ("tempco_repeated.dat", "not monotonic"),
    ("tempco_text_line.dat", ":51:"),
    ("tempco_nan.dat", ":51:"),
    ("tempco_ragged.dat", ":51:"),
    ("tempco_other_column.dat", "missing"),
    ("tempco_header_only.dat", "no data"),
    ("empty.dat", "no header"),
    ("settle_rise.dat", "missing"),
])
def test_tempco_failures(tmp_path, file_name, message):
    assert message in failure(tc(tmp_path, file_name))


def test_tempco_missing_inputs(tmp_path):
    assert "cannot read" in failure(tc(tmp_path, None))
    (tmp_path / "tempco.dat").write_bytes(b"")
    assert "no header" in failure(tc(tmp_path, None))
    (tmp_path / "tempco.dat").write_bytes(b"\xff\xfe\x00binary")
    failure(tc(tmp_path, None))
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "box_tc.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert "SIGNOFF_DIR" in failure(result)
    failure(tc(tmp_path, "tempco_rising.dat", "--unknown"))
    failure(tc(tmp_path, "tempco_rising.dat", "--low", "125", "--high", "-40"))


def test_non_positive_mean():
    temperature = case.sweep()
    with pytest.raises(MeasureError):
        box_tc.box_tc(temperature, -case.line(temperature))


# settling

def test_rise(tmp_path):
    expected = exponential_settle(-1)
    assert figure(settle(tmp_path, "settle_rise.dat"), "t_settle_us") == pytest.approx(
        expected, abs=TIME_TOLERANCE)


def test_overshoot(tmp_path):
    expected = exponential_settle(case.OVERSHOOT)
    assert figure(settle(tmp_path, "settle_overshoot.dat"), "t_settle_us") == pytest.approx(
        expected, abs=TIME_TOLERANCE)
    # from above and from below differ by tau * ln(1 / OVERSHOOT)
    assert exponential_settle(-1) - expected == pytest.approx(
        case.TAU * 1e6 * math.log(1 / case.OVERSHOOT), abs=TIME_TOLERANCE)


def test_late_exit(tmp_path):
    # exit on the recovering flank of the dip, not the first entry
    half_width = (case.DIP_END - case.DIP_START) / 2
    expected = (case.DIP_END - half_width * case.BAND * case.VREF / case.DEPTH - case.EDGE) * 1e6
    first_entry = (case.RAMP * (1 - case.BAND)) * 1e6
    measured = figure(settle(tmp_path, "settle_late_exit.dat"), "t_settle_us")
    assert measured == pytest.approx(expected, abs=1e-6)
    assert abs(measured - first_entry) > 10


def test_inside_band(tmp_path):
    assert figure(settle(tmp_path, "settle_inside_band.dat"), "t_settle_us") == 0


def test_options(tmp_path):
    expected = exponential_settle(-1)
    # edge level at 10% of the enable swing: 0.4 us earlier
    result = settle(tmp_path, "settle_rise.dat", "--fraction", "0.1")
    assert figure(result, "t_settle_us") == pytest.approx(expected + 0.4, abs=TIME_TOLERANCE)
    # wider band
    tail = math.exp(-(case.END - case.EDGE) / case.TAU)
    wide = -case.TAU * math.log(tail + 0.01 * (1 - tail)) * 1e6
    result = settle(tmp_path, "settle_rise.dat", "--band-percent", "1", "--name", "t_start_us")
    assert figure(result, "t_start_us") == pytest.approx(wide, abs=TIME_TOLERANCE)
    # explicit columns
    result = settle(tmp_path, "settle_other_column.dat", "--time", "time", "--output", "v(vref)",
                    "--edge", "v(enable)")
    assert figure(result, "t_settle_us") == pytest.approx(expected, abs=TIME_TOLERANCE)
    # hold longer than the record after settling
    assert "not settled" in failure(settle(tmp_path, "settle_rise.dat", "--hold-minimum-us", "40"))
    assert "not settled" in failure(settle(tmp_path, "settle_rise.dat", "--hold-fraction", "0.8"))
    figure(settle(tmp_path, "settle_rise.dat", "--hold-minimum-us", "30"), "t_settle_us")


def test_recovery_edges(tmp_path):
    recovery = exponential_settle(-1, case.RECOVERY_TAU, case.RECOVERY_END - case.REENABLE)
    expected = {
        (): case.REENABLE - case.EDGE,
        ("--edge-number", "2"): 0.0,
        ("--falling",): case.REENABLE - case.FALL,
    }
    for options, offset in expected.items():
        result = settle(tmp_path, "settle_recovery.dat", *options)
        assert figure(result, "t_settle_us") == pytest.approx(offset * 1e6 + recovery, abs=TIME_TOLERANCE)
    assert "missing" in failure(settle(tmp_path, "settle_recovery.dat", "--falling", "--edge-number", "2"))
    assert "missing" in failure(settle(tmp_path, "settle_recovery.dat", "--edge-number", "3"))


def test_window(tmp_path):
    # first rise judged up to 38 us after its edge, before the enable falls
    window = 38e-6
    expected = exponential_settle(-1, case.TAU, window)
    result = settle(tmp_path, "settle_recovery.dat", "--window-us", "38")
    assert figure(result, "t_settle_us") == pytest.approx(expected, abs=TIME_TOLERANCE)
    # without the window the fall and the re-enable count
    assert figure(settle(tmp_path, "settle_recovery.dat"), "t_settle_us") > 50
    # re-enable, window inside the record
    recovery = exponential_settle(-1, case.RECOVERY_TAU, 25e-6)
    result = settle(tmp_path, "settle_recovery.dat", "--edge-number", "2", "--window-us", "25")
    assert figure(result, "t_settle_us") == pytest.approx(recovery, abs=TIME_TOLERANCE)
    # window past the end of the record
    assert "before the" in failure(settle(tmp_path, "settle_recovery.dat", "--edge-number", "2",
                                          "--window-us", "40"))
    failure(settle(tmp_path, "settle_recovery.dat", "--window-us", "0"))


def test_drift(tmp_path):
    assert "drift" in failure(settle(tmp_path, "settle_drift.dat"))
    # creep alone sets the exit: CREEP * (1 - x / span) = BAND * final
    span = case.END - case.EDGE
    final = case.VREF * (1 - math.exp(-span / case.FAST_TAU)) + case.CREEP
    expected = span * (1 - case.BAND * final / case.CREEP) * 1e6
    result = settle(tmp_path, "settle_drift.dat", "--drift-fraction", "0.9")
    assert figure(result, "t_settle_us") == pytest.approx(expected, abs=1e-6)


def test_rise_direct():
    time, vref, enable = read_columns(CASES / "settle_rise.dat", ["time", "v(vref)", "v(en)"])
    assert settling.settling_time(time, vref, enable) * 1e6 == pytest.approx(
        exponential_settle(-1), abs=TIME_TOLERANCE)
    # swapped edge: enable low from the end backwards
    with pytest.raises(MeasureError):
        settling.settling_time(time, vref, enable, falling=True)
    with pytest.raises(MeasureError):
        settling.settling_time(time, 0 * vref, enable)


@pytest.mark.parametrize("file_name, message", [
    ("settle_unsettled.dat", "not settled"),
    ("settle_no_edge.dat", "missing"),
    ("settle_other_column.dat", "missing"),
    ("settle_text_line.dat", ":301:"),
    ("settle_repeated.dat", "not increasing"),
    ("tempco_rising.dat", "missing"),
    ("empty.dat", "no header"),
])
def test_settling_failures(tmp_path, file_name, message):
    assert message in failure(settle(tmp_path, file_name))


def test_settling_missing_inputs(tmp_path):
    assert "cannot read" in failure(settle(tmp_path, None))
    (tmp_path / "settling.dat").write_bytes(b"")
    failure(settle(tmp_path, None))
    failure(settle(tmp_path, "settle_rise.dat", "--fraction", "1.5"))
    failure(settle(tmp_path, "settle_rise.dat", "--edge-number", "0"))
    failure(settle(tmp_path, "settle_rise.dat", "--band-percent", "x"))


# reader and generated files

def test_reader_skips_comments_and_picks_by_name(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("# comment\n v(en)   time  v(vref)\n\n 1 0 0.5\n# note\n 2 1e-6 0.6\n")
    time, vref = read_columns(path, ["time", "v(vref)"])
    assert list(time) == [0, 1e-6] and list(vref) == [0.5, 0.6]
    path.write_text(" time v(vref) v(vref)\n 0 1 1\n")
    with pytest.raises(MeasureError, match="repeated"):
        read_columns(path, ["time", "v(vref)"])
    path.write_text(" time v(vref)\n 0 inf\n")
    with pytest.raises(MeasureError, match="finite"):
        read_columns(path, ["time", "v(vref)"])


def test_cases_are_current():
    generated = case.cases()
    stored = {path.name for path in CASES.glob("*.dat")}
    assert stored == set(generated)
    for name, text in generated.items():
        assert (CASES / name).read_text() == text, name
        assert text.startswith(case.STAMP)
