#!/usr/bin/env python3
"""Nominal notch of the extracted core against the size of I1's trim cell, at the four corners.

The trim cell is redrawn in the schematic and in the layout script's table of fractional cells
together, so every point is an extraction of a drawn core.
"""

import math
import re

import numpy as np

from variant import ROOT, make_copy, run_bench

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
UNITS = (0.80, 0.86, 0.92, 0.98, 1.04)
TRIM_LINE = re.compile(r"^(xci1_trim\s+vg1\s+v1\s+sky130_fd_pr__cap_mim_m3_1\s+)w=\S+\s+l=\S+", re.MULTILINE)
TRIM_CELL = re.compile(r'^(\s*\("trim", "vg1", "v1", )[\d.]+, [\d.]+(\),)$', re.MULTILINE)


def side_um(units):
    """Side of a square MIM of the given units, with the kit's 0.15 um edge term, on the 5 nm grid."""
    return round((5.15 * math.sqrt(units) - 0.15) / 0.005) * 0.005


def drawn_units():
    """Units of the trim cell as the layout table draws it."""
    sides = re.findall(r'^\s*\("trim", "vg1", "v1", ([\d.]+), [\d.]+\),$', (ROOT / "layout" / "resonator_core.py").read_text(),
                       re.MULTILINE)
    if len(sides) != 1:
        raise SystemExit("error: the trim cell was not found once in layout/resonator_core.py")
    return ((float(sides[0]) + 0.15) / 5.15) ** 2


def edits(side):
    def netlist(text):
        text, count = TRIM_LINE.subn(rf"\g<1>w={side:.3f} l={side:.3f}", text)
        if count != 1:
            raise SystemExit("error: the trim cell xci1_trim was not found once in spice/resonator_core.spice")
        return text

    def layout(text):
        text, count = TRIM_CELL.subn(rf"\g<1>{side:.3f}, {side:.3f}\g<2>", text)
        if count != 1:
            raise SystemExit("error: the trim cell was not found once in layout/resonator_core.py")
        return text

    return netlist, layout


def main():
    drawn = drawn_units()
    table = {}
    for units in UNITS:
        side = side_um(units)
        netlist, layout = edits(side)
        copy = make_copy("notch_trim", f"trim_{units:.2f}", "resonator_core.spice", netlist, layout)
        values = run_bench(copy, "notch", CORNERS, "notch", 1, figure="notch_khz")
        table[units] = {corner: 100 * (values[corner][0] / 455.0 - 1) for corner in CORNERS}

    print()
    print("| Trim cell (units) | Side (um) | " + " | ".join(CORNERS) + " | Mean |")
    print("|---" * (len(CORNERS) + 3) + "|")
    for units, errors in table.items():
        mean = np.mean(list(errors.values()))
        cells = " | ".join(f"{errors[corner]:+.4f}" for corner in CORNERS)
        print(f"| {units:.2f} | {side_um(units):.3f} | {cells} | {mean:+.4f} |")

    # signed notch error in percent, mean over the corners, against the trim's units
    units = np.array(list(table))
    means = np.array([np.mean(list(errors.values())) for errors in table.values()])
    slope, intercept = np.polyfit(units, means, 1)
    print()
    print(f"mean notch error moves by {slope:+.4f}% a unit of trim, and is zero at {-intercept / slope:.3f} units "
          f"(drawn {drawn:.3f})")


if __name__ == "__main__":
    main()
