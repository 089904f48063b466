import os
import subprocess
import sys

import pytest

from sable_notch import loopfit
from sable_notch.notch import (I1_BRANCHES, I2_BRANCHES, INTEGRATING_UNITS, NotchError, plan_matrix, plan_notch,
                               unit_transfers)
from sable_notch.waveform import WaveformError
from synthetic import CLOCK_HZ, case
from test_coefficients import UNIT_F, write_coefficients
from test_notch import known_sequence, states_file

DRAWS = "clock_first = -8.19297999289178e-02\ncore_k1_unit = 5.307045446400156e-14\n"


def write(path, text):
    path.write_text(text)
    return path


def test_compose_adds_header_and_cells_after_the_title(tmp_path):
    deck = write(tmp_path / "deck.sp", "title line\n.include spice/sable_notch.spice\nr1 a 0 1k\n")
    composed = loopfit.compose(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert composed[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert composed[3] == f".include {loopfit.ROOT / 'spice' / 'sable_notch.spice'}"
    assert composed[4] == "r1 a 0 1k"


def test_both_decks_start_with_a_title():
    for deck in (loopfit.LOOP_DECK, loopfit.COEFFICIENT_DECK):
        assert not deck.read_text().startswith((".", "*", "x"))


def test_equal_draws_pass(tmp_path):
    first = loopfit.read_draws(write(tmp_path / "a.txt", DRAWS))
    second = loopfit.read_draws(write(tmp_path / "b.txt", DRAWS))
    assert loopfit.compare_draws(first, second) == 2


def test_a_different_draw_fails(tmp_path):
    first = loopfit.read_draws(write(tmp_path / "a.txt", DRAWS))
    second = loopfit.read_draws(write(tmp_path / "b.txt", DRAWS.replace("5.307045446400156e-14", "5.307145446400156e-14")))
    with pytest.raises(NotchError, match="core_k1_unit.*not get the same mismatch draw"):
        loopfit.compare_draws(first, second)


def test_draws_of_other_devices_fail(tmp_path):
    first = loopfit.read_draws(write(tmp_path / "a.txt", DRAWS))
    second = loopfit.read_draws(write(tmp_path / "b.txt", DRAWS.replace("clock_first", "clock_second")))
    with pytest.raises(NotchError, match="different draws"):
        loopfit.compare_draws(first, second)


@pytest.mark.parametrize("text", ["", "clock_first = nan\n", "clock_first -0.08\n", "clock_first = x\n", DRAWS + DRAWS])
def test_garbled_draws_fail(tmp_path, text):
    with pytest.raises(NotchError):
        loopfit.read_draws(write(tmp_path / "draws.txt", text))


def test_missing_draws_fail(tmp_path):
    with pytest.raises(NotchError, match="no such file"):
        loopfit.read_draws(tmp_path / "draws.txt")


def test_command_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sable_notch.loopfit", "--first-s", "7.5466667e-7", "--samples", "20",
                           "--threshold", "0.8"], capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_HEADER is not set" in done.stderr
    assert "difference_pct" not in done.stdout


def test_a_failing_simulation_fails(tmp_path):
    header = write(tmp_path / "header.spice", "* empty header\n")
    cells = write(tmp_path / "cells.spice", "* no cells\n")
    deck = write(tmp_path / "deck.sp", "broken deck\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(NotchError, match="ngspice failed on broken.sp"):
        loopfit.simulate(deck, "broken", header, cells, tmp_path)


def coefficient_record(path, k1_units):
    """A coefficient record of the planned core with k1 of the given units, op-amps of gain 1000."""
    i1 = {name: units * UNIT_F for name, units in dict(I1_BRANCHES, k1=k1_units).items()}
    i2 = {name: units * UNIT_F for name, units in I2_BRANCHES.items()}
    transfers = unit_transfers(i1, i2, INTEGRATING_UNITS * UNIT_F, INTEGRATING_UNITS * UNIT_F)
    return write_coefficients(path, transfers, (1000.0, 1000.0))


def loop_record(path, k1_units):
    """States of a loop with k1 of the given units, its DAC plate coupling into the next clock."""
    x1, x2, y, _, _ = known_sequence(plan_matrix(1000, k1_units=k1_units), steps=60, previous_feedback=(8e-5, 9e-5))
    return states_file(path, x1, x2, y, FIRST_S), x1.size


FIRST_S = 1e-6


@pytest.mark.parametrize("coefficient_units, loop_units", [(7.0, 7.07), (7.07, 7.0)])
def test_method_check_known_difference_both_orders(tmp_path, coefficient_units, loop_units):
    coefficients_path = coefficient_record(tmp_path / "coefficients.txt", coefficient_units)
    loop_path, samples = loop_record(tmp_path / "notch.txt", loop_units)
    check = loopfit.method_check(coefficients_path, loop_path, FIRST_S, samples, CLOCK_HZ, 0.9)

    # a k1 1% apart moves the notch by about half a percent
    coefficient_hz = plan_notch(1000, k1_units=coefficient_units).frequency_hz
    loop_hz = plan_notch(1000, k1_units=loop_units).frequency_hz
    expected = 100 * (coefficient_hz / loop_hz - 1)
    assert abs(expected) == pytest.approx(0.5, abs=0.05)
    assert check.difference_pct == pytest.approx(expected, abs=1e-5)
    assert check.coefficient_notch.frequency_hz == pytest.approx(coefficient_hz, rel=1e-9)
    assert check.loop_notch.frequency_hz == pytest.approx(loop_hz, rel=1e-7)


def test_method_check_of_equal_notches_is_zero(tmp_path):
    coefficients_path = coefficient_record(tmp_path / "coefficients.txt", 7.0)
    loop_path, samples = loop_record(tmp_path / "notch.txt", 7.0)
    check = loopfit.method_check(coefficients_path, loop_path, FIRST_S, samples, CLOCK_HZ, 0.9)
    assert check.difference_pct == pytest.approx(0.0, abs=1e-5)


def test_method_check_missing_records_fail(tmp_path):
    loop_path, samples = loop_record(tmp_path / "notch.txt", 7.0)
    with pytest.raises(NotchError, match="no such file"):
        loopfit.method_check(tmp_path / "coefficients.txt", loop_path, FIRST_S, samples, CLOCK_HZ, 0.9)
    coefficients_path = coefficient_record(tmp_path / "coefficients.txt", 7.0)
    with pytest.raises(WaveformError, match="no such file"):
        loopfit.method_check(coefficients_path, tmp_path / "missing.txt", FIRST_S, samples, CLOCK_HZ, 0.9)


def test_method_check_garbled_coefficients_fail(tmp_path):
    loop_path, samples = loop_record(tmp_path / "notch.txt", 7.0)
    with pytest.raises(NotchError):
        loopfit.method_check(case("coefficients_garbled.txt"), loop_path, FIRST_S, samples, CLOCK_HZ, 0.9)


def test_method_check_refuses_a_loop_record_cut_short(tmp_path):
    coefficients_path = coefficient_record(tmp_path / "coefficients.txt", 7.0)
    loop_path, samples = loop_record(tmp_path / "notch.txt", 7.0)
    with pytest.raises(WaveformError, match="outside the record"):
        loopfit.method_check(coefficients_path, loop_path, FIRST_S, samples + 5, CLOCK_HZ, 0.9)
