"""The test code's fixed mapping, notch = alpha code + beta, fitted over a notch and offset sweep."""

import argparse
import csv
import datetime
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import (MAPPING, ROOT, TEST_LOGIC, LoopModel, ModelError, fit_mapping, mapping_error_pct, notch, read_params,
                    testcode_checks, with_offset, with_product_scale, write_mapping)
from .waveform import print_figure, run_command

NOTCH_SHIFTS_PCT = tuple(np.round(np.linspace(-1.5, 1.5, 25), 6))
OFFSETS_MV = (-15.0, -10.0, -5.0, 0.0, 5.0, 10.0, 15.0)
GRID_NAME = "grid.csv"
GRID_COLUMNS = ("shift_pct", "offset_mv", "code", "notch_hz")


@dataclass
class Point:
    shift_pct: float
    offset_mv: float
    code: int
    notch_hz: float


def product_scale_for(params, shift_pct):
    """Scale of k1 k2 that moves the set's notch by shift_pct, by bisection."""
    target = notch(params).frequency_hz * (1 + shift_pct / 100)
    low, high = 0.8, 1.25
    for _ in range(100):
        middle = (low + high) / 2
        if notch(with_product_scale(params, middle)).frequency_hz < target:
            low = middle
        else:
            high = middle
    if abs(notch(with_product_scale(params, low)).frequency_hz / target - 1) > 1e-9:
        raise ModelError(f"no scale of k1 k2 moves the notch by {shift_pct}%")
    return low


def sweep(model, params, shifts_pct=NOTCH_SHIFTS_PCT, offsets_mv=OFFSETS_MV, jobs=2):
    """The test code at every notch shift and offset of the grid."""
    cases = []
    for shift in shifts_pct:
        shifted = with_product_scale(params, product_scale_for(params, shift))
        for offset in offsets_mv:
            cases.append((shift, offset, with_offset(shifted, offset * 1e-3)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(lambda case: model.test_code(case[2]), cases))
    return [Point(shift, offset, code, notch(case).frequency_hz) for (shift, offset, case), code in zip(cases, codes)]


# the grid as a CSV in the run folder

def write_grid(points, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(GRID_COLUMNS)
        for point in points:
            writer.writerow([repr(float(point.shift_pct)), repr(float(point.offset_mv)), int(point.code),
                             repr(float(point.notch_hz))])
    return path


def read_grid(path):
    """The points of a grid file; a missing file, another header or a garbled row fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: can't be read ({error})") from None
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != GRID_COLUMNS:
        raise ModelError(f"{path}: the first line must be {','.join(GRID_COLUMNS)}")
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            if len(row) != len(GRID_COLUMNS):
                raise ValueError
            shift, offset, notch_hz = float(row[0]), float(row[1]), float(row[3])
            point = Point(shift, offset, int(row[2]), notch_hz)
        except ValueError:
            raise ModelError(f"{path}, line {number} is garbled: {','.join(row)[:80]}") from None
        if not all(np.isfinite([shift, offset, notch_hz])) or notch_hz <= 0:
            raise ModelError(f"{path}, line {number}: a value is not finite or the notch is not positive")
        points.append(point)
    if len(points) < 2:
        raise ModelError(f"{path}: {len(points)} points, too few for a line")
    return points


def record(points, mapping, errors, checks, params_path, command, test_logic, seconds):
    worst = int(np.argmax(np.abs(errors)))
    lines = [f"Made by `{command}`, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}, "
             f"from {params_path} with the test logic of {test_logic}, in {seconds:.0f} s of wall time.", ""]
    lines += [f"The model's test code from rest was run at {len(NOTCH_SHIFTS_PCT)} notch shifts from "
              f"{NOTCH_SHIFTS_PCT[0]:g} to {NOTCH_SHIFTS_PCT[-1]:g}% (k1 and k2 scaled together) and "
              f"{len(OFFSETS_MV)} effective offsets from {OFFSETS_MV[0]:g} to {OFFSETS_MV[-1]:g} mV "
              "(through c1t), and one line was fitted to the whole grid by least squares.", ""]
    lines += ["| Figure | Value |", "|---|---|",
              f"| alpha | {mapping.alpha_hz:.6g} Hz a count |",
              f"| beta | {mapping.beta_hz:.6g} Hz |",
              f"| worst error over the grid | {errors[worst]:+.4f}% at a notch shift of "
              f"{points[worst].shift_pct:+g}% and {points[worst].offset_mv:+g} mV (code {points[worst].code}) |",
              f"| rms error over the grid | {np.sqrt(np.mean(np.square(errors))):.4f}% |"]
    for check in checks:
        lines.append(f"| testcode_error_pct check, k1 k2 x {check.product_scale:g} | code {check.code}, "
                     f"notch {check.notch_hz / 1e3:.4f} kHz, error {check.error_pct:+.4f}% |")
    lines += ["", "Error of the mapped code against the notch, in percent:", ""]
    lines.append("| Notch shift | " + " | ".join(f"{offset:+g} mV" for offset in OFFSETS_MV) + " |")
    lines.append("|---" * (len(OFFSETS_MV) + 1) + "|")
    for row in range(len(NOTCH_SHIFTS_PCT)):
        cells = errors[row * len(OFFSETS_MV):(row + 1) * len(OFFSETS_MV)]
        lines.append(f"| {NOTCH_SHIFTS_PCT[row]:+.3f}% | " + " | ".join(f"{cell:+.3f}" for cell in cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.mapping", description=__doc__)
    parser.add_argument("params", help="parameter file of the nominal set")
    parser.add_argument("--out", default=str(MAPPING), help="mapping file to write")
    parser.add_argument("--record", help="markdown record to write")
    parser.add_argument("--command", default="make testcode-mapping", help="command named in both files")
    parser.add_argument("--folder", help="run folder (a new temporary one by default)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--test-logic", default=None, nargs="+", help="RTL files of the test logic (default the three in rtl/)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    params = read_params(args.params)
    test_logic = ", ".join(args.test_logic or [str(path.relative_to(ROOT)) for path in TEST_LOGIC])
    with tempfile.TemporaryDirectory(prefix="sable_notch_mapping_") as scratch:
        model = LoopModel(args.folder or scratch, args.test_logic)
        points = sweep(model, params, jobs=args.jobs)
        write_grid(points, model.folder / GRID_NAME)
        codes = [point.code for point in points]
        notches_hz = [point.notch_hz for point in points]
        mapping = fit_mapping(codes, notches_hz)
        errors = mapping_error_pct(mapping, codes, notches_hz)
        checks = testcode_checks(params, mapping, model)

    write_mapping(mapping, args.out, f"Generated by `{args.command}` from {args.params}; do not edit.\n"
                  f"Test logic: {test_logic}")
    if args.record:
        Path(args.record).write_text(record(points, mapping, errors, checks, args.params, args.command, test_logic,
                                            time.monotonic() - start))
    print_figure("alpha_hz", mapping.alpha_hz)
    print_figure("beta_hz", mapping.beta_hz)
    print_figure("worst_error_pct", np.max(np.abs(errors)))
    print_figure("testcode_error_pct", max(abs(check.error_pct) for check in checks))


if __name__ == "__main__":
    sys.exit(run_command(main))
