#!/usr/bin/env python3
"""Run times of the benches of a signoff run, from start to end, killed runs included.

    bench_times.py watch BUILD LOG     samples the processes working under BUILD until killed
    bench_times.py report BUILD [LOG]  prints the runs of each bench and the summed core-minutes

A run starts with its first file. It ends with its last file write or the last moment the
watcher saw a process working in its folder, whichever is later, so a run that was killed at
its time limit counts up to its kill rather than to its last log line.
"""

import json
import os
import sys
import time
from pathlib import Path

SAMPLE_S = 2.0


def run_folder(build, path):
    """The run folder (BUILD/CONFIG/spec/BENCH/RUN) holding path, or None."""
    try:
        parts = Path(path).resolve().relative_to(build).parts
    except ValueError:
        return None
    if len(parts) < 4 or parts[1] != "spec":
        return None
    return "/".join(parts[:4])


def watch(build, log):
    seen = {}
    while True:
        now = time.time()
        for pid in os.listdir("/proc"):
            if not pid.isdigit():
                continue
            try:
                cwd = os.readlink(f"/proc/{pid}/cwd")
            except OSError:
                continue
            folder = run_folder(build, cwd)
            if folder:
                first, _ = seen.get(folder, (now, now))
                seen[folder] = (first, now)
        partial = log.with_suffix(".partial")
        partial.write_text(json.dumps(seen))
        partial.replace(log)
        time.sleep(SAMPLE_S)


def runs(build, seen):
    """(bench, run, seconds) for every run folder under build."""
    found = []
    for folder in sorted(build.glob("*/spec/*/*")):
        if not folder.is_dir():
            continue
        stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        if not stamps:
            continue
        key = "/".join(folder.relative_to(build).parts)
        start, end = min(stamps), max(stamps)
        if key in seen:
            start, end = min(start, seen[key][0]), max(end, seen[key][1])
        config, _, bench, run = folder.relative_to(build).parts
        found.append((f"{config}:{bench}", run, end - start))
    return found


def report(build, log):
    seen = json.loads(log.read_text()) if log and log.exists() else {}
    found = runs(build, seen)
    if not found:
        print(f"error: no bench runs under {build}", file=sys.stderr)
        return 1
    benches = {}
    for bench, run, seconds in found:
        benches.setdefault(bench, []).append((seconds, run))
    print("| Bench | Runs | Longest run, s | Longest | Summed, s |")
    print("|---|---|---|---|---|")
    for bench, times in benches.items():
        longest = max(times)
        print(f"| {bench} | {len(times)} | {longest[0]:.0f} | {longest[1]} | {sum(t for t, _ in times):.0f} |")
    total = sum(seconds for _, _, seconds in found)
    print(f"\nsummed bench time: {total / 60:.1f} core-minutes over {len(found)} runs")
    if not seen:
        print("note: no watcher log, so a killed run counts only to its last file write")
    return 0


def main(argv):
    if len(argv) >= 3 and argv[1] == "watch":
        watch(Path(argv[2]).resolve(), Path(argv[3]))
        return 0
    if len(argv) in (3, 4) and argv[1] == "report":
        return report(Path(argv[2]).resolve(), Path(argv[3]) if len(argv) == 4 else None)
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
