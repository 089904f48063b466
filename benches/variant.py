"""Copies of the project with one netlist edited, run through signoff sim."""

import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("spice", "benches", "signoff", "sable_notch", "tests", "layout")


def make_copy(work, name, netlist, edit, layout_edit=None):
    """A copy under build/WORK/NAME whose spice/NETLIST is edit(text).

    With layout_edit, the copy's layout script is edit(text) as well and its GDS is drawn again,
    so that the extraction follows the schematic.
    """
    copy = ROOT / "build" / work / name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, copy / folder)

    # what make netlists builds is read by the configuration, so it comes along
    for built in ("spice", "dither", "layout"):
        if not (ROOT / "build" / built).is_dir():
            raise SystemExit(f"error: build/{built} is missing, run 'make netlists' first")
        shutil.copytree(ROOT / "build" / built, copy / "build" / built)

    path = copy / "spice" / netlist
    path.write_text(edit(path.read_text()))
    if layout_edit:
        script = copy / "layout" / "resonator_core.py"
        script.write_text(layout_edit(script.read_text()))
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, "layout/resonator_core.py", "--out", "build/layout/resonator_core.gds"],
                       cwd=copy, check=True, stdout=subprocess.DEVNULL)
    return copy


def post_values(out, bench, corner, figure):
    """Every value of FIGURE in the post.log of BENCH at CORNER under signoff sim's folder OUT.

    The post prints every digit, where signoff's summary line keeps five.
    """
    log = Path(out) / "spec" / bench / corner / "post.log"
    if not log.is_file():
        return []
    values = re.findall(rf"^{figure} = (.*)$", log.read_text(errors="replace"), re.MULTILINE)
    try:
        return [float(value) for value in values]
    except ValueError:
        raise SystemExit(f"error: {log}: {figure} is not a number") from None


def run_bench(copy, bench, corners, row, count, samples=0, figure=None):
    """Runs BENCH at CORNERS and returns {corner: [values of ROW]}, COUNT values each.

    A row with samples has no entry in values.csv for a single run, so FIGURE, where
    given, is read from the run's post.log instead.
    """
    out = copy / "build" / "signoff" / "variant"
    command = ["signoff", "sim", "-j", "2", "--out", str(out), "signoff/modulator.toml", bench,
               "--corner", ",".join(corners), "--samples", str(samples)]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(result.stdout, end="")
    values = {corner: [] for corner in corners}
    table = out / "spec" / "values.csv"
    if table.exists():
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                if entry["row"] == row and entry["where"] in values:
                    values[entry["where"]].append(float(entry["value"]))
    for corner in corners:
        if figure and not values[corner]:
            values[corner] = post_values(out, bench, corner, figure)
        if len(values[corner]) != count:
            print(result.stderr, end="")
            raise SystemExit(f"error: {row} at {corner} gave {len(values[corner])} figures, not {count}")
    return values
