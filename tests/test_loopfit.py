import os
import subprocess
import sys

import pytest

from sable_notch import loopfit
from sable_notch.notch import NotchError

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
