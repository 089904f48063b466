"""Dither source of the loop benches: the RTL's edges and their PWL corners."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dither_pwl", ROOT / "benches" / "dither_pwl.py")
dither_pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dither_pwl)

PERIOD = 166.6667
FIRST = 10.5


def test_rising_edge_crosses_half_vdd_one_cell_delay_after_the_clock():
    points = dither_pwl.pwl([(0.0, 0), (1000.0, 1), (1200.0, 0)])
    assert points[0] == (0.0, 0)
    rise_start, rise_end = points[1], points[2]
    assert (rise_start[0] + rise_end[0]) / 2 == pytest.approx(1000.0 + dither_pwl.DELAY_NS[1])
    assert rise_end[0] - rise_start[0] == pytest.approx(dither_pwl.RAMP_NS[1])
    assert dither_pwl.DELAY_NS[1] != dither_pwl.DELAY_NS[0]
    assert (rise_start[1], rise_end[1]) == (0, 1)
    assert (points[3][0] + points[4][0]) / 2 == pytest.approx(1200.0 + dither_pwl.DELAY_NS[0])
    assert (points[3][1], points[4][1]) == (1, 0)


def test_a_repeated_level_adds_no_edge():
    assert dither_pwl.pwl([(0.0, 1), (500.0, 1)]) == [(0.0, 1)]


@pytest.mark.parametrize("text", ["", "dither 2 x\nend 5000\n", "dither 2 0\n", "dither 2 0\nbogus\nend 5000\n",
                                  "dither 4000 0\nend 5000\n"])
def test_garbled_or_short_runs_fail(text):
    with pytest.raises(ValueError):
        dither_pwl.parse_run(text)


def test_rtl_starts_the_dither_from_its_seed_after_the_synchroniser(tmp_path):
    # rst_n is released before edge 2, so core reset leaves on edge 3, test is seen on edges 4
    # and 5, the LFSR steps on the falling edges from the one after edge 5, and the seed
    # 15'h0421 brings its first one on step 4, half a clock after edge 8
    edges = dither_pwl.dither_edges(PERIOD, FIRST, 20.5, 0.0, 20 * PERIOD, tmp_path)
    assert edges[0] == (pytest.approx(0.002, abs=0.002), 0)
    assert edges[1][1] == 1
    assert edges[1][0] == pytest.approx(FIRST + 7.5 * PERIOD, abs=0.01)
    assert edges[2] == (pytest.approx(FIRST + 8.5 * PERIOD, abs=0.01), 0)


def test_rtl_holds_the_dither_while_test_is_low(tmp_path):
    edges = dither_pwl.dither_edges(PERIOD, FIRST, 20.5, -1.0, 40 * PERIOD, tmp_path)
    assert [level for _, level in edges] == [0]
