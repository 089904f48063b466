#!/usr/bin/env python3
"""Block benches at corners that cross the locked ones, and their record."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASE = "signoff/modulator.toml"
PARALLEL = 2

# supply and temperature crossed, then passives against transistors
CROSSINGS = {
    "slow_cold_high_supply": dict(process="ss", vdd=1.98, temp=-40, res="high", cap="high"),
    "fast_hot_low_supply": dict(process="ff", vdd=1.62, temp=85, res="low", cap="low"),
    "slow_passives_low": dict(process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
    "fast_passives_high": dict(process="ff", vdd=1.98, temp=-40, res="high", cap="high"),
}

BLOCKS = {
    "clock_gen": ["clocks"],
    "comparator": ["comparator", "comparator_offset"],
    "feedback_dac": ["dac"],
    "opamp and bias_tree": ["opamp_dc", "stability", "settling"],
    "resonator_core": ["switch_ron", "notch"],
    "test_logic": ["lfsr"],
}

# slow corners only for settling, the longest bench last
ONLY_AT = {"settling": ["slow_cold_high_supply", "slow_passives_low"]}
LAST = ["lfsr"]

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def benches():
    return [bench for names in BLOCKS.values() for bench in names]


def runs():
    ordered = sorted(benches(), key=lambda bench: bench in LAST)
    return [(bench, corner) for bench in ordered for corner in CROSSINGS
            if corner in ONLY_AT.get(bench, CROSSINGS)]


def load(path, seen=None):
    """Every [[corner]] and [[spec]] of a configuration, through its includes."""
    seen = seen if seen is not None else set()
    path = (ROOT / path).resolve()
    if path in seen:
        return {"corner": [], "spec": []}
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load(include, seen).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def write_config(out):
    locked = load(BASE)
    entries = [f'include = "{BASE}"\n']
    for name, corner in CROSSINGS.items():
        lines = [f'name = "{name}"'] + [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        entries.append("[[corner]]\n" + "\n".join(lines) + "\n")

    # --samples 0 leaves out rows with samples, so every-sample rows get a nominal twin with the same bar
    for row in locked["spec"]:
        bench = row["figure"].split(".")[0]
        if "samples" not in row or "statistic" in row or bench not in benches():
            continue
        lines = [f'name = "{row["name"]}_nominal"', f'about = "{row["about"]}; nominal twin without mismatch"',
                 f'figure = "{row["figure"]}"']
        lines += [f"{key} = {row[key]!r}".replace("'", '"') for key in ("min", "max", "unit") if key in row]
        if row.get("stretch"):
            lines.append("stretch = true")
        lines.append(f"corners = {list(CROSSINGS)!r}".replace("'", '"'))
        lines.append('reason = "a nominal run of the locked row at the crossed corners"')
        entries.append("[[spec]]\n" + "\n".join(lines) + "\n")

    out.mkdir(parents=True, exist_ok=True)
    (out / "crossed.toml").write_text("\n".join(entries))


def simulate(out, bench, corner):
    folder = out / corner / bench
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(out / "crossed.toml"), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{bench} at {corner}: exit {process.returncode}, {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    return {"bench": bench, "corner": corner, "exit": process.returncode, "wall_s": f"{wall:.0f}",
            "cpu_s": f"{cpu:.0f}", "load": " ".join(Path("/proc/loadavg").read_text().split()[:3])}


def run_all(out):
    if not (out / "crossed.toml").is_file():
        raise FileNotFoundError(f"{out / 'crossed.toml'} is missing; run the config step first")
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda pair: simulate(out, *pair), runs()))
    with open(out / "times.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)
    return 0 if all(result["exit"] == 0 for result in results) else 1


def read_run(out, bench, corner):
    """signoff's row lines and values of one run, or the reason it gave none."""
    log = out / corner / f"{bench}.log"
    if not log.is_file():
        return None, "not run"
    rows = {}
    for line in log.read_text().splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, status, rest = match.groups()
            number = NUMBER.match(rest)
            rows[name] = {"status": status, "worst": number.group(0) if number else None, "values": []}
    values = out / corner / bench / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["row"] in rows:
                    rows[entry["row"]]["values"].append(float(entry["value"]))
    if not rows:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-1:]
        return None, f"no row printed ({tail[0].strip() if tail else 'empty log'})"
    return rows, None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def verdict(status):
    for word in ("met", "missed", "not measured"):
        if status.startswith(word):
            return word
    return status


def held_at(row, corners, corner):
    """A row applies where the crossing's process is among those of the row's own corners."""
    processes = {corners[name]["process"] for name in row.get("corners", corners)}
    return CROSSINGS[corner]["process"] in processes


