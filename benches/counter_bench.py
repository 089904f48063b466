#!/usr/bin/env python3
"""Counter bench: the directed cases of counter_tb and the reset check of test_logic_tb, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("test_logic.sv", "dither_lfsr.sv", "notch_counter.sv")


class BenchError(Exception):
    pass


def simulate(bench, work, plusargs=()):
    """stdout of one Icarus run of benches/BENCH.sv on the RTL; a failed build or run raises."""
    compiled = work / f"{bench}.vvp"
    sources = [str(ROOT / "benches" / f"{bench}.sv"), *(str(ROOT / "rtl" / name) for name in RTL)]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True, timeout=600)
    (work / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"{bench} stopped:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def model_y(params, work):
    """The loop model's y in test mode from rest, a line a clock from the first rising edge after test."""
    sys.path.insert(0, str(ROOT))
    from sable_notch.model import LoopModel, ModelError, read_params

    try:
        run = LoopModel(work / "model").test_run(read_params(params))
    except ModelError as error:
        raise BenchError(f"the model's test-mode run failed: {error}") from None
    path = work / "model_y.txt"
    path.write_text("".join(f"{int(value > 0)}\n" for value in run.y))
    print(f"model_code = {run.code}")
    return path


def figure(text, name):
    """The value of the one 'name = N' line in text."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--yfile", type=Path, help="y, one 0 or 1 a clock from the first rising edge after test rises")
    parser.add_argument("--model", type=Path, help="model parameters: the y file is the loop model's test-mode run")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    work.mkdir(parents=True, exist_ok=True)

    if args.model:
        args.yfile = model_y(args.model, work)
    plusargs = [f"+yfile={args.yfile.resolve()}"] if args.yfile else []
    directed = simulate("counter_tb", work, plusargs)
    for line in directed.splitlines():
        if line.startswith(("FAIL", "y file")):
            print(line)
    reset = simulate("test_logic_tb", work)

    checks = figure(directed, "checks")
    if checks < 50:
        raise BenchError(f"only {checks} checks ran")
    print(f"checks = {checks}")
    print(f"failures = {figure(directed, 'failures')}")
    print(f"unknown_outputs = {figure(reset, 'unknown_outputs')}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"counter_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
