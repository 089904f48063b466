#!/usr/bin/env python3
"""Compare the transistor-level dither of the lfsr bench with the RTL's sequence, and time its edges."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from dither_pwl import DELAY_NS, RTL  # noqa: E402
from sable_notch.waveform import WaveformError, print_figure, read  # noqa: E402

CLOCK_HZ = 6e6
FIRST_EDGE_S = 250e-9
CLOCKS = 30
TEST_CYCLE = 10
MOVE_V = 5e-3


def rtl_sequence(work):
    """dither after 0 to CLOCKS rising edges, from Icarus on the RTL."""
    root = Path(__file__).resolve().parent.parent
    compiled, sequence = work / "test_logic_tb.vvp", work / "rtl_dither.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(root / "benches/test_logic_tb.sv"),
                    *(str(root / "rtl" / name) for name in RTL)], check=True)
    subprocess.run(["vvp", "-n", str(compiled), f"+sequence={sequence}", f"+clocks={CLOCKS}",
                    f"+test_cycle={TEST_CYCLE}", "+no_measurement"], check=True,
                   stdout=subprocess.DEVNULL)
    bits = [int(word) for word in sequence.read_text().split()]
    if len(bits) != CLOCKS + 1:
        raise WaveformError(f"Icarus gave {len(bits)} dither values, not {CLOCKS + 1}")
    if len(set(bits)) < 2:
        raise WaveformError(f"the RTL's dither never toggles in {CLOCKS} clocks, so the comparison proves nothing")
    return np.array(bits)


def crossings(time, values, level, rising):
    """Instants where values cross level in one direction, linearly interpolated."""
    above = values > level
    starts = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    v0, v1 = values[starts], values[starts + 1]
    return time[starts] + (level - v0) / (v1 - v0) * (time[starts + 1] - time[starts])


def edge_timing(time, clk, dither, vdd):
    """Mean clk-to-dither delay from the falling clk edge at half vdd and mean 10-90% transition time, each for rising and falling dither."""
    clock_edges = crossings(time, clk, vdd / 2, False)
    figures = {}
    for name, rising in (("rise", True), ("fall", False)):
        middles = crossings(time, dither, vdd / 2, rising)
        if middles.size == 0:
            raise WaveformError(f"the dither never {'rises' if rising else 'falls'}, so its timing can't be read")
        starts = crossings(time, dither, (0.1 if rising else 0.9) * vdd, rising)
        ends = crossings(time, dither, (0.9 if rising else 0.1) * vdd, rising)
        delays, transitions = [], []
        for middle in middles:
            before = clock_edges[clock_edges < middle]
            start, end = starts[starts < middle], ends[ends > middle]
            if before.size == 0 or start.size == 0 or end.size == 0:
                raise WaveformError(f"a dither {name} at {middle:.6g} s has no falling clk edge or no full swing around it")
            delay = middle - before[-1]
            if not 0 < delay < 0.25 / CLOCK_HZ:
                raise WaveformError(f"a dither {name} at {middle:.6g} s comes {delay:.6g} s after the last falling clk edge")
            delays.append(delay)
            transitions.append(end[0] - start[-1])
        figures[f"clk_to_dither_{name}_ns"] = 1e9 * np.mean(delays)
        figures[f"dither_{name}_ns"] = 1e9 * np.mean(transitions)
    return figures


def source_delay_error(timing, delays):
    """The larger of the rise and fall delays' differences from the figures that the dither source replays, in ns."""
    return max(abs(timing["clk_to_dither_rise_ns"] - delays[1]), abs(timing["clk_to_dither_fall_ns"] - delays[0]))


def phi2d_margin(time, clk, dither, dith, phi2d, enabled, vdd, threshold=MOVE_V):
    """Least time in ns from the dither plate net's move to phi2d rising, over the dither changes
    launched while the clock generator is enabled; a rise and a fall must both be among them.

    The move is the first instant after the falling clk edge that launched the change at which
    dith is more than threshold off its level at that edge; phi2d rises at half vdd.
    """
    clock_edges = crossings(time, clk, vdd / 2, False)
    phi2d_rises = crossings(time, phi2d, vdd / 2, True)
    changes = [(change, rising) for rising in (True, False) for change in crossings(time, dither, vdd / 2, rising)]
    margins, kinds = [], set()
    for change, rising in sorted(changes):
        before = clock_edges[clock_edges < change]
        if before.size == 0 or change - before[-1] > 0.25 / CLOCK_HZ:
            raise WaveformError(f"the dither change at {change:.6g} s follows no falling clk edge")
        launch = before[-1]
        if np.interp(launch, time, enabled) < 0.5:
            continue
        after = phi2d_rises[phi2d_rises > launch]
        if after.size == 0 or after[0] - launch > 0.5 / CLOCK_HZ:
            raise WaveformError(f"phi2d does not rise in the half clock after the falling edge at {launch:.6g} s")
        window = (time >= launch) & (time < launch + 0.5 / CLOCK_HZ)
        level = np.interp(launch, time, dith)
        away = np.flatnonzero(window & (np.abs(dith - level) > threshold))
        if away.size == 0:
            raise WaveformError(f"dith does not move in the half clock after the falling edge at {launch:.6g} s")
        index = away[0]
        if index == 0 or time[index - 1] < launch:
            move = launch
        else:
            offset = np.abs(dith[index - 1] - level), np.abs(dith[index] - level)
            move = time[index - 1] + (threshold - offset[0]) / (offset[1] - offset[0]) * (time[index] - time[index - 1])
        margins.append(after[0] - move)
        kinds.add(rising)
    if kinds != {True, False}:
        raise WaveformError("the dither does not both rise and fall while the clock generator runs, "
                            "so its margin to phi2d can't be read")
    return 1e9 * min(margins)


def mismatches(dither, expected, vdd):
    """Samples more than 10% of vdd off the RTL's level, so a wrong bit and a weak level both count."""
    return int(np.sum(np.abs(dither - vdd * expected) > 0.1 * vdd))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    expected = rtl_sequence(work)
    waveform = read(work / "lfsr.txt")

    # a quarter clock before each rising edge, well after the falling edge's clk-to-q
    instants = FIRST_EDGE_S + np.arange(CLOCKS + 1) / CLOCK_HZ - 0.25 / CLOCK_HZ
    missed = mismatches(waveform.sample("dither", instants), expected, vdd)
    clk, dither = waveform.column("clk"), waveform.column("dither")
    timing = edge_timing(waveform.time, clk, dither, vdd)
    margin = phi2d_margin(waveform.time, clk, dither, waveform.column("dith"), waveform.column("phi2d"),
                          waveform.column("phases_on"), vdd)

    print(f"lfsr_mismatches = {missed}")
    for name, value in timing.items():
        print_figure(name, value)

    # the loop benches replay the dither with delays typed in from this bench at tt
    print_figure("dither_source_delay_error_ns", source_delay_error(timing, DELAY_NS))
    print_figure("dither_phi2d_margin_ns", margin)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
