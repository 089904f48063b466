import subprocess
import sys

import numpy as np
import pytest

from sable_notch.ports import clock
from sable_notch.testmode import (PORTS, PhaseEnds, Threshold, growth_points, half_cycle_peaks, hold_differences,
                                  oscillation_hz, phase_end_record, phase_ends, swing_pct, threshold_error_mv,
                                  threshold_interval)
from sable_notch.waveform import WaveformError, read
from synthetic import case, steps, write_signals

PERIOD, FIRST_RISE = clock(PORTS)
FIRST_CLOCK, CLOCKS = 3, 40
WINDOW = range(FIRST_CLOCK, FIRST_CLOCK + CLOCKS)
TOTAL = FIRST_CLOCK + CLOCKS + 2
THRESHOLD = 0.8


def rise(n):
    return FIRST_RISE + n * PERIOD


def fall(n):
    return rise(n) + PERIOD / 2


def square(amplitude, phase):
    return amplitude * np.sign(np.sin(2 * np.pi * (np.arange(TOTAL) + 0.5) / 13 + phase))


# x1: runs of +-0.14 V with one 0.20 V state in the window's first half and 0.39 V before the window
X1 = square(0.14, 0.0)
X1[15], X1[1] = 0.20, 0.39
# x2: runs of +-0.20 V with one -0.24 V state in the second half, and two states near the threshold
X2 = square(0.20, -1.0)
X2[37], X2[16], X2[20] = -0.24, 0.0011, 0.0035
# held differences 0.4 mV either side of x2; y follows them against a threshold of 2 mV
HELD = X2 + 0.0004 * (-1.0) ** np.arange(TOTAL)
HELD[16], HELD[20] = 0.0015, 0.0031
Y = np.where(HELD > 0.002, 1.0, -1.0)
DITHER = np.where(np.sin(np.arange(TOTAL) * 2.1) > 0, 1.0, -1.0)
# vcm moves every half clock, so states read against a fixed 0.9 V come out wrong
VCM_PHI2 = 0.9 + 0.003 * np.cos(np.arange(TOTAL))
VCM_PHI1 = 0.9 - 0.002 * np.cos(0.7 * np.arange(TOTAL))


def test_sign_changes_of_the_cases():
    assert X1[14] > 0 and X1[16] > 0 and X2[15] > 0 and X2[21] > 0 and X2[36] < 0 and X2[38] < 0
    others = np.delete(HELD, [16, 20])
    assert np.all(np.abs(others) > 0.1)


def pulses(bits, start, stop):
    """A 1.8 V pulse from start(n) to stop(n) for every clock n whose bit is +1."""
    edges, levels = [], []
    for n, bit in enumerate(bits):
        if bit > 0:
            edges += [start(n), stop(n)]
            levels += [1.8, 0.0]
    return steps(edges, levels, 0.0)


def clocked_file(path, stop_s=None, columns=None):
    """A test-mode record on the benches' clock.

    States change 0.5 ns before each edge, to a decoy 0.1 V away in the half clock where they are not
    taken, y is high from 20 ns before to 10 ns after the next rising edge, the dither from 30 ns to
    0.5 ns before it, and gp - gn holds its difference until 60 ps after latchc rises, then kicks.
    """
    vcm_edges, vcm_levels, v1_edges, v1_levels, v2_edges, v2_levels = [], [], [], [], [], []
    gp_edges, gp_levels, sampler_edges, sampler_levels = [], [], [], []
    for n in range(TOTAL - 1):
        vcm_edges += [rise(n) - 0.5e-9, fall(n) - 0.5e-9]
        vcm_levels += [VCM_PHI1[n], VCM_PHI2[n + 1]]
        v1_edges += [rise(n) - 0.5e-9, fall(n) - 0.5e-9]
        v1_levels += [VCM_PHI1[n] + X1[n] + 0.1, VCM_PHI2[n + 1] + X1[n + 1]]
        v2_edges += [rise(n) - 0.5e-9, fall(n) - 0.5e-9]
        v2_levels += [VCM_PHI1[n] + X2[n], VCM_PHI2[n + 1] + X2[n] - 0.1]
        gp_edges += [rise(n) + 5e-9, fall(n) + 3.05e-9]
        gp_levels += [0.9 + HELD[n], 0.9 - 0.3 * Y[n]]
        sampler_edges += [fall(n) + 3e-9, rise(n + 1) + 3e-9]
        sampler_levels += [1.8, 0.0]
    signals = {
        "v(y)": pulses(Y, lambda n: rise(n + 1) - 20e-9, lambda n: rise(n + 1) + 10e-9),
        "v1": steps(v1_edges, v1_levels, VCM_PHI2[0] + X1[0]),
        "v2": steps(v2_edges, v2_levels, VCM_PHI2[0]),
        "v(vcm)": steps(vcm_edges, vcm_levels, VCM_PHI2[0]),
        "v(dither)": pulses(DITHER, lambda n: rise(n + 1) - 30e-9, lambda n: rise(n + 1) - 0.5e-9),
        "latchc": steps(sampler_edges, sampler_levels, 0.0, ramp=0.2e-9),
        "gp": steps(gp_edges, gp_levels, 0.9),
        "gn": steps([], [], 0.9),
    }
    if columns is not None:
        signals = {name: signal for name, signal in signals.items() if name in columns}
    return write_signals(path, signals, stop_s or rise(TOTAL - 1))


