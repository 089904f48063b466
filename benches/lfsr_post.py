#!/usr/bin/env python3
"""Compare the transistor-level dither of the lfsr bench with the RTL's sequence."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sable_notch.waveform import WaveformError, read  # noqa: E402

CLOCK_HZ = 6e6
FIRST_EDGE_S = 250e-9
CLOCKS = 40


def rtl_sequence(work):
    """dither after 0 to CLOCKS rising edges, from Icarus on the RTL."""
    root = Path(__file__).resolve().parent.parent
    compiled, sequence = work / "test_logic_tb.vvp", work / "rtl_dither.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(root / "benches/test_logic_tb.sv"),
                    str(root / "rtl/test_logic.sv")], check=True)
    subprocess.run(["vvp", "-n", str(compiled), f"+sequence={sequence}", f"+clocks={CLOCKS}"], check=True,
                   stdout=subprocess.DEVNULL)
    bits = [int(word) for word in sequence.read_text().split()]
    if len(bits) != CLOCKS + 1:
        raise WaveformError(f"Icarus gave {len(bits)} dither values, not {CLOCKS + 1}")
    if len(set(bits)) < 2:
        raise WaveformError(f"the RTL's dither never toggles in {CLOCKS} clocks, so the comparison proves nothing")
    return np.array(bits)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    expected = rtl_sequence(work)

    # a quarter clock before each rising edge, in phi2, well after clk-to-q
    instants = FIRST_EDGE_S + np.arange(CLOCKS + 1) / CLOCK_HZ - 0.25 / CLOCK_HZ
    dither = read(work / "lfsr.txt").sample("dither", instants)

    # a level more than 10% of vdd off its rail counts as a miss, as a wrong bit does
    mismatches = int(np.sum(np.abs(dither - vdd * expected) > 0.1 * vdd))
    print(f"lfsr_mismatches = {mismatches}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
