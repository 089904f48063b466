import shutil
import subprocess
import sys

import numpy as np
import pytest

from sable_notch import model as loop
from sable_notch.mapping import product_scale_for
from sable_notch.model import (CLOCK_HZ, LoopModel, Mapping, ModelError, effective_offset_v, finished,
                               fit_mapping, mapping_error_pct, notch, read_mapping, read_params, read_rows,
                               state_error_mv, with_offset, with_product_scale,
                               write_params)
from sable_notch.spectrum import band_bins, sndr_db
from sable_notch.waveform import WaveformError
from synthetic import case

ROOT = loop.ROOT
SAMPLES = 65536
TONE_BIN = 4969
BAD_CASES = {
    "model_missing.params": "missing dmp",
    "model_duplicate.params": "k1 given twice",
    "model_unknown.params": "unknown k3",
    "model_non_numeric.params": "g is not a number",
    "model_not_finite.params": "t is not finite",
    "model_nan.params": "vth is not finite",
}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return LoopModel(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def typical():
    return read_params(case("model_typical.params"))


@pytest.fixture(scope="module")
def quiet(typical):
    return dict(typical, sigma1=0.0, sigma2=0.0)


# parameter files

def test_typical_file_reads_every_name(typical):
    assert list(typical) == list(loop.PARAMETERS)
    assert typical["k1"] == pytest.approx(7 / 20.92, rel=1e-12)
    assert typical["seed"] == 1 and isinstance(typical["seed"], int)


def test_written_file_reads_back_exactly(tmp_path, typical):
    changed = dict(typical, k2=0.1 + 0.2, c1t=-1.2345678901234567e-3)
    assert read_params(write_params(changed, tmp_path / "round.params", "round trip\nsecond line")) == changed


@pytest.mark.parametrize("name, message", [
    ("model_missing.params", "missing dmp"),
    ("model_duplicate.params", "k1 given twice"),
    ("model_unknown.params", "unknown k3"),
    ("model_non_numeric.params", "g is not a number"),
    ("model_not_finite.params", "t is not finite"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        read_params(case(name))


def test_nan_fails():
    with pytest.raises(ModelError, match="vth is not finite"):
        read_params(case("model_nan.params"))


@pytest.mark.parametrize("seed", [1.5, -1, 2 ** 31])
def test_seed_must_be_a_small_whole_number(typical, seed):
    with pytest.raises(ModelError, match="seed"):
        loop.check_params(dict(typical, seed=seed))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="can't be read"):
        read_params(tmp_path / "none.params")


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_model_refuses_bad_file_itself(model, tmp_path, name):
    # straight to Icarus, past the Python checks
    command = ["vvp", "-n", str(model.compiled), f"+params={case(name)}", "+mode=tone", "+amplitude=0.1",
               "+frequency=455e3", "+t0=0", "+clocks=10", f"+out={tmp_path / 'y.txt'}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "end" not in done.stdout.split()


# figures of a parameter set

def test_typical_notch_is_455_khz(typical):
    assert notch(typical).frequency_hz == pytest.approx(455e3, rel=2e-3)
    assert notch(typical).frequency_hz == pytest.approx(455.342e3, rel=1e-5)


def test_k1_fault_moves_the_notch_up(typical):
    fault = read_params(case("model_k1_fault.params"))
    assert notch(fault).error_pct - notch(typical).error_pct == pytest.approx(6.9, abs=0.2)


def test_notch_of_an_ideal_resonator():
    ideal = {"p1": 1.0, "p2": 1.0, "k1": 1 / 3, "k2": 2 / 3}
    assert notch(ideal).frequency_hz == pytest.approx(np.arccos(1 - 1 / 9) * CLOCK_HZ / (2 * np.pi), rel=1e-12)


def test_i1_opamp_offset_reads_3_3_mv():
    assert 1e3 * effective_offset_v(read_params(case("model_i1_offset.params"))) == pytest.approx(3.3, abs=1e-9)


def test_effective_offset_signs(typical):
    assert effective_offset_v(dict(typical, vth=2e-3)) == pytest.approx(2e-3)
    assert effective_offset_v(dict(typical, c1t=typical["k1"] * 1e-3)) == pytest.approx(-1e-3)
    assert effective_offset_v(dict(typical, vth=2e-3, c1t=-typical["k1"] * 1e-3)) == pytest.approx(3e-3)


def test_offset_and_product_shifts(typical):
    assert effective_offset_v(with_offset(typical, 15e-3)) == pytest.approx(15e-3, rel=1e-12)
    scaled = with_product_scale(typical, 1.02)
    assert scaled["k1"] * scaled["k2"] == pytest.approx(1.02 * typical["k1"] * typical["k2"], rel=1e-12)
    assert scaled["k1"] / scaled["k2"] == pytest.approx(typical["k1"] / typical["k2"], rel=1e-12)
    for shift in (-1.5, 1.5):
        moved = with_product_scale(typical, product_scale_for(typical, shift))
        assert notch(moved).frequency_hz / notch(typical).frequency_hz == pytest.approx(1 + shift / 100, rel=1e-9)


# state error

def test_state_error_known_answers():
    right = np.zeros((50, 2))
    x1_off = right + [1e-3, 0.0]
    assert state_error_mv(x1_off, right) == pytest.approx(np.sqrt(0.5), rel=1e-12)
    assert state_error_mv(right, x1_off) == pytest.approx(np.sqrt(0.5), rel=1e-12)
    assert state_error_mv(right + [3e-3, -4e-3], right) == pytest.approx(np.sqrt(12.5), rel=1e-12)

    # only the window counts
    late = right.copy()
    late[40:] = [2e-3, 2e-3]
    assert state_error_mv(late, right, first=0, count=40) == 0
    assert state_error_mv(late, right, first=40, count=10) == pytest.approx(2.0, rel=1e-12)
    assert state_error_mv(late, right, first=30) == pytest.approx(np.sqrt(2.0), rel=1e-12)


@pytest.mark.parametrize("model_states, measured, window, message", [
    (np.zeros((50, 2)), np.zeros((49, 2)), {}, "50 clocks"),
    (np.zeros((50, 3)), np.zeros((50, 3)), {}, "not a"),
    (np.full((50, 2), np.nan), np.zeros((50, 2)), {}, "not finite"),
    (np.zeros((50, 2)), np.zeros((50, 2)), {"first": 40, "count": 20}, "not inside"),
    (np.zeros((50, 2)), np.zeros((50, 2)), {"count": 0}, "not inside"),
])
def test_state_error_refuses(model_states, measured, window, message):
    with pytest.raises(ModelError, match=message):
        state_error_mv(model_states, measured, **window)


# SNDR function

def tone(amplitude, bin_number, samples=SAMPLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(samples) / samples + phase)


def test_band_bins():
    first, last = band_bins(SAMPLES)
    assert first * CLOCK_HZ / SAMPLES >= 445e3 > (first - 1) * CLOCK_HZ / SAMPLES
    assert last * CLOCK_HZ / SAMPLES <= 465e3 < (last + 1) * CLOCK_HZ / SAMPLES


def test_sndr_of_a_sine_and_known_spurs():
    # two in-band spurs of 1e-3 and 2e-3 against 0.5: 10 log10(0.25 / 5e-6) = 46.99 dB
    signal = tone(0.5, TONE_BIN) + tone(1e-3, 4900, phase=1.0) + tone(2e-3, 5040, phase=2.0)
    assert sndr_db(signal) == pytest.approx(10 * np.log10(0.25 / 5e-6), abs=0.01)
    # out of band, both sides, nothing counts
    outside = signal + tone(0.1, 4500) + tone(0.1, 5300)
    assert sndr_db(outside) == pytest.approx(10 * np.log10(0.25 / 5e-6), abs=0.01)


def test_sndr_of_a_sine_and_white_noise():
    # Noise of rms sigma puts 2 sigma^2 / N into each noise bin. One record scatters by about
    # 0.5 dB, because the window correlates neighbouring bins, so the noise is averaged over 16.
    sigma = 0.05
    first, last = band_bins(SAMPLES)
    noise_bins = last - first + 1 - 9
    expected = 10 * np.log10((0.5 ** 2 / 2) / (2 * sigma ** 2 * noise_bins / SAMPLES))
    generator = np.random.default_rng(11)
    for scale, shift in ((1, 0.0), (2, -6.02)):
        ratios = [10 ** (-sndr_db(tone(0.5, TONE_BIN) + scale * generator.normal(0, sigma, SAMPLES)) / 10)
                  for _ in range(16)]
        assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected + shift, abs=0.5)


def test_sndr_finds_the_tone_on_another_bin():
    signal = tone(0.5, 4900) + tone(1e-3, 5000)
    assert sndr_db(signal) == pytest.approx(10 * np.log10(0.25 / 1e-6), abs=0.01)


@pytest.mark.parametrize("bits, message", [
    (np.ones(100), "at least 1024"),
    (np.full(SAMPLES, np.nan), "not finite"),
    (tone(0.5, band_bins(SAMPLES)[0] + 1), "band's edge"),
])
def test_sndr_refuses(bits, message):
    with pytest.raises(WaveformError, match=message):
        sndr_db(bits)


# model runs

def test_typical_sndr_at_least_55_db(model, typical):
    assert model.sndr_db(typical) >= 55


@pytest.mark.xfail(strict=True, reason="expectation was wrong: the typical set reads 62.5 dB with the tone at "
                   "phase zero and 59.9 to 62.5 dB over six tone phases, and the ideal loop of tests/synthetic.py "
                   "reads 60.3 to 62.8 dB with the same SNDR function, so 62 dB lies inside the loop's own spread")
def test_typical_sndr_at_most_62_db(model, typical):
    assert model.sndr_db(typical) <= 62


def test_k1_fault_drops_the_sndr_under_50_db(model):
    assert model.sndr_db(read_params(case("model_k1_fault.params"))) < 50


def reference_loop(params, clocks, u=None, dither=None):
    """The model's difference equations in Python, noise off: y and the states after each clock."""
    clip = np.clip
    x1 = x2 = 0.0
    previous = -1.0
    decisions, states = [], []
    for n in range(clocks):
        y = 1.0 if x2 > params["vth"] + params["vhys"] * previous else -1.0
        if dither is None:
            step1 = ((params["p1"] - 1) * x1 - params["k1"] * x2 - params["d1"] * y + params["b"] * u[n]
                     + params["q1"] * previous + params["c1"])
        else:
            step1 = ((params["p1"] - 1) * x1 - params["k1"] * x2 + params["g"] * dither[n]
                     + params["q1"] * previous + params["c1t"])
        x1 = clip(x1 + (1 - params["s1"]) * step1, params["lo1"], params["hi1"])
        if dither is None:
            step2 = ((params["p2"] - 1) * x2 + params["k2"] * x1 - params["d2"] * y + params["q2"] * previous
                     + params["c2"])
        else:
            step2 = ((params["p2"] - 1) * x2 + params["k2"] * x1 + params["t"] * y - params["dmp"] * x2
                     + params["q2"] * previous + params["c2t"])
        x2 = clip(x2 + (1 - params["s2"]) * step2, params["lo2"], params["hi2"])
        previous = y
        decisions.append(y)
        states.append((x1, x2))
    return np.array(decisions), np.array(states)


def test_tone_run_follows_the_equations(model, quiet):
    # every term at a value of its own, so a swapped or dropped term shows
    params = dict(quiet, p1=0.999, p2=0.998, q1=3e-3, q2=-2e-3, c1=1e-3, c2=-1.5e-3, s1=0.01, s2=0.02,
                  vth=4e-3, vhys=2e-3, lo1=-0.3, hi1=0.25)
    clocks = 3000
    u = 0.3 * np.sin(2 * np.pi * 455e3 * (1e-6 + np.arange(clocks) / CLOCK_HZ) + 0.4)
    bits = model.tone_bits(params, clocks, 0.3, 455e3, t0_s=1e-6, phase=0.4)
    expected, states = reference_loop(params, clocks, u=u)
    assert np.max(states[:, 0]) == 0.25 and np.min(states[:, 0]) == -0.3
    assert np.array_equal(bits, expected)


def test_test_mode_follows_the_equations(model, quiet):
    params = dict(quiet, p1=0.999, p2=0.998, q1=3e-3, q2=-2e-3, c1t=1e-3, c2t=-1.5e-3, s1=0.01, s2=0.02,
                  vth=4e-3, vhys=2e-3)
    run = model.test_run(params)
    decisions, states = reference_loop(params, 2000, dither=run.dither)
    assert np.array_equal(run.y[:2000], decisions)
    assert np.allclose(run.states[:2000], states, rtol=0, atol=1e-12)


def test_tone_run_repeats_and_follows_the_seed(model, typical):
    first = model.tone_bits(typical, 300, 0.2, 455e3)
    assert np.array_equal(first, model.tone_bits(typical, 300, 0.2, 455e3))
    assert not np.array_equal(first, model.tone_bits(dict(typical, seed=2, sigma1=2e-3), 300, 0.2, 455e3))
    assert set(np.unique(first)) == {-1.0, 1.0}


def test_cut_short_output_fails(model, typical, tmp_path):
    _, work = model.run(typical, "tone", amplitude=0.2, frequency=455e3, t0=0.0, clocks=200, out="y.txt")
    lines = (work / "y.txt").read_text().splitlines()
    assert len(lines) == 200
    (tmp_path / "short.txt").write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(ModelError, match="150 lines where 200"):
        read_rows(tmp_path / "short.txt", 1, 200, "tone run", loop.bit)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:199] + ["2"]) + "\n")
    with pytest.raises(ModelError, match="garbled"):
        read_rows(tmp_path / "garbled.txt", 1, 200, "tone run", loop.bit)