@pytest.fixture(scope="module")
def record_file(tmp_path_factory):
    return read(clocked_file(tmp_path_factory.mktemp("testmode") / "record.txt"))


def window_ends():
    return phase_ends(PERIOD, FIRST_RISE, FIRST_CLOCK, CLOCKS)


def test_clock_of_the_benches():
    assert PERIOD == pytest.approx(166.6667e-9, rel=1e-9)
    assert FIRST_RISE == pytest.approx(10.5e-9, rel=1e-9)


def test_phase_ends_known_answer():
    ends = phase_ends(166.6667e-9, 10.5e-9, 200, 100)
    assert ends.clocks[0] == 200 and ends.clocks[-1] == 299 and ends.clocks.size == 100
    # clock 200 rises at 33.34384 us and falls half a period later; each state 1 ns before its edge
    assert ends.phi2_before[0] == pytest.approx(33.34284e-6, abs=1e-15)
    assert ends.phi1[0] == pytest.approx(33.42617335e-6, abs=1e-15)
    assert ends.phi2[0] == pytest.approx(33.5095067e-6, abs=1e-15)
    # the window ends 1 ns before clock 300 rises, inside the deck's 50.01 us
    assert ends.phi2[-1] == pytest.approx(50.00951e-6, abs=1e-15)
    assert np.allclose(ends.phi2_before[1:], ends.phi2[:-1], rtol=0, atol=1e-18)


@pytest.mark.parametrize("period, first_clock, clocks", [(0.0, 200, 100), (166.6667e-9, 200, 0),
                                                         (166.6667e-9, -1, 100)])
def test_phase_ends_refuse_a_bad_window(period, first_clock, clocks):
    with pytest.raises(WaveformError):
        phase_ends(period, 10.5e-9, first_clock, clocks)


def test_record_takes_each_state_at_the_end_of_its_phase(record_file):
    record = phase_end_record(record_file, window_ends(), THRESHOLD)
    assert list(record.clocks) == list(WINDOW)
    assert record.x1 == pytest.approx(X1[WINDOW], abs=1e-8)
    assert record.x2 == pytest.approx(X2[WINDOW], abs=1e-8)
    assert list(record.y) == list(Y[WINDOW])
    assert list(record.dither) == list(DITHER[WINDOW])


def test_record_one_clock_off_is_wrong(record_file):
    record = phase_end_record(record_file, phase_ends(PERIOD, FIRST_RISE, FIRST_CLOCK + 1, CLOCKS), THRESHOLD)
    assert list(record.y) != list(Y[WINDOW]) and list(record.dither) != list(DITHER[WINDOW])
    assert not np.allclose(record.x2, X2[WINDOW], atol=1e-3)


