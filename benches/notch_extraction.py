#!/usr/bin/env python3
"""Notch of the resonator core's schematic against its extraction, nominal, at every corner."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from variant import ROOT, post_values

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
PLAN_BUDGET_PCT = 0.1


def notch_khz(corner, schematic, out):
    folder = out / (corner + "_schematic" * schematic)
    command = ["signoff", "sim", "signoff/modulator.toml", "notch", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)] + ["--schematic"] * schematic
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    value = post_values(folder, "notch", corner, "notch_khz")
    if done.returncode != 0 or len(value) != 1:
        raise SystemExit(f"notch_extraction: the {'schematic' if schematic else 'extracted'} run at {corner} "
                         f"printed no notch_khz:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return value[0]


def main():
    out = ROOT / "build" / "notch-extraction"
    runs = [(corner, schematic) for corner in CORNERS for schematic in (True, False)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = dict(zip(runs, pool.map(lambda run: notch_khz(*run, out), runs)))

    print("| Corner | Schematic (kHz) | Extracted (kHz) | Extracted against schematic |")
    print("|---|---|---|---|")
    worst = 0.0
    for corner in CORNERS:
        schematic, extracted = values[corner, True], values[corner, False]
        shift = 100 * (extracted / schematic - 1)
        worst = max(worst, abs(shift))
        print(f"| {corner} | {schematic:.3f} | {extracted:.3f} | {shift:+.3f}% |")
    print()
    print(f"Largest shift {worst:.3f}% against the plan's {PLAN_BUDGET_PCT}% for the extraction.")
    return 0 if worst <= PLAN_BUDGET_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
