#!/usr/bin/env python3
"""Notch with and without the finite-gain trim cell of I1, at tt and ss_hot.

Without the trim the I1 integrating capacitor is 21 whole units, so k1 k2 is the
rounded 0.22222 and finite op-amp gain pulls the notch further down.
"""

import re

from variant import make_copy, run_bench

CORNERS = ("tt", "ss_hot")
TRIM_LINE = re.compile(r"^(xci1_trim\s+vg1\s+v1\s+sky130_fd_pr__cap_mim_m3_1\s+)w=\S+\s+l=\S+", re.MULTILINE)


def without_trim(netlist):
    text, count = TRIM_LINE.subn(r"\1w=5 l=5", netlist)
    if count != 1:
        raise SystemExit("error: the trim cell xci1_trim was not found once in spice/resonator_core.spice")
    return text


def main():
    variants = (("with trim", lambda text: text), ("without trim", without_trim))
    rows = []
    for label, edit in variants:
        copy = make_copy("notch_trim", label.replace(" ", "_"), "resonator_core.spice", edit)
        for corner, (error,) in run_bench(copy, "notch", CORNERS, "notch", 1, figure="notch_error_pct").items():
            rows.append((label, corner, error))

    print()
    print("| I1 integrating capacitor | Corner | notch_error_pct |")
    print("|---|---|---|")
    for label, corner, error in rows:
        print(f"| {label} | {corner} | {error:.4f} |")


if __name__ == "__main__":
    main()
