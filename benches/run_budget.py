#!/usr/bin/env python3
"""Counts of each kind of CI run times its alone-time from a run-times record, against 210 core-minutes."""

import re
import sys
from pathlib import Path

# runs of each bench in one CI, and the corner whose time stands for them
COUNTS = {"tone": (4, "tt"), "testmode": (4, "tt"), "notch": (124, "tt"), "loopfit": (8, "tt"),
          "model": (124, "ss_hot"), "lfsr": (4, "tt")}

# core-minutes of the run budget's table for what make run-times does not time
ALLOWANCES = {"block benches": 10, "core configuration": 2, "fault reruns": 4, "flow, build and tests": 6}

BOUND_MINUTES = 210
LINE = re.compile(r"^(\w+) (\w+): (\d+) s wall, (\d+) s CPU$")


def main(path):
    times = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            times[match.group(1), match.group(2)] = int(match.group(4))
    total = 0.0
    for bench, (count, corner) in COUNTS.items():
        if (bench, corner) not in times:
            print(f"error: {path} has no CPU time of {bench} at {corner}", file=sys.stderr)
            return 1
        minutes = count * times[bench, corner] / 60
        total += minutes
        print(f"{bench}: {count} x {times[bench, corner]} s at {corner} = {minutes:.1f} core-minutes")
    for name, minutes in ALLOWANCES.items():
        total += minutes
        print(f"{name}: {minutes} core-minutes, the run budget's figure, not timed here")
    print(f"sum: {total:.1f} core-minutes alone against {BOUND_MINUTES}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: run_budget.py RECORD", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
