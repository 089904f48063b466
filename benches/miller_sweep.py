#!/usr/bin/env python3
"""Settling time against the op-amp's Miller capacitor, scaled by -10%, 0 and +10%.

Each scale gets its own copy of the project under build/miller_sweep, with the
Miller units of spice/opamp.spice resized, and runs the settling deck at ss_cold
and ss_hot through signoff sim. Exits non-zero when a run gives no figure.
"""

import math
import re

from variant import make_copy, run_bench

SCALES = (-0.10, 0.0, 0.10)
CORNERS = ("ss_cold", "ss_hot")

# kit MIM edge term per side at nominal, in um
MIM_EDGE_UM = 0.15

MILLER_LINE = re.compile(r"^(xmiller\S*\s.*?\bw=)([0-9.]+)(\s+l=)([0-9.]+)", re.MULTILINE)


def scaled_side(side_um, scale):
    """Side of a square MIM unit whose capacitance is (1 + scale) times that of side_um."""
    return math.sqrt(1.0 + scale) * (side_um + MIM_EDGE_UM) - MIM_EDGE_UM


def scale_miller(netlist, scale):
    count = 0

    def resize(match):
        nonlocal count
        count += 1
        width = scaled_side(float(match.group(2)), scale)
        length = scaled_side(float(match.group(4)), scale)
        return f"{match.group(1)}{width:.4f}{match.group(3)}{length:.4f}"

    text = MILLER_LINE.sub(resize, netlist)
    if count == 0:
        raise SystemExit("error: no Miller unit (xmiller...) found in spice/opamp.spice")
    return text


def settle_times(scale):
    copy = make_copy("miller_sweep", f"scale_{round(scale * 100):+d}", "opamp.spice",
                     lambda text: scale_miller(text, scale))
    return run_bench(copy, "settling", CORNERS, "settling", 2)


def main():
    rows = []
    for scale in SCALES:
        values = settle_times(scale)
        for corner in CORNERS:
            first, second = values[corner]
            rows.append((scale, corner, first, second))

    print()
    print("| Miller capacitor | Corner | I1 settle_ns | I2 settle_ns |")
    print("|---|---|---|---|")
    for scale, corner, first, second in rows:
        print(f"| {scale * 100:+.0f}% | {corner} | {first:.2f} | {second:.2f} |")


if __name__ == "__main__":
    main()