def test_record_at_the_edges_themselves_is_wrong(record_file):
    ends = phase_ends(PERIOD, FIRST_RISE, FIRST_CLOCK, CLOCKS, before_s=0.0)
    record = phase_end_record(record_file, ends, THRESHOLD)
    assert np.all(record.dither < 0)
    assert not np.allclose(record.x1, X1[WINDOW], atol=1e-3)


def test_record_with_the_phases_swapped_is_wrong(record_file):
    ends = window_ends()
    swapped = PhaseEnds(ends.clocks, ends.phi1 - PERIOD, ends.phi2_before, ends.phi1)
    record = phase_end_record(record_file, swapped, THRESHOLD)
    assert np.all(record.y < 0) and np.all(record.dither < 0)
    assert record.x1 == pytest.approx(X1[FIRST_CLOCK - 1:FIRST_CLOCK + CLOCKS - 1] + 0.1, abs=1e-8)


def test_record_cut_short_fails(tmp_path):
    waveform = read(clocked_file(tmp_path / "short.txt", stop_s=rise(FIRST_CLOCK + 16)))
    with pytest.raises(WaveformError, match="outside the record"):
        phase_end_record(waveform, window_ends(), THRESHOLD)


def test_record_without_the_dither_fails(tmp_path):
    waveform = read(clocked_file(tmp_path / "no_dither.txt", columns=("v(y)", "v1", "v2", "v(vcm)")))
    with pytest.raises(WaveformError, match="no column dither"):
        phase_end_record(waveform, window_ends(), THRESHOLD)


def test_swing_on_the_states_known_answer(record_file):
    record = phase_end_record(record_file, window_ends(), THRESHOLD)
    assert swing_pct(record.x1, 0.4) == pytest.approx(50.0, rel=1e-6)
    assert swing_pct(record.x2, 0.4) == pytest.approx(60.0, rel=1e-6)
    # a halved design swing doubles the share
    assert swing_pct(record.x2, 0.2) == pytest.approx(120.0, rel=1e-6)


def test_swing_both_signs():
    assert swing_pct([0.1, -0.2, 0.15], 0.4) == pytest.approx(50.0)
    assert swing_pct([-0.1, 0.2, -0.15], 0.4) == pytest.approx(50.0)


@pytest.mark.parametrize("states, swing_v", [([], 0.4), ([0.1, 0.2], 0.0), ([0.1, 0.2], -0.4)])
def test_swing_refuses_bad_input(states, swing_v):
    with pytest.raises(WaveformError):
        swing_pct(states, swing_v)


def test_growth_known_answer(record_file):
    record = phase_end_record(record_file, window_ends(), THRESHOLD)
    # x1 peaks at 0.20 V in the first half and 0.14 V in the second, x2 at 0.20 V and 0.24 V
    assert growth_points(record.x1, 0.4) == pytest.approx(-15.0, rel=1e-6)
    assert growth_points(record.x2, 0.4) == pytest.approx(10.0, rel=1e-6)


def test_half_cycle_peaks_known_answer():
    states = [0.05, 0.1, -0.2, -0.3, -0.1, 0.25, 0.12, -0.18, -0.02, 0.3]
    # the first and last runs are cut by the record and left out
    assert half_cycle_peaks(states, 0.4) == pytest.approx([75.0, 62.5, 45.0])
    assert half_cycle_peaks(-np.array(states), 0.4) == pytest.approx([75.0, 62.5, 45.0])


def test_half_cycle_peaks_need_a_whole_half_cycle():
    with pytest.raises(WaveformError, match="1 times"):
        half_cycle_peaks([0.1, 0.2, -0.1, -0.3], 0.4)


def level_file(path, rising, falling):
    """y high from 5 ns after the falling edge of each clock in rising to 5 ns after that of each in falling."""
    edges = sorted([(fall(n) + 5e-9, 1.8) for n in rising] + [(fall(n) + 5e-9, 0.0) for n in falling])
    signals = {"v(y)": steps([edge for edge, _ in edges], [level for _, level in edges], 0.0)}
    return read(write_signals(path, signals, rise(TOTAL - 1)))


