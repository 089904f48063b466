"""The loop benches' clock as the dither source and the method check read it."""

from pathlib import Path

import pytest

from sable_notch.ports import PortsError, clock

ROOT = Path(__file__).resolve().parent.parent


def test_the_benches_clock():
    period, first_edge = clock(ROOT / "benches" / "ports.inc")
    assert period == pytest.approx(166.6667e-9)
    assert first_edge == pytest.approx(10.5e-9)


def test_delay_and_rise_set_the_first_crossing(tmp_path):
    path = tmp_path / "ports.inc"
    path.write_text(".param period=200n\nvclk clk_s 0 pulse(0 {vdd} 20n 2n 2n {period/2-2n} {period})\n")
    assert clock(path) == pytest.approx((200e-9, 21e-9))


@pytest.mark.parametrize("text", [
    "vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})\n",
    ".param period=166.6667n\n",
    ".param period=166.6667n\n.param period=100n\nvclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})\n",
    ".param period=166.6667n\nvclk clk_s 0 pulse(0 {vdd} 10x 1n 1n {period/2-1n} {period})\n",
])
def test_a_clock_that_cannot_be_read_fails(tmp_path, text):
    path = tmp_path / "ports.inc"
    path.write_text(text)
    with pytest.raises(PortsError):
        clock(path)
