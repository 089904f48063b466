import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sable_notch.mapping import Point, read_grid, write_grid
from sable_notch.model import ModelError
from sable_notch.spectrum import sndr_db
from synthetic import case

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "benches" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

SAMPLES = 65536
TONE_BIN = 4969


def sine(amplitude, samples=SAMPLES, tone_bin=TONE_BIN):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(samples) / samples)


# inputs

def test_missing_model_parameters_fail_with_the_path_and_the_remedy(tmp_path):
    with pytest.raises(plots.PlotError, match=r"model parameters at tt: .*none/spec/model/tt/model\.params is missing.*--run-model"):
        plots.main(["--run", str(tmp_path / "none"), "--plots", "level", "--out", str(tmp_path / "doc")])
    assert not (tmp_path / "doc").exists()


def test_missing_grid_fails_from_the_command_line_and_writes_nothing(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet_plots.py"), "--plots", "mapping",
                          "--grid", str(tmp_path / "grid.csv"), "--out", str(tmp_path / "doc")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "test-code grid" in run.stderr and "grid.csv is missing" in run.stderr
    assert not (tmp_path / "doc").exists()


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(plots.PlotError, match="unknown plots spectra"):
        plots.main(["--plots", "spectra", "--out", str(tmp_path)])


def test_params_argument_needs_a_corner_and_a_file():
    assert plots.parse_params(["ss_hot=a/model.params"]) == {"ss_hot": Path("a/model.params")}
    with pytest.raises(plots.PlotError, match="CORNER=FILE"):
        plots.parse_params(["a/model.params"])


# measurements

@pytest.mark.parametrize("sndr_by_corner", [{"tt": 60.5, "ss_hot": 58.1}, {"ss_hot": 58.1, "tt": 60.5}])
def test_worst_corner_is_the_least_sndr_in_either_order(sndr_by_corner):
    assert plots.worst_corner(sndr_by_corner) == "ss_hot"


def test_full_scale_sine_reads_0_dbfs_and_half_scale_minus_6():
    assert plots.spectrum_dbfs(sine(1.0))[TONE_BIN] == pytest.approx(0.0, abs=0.01)
    assert plots.spectrum_dbfs(sine(0.5))[TONE_BIN] == pytest.approx(-6.02, abs=0.01)


def test_grid_reads_back_and_a_fractional_code_fails(tmp_path):
    points = [Point(-1.5, -15.0, 611, 448293.25), Point(np.float64(1.5), 15.0, 630, np.float64(461943.125))]
    assert read_grid(write_grid(points, tmp_path / "grid.csv")) == points
    assert len(read_grid(case("mapping_grid.csv"))) == 4
    with pytest.raises(ModelError, match="line 3 is garbled"):
        read_grid(case("mapping_grid_garbled.csv"))


# plots

def test_synthetic_spectrum_plot_writes_a_small_png_640_px_wide(tmp_path):
    from PIL import Image

    rng = np.random.default_rng(7)
    bits = np.sign(sine(0.5) + rng.uniform(-1, 1, SAMPLES))
    path = tmp_path / "spectrum.png"
    plots.spectrum_plot([("synthetic", bits, sndr_db(bits))], path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.width == 640