def test_oscillation_counts_rising_edges_in_the_window(tmp_path):
    # unequal runs: 3 rising edges 26 clocks apart in the window, against 4 falling edges 36 clocks apart
    waveform = level_file(tmp_path / "levels.txt", [2, 10, 23, 36], [5, 17, 29, 41])
    ends = window_ends()
    assert oscillation_hz(waveform, "y", THRESHOLD, ends.phi2_before[0], ends.phi2[-1]) == pytest.approx(
        2 / (26 * PERIOD), rel=1e-6)
    swapped = level_file(tmp_path / "swapped.txt", [5, 17, 29, 41], [2, 10, 23, 36])
    assert oscillation_hz(swapped, "y", THRESHOLD, ends.phi2_before[0], ends.phi2[-1]) == pytest.approx(
        3 / (36 * PERIOD), rel=1e-6)


def test_too_few_edges(tmp_path):
    waveform = level_file(tmp_path / "few.txt", [2, 10, 23], [5, 17, 29])
    ends = window_ends()
    with pytest.raises(WaveformError, match="2 rising edges"):
        oscillation_hz(waveform, "y", THRESHOLD, ends.phi2_before[0], ends.phi2[-1])


def test_hold_differences_known_answer(record_file):
    assert hold_differences(record_file, window_ends(), THRESHOLD) == pytest.approx(HELD[WINDOW], abs=1e-8)


def test_hold_differences_need_one_sampler_edge_a_clock(tmp_path):
    waveform = read(clocked_file(tmp_path / "record.txt"))
    ends = window_ends()
    # a threshold above the sampler gate's swing finds no edge
    with pytest.raises(WaveformError, match="rises 0 times"):
        hold_differences(waveform, ends, 2.0)
    wide = PhaseEnds(ends.clocks, ends.phi2_before, ends.phi1 - PERIOD, ends.phi2)
    with pytest.raises(WaveformError, match="rises 2 times"):
        hold_differences(waveform, wide, THRESHOLD)


def test_threshold_interval_known_answer(record_file):
    ends = window_ends()
    record = phase_end_record(record_file, ends, THRESHOLD)
    interval = threshold_interval(hold_differences(record_file, ends, THRESHOLD), record.x2, record.y)
    assert interval.low == pytest.approx(0.0015, abs=1e-8)
    assert interval.high == pytest.approx(0.0031, abs=1e-8)
    assert interval.sampling_rms == pytest.approx(0.0004, rel=1e-5)


def test_threshold_interval_overlap_is_kept():
    interval = threshold_interval([0.003, -0.1, 0.001, 0.1], [0.0, 0.0, 0.0, 0.0], [-1, -1, 1, 1])
    assert (interval.low, interval.high) == (0.003, 0.001)


@pytest.mark.parametrize("differences, x2, y, message", [
    ([0.1, 0.2], [0.1, 0.2], [1, 1], "never toggles"),
    ([-0.1, -0.2], [-0.1, -0.2], [-1, -1], "never toggles"),
    ([0.1, -0.2], [0.1], [1, -1], "2 held differences, 1 states"),
    ([], [], [], "0 held differences"),
    ([0.1, -0.2], [0.1, -0.2], [1, 0], "must be"),
])
def test_threshold_interval_refuses_bad_input(differences, x2, y, message):
    with pytest.raises(WaveformError, match=message):
        threshold_interval(differences, x2, y)


def test_threshold_error_both_directions():
    interval = Threshold(0.0015, 0.0031, 0.0)
    assert threshold_error_mv(0.002, interval) == 0.0
    assert threshold_error_mv(0.0015, interval) == 0.0
    assert threshold_error_mv(0.0005, interval) == pytest.approx(1.0, rel=1e-9)
    assert threshold_error_mv(0.0051, interval) == pytest.approx(2.0, rel=1e-9)
    # decisions that overlap leave no threshold without an error
    overlapping = Threshold(0.003, 0.001, 0.0)
    assert threshold_error_mv(0.002, overlapping) == pytest.approx(1.0, rel=1e-9)


