import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sable_notch.waveform import WaveformError
from synthetic import case, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lfsr_post import crossings, edge_timing, mismatches  # noqa: E402

POST = Path(__file__).resolve().parent.parent / "benches/lfsr_post.py"
VDD = 1.8
PERIOD = 1 / 6e6


def ramps(corners):
    """A piecewise-linear signal from (time, value) corners, sampled every 10 ps."""
    time = np.arange(0, corners[-1][0], 10e-12)
    return time, np.interp(time, *zip(*corners))


def clock_and_dither(rise_delay, rise_ramp, fall_delay, fall_ramp, clk_ramp=1e-9):
    """clk rising at PERIOD and 2 PERIOD with rail-to-rail ramps; dither rises after the first and falls after the second."""
    clk_corners, dither_corners = [(0, 0)], [(0, 0)]
    for edge in (1, 2):
        start = edge * PERIOD
        clk_corners += [(start, 0), (start + clk_ramp, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + clk_ramp, 0)]
    middle = PERIOD + clk_ramp / 2 + rise_delay
    dither_corners += [(middle - rise_ramp / 2, 0), (middle + rise_ramp / 2, VDD)]
    middle = 2 * PERIOD + clk_ramp / 2 + fall_delay
    dither_corners += [(middle - fall_ramp / 2, VDD), (middle + fall_ramp / 2, 0)]
    clk_corners.append((3 * PERIOD, 0))
    dither_corners.append((3 * PERIOD, 0))
    time, clk = ramps(clk_corners)
    return time, clk, np.interp(time, *zip(*dither_corners))


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, True) == pytest.approx([0.25])
    assert crossings(time, values, 0.25, False) == pytest.approx([2.75])


def test_edge_timing_known_answer():
    time, clk, dither = clock_and_dither(0.5e-9, 0.6e-9, 0.3e-9, 0.25e-9)
    figures = edge_timing(time, clk, dither, VDD)
    assert figures["clk_to_dither_rise_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["clk_to_dither_fall_ns"] == pytest.approx(0.3, abs=1e-3)
    # a linear ramp spends 80% of its length between 10% and 90%
    assert figures["dither_rise_ns"] == pytest.approx(0.48, abs=1e-3)
    assert figures["dither_fall_ns"] == pytest.approx(0.2, abs=1e-3)


def test_dither_without_edges_is_refused():
    time, clk, _ = clock_and_dither(0.5e-9, 0.6e-9, 0.3e-9, 0.25e-9)
    with pytest.raises(WaveformError, match="never rises"):
        edge_timing(time, clk, np.zeros_like(time), VDD)


def test_dither_before_any_clock_is_refused():
    time, clk, dither = clock_and_dither(0.5e-9, 0.6e-9, 0.3e-9, 0.25e-9)
    with pytest.raises(WaveformError, match="no clk edge"):
        edge_timing(time, np.zeros_like(clk), dither, VDD)


def test_mismatches_count_wrong_and_weak_bits():
    expected = np.array([0, 1, 1, 0])
    assert mismatches(VDD * expected, expected, VDD) == 0
    assert mismatches(VDD * np.array([0, 1, 0, 0]), expected, VDD) == 1
    assert mismatches(np.array([0, 0.8 * VDD, VDD, 0]), expected, VDD) == 1


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=120)


def test_missing_waveform_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(case("garbled.txt"), tmp_path / "lfsr.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "error:" in done.stderr


def test_flat_dither_fails(tmp_path):
    time = np.arange(0, 7e-6, 1e-9)
    clk = np.where((time * 6e6) % 1 < 0.5, VDD, 0.0)
    write_wrdata(tmp_path / "lfsr.txt", {"time": time, "v(clk)": clk, "v(dither)": np.zeros_like(time)})
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "never rises" in done.stderr
    assert "lfsr_mismatches" not in done.stdout