@pytest.mark.parametrize("stdout", ["", "test_code = 620\n", "test_code = 620\nend\ntest_clocks = 9\n"])
def test_run_without_its_end_fails(stdout):
    with pytest.raises(ModelError, match="cut short"):
        finished(stdout, "run")


def test_test_code_from_rest(model, typical):
    run = model.test_run(typical)
    # 8192 clocks at 455.3 kHz hold 621.7 periods
    assert 612 <= run.code <= 630
    # the count window ends a few clocks before code_valid ends the run
    assert 1024 + 8192 <= run.clocks <= 1024 + 8192 + 6
    assert np.count_nonzero(np.diff(run.y[-8193:]) > 0) == pytest.approx(run.code, abs=1)
    assert model.test_code(with_product_scale(typical, 1.02)) > run.code > model.test_code(
        with_product_scale(typical, 0.98))


@pytest.mark.parametrize("offset_mv", [-20.0, 20.0])
@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_relay_starts_from_rest_with_offset(model, typical, offset_mv, scale):
    shifted = with_offset(with_product_scale(typical, scale), offset_mv * 1e-3)
    code = model.test_code(shifted)
    assert code > 0
    assert abs(mapping_error_pct(read_mapping(), code, notch(shifted).frequency_hz)) <= 0.5