def cell(row, result, corners, corner):
    if result is None:
        return "not run"
    if row["name"] not in result:
        return "no value"
    entry = result[row["name"]]
    if verdict(entry["status"]) == "not measured":
        return "no value, **not measured**"
    unit = f" {row['unit']}" if "unit" in row else ""
    values = entry["values"]
    if len(values) > 1 and min(values) != max(values):
        figure = f"{min(values):.6g} to {max(values):.6g}"
    else:
        figure = entry["worst"] if entry["worst"] is not None else "?"
    if not held_at(row, corners, corner):
        return f"{figure}{unit}, not held here"
    return f"{figure}{unit}, **{verdict(entry['status'])}**"


def record(out):
    config = load(out / "crossed.toml")
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = [row for row in config["spec"] if not row.get("samples")]
    results, problems, misses = {}, [], []
    for bench, corner in runs():
        results[bench, corner], problem = read_run(out, bench, corner)
        if problem:
            problems.append(f"{bench} at {corner}: {problem}")

    print("The locked corners pair the slow process with the low supply and high passives, and the fast "
          "process with the high supply and low passives. The specification's range (1.62 to 1.98 V, -40 to "
          "85 C) also allows the crossings below, where the supply pulls against the temperature or the "
          "passives against the transistors. Each block's shortest testbench was run once at each crossing "
          f"by `signoff sim {out.relative_to(ROOT)}/crossed.toml BENCH --corner CORNER --samples 0 -j 1`. "
          f"That configuration includes {BASE} and adds the corners, so every row keeps its locked limits.")
    print()
    print("| Corner | Process | Temperature | Supply | Resistors and capacitors |")
    print("|---|---|---|---|---|")
    for name in CROSSINGS:
        corner = corners[name]
        print(f"| {name} | {corner['process']} | {corner['temp']} C | {corner['vdd']} V | "
              f"{corner['res']}, {corner['cap']} |")
    print()
    print("The resonator core is simulated from its extraction and the other blocks from their schematics, "
          "as in the locked configuration. Where a bench prints more than one value for "
          "a row (both op-amps, both phases, several edges), the table gives the least and the greatest, "
          "and the mark is signoff's own verdict on all of them. Rows with mismatch "
          "samples are left out at `--samples 0`, so the notch rows come back as nominal twins with the "
          "locked bar, and the comparator's offset is held by comparator_systematic. A row that the locked "
          "configuration holds only at other processes (the slow-corner phase margin and loop bandwidth) "
          "is printed but not held at the fast crossings.")
    print()
    print("The whole-modulator benches (tone, testmode and loopfit) and the mismatch sigmas of the comparator "
          "and op-amp offsets were not run at the crossings. The settling bench ran at the two slow crossings "
          "only, because its row is held at the slow corners.")

    for block, names in BLOCKS.items():
        print()
        print(f"## {block}")
        print()
        print("| Row | Limit | " + " | ".join(CROSSINGS) + " |")
        print("|---|---|" + "---|" * len(CROSSINGS))
        for row in rows:
            bench = row["figure"].split(".")[0]
            if bench not in names:
                continue
            cells = []
            for corner in CROSSINGS:
                if (bench, corner) not in results:
                    cells.append("not run here")
                    continue
                text = cell(row, results[bench, corner], corners, corner)
                cells.append(text)
                if "**missed**" in text or text in ("no value", "not run") or "**not measured**" in text:
                    if not row.get("stretch"):
                        misses.append(f"{row['name']} at {corner}: {text.replace('**', '')}")
            label = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
            limit = f"{limit_text(row)} {row.get('unit', '')}".strip()
            print(f"| {label} | {limit} | " + " | ".join(cells) + " |")

    print()
    print("## Misses")
    print()
    if misses or problems:
        print("These rows were missed or gave no value:")
        print()
        for line in problems + misses:
            print(f"- {line}")
    else:
        print("Every row was met at every crossing where it was run.")

    times = out / "times.csv"
    if times.is_file():
        print()
        print("## Run times")
        print()
        print("Two runs shared the machine at a time, with other simulations beside them, so the times are "
              "upper bounds of a run alone.")
        print()
        print("| Bench | Crossing | Wall | CPU | Load average at the end |")
        print("|---|---|---|---|---|")
        with open(times, newline="") as handle:
            for entry in csv.DictReader(handle):
                print(f"| {entry['bench']} | {entry['corner']} | {entry['wall_s']} s | {entry['cpu_s']} s | "
                      f"{entry['load']} |")
    return 1 if misses or problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("config", "run", "record"),
                        help="write OUT/crossed.toml, run every bench at every crossing, or print the record")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    out = args.out.resolve()
    if args.step == "config":
        write_config(out)
        return 0
    if args.step == "run":
        return run_all(out)
    return record(out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
