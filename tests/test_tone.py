import subprocess
import sys

import numpy as np
import pytest

from sable_notch.tone import blackman_harris, tone_dbfs, tone_phasor
from sable_notch.waveform import WaveformError
from synthetic import CLOCK_HZ, TONE_HZ, case, held_levels, modulator, write_wrdata

SETTLE = 100
SAMPLES = 400


def test_window_is_blackman_harris():
    window = blackman_harris(400)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[200] == pytest.approx(1.0)
    assert window.mean() == pytest.approx(0.35875)


@pytest.mark.parametrize("amplitude", [1.0, 0.5, 0.25])
def test_sine_reads_its_amplitude(amplitude):
    step = np.arange(SAMPLES)
    sine = amplitude * np.sin(2 * np.pi * TONE_HZ / CLOCK_HZ * step + 0.3)
    assert tone_dbfs(sine, TONE_HZ, CLOCK_HZ) == pytest.approx(20 * np.log10(amplitude), abs=1e-3)


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 6, endpoint=False))
@pytest.mark.parametrize("dbfs", [-6.0, -12.0])
def test_modulator_bitstream(phase, dbfs):
    # STF is z^-1 at the notch, so the bits carry the input amplitude
    bits, _ = modulator(10 ** (dbfs / 20), phase, SETTLE + SAMPLES)
    assert tone_dbfs(bits[SETTLE:], TONE_HZ, CLOCK_HZ) == pytest.approx(dbfs, abs=0.1)


def test_phasor_keeps_the_sign():
    phase = 0.7
    bits, _ = modulator(0.5, phase, SETTLE + SAMPLES)
    omega = 2 * np.pi * TONE_HZ / CLOCK_HZ
    # u = sin(omega k + phase) is cos(omega k + phase - pi/2), one clock late at the output
    expected = phase - np.pi / 2 - omega + omega * SETTLE
    found = np.angle(tone_phasor(bits[SETTLE:], TONE_HZ, CLOCK_HZ))
    assert np.angle(np.exp(1j * (found - expected))) == pytest.approx(0, abs=0.05)
    flipped = np.angle(tone_phasor(-bits[SETTLE:], TONE_HZ, CLOCK_HZ))
    assert abs(np.angle(np.exp(1j * (flipped - expected)))) > 3


@pytest.mark.xfail(strict=True, reason="expectation was wrong: the ideal loop's shaped quantization noise "
                   "reads about -15 dBFS at 1.2 MHz, so an off-tone reading says nothing about the window")
def test_off_tone_reads_low():
    bits, _ = modulator(0.5, 0.0, SETTLE + SAMPLES)
    assert tone_dbfs(bits[SETTLE:], 1.2e6, CLOCK_HZ) < -20


def test_leakage_from_a_neighbour_tone():
    # 150 kHz away is about 10 bins at 400 samples, beyond the window's main lobe
    step = np.arange(SAMPLES)
    sine = np.sin(2 * np.pi * (TONE_HZ + 150e3) / CLOCK_HZ * step)
    assert tone_dbfs(sine, TONE_HZ, CLOCK_HZ) < -90


def test_too_few_samples():
    with pytest.raises(WaveformError, match="at least 16"):
        tone_dbfs(np.ones(8), TONE_HZ, CLOCK_HZ)


def bitstream_file(path, bits, first_s, junk_seed=5):
    """y is the bit around each sample instant and an unrelated bit in the other half clock."""
    junk = np.random.default_rng(junk_seed).choice([0.0, 1.8], size=bits.size)
    levels = np.where(bits > 0, 1.8, 0.0)
    interleaved = np.ravel(np.column_stack([levels, junk]))
    time, value = held_levels(first_s - 0.25 / CLOCK_HZ, 2 * CLOCK_HZ, interleaved, 1.0)
    return write_wrdata(path, {"time": time, "v(y)": value, "v(clk)": np.zeros_like(time)})


def run_tone(path, first_s, *extra):
    command = [sys.executable, "-m", "sable_notch.tone", str(path), "--column", "y", "--threshold", "0.9",
               "--clock-hz", "6e6", "--first-s", repr(first_s), "--samples", "400", "--tone-hz", "455e3", *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    bits, _ = modulator(0.5, 1.1, SETTLE + SAMPLES)
    first_s = 2e-6
    path = bitstream_file(tmp_path / "tone.txt", bits[SETTLE:], first_s)
    done = run_tone(path, first_s)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "tone_dbfs"
    assert len(value.replace("-", "").replace(".", "")) >= 7
    assert float(value) == pytest.approx(tone_dbfs(bits[SETTLE:], TONE_HZ, CLOCK_HZ), abs=1e-9)
    assert float(value) == pytest.approx(-6.02, abs=0.1)


def test_command_line_half_clock_late_reads_wrong(tmp_path):
    bits, _ = modulator(0.5, 1.1, SETTLE + SAMPLES)
    first_s = 2e-6
    path = bitstream_file(tmp_path / "tone.txt", bits[SETTLE:], first_s)
    done = run_tone(path, first_s + 0.5 / CLOCK_HZ)
    assert done.returncode == 0, done.stderr
    assert abs(float(done.stdout.split(" = ")[1]) + 6.02) > 3


@pytest.mark.parametrize("name", ["empty.txt", "non_numeric.txt", "garbled.txt", "one_row.txt"])
def test_command_line_bad_file(name):
    done = run_tone(case(name), 0.0)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "tone_dbfs" not in done.stdout


def test_command_line_missing_file_and_column(tmp_path):
    done = run_tone(tmp_path / "absent.txt", 0.0)
    assert done.returncode != 0 and "no such file" in done.stderr
    done = run_tone(case("wrdata_rc.txt"), 0.0)
    assert done.returncode != 0 and "no column y" in done.stderr


def test_command_line_record_too_short(tmp_path):
    bits, _ = modulator(0.5, 1.1, 200)
    path = bitstream_file(tmp_path / "tone.txt", bits, 1e-6)
    done = run_tone(path, 1e-6)
    assert done.returncode != 0 and "outside the record" in done.stderr