def test_relay_sticks_at_30_mv_without_the_dither(model, typical):
    offset = with_offset(typical, 30e-3)
    assert model.test_code(dict(offset, g=0.0)) == 0
    assert model.test_code(offset) > 600


def test_driven_model_replays_its_own_states_exactly(model, typical):
    run = model.test_run(typical)
    states = model.driven_states(typical, run.y, run.dither, 0.0, 0.0)
    assert np.array_equal(states, run.states)


def test_driven_input_must_be_bits(model, typical):
    with pytest.raises(ModelError, match="only"):
        model.driven_states(typical, [1, 0, -1], [1, 1, 1], 0.0, 0.0)
    with pytest.raises(ModelError, match="equal"):
        model.driven_states(typical, [1, -1], [1], 0.0, 0.0)


@pytest.fixture(scope="module")
def reference(model, typical, quiet):
    """y and dither of 100 test-mode clocks from rest, and the right model's driven states, noise off."""
    run = model.test_run(typical)
    y, dither = run.y[:100], run.dither[:100]
    return y, dither, model.driven_states(quiet, y, dither, 0.0, 0.0)


def test_right_model_with_noise_stays_close(model, typical, reference):
    y, dither, states = reference
    assert state_error_mv(model.driven_states(typical, y, dither, 0.0, 0.0), states) < 1.0


