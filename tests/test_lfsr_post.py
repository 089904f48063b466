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
from lfsr_post import crossings, edge_timing, mismatches, phi2d_margin, source_delay_error  # noqa: E402

POST = Path(__file__).resolve().parent.parent / "benches/lfsr_post.py"
VDD = 1.8
PERIOD = 1 / 6e6


def ramps(corners):
    """A piecewise-linear signal from (time, value) corners, sampled every 10 ps."""
    time = np.arange(0, corners[-1][0], 10e-12)
    return time, np.interp(time, *zip(*corners))


def clock_edges(clk_ramp=1e-9, clocks=3):
    """clk rising at PERIOD, 2 PERIOD, ... and falling half a clock later, with rail-to-rail ramps."""
    corners = [(0, 0)]
    for edge in range(1, clocks):
        start = edge * PERIOD
        corners += [(start, 0), (start + clk_ramp, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + clk_ramp, 0)]
    corners.append((clocks * PERIOD, 0))
    return corners


def falling(edge, clk_ramp=1e-9):
    """Half-vdd crossing of the falling clk edge after rising edge number edge."""
    return edge * PERIOD + PERIOD / 2 + clk_ramp / 2


def clock_and_dither(rise_delay, rise_ramp, fall_delay, fall_ramp, clk_ramp=1e-9):
    """dither rising after the first falling clk edge and falling after the second."""
    dither_corners = [(0, 0)]
    middle = falling(1, clk_ramp) + rise_delay
    dither_corners += [(middle - rise_ramp / 2, 0), (middle + rise_ramp / 2, VDD)]
    middle = falling(2, clk_ramp) + fall_delay
    dither_corners += [(middle - fall_ramp / 2, VDD), (middle + fall_ramp / 2, 0)]
    dither_corners.append((3 * PERIOD, 0))
    time, clk = ramps(clock_edges(clk_ramp))
    return time, clk, np.interp(time, *zip(*dither_corners))


def plate_and_phase(moves, phi2d_delays, dither_delay=0.5e-9, step=0.8, ramp=2e-9):
    """dith stepping by step volts at each launch plus its move delay, over ramp; phi2d rising after each launch.

    The dither rises after the first falling edge and falls after the second, so each edge launches one change.
    """
    time, clk, dither = clock_and_dither(dither_delay, 0.2e-9, dither_delay, 0.2e-9)
    dith_corners, phi2d_corners, level = [(0, 0.5)], [(0, 0)], 0.5
    for edge, (move, phi2d) in enumerate(zip(moves, phi2d_delays), 1):
        launch = falling(edge)
        target = level + step if edge == 1 else level - step
        dith_corners += [(launch + move, level), (launch + move + ramp, target)]
        level = target
        middle = launch + phi2d
        phi2d_corners += [(middle - 0.5e-9, 0), (middle + 0.5e-9, VDD), (middle + 50e-9, VDD), (middle + 51e-9, 0)]
    dith_corners.append((time[-1], level))
    phi2d_corners.append((time[-1], 0))
    return (time, clk, dither, np.interp(time, *zip(*dith_corners)), np.interp(time, *zip(*phi2d_corners)),
            np.ones_like(time))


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
    with pytest.raises(WaveformError, match="no falling clk edge"):
        edge_timing(time, np.zeros_like(clk), dither, VDD)


def test_dither_launched_on_the_rising_edge_is_refused():
    # half a clock late against the falling edge, as a rising-edge LFSR would be
    time, clk, dither = clock_and_dither(0.5e-9 + PERIOD / 2, 0.6e-9, 0.3e-9 + PERIOD / 2, 0.25e-9)
    with pytest.raises(WaveformError, match="after the last falling clk edge"):
        edge_timing(time, clk, dither, VDD)


@pytest.mark.parametrize("rise, fall, worst", [(0.7, 0.5, 0.3), (0.9, 0.45, 0.3), (0.6, 0.2, 0.0)])
def test_source_delay_error_takes_the_worse_edge(rise, fall, worst):
    # replayed rise 0.6 ns and fall 0.2 ns: the fall is worse in the first case, the rise in the
    # second, and a swap of the two delays would read 0.4 ns in the third
    timing = {"clk_to_dither_rise_ns": rise, "clk_to_dither_fall_ns": fall}
    replayed = {1: 0.6, 0: 0.2} if rise != 0.9 else {1: 0.6, 0: 0.5}
    assert source_delay_error(timing, replayed) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("moves, phi2d_delays, least", [
    ((0.8e-9, 1.2e-9), (10e-9, 8e-9), 8e-9 - 1.2e-9),
    ((1.2e-9, 0.8e-9), (8e-9, 10e-9), 8e-9 - 1.2e-9),
    ((0.8e-9, 0.8e-9), (10e-9, 10e-9), 10e-9 - 0.8e-9),
])
def test_phi2d_margin_known_answer(moves, phi2d_delays, least):
    # 0.8 V over 2 ns leaves a 5 mV band in 12.5 ps; the least of the two changes is taken in both orders
    time, clk, dither, dith, phi2d, enabled = plate_and_phase(moves, phi2d_delays)
    margin = phi2d_margin(time, clk, dither, dith, phi2d, enabled, VDD)
    assert margin == pytest.approx(1e9 * least - 0.0125, abs=2e-3)


