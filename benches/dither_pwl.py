#!/usr/bin/env python3
"""Dither source of a loop bench, from test_logic's RTL run in Icarus ahead of the analog run."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sable_notch.ports import clock  # noqa: E402

RTL = ("test_logic.sv", "dither_lfsr.sv", "notch_counter.sv")

# The LFSR steps on the falling clk edge. Falling clk to dither at half vdd and full-swing ramps
# (10-90% over 0.8) of the synthesised cells into the feedback DAC, from the lfsr bench at tt.
DELAY_NS = {1: 0.6179, 0: 0.4978}
RAMP_NS = {1: 0.4524 / 0.8, 0: 0.1939 / 0.8}


def dither_edges(period_ns, first_edge_ns, release_ns, test_ns, stop_ns, work):
    """[(time_ns, level)] of the RTL's dither, its level at time zero first."""
    compiled = work / "dither_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "benches/dither_tb.sv"),
                    *(str(ROOT / "rtl" / name) for name in RTL)], check=True)
    run = subprocess.run(["vvp", "-n", str(compiled), f"+period_ns={period_ns}", f"+first_edge_ns={first_edge_ns}",
                          f"+release_ns={release_ns}", f"+test_ns={test_ns}", f"+stop_ns={stop_ns}"],
                         check=True, capture_output=True, text=True)
    return parse_run(run.stdout)


def parse_run(text):
    """[(time_ns, level)] from dither_tb's lines; anything else, or a run cut short, fails."""
    edges, finished = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["dither"] and len(words) == 3 and words[2] in ("0", "1"):
            edges.append((int(words[1]) / 1e3, int(words[2])))
        elif words[:1] == ["end"]:
            finished = True
        elif line.strip() and not line.startswith("VCD"):
            raise ValueError(f"unexpected line from the dither run: {line}")
    if not finished or not edges or edges[0][0] > 0.01:
        raise ValueError("the dither run did not report the level at time zero and run to its end")
    return edges


def pwl(edges):
    """PWL corners: each change crosses half vdd one cell delay after the RTL's falling clock edge."""
    points = [(0.0, edges[0][1])]
    for time_ns, level in edges[1:]:
        if level == points[-1][1]:
            continue
        middle = time_ns + DELAY_NS[level]
        points += [(middle - RAMP_NS[level] / 2, 1 - level), (middle + RAMP_NS[level] / 2, level)]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ports", type=Path, required=True, help="the benches' sources, for the clock")
    parser.add_argument("--release-ns", type=float, required=True, help="rst_n rising crossing")
    parser.add_argument("--test-ns", type=float, required=True, help="test rising crossing, negative for low")
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    period_s, first_edge_s = clock(args.ports)
    args.period_ns, args.first_edge_ns = round(period_s * 1e9, 6), round(first_edge_s * 1e9, 6)

    with tempfile.TemporaryDirectory() as work:
        edges = dither_edges(args.period_ns, args.first_edge_ns, args.release_ns, args.test_ns, args.stop_ns, Path(work))
    points = pwl(edges)
    if args.test_ns >= 0 and len(points) < 3:
        raise ValueError("test is raised but the dither never toggles")
    if args.test_ns < 0 and len(points) > 1:
        raise ValueError("test is low but the dither toggles")

    corners = " ".join(f"{time:.4f}n {{vdd*{level}}}" for time, level in points)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(
        f"* dither of test_logic for a loop bench, made by benches/dither_pwl.py from its RTL\n"
        f"* clk {args.period_ns} ns from {args.first_edge_ns} ns, rst_n at {args.release_ns} ns, test at {args.test_ns} ns\n"
        f"vdither dither 0 pwl({corners})\n")
    print(f"dither_pwl: {len(points)} corners, {(len(points) - 1) // 2} edges in {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"dither_pwl: error: {error}", file=sys.stderr)
        sys.exit(1)
