#!/usr/bin/env python3
"""Swing and frequency of every test-mode run under a signoff sim folder, one line a sample."""

import re
import sys
from pathlib import Path


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else 0


def main(root):
    folders = sorted((path for path in Path(root).glob("spec/testmode/*") if path.is_dir()), key=sample_number)
    if not folders:
        print(f"testmode_samples: no runs under {root}", file=sys.stderr)
        return 1
    print("| Sample | I1 swing (%) | I2 swing (%) | Growth I1, I2 (points) | osc_khz |")
    print("|---|---|---|---|---|")
    silent = 0
    for folder in folders:
        post = folder / "post.log"
        text = post.read_text() if post.is_file() else ""
        swings = re.findall(r"^swing_pct = (\S+)$", text, re.MULTILINE)
        growths = re.findall(r"^growth_points = (\S+)$", text, re.MULTILINE)
        frequency = re.findall(r"^osc_khz = (\S+)$", text, re.MULTILINE)
        name = "nominal" if sample_number(folder) == 0 else str(sample_number(folder))
        if len(swings) != 2 or not frequency:
            silent += 1
            print(f"| {name} | no value (y never toggled or the run failed) | | | |")
            continue
        growth = ", ".join(f"{float(value):.1f}" for value in growths) or "not printed"
        print(f"| {name} | {float(swings[0]):.1f} | {float(swings[1]):.1f} | {growth} | {float(frequency[0]):.1f} |")
    print()
    print(f"{len(folders)} runs, {silent} with no value.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/testmode-mismatch"))
