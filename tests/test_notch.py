import subprocess
import sys

import numpy as np
import pytest

from sable_notch.notch import Notch, NotchError, fit_states, gain_shift_pct, plan_matrix, plan_notch
from synthetic import CLOCK_HZ, case, write_wrdata

# this arithmetic at the unit counts of the plan; the review's -0.159% is the same case
SHIFT_AT_60_DB = -0.15386
SHIFT_AT_70_DB = -0.04871


def test_infinite_gain_is_the_textbook_resonator():
    k1k2 = (7 / 21) * (14 / 21)
    notch = plan_notch(np.inf)
    assert notch.frequency_hz == pytest.approx(np.arccos(1 - k1k2 / 2) * CLOCK_HZ / (2 * np.pi), rel=1e-12)
    assert notch.pole_radius == pytest.approx(1.0, abs=1e-12)
    # the unit counts alone put the notch 0.12% low
    assert notch.error_pct == pytest.approx(-0.1244, abs=1e-3)


def test_finite_gain_shift_known_answer():
    assert gain_shift_pct(1000) == pytest.approx(SHIFT_AT_60_DB, abs=0.01)
    assert gain_shift_pct(1000) == pytest.approx(-0.159, abs=0.02)
    assert gain_shift_pct(3162) == pytest.approx(SHIFT_AT_70_DB, abs=0.01)
    assert gain_shift_pct(3162) == pytest.approx(-0.05, abs=0.01)


def test_finite_gain_lowers_the_notch_and_damps():
    assert plan_notch(1000).frequency_hz < plan_notch(3162).frequency_hz < plan_notch(np.inf).frequency_hz
    assert plan_notch(1000).pole_radius < plan_notch(3162).pole_radius < 1


def test_branch_sum_enters_the_leakage():
    # more charge on the virtual ground, more loss: a bigger b moves the notch further down
    assert gain_shift_pct(1000, i1_units={"b": 18}) < gain_shift_pct(1000)


def test_k1_fault_moves_the_notch_up():
    # k1 drawn as 8 units instead of 7
    assert plan_notch(np.inf, k1_units=8).error_pct == pytest.approx(6.9, abs=0.2)


def known_sequence(matrix, steps=40, seed=3, previous_feedback=(0.0, 0.0)):
    """States of x[k+1] = M x[k] + B y[k] + B' y[k-1] + c, with y the sign of x2 against vcm, plus a little excitation."""
    feedback = np.array([-0.35 * 7 / 21, -0.4 * 6 / 21])
    offset = (np.eye(2) - matrix) @ np.array([0.9, 0.9]) + np.array([1e-3, -2e-3])
    rng = np.random.default_rng(seed)
    states, decisions = [np.array([0.95, 0.82])], []
    for _ in range(steps):
        y = 1.0 if states[-1][1] + rng.normal(0, 0.02) > 0.9 else -1.0
        earlier = decisions[-1] if decisions else 0.0
        decisions.append(y)
        states.append(matrix @ states[-1] + feedback * y + np.asarray(previous_feedback) * earlier + offset)
    states = np.array(states)
    return states[:, 0], states[:, 1], np.array(decisions), feedback, offset


def test_fit_recovers_a_known_matrix():
    matrix = plan_matrix(1000)
    x1, x2, y, feedback, offset = known_sequence(matrix)
    fit = fit_states(x1, x2, y)
    assert np.allclose(fit.matrix, matrix, atol=1e-9)
    assert np.allclose(fit.feedback, feedback, atol=1e-9)
    assert np.allclose(fit.offset, offset, atol=1e-9)
    assert np.allclose(fit.drift(0.9), [1e-3, -2e-3], atol=1e-9)
    assert Notch(fit.matrix, CLOCK_HZ).error_pct == pytest.approx(plan_notch(1000).error_pct, abs=1e-6)


def test_fit_recovers_the_previous_decision_term():
    # about what the extracted core's coupling of I2's DAC plate into I1 gives, 0.08 mV a decision
    matrix = plan_matrix(1000)
    previous_feedback = np.array([8e-5, 9e-5])
    x1, x2, y, feedback, offset = known_sequence(matrix, previous_feedback=previous_feedback)
    plain = fit_states(x1, x2, y)
    assert plain.residual > 1e-5
    assert not np.allclose(plain.matrix, matrix, atol=1e-5)

    fit = fit_states(x1, x2, y, previous=True)
    assert np.allclose(fit.matrix, matrix, atol=1e-9)
    assert np.allclose(fit.feedback, feedback, atol=1e-9)
    assert np.allclose(fit.previous_feedback, previous_feedback, atol=1e-9)
    assert np.allclose(fit.offset, offset, atol=1e-9)


def test_previous_decision_needs_enough_steps():
    x1, x2, y, _, _ = known_sequence(plan_matrix(1000), steps=10)
    fit_states(x1, x2, y)
    with pytest.raises(NotchError, match="too few"):
        fit_states(x1, x2, y, previous=True)


def test_standard_error_follows_the_scatter_of_noisy_fits():
    matrix = plan_matrix(1000)
    x1, x2, y, feedback, offset = known_sequence(matrix)
    assert fit_states(x1, x2, y).notch_standard_error_pct() < 1e-9

    # the same decisions with a random error in each update, as the regression assumes
    rng = np.random.default_rng(7)
    notches, errors = [], []
    for _ in range(400):
        states = [np.array([x1[0], x2[0]])]
        for decision in y:
            states.append(matrix @ states[-1] + feedback * decision + offset + rng.normal(0, 1e-4, 2))
        states = np.array(states)
        fit = fit_states(states[:, 0], states[:, 1], y)
        notches.append(Notch(fit.matrix, CLOCK_HZ).error_pct)
        errors.append(fit.notch_standard_error_pct())
    assert np.median(errors) == pytest.approx(np.std(notches), rel=0.2)