def test_phi2d_margin_ignores_a_move_under_5_mv():
    time, clk, dither, dith, phi2d, enabled = plate_and_phase((0.8e-9, 0.8e-9), (10e-9, 10e-9))
    launch = falling(1)
    dith = dith + np.where((time > launch + 0.1e-9) & (time < launch + 0.3e-9), 4e-3, 0.0)
    assert phi2d_margin(time, clk, dither, dith, phi2d, enabled, VDD) == pytest.approx(9.1875, abs=2e-3)


def test_phi2d_margin_goes_negative_for_a_late_move():
    time, clk, dither, dith, phi2d, enabled = plate_and_phase((12e-9, 0.8e-9), (10e-9, 10e-9))
    assert phi2d_margin(time, clk, dither, dith, phi2d, enabled, VDD) == pytest.approx(-2.0125, abs=2e-3)


def test_phi2d_margin_skips_changes_while_the_clock_generator_is_parked():
    # The second change gives 1.2 ns with the generator running. Launched with it parked, it is
    # skipped rather than refused for its missing phi2d, which leaves a rise alone.
    time, clk, dither, dith, phi2d, enabled = plate_and_phase((0.8e-9, 8.8e-9), (10e-9, 10e-9))
    parked = np.where(time > falling(2) - 10e-9, 0.0, 1.0)
    with pytest.raises(WaveformError, match="both rise and fall"):
        phi2d_margin(time, clk, dither, dith, phi2d * parked, parked, VDD)
    assert phi2d_margin(time, clk, dither, dith, phi2d, enabled, VDD) == pytest.approx(1.1875, abs=2e-3)


def test_phi2d_margin_without_a_move_or_phi2d_is_refused():
    time, clk, dither, dith, phi2d, enabled = plate_and_phase((0.8e-9, 0.8e-9), (10e-9, 10e-9))
    with pytest.raises(WaveformError, match="dith does not move"):
        phi2d_margin(time, clk, dither, np.full_like(dith, 0.5), phi2d, enabled, VDD)
    with pytest.raises(WaveformError, match="phi2d does not rise"):
        phi2d_margin(time, clk, dither, dith, np.zeros_like(phi2d), enabled, VDD)
    with pytest.raises(WaveformError, match="both rise and fall"):
        phi2d_margin(time, clk, np.zeros_like(dither), dith, phi2d, enabled, VDD)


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


def test_record_without_the_plate_net_fails(tmp_path):
    # a whole sequence run whose dither rises after falling edge 22 and falls after 23
    clk_corners, first = [(0, 0)], 250e-9
    for edge in range(43):
        start = first + edge * PERIOD
        clk_corners += [(start, 0), (start + 1e-9, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + 1e-9, 0)]
    rise, fall = first + 22.5 * PERIOD + 1e-9, first + 23.5 * PERIOD + 1e-9
    dither_corners = [(0, 0), (rise, 0), (rise + 0.5e-9, VDD), (fall, VDD), (fall + 0.5e-9, 0), (7.2e-6, 0)]
    time = np.arange(0, 7.1e-6, 0.1e-9)
    clk, dither = np.interp(time, *zip(*clk_corners)), np.interp(time, *zip(*dither_corners))
    write_wrdata(tmp_path / "lfsr.txt", {"time": time, "v(clk)": clk, "v(dither)": dither})
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no column dith;" in done.stderr
    assert "dither_phi2d_margin_ns" not in done.stdout


def test_flat_dither_fails(tmp_path):
    time = np.arange(0, 7e-6, 1e-9)
    clk = np.where((time * 6e6) % 1 < 0.5, VDD, 0.0)
    write_wrdata(tmp_path / "lfsr.txt", {"time": time, "v(clk)": clk, "v(dither)": np.zeros_like(time)})
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "never rises" in done.stderr
    assert "lfsr_mismatches" not in done.stdout