def test_resonator_0_4_pct_high_reads_over_2_5_mv(model, quiet, reference):
    y, dither, states = reference
    high = with_product_scale(quiet, 1.004 ** 2)
    assert state_error_mv(model.driven_states(high, y, dither, 0.0, 0.0), states) > 2.5


def test_damping_with_the_wrong_delay_reads_over_2_5_mv(tmp_path, quiet, reference):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    patch = ROOT / "tests/faults/model_damping_delay.patch"
    subprocess.run(["patch", "-s", "-d", str(copy), "-p1", "-i", str(patch)], check=True, timeout=60)
    wrong = LoopModel(tmp_path / "runs", model_sources=[copy / "model/loop_model.sv", copy / "model/model_tb.sv"])
    y, dither, states = reference
    assert state_error_mv(wrong.driven_states(quiet, y, dither, 0.0, 0.0), states) > 2.5


# the code's mapping

def test_fit_mapping_recovers_a_line():
    codes = np.array([600, 610, 620, 630])
    fitted = fit_mapping(codes, 732.4 * codes + 1500)
    assert fitted.alpha_hz == pytest.approx(732.4, rel=1e-12)
    assert fitted.beta_hz == pytest.approx(1500, rel=1e-9)


def test_fit_mapping_needs_two_codes():
    with pytest.raises(ModelError, match="two distinct"):
        fit_mapping([620, 620, 620], [454e3, 455e3, 456e3])


