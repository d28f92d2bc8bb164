import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases as case  # noqa: E402

PLOTS = ["vref_temperature.png", "enable_tt.png", "enable_ss_cold.png", "enable_ff_hot.png",
         "modestep.png", "psrr.png", "noise.png"]
# README picture, bytes
LARGEST = 60_000


def plots(spec, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(spec), str(out)],
                          capture_output=True, text=True)


def test_every_plot_is_written(tmp_path):
    result = plots(case.PLOT_FOLDER, tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        assert 0 < (tmp_path / name).stat().st_size < LARGEST, name


@pytest.mark.parametrize("name", ["model_curve.dat", "noise_curve.dat"])
def test_missing_model_file_fails(tmp_path, name):
    spec = tmp_path / "spec"
    shutil.copytree(case.PLOT_FOLDER, spec)
    missing = spec / "model" / "ff_hot_mode_1" / name
    missing.unlink()
    result = plots(spec, tmp_path)
    assert result.returncode != 0
    assert f"cannot read {missing}" in result.stderr


def test_plot_cases_are_current():
    generated = case.plot_cases()
    stored = {path.relative_to(case.PLOT_FOLDER).as_posix() for path in case.PLOT_FOLDER.rglob("*.dat")}
    assert stored == set(generated)
    for name, text in generated.items():
        assert (case.PLOT_FOLDER / name).read_text() == text, name
        assert text.startswith(case.STAMP)