def run_testmode(path, *extra, first_clock=FIRST_CLOCK, clocks=CLOCKS):
    command = [sys.executable, "-m", "sable_notch.testmode", str(path), "--swing-v", "0.4", "--threshold",
               str(THRESHOLD), "--first-clock", str(first_clock), "--clocks", str(clocks), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    done = run_testmode(clocked_file(tmp_path / "record.txt"))
    assert done.returncode == 0, done.stderr
    lines = [line.split(" = ") for line in done.stdout.strip().split("\n")]
    assert [name for name, _ in lines] == ["swing_pct", "swing_pct", "growth_points", "growth_points", "osc_khz",
                                           "half_cycle_median_pct", "half_cycle_median_pct",
                                           "half_cycle_least_pct", "half_cycle_least_pct",
                                           "threshold_low_mv", "threshold_high_mv", "hold_sampling_rms_mv"]
    figures = [float(value) for _, value in lines]
    assert figures[:4] == pytest.approx([50.0, 60.0, -15.0, 10.0], rel=1e-6)
    # y pulses on every high clock, 20 ns before the rising edge that follows
    high = [n for n in WINDOW if Y[n] > 0]
    assert figures[4] == pytest.approx((len(high) - 1) / ((high[-1] - high[0]) * PERIOD) / 1e3, rel=1e-6)
    # every whole half-cycle peaks at 0.14 V (x1) or 0.20 V (x2)
    assert figures[5:9] == pytest.approx([35.0, 50.0, 35.0, 50.0], rel=1e-6)
    assert figures[9:] == pytest.approx([1.5, 3.1, 0.4], rel=1e-5)


def test_command_line_refuses_a_record_cut_short(tmp_path):
    # 16 of the window's 40 clocks
    done = run_testmode(clocked_file(tmp_path / "short.txt", stop_s=rise(FIRST_CLOCK + 16)))
    assert done.returncode != 0 and "outside the record" in done.stderr
    assert "swing_pct" not in done.stdout


def test_command_line_refuses_a_window_past_the_record(tmp_path):
    done = run_testmode(clocked_file(tmp_path / "record.txt"), clocks=CLOCKS + 3)
    assert done.returncode != 0 and "outside the record" in done.stderr


def test_command_line_fails_without_oscillation(tmp_path):
    path = write_signals(tmp_path / "stuck.txt", {name: steps([], [], level) for name, level in
                                                  (("v(y)", 0.0), ("v1", 1.0), ("v2", 0.7), ("v(vcm)", 0.9),
                                                   ("v(dither)", 0.0), ("latchc", 0.0), ("gp", 0.9), ("gn", 0.9))},
                         rise(TOTAL - 1))
    done = run_testmode(path)
    assert done.returncode != 0 and "error:" in done.stderr
    assert "swing_pct" not in done.stdout


def test_command_line_fails_without_the_hold_nodes(tmp_path):
    done = run_testmode(clocked_file(tmp_path / "no_hold.txt", columns=("v(y)", "v1", "v2", "v(vcm)", "v(dither)",
                                                                        "latchc")))
    assert done.returncode != 0 and "no column gp" in done.stderr


def test_command_line_fails_on_a_bad_clock_source(tmp_path):
    ports = tmp_path / "ports.inc"
    ports.write_text("* no clock here\n")
    done = run_testmode(clocked_file(tmp_path / "record.txt"), "--ports", str(ports))
    assert done.returncode != 0 and "period" in done.stderr


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "missing_field.txt", "garbled.txt"])
def test_command_line_bad_file(name):
    done = run_testmode(case(name))
    assert done.returncode != 0 and "error:" in done.stderr


def test_deck_writes_every_column_the_post_reads():
    deck = (PORTS.parent / "testmode.sp").read_text()
    written = [line.split()[2:] for line in deck.splitlines() if line.startswith("wrdata testmode.txt")]
    assert written == [["y", "v1", "v2", "vcm", "dither", "latchc", "gp", "gn"]]
    saved = [line for line in deck.splitlines() if line.startswith(".save")]
    assert len(saved) == 1
    for node in ("v(y)", "v(xloop.v1)", "v(xloop.v2)", "v(vcm)", "v(dither)", "v(xloop.xcomp.latchc)",
                 "v(xloop.xcomp.gp)", "v(xloop.xcomp.gn)"):
        assert node in saved[0].split()