def test_mapping_error_sign():
    mapping = Mapping(700.0, 21e3)
    assert mapping_error_pct(mapping, 620, 455e3) == pytest.approx(100 * (455e3 / 455e3 - 1), abs=1e-12)
    assert mapping_error_pct(mapping, 621, 455e3) > 0 > mapping_error_pct(mapping, 619, 455e3)


def test_generated_mapping_file_reads():
    lines = loop.MAPPING.read_text().splitlines()
    assert lines[0].startswith("# Generated by `make testcode-mapping` from ")
    mapping = read_mapping()
    assert 600 < mapping.alpha_hz < 800


@pytest.mark.parametrize("text, message", [
    ("alpha_hz 700\n", "needs finite"),
    ("alpha_hz 700\nbeta_hz x\n", "not a number"),
    ("alpha_hz 700\nalpha_hz 700\nbeta_hz 1\n", "given twice"),
    ("alpha_hz 700\nbeta_hz inf\n", "needs finite"),
])
def test_garbled_mapping_fails(tmp_path, text, message):
    (tmp_path / "mapping.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        read_mapping(tmp_path / "mapping.txt")


def test_testcode_error_of_the_generated_mapping(model, typical):
    assert abs(loop.testcode_error_pct(typical, read_mapping(), model)) <= 0.5


class StubModel:
    """Gives the code of each k1 k2 scale from a table, in place of a model run."""

    def __init__(self, typical, codes):
        self.typical = typical
        self.codes = codes

    def test_code(self, params):
        scale = round((params["k1"] / self.typical["k1"]) ** 2, 6)
        return self.codes[scale]


@pytest.mark.parametrize("codes, worst", [
    ({1.0: 620, 1.02: 628, 0.98: 612}, 628),
    ({1.0: 620, 1.02: 627, 0.98: 611}, 611),
])
def test_testcode_error_picks_the_worst_of_both_signs(typical, codes, worst):
    # an exact mapping of the three notches at codes 620, 627 and 612, so one code off reads worst
    notches = {scale: notch(with_product_scale(typical, scale)).frequency_hz for scale in codes}
    mapping = fit_mapping([620, 627, 612], [notches[1.0], notches[1.02], notches[0.98]])
    scale = next(scale for scale, code in codes.items() if code == worst)
    expected = float(mapping_error_pct(mapping, worst, notches[scale]))
    assert abs(expected) > 0.1
    assert loop.testcode_error_pct(typical, mapping, StubModel(typical, codes)) == pytest.approx(expected, rel=1e-12)


def test_mapping_that_ignores_the_code_fails(model, typical):
    constant = Mapping(0.0, notch(typical).frequency_hz)
    assert abs(loop.testcode_error_pct(typical, constant, model)) > 0.9


# command line

def test_command_line(tmp_path):
    command = [sys.executable, "-m", "sable_notch.model", str(case("model_typical.params")),
               "--folder", str(tmp_path), "--test-logic"] + [str(path) for path in loop.TEST_LOGIC]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.strip().splitlines()]
    assert names == ["notch_khz", "notch_error_pct", "effective_offset_mv", "sndr_db", "test_code",
                     "testcode_error_pct"]


def test_command_line_bad_parameters(tmp_path):
    command = [sys.executable, "-m", "sable_notch.model", str(case("model_missing.params")),
               "--folder", str(tmp_path)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert done.returncode != 0 and "missing dmp" in done.stderr
