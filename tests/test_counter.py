"""The counter bench on the clean RTL and on its planted faults, each in a copy of the repository."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests/faults"


def run_bench(work, *args, cwd=ROOT):
    return subprocess.run([sys.executable, "benches/counter_bench.py", *args], cwd=cwd, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(work)}, timeout=600)


def counter_bench(tmp_path, patch=None):
    """failures and unknown_outputs of the counter bench run in a copy, after the patch if any."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    work = tmp_path / "work"
    work.mkdir()
    done = run_bench(work, cwd=copy)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", done.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "unknown_outputs"}, done.stdout
    return int(figures["failures"]), int(figures["unknown_outputs"])


def test_clean_counter_passes(tmp_path):
    assert counter_bench(tmp_path) == (0, 0)


@pytest.mark.parametrize("patch", ["counter_falling_edge.patch", "counter_window_short.patch"])
def test_planted_counter_fault_fails(tmp_path, patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")
    failures, _ = counter_bench(tmp_path, patch)
    assert failures > 0


def test_garbled_y_file_fails(tmp_path):
    y_file = tmp_path / "y.txt"
    y_file.write_text("0\n1\n2\n" + "0\n" * 9300)
    done = run_bench(tmp_path, "--yfile", str(y_file))
    assert done.returncode != 0
    assert "line 3 is not 0 or 1" in done.stderr
    assert "failures =" not in done.stdout


def test_short_y_file_fails(tmp_path):
    y_file = tmp_path / "y.txt"
    y_file.write_text("0\n1\n" * 100)
    done = run_bench(tmp_path, "--yfile", str(y_file))
    assert done.returncode != 0
    assert "holds 200 clocks" in done.stderr


def test_y_file_code_is_checked_against_the_bench_count(tmp_path):
    # a rise on every clock that is a multiple of 7 from the first line on, so rises fall on lines
    # 1029 to 9212 of the window's lines 1026 to 9217: 1170 of them
    y_file = tmp_path / "y.txt"
    y_file.write_text("".join(f"{int(line % 7 < 3)}\n" for line in range(9300)))
    done = run_bench(tmp_path, "--yfile", str(y_file))
    assert done.returncode == 0, done.stderr
    assert "y file: 1170 rises in the window" in done.stdout
    assert "failures = 0" in done.stdout.splitlines()