def test_fit_with_the_decisions_one_clock_late_is_wrong():
    matrix = plan_matrix(1000)
    x1, x2, y, _, _ = known_sequence(matrix)
    late = np.concatenate([[y[0]], y[:-1]])
    fit = fit_states(x1, x2, late)
    assert fit.residual > 1e-3
    assert not np.allclose(fit.matrix, matrix, atol=1e-4)


def test_fit_fails_when_y_never_toggles():
    x1, x2, y, _, _ = known_sequence(plan_matrix(1000))
    with pytest.raises(NotchError, match="ill-conditioned"):
        fit_states(x1, x2, np.ones_like(y))


def test_real_eigenvalues_fail():
    notch = Notch(np.array([[0.9, 0.1], [0.0, 0.8]]), CLOCK_HZ)
    with pytest.raises(NotchError, match="real eigenvalues"):
        notch.frequency_hz


@pytest.mark.parametrize("k1_units, above", [(7.2, True), (6.8, False)])
def test_error_sign_both_ways(k1_units, above):
    notch = plan_notch(np.inf, k1_units=k1_units)
    assert (notch.error_pct > 0) == above
    assert (notch.frequency_hz > 455e3) == above


def states_file(path, x1, x2, y, first_s):
    """x1, x2 exact at each end of phi1, ramping between; y latched from 5 ns after each end of phi1."""
    period = 1 / CLOCK_HZ
    ends = first_s + np.arange(x1.size) * period
    time = np.sort(np.concatenate([ends, ends[:-1] + 5e-9, ends[:-1] + 5.001e-9, [ends[0] - 0.5 * period]]))
    y_levels = np.where(np.concatenate([[-y[0]], y]) > 0, 1.8, 0.0)
    changes = np.concatenate([[ends[0] - 0.5 * period], ends[:-1] + 5.001e-9])
    y_value = y_levels[np.searchsorted(changes, time, side="right") - 1]
    columns = {"time": time, "v(x1)": np.interp(time, ends, x1), "v(x2)": np.interp(time, ends, x2), "v(y)": y_value}
    return write_wrdata(path, columns)


def run_notch(path, first_s, samples, *extra):
    command = [sys.executable, "-m", "sable_notch.notch", str(path), "--first-s", repr(first_s), "--samples", str(samples),
               "--clock-hz", "6e6", "--threshold", "0.9", *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    matrix = plan_matrix(1000)
    x1, x2, y, _, _ = known_sequence(matrix)
    path = states_file(tmp_path / "notch.txt", x1, x2, y, 1e-6)
    done = run_notch(path, 1e-6, x1.size)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(figures) == ["notch_error_pct", "notch_khz", "pole_radius"]
    expected = plan_notch(1000)
    assert float(figures["notch_error_pct"]) == pytest.approx(abs(expected.error_pct), abs=1e-4)
    assert float(figures["notch_khz"]) == pytest.approx(expected.frequency_hz / 1e3, rel=1e-6)
    assert float(figures["pole_radius"]) == pytest.approx(expected.pole_radius, rel=1e-6)


def test_command_line_refuses_y_sampled_in_phi1(tmp_path):
    matrix = plan_matrix(1000)
    x1, x2, y, _, _ = known_sequence(matrix)
    path = states_file(tmp_path / "notch.txt", x1, x2, y, 1e-6)
    # starting half a clock early moves every instant: x off the clock ends, y into phi1
    done = run_notch(path, 1e-6 - 0.5 / CLOCK_HZ, x1.size)
    assert done.returncode != 0 and "miss a linear update" in done.stderr
    assert "notch_khz" not in done.stdout


def test_command_line_fails_when_the_decisions_are_one_clock_late(tmp_path):
    x1, x2, y, _, _ = known_sequence(plan_matrix(1000))
    late = np.concatenate([[y[0]], y[:-1]])
    path = states_file(tmp_path / "notch.txt", x1, x2, late, 1e-6)
    done = run_notch(path, 1e-6, x1.size)
    assert done.returncode != 0 and "miss a linear update" in done.stderr
    assert "notch_error_pct" not in done.stdout


def test_command_line_fails_without_decisions(tmp_path):
    x1, x2, y, _, _ = known_sequence(plan_matrix(1000))
    path = states_file(tmp_path / "notch.txt", x1, x2, np.ones_like(y), 1e-6)
    done = run_notch(path, 1e-6, x1.size)
    assert done.returncode != 0 and "ill-conditioned" in done.stderr
    assert "notch_error_pct" not in done.stdout


def test_command_line_fails_on_a_real_matrix(tmp_path):
    x1, x2, y, _, _ = known_sequence(np.array([[0.9, 0.05], [0.02, 0.8]]))
    path = states_file(tmp_path / "notch.txt", x1, x2, y, 1e-6)
    done = run_notch(path, 1e-6, x1.size)
    assert done.returncode != 0 and "real eigenvalues" in done.stderr


@pytest.mark.parametrize("name", ["empty.txt", "non_numeric.txt", "one_row.txt", "garbled.txt"])
def test_command_line_bad_file(name):
    done = run_notch(case(name), 0.0, 20)
    assert done.returncode != 0 and "error:" in done.stderr


def test_command_line_missing_columns():
    done = run_notch(case("wrdata_rc.txt"), 0.0, 10)
    assert done.returncode != 0 and "no column x1" in done.stderr
