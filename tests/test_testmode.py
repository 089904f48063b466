import subprocess
import sys

import numpy as np
import pytest

from sable_notch.testmode import growth_points, oscillation_hz, swing_pct
from sable_notch.waveform import WaveformError, read
from synthetic import case, write_wrdata

VCM = 0.9
FROM_S = 1e-6


def relay_file(path, v1_points, v2_points, rising, falling):
    """v1, v2 through the given (time, volts) corners, y a 1.8 V pulse train with 1 ns edges."""
    time = np.linspace(0, 5e-6, 5001)
    v1 = np.interp(time, *zip(*v1_points))
    v2 = np.interp(time, *zip(*v2_points))
    y = np.zeros_like(time)
    for up, down in zip(rising, falling):
        y = np.maximum(y, np.interp(time, [up - 0.5e-9, up + 0.5e-9, down - 0.5e-9, down + 0.5e-9], [0, 1.8, 1.8, 0],
                                    left=0, right=0))
    return write_wrdata(path, {"time": time, "v(v1)": v1, "v(v2)": v2, "v(y)": y})


# v1: the biggest excursion (0.39 V) is before FROM_S; after it +0.20 V comes before -0.15 V.
# v2: -0.24 V comes after +0.10 V.
V1 = [(0, VCM), (0.5e-6, VCM + 0.39), (1.0e-6, VCM), (2e-6, VCM + 0.20), (3e-6, VCM - 0.15), (5e-6, VCM)]
V2 = [(0, VCM), (2e-6, VCM + 0.10), (4e-6, VCM - 0.24), (5e-6, VCM)]
# rising edges 1 us and 2 us apart, with unequal pulse widths, so falling edges give another answer
RISING = [0.5e-6, 1.2e-6, 2.2e-6, 4.2e-6]
FALLING = [0.6e-6, 1.3e-6, 3.0e-6, 4.3e-6]


@pytest.fixture
def relay(tmp_path):
    return read(relay_file(tmp_path / "relay.txt", V1, V2, RISING, FALLING))


def test_swing_takes_the_larger_side_after_the_start(relay):
    assert swing_pct(relay, "v1", VCM, 0.4, FROM_S) == pytest.approx(50.0, rel=1e-6)
    assert swing_pct(relay, "v2", VCM, 0.4, FROM_S) == pytest.approx(60.0, rel=1e-6)
    # from the start of the run the early peak of v1 counts
    assert swing_pct(relay, "v1", VCM, 0.4, 0.0) == pytest.approx(97.5, rel=1e-6)


def test_swing_both_orders(tmp_path):
    mirrored = [(time, 2 * VCM - volts) for time, volts in V1]
    waveform = read(relay_file(tmp_path / "mirrored.txt", mirrored, V2, RISING, FALLING))
    assert swing_pct(waveform, "v1", VCM, 0.4, FROM_S) == pytest.approx(50.0, rel=1e-6)


def test_growth_compares_the_halves_of_the_window(relay):
    # window 1 to 5 us: v1 peaks at 0.20 V before 3 us and 0.15 V after, v2 at 0.10 V and 0.24 V
    assert growth_points(relay, "v1", VCM, 0.4, FROM_S) == pytest.approx(-12.5, rel=1e-6)
    assert growth_points(relay, "v2", VCM, 0.4, FROM_S) == pytest.approx(35.0, rel=1e-6)


def test_oscillation_counts_rising_edges(relay):
    # edges at 1.2, 2.2 and 4.2 us after FROM_S: 2 periods in 3 us
    assert oscillation_hz(relay, "y", 0.9, FROM_S) == pytest.approx(2 / 3e-6, rel=1e-6)
    assert oscillation_hz(relay, "y", 0.9, 0.0) == pytest.approx(3 / 3.7e-6, rel=1e-6)


def test_too_few_edges(tmp_path):
    waveform = read(relay_file(tmp_path / "few.txt", V1, V2, RISING[:3], FALLING[:3]))
    with pytest.raises(WaveformError, match="2 rising edges"):
        oscillation_hz(waveform, "y", 0.9, FROM_S)


def run_testmode(path, *extra):
    command = [sys.executable, "-m", "sable_notch.testmode", str(path), "--vcm", "0.9", "--swing-v", "0.4",
               "--threshold", "0.9", "--from-s", repr(FROM_S), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    done = run_testmode(relay_file(tmp_path / "relay.txt", V1, V2, RISING, FALLING))
    assert done.returncode == 0, done.stderr
    lines = [line.split(" = ") for line in done.stdout.strip().split("\n")]
    assert [name for name, _ in lines] == ["swing_pct", "swing_pct", "growth_points", "growth_points", "osc_khz"]
    assert [float(value) for _, value in lines] == pytest.approx([50.0, 60.0, -12.5, 35.0, 2 / 3e-6 / 1e3], rel=1e-6)


def test_command_line_fails_without_oscillation(tmp_path):
    done = run_testmode(relay_file(tmp_path / "few.txt", V1, V2, RISING[:3], FALLING[:3]))
    assert done.returncode != 0
    assert "fewer than three" in done.stderr
    assert "swing_pct" not in done.stdout


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "missing_field.txt", "garbled.txt"])
def test_command_line_bad_file(name):
    done = run_testmode(case(name))
    assert done.returncode != 0 and "error:" in done.stderr


def test_command_line_start_outside_record(tmp_path):
    done = run_testmode(relay_file(tmp_path / "relay.txt", V1, V2, RISING, FALLING), "--from-s", "6e-6")
    assert done.returncode != 0 and "outside the record" in done.stderr
