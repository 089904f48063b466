#!/usr/bin/env python3
"""Prints the run count, longest run and summed run time of each bench of a signoff run.

A run's time is taken from its folder: the deck is written when the run starts and the
log last written when it ends (or the post's log, where there is one).
"""

import sys
from pathlib import Path


def main(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = []
        for run in bench.iterdir():
            deck = run / "run.sp"
            logs = [log for log in (run / "run.log", run / "post.log") if log.exists()]
            if deck.exists() and logs:
                times.append(max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime)
        if times:
            rows.append((bench.name, len(times), max(times), sum(times)))
    if not rows:
        print(f"no bench runs under {spec}")
        return 1
    print("| Bench | Runs | Longest run, s | Summed, s |")
    print("|---|---|---|---|")
    for name, count, longest, total in rows:
        print(f"| {name} | {count} | {longest:.0f} | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1])))
