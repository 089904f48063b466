"""Real-number model of the loop (model/*.sv) in Icarus: parameter files, runs and figures."""

import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .notch import Notch
from .spectrum import sndr_db
from .waveform import WaveformError, print_figure, run_command

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "model/loop_model.sv", ROOT / "model/model_tb.sv")
TEST_LOGIC = tuple(ROOT / "rtl" / name for name in ("test_logic.sv", "dither_lfsr.sv", "notch_counter.sv"))
MAPPING = Path(__file__).resolve().parent / "testcode_mapping.txt"

PARAMETERS = ("p1", "p2", "k1", "k2", "d1", "d2", "b", "q1", "q2", "c1", "c2", "c1t", "c2t", "s1", "s2",
              "lo1", "hi1", "lo2", "hi2", "sigma1", "sigma2", "vth", "vhys", "g", "t", "dmp", "seed")

CLOCK_HZ = 6e6
FULL_SCALE_V = 0.4

# SNDR stimulus: -6 dBFS on bin 4969 of 65536 (454.93 kHz), after the start from rest settles
SNDR_SAMPLES = 65536
SNDR_SETTLE_CLOCKS = 1024
SNDR_TONE_BIN = 4969
SNDR_TONE_DBFS = -6.0

# test pin raised between clock edges, after the reset release at 3.25 clocks
TEST_NS = 1100.0

# product of k1 and k2 scaled by these in testcode_error_pct, so that a mapping must follow the code
CHECK_PRODUCT_SCALES = (1.0, 1.02, 0.98)


class ModelError(WaveformError):
    pass


# parameter files

def check_params(params, source="parameters"):
    """The parameters as floats, each name exactly once; anything else fails."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown)}")
    checked = {}
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"{source}: {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        checked[name] = value
    seed = checked["seed"]
    if seed != int(seed) or not 0 <= seed < 2 ** 31:
        raise ModelError(f"{source}: seed {seed:g} is not a whole number from 0 to 2^31 - 1")
    checked["seed"] = int(seed)
    return checked


def read_pairs(path):
    """{name: value} of a file of 'name value' lines with # comments; a repeated name or a non-number fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: can't be read ({error})") from None
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}, line {number}: not a name and one value: {line.strip()}")
        name, value = words
        if name in pairs:
            raise ModelError(f"{path}, line {number}: {name} given twice")
        try:
            pairs[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}, line {number}: {name} is not a number: {value}") from None
    return pairs


def read_params(path):
    return check_params(read_pairs(path), str(path))


def write_params(params, path, comment=None):
    params = check_params(params)
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    lines += [f"{name} {params[name]!r}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# figures of a parameter set

def notch(params, clock_hz=CLOCK_HZ):
    """Notch at the angle of the eigenvalues of [[p1, -k1], [k2 p1, p2 - k2 k1]]."""
    p1, p2, k1, k2 = (params[name] for name in ("p1", "p2", "k1", "k2"))
    return Notch(np.array([[p1, -k1], [k2 * p1, p2 - k2 * k1]]), clock_hz)


def effective_offset_v(params):
    """Offset at the comparator in test mode, vth - c1t / k1.

    c1t holds both op-amps' offsets and the switch charge as measured, so no op-amp offset is
    added here.
    """
    return params["vth"] - params["c1t"] / params["k1"]


def with_product_scale(params, scale):
    """k1 and k2 each scaled by the square root of scale, so that their product scales by it."""
    root = math.sqrt(scale)
    return dict(params, k1=params["k1"] * root, k2=params["k2"] * root)


def with_offset(params, offset_v):
    """The effective offset moved by offset_v, through c1t at the set's own k1."""
    return dict(params, c1t=params["c1t"] - params["k1"] * offset_v)


def state_error_mv(model_states, measured_states, first=0, count=None):
    """rms of (model x1 - V1, model x2 - V2) over clocks first to first + count, in mV.

    Both records are (clocks, 2) arrays of x1 and x2 in V, clock for clock.
    """
    records = []
    for name, states in (("model", model_states), ("measured", measured_states)):
        states = np.asarray(states, dtype=float)
        if states.ndim != 2 or states.shape[1] != 2:
            raise ModelError(f"the {name} record is not a (clocks, 2) array of x1 and x2, shape {states.shape}")
        if not np.all(np.isfinite(states)):
            raise ModelError(f"the {name} record holds a value that is not finite")
        records.append(states)
    if records[0].shape != records[1].shape:
        raise ModelError(f"the model has {records[0].shape[0]} clocks and the measured record {records[1].shape[0]}")
    stop = records[0].shape[0] if count is None else first + count
    if first < 0 or stop <= first or stop > records[0].shape[0]:
        raise ModelError(f"window {first} to {stop} is not inside the {records[0].shape[0]} clocks of the records")
    difference = records[0][first:stop] - records[1][first:stop]
    return 1e3 * np.sqrt(np.mean(difference ** 2))


# runs

def run_checked(command, what, cwd=None):
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=600)
    except FileNotFoundError:
        raise ModelError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what}: no end after 600 s") from None
    text = (run.stdout + run.stderr).strip()
    if run.returncode != 0 or any(word in text.lower() for word in ("error", "sorry", "fatal")):
        raise ModelError(f"{what} failed (exit {run.returncode}): {text[-2000:]}")
    return run.stdout


def finished(stdout, what):
    """The run's figures as name: text; a run whose last line is not its end was cut short."""
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ModelError(f"{what} was cut short: {' | '.join(lines[-3:])}")
    figures = {}
    for line in lines[:-1]:
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ModelError(f"{what}: unexpected line {line}")
        figures[name] = value
    return figures


def read_rows(path, columns, rows, what, convert=float):
    """Exactly rows lines of columns fields each."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{what}: {path} can't be read ({error})") from None
    if len(lines) != rows:
        raise ModelError(f"{what}: {path} holds {len(lines)} lines where {rows} are due")
    table = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if len(words) != columns:
                raise ValueError
            table.append([convert(word) for word in words])
        except ValueError:
            raise ModelError(f"{what}: {path}, line {number} is garbled: {line[:80]}") from None
    values = np.array(table, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: {path} holds a value that is not finite")
    return values


def bit(word):
    if word not in ("0", "1"):
        raise ValueError(word)
    return int(word)


@dataclass
class TestRun:
    code: int
    clocks: int
    # per test-mode clock: y[n] and dither[n] as +1 or -1, and x1, x2 after the clock, in V
    y: np.ndarray
    dither: np.ndarray
    states: np.ndarray


class LoopModel:
    """The model compiled in a folder, where every run keeps its own files."""

    def __init__(self, folder, test_logic=None, model_sources=MODEL_SOURCES):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.compiled = self.folder / "model.vvp"
        if test_logic is None:
            test_logic = TEST_LOGIC
        elif isinstance(test_logic, (str, Path)):
            test_logic = (test_logic,)
        sources = [str(path) for path in list(model_sources) + list(test_logic)]
        for source in sources:
            if not Path(source).is_file():
                raise ModelError(f"model source {source} is missing")
        run_checked(["iverilog", "-g2012", "-Wall", "-o", str(self.compiled)] + sources, "iverilog")

    def run(self, params, mode, **plusargs):
        """Run one mode; returns its printed figures and its own folder."""
        work = Path(tempfile.mkdtemp(prefix=f"{mode}_", dir=self.folder))
        write_params(params, work / "model.params")
        command = ["vvp", "-n", str(self.compiled), f"+params={work / 'model.params'}", f"+mode={mode}"]
        command += [f"+{name}={value if isinstance(value, str) else repr(value)}" for name, value in plusargs.items()]
        what = f"model run {work.name}"
        return finished(run_checked(command, what, cwd=work), what), work

    def tone_bits(self, params, clocks, amplitude_v, tone_hz, t0_s=0.0, phase=0.0):
        """y as +1 and -1 for u[n] = amplitude sin(2 pi f (t0 + n / fclk) + phase), from rest."""
        _, work = self.run(params, "tone", amplitude=float(amplitude_v), frequency=float(tone_hz),
                           t0=float(t0_s), phase=float(phase), clocks=int(clocks), out="y.txt")
        return 2.0 * read_rows(work / "y.txt", 1, clocks, "tone run", bit)[:, 0] - 1.0

    def test_run(self, params, test_ns=TEST_NS):
        """Test mode from rest, with the RTL's dither and counter."""
        figures, work = self.run(params, "testmode", test_ns=float(test_ns), bits="bits.txt", states="states.txt")
        try:
            code, clocks = int(figures["test_code"]), int(figures["test_clocks"])
        except (KeyError, ValueError):
            raise ModelError(f"test-mode run {work.name} printed no test code and clock count: {figures}") from None
        bits = read_rows(work / "bits.txt", 2, clocks, "test-mode run", bit)
        states = read_rows(work / "states.txt", 2, clocks, "test-mode run")
        return TestRun(code, clocks, 2 * bits[:, 0] - 1, 2 * bits[:, 1] - 1, states)

    def test_code(self, params, test_ns=TEST_NS):
        return self.test_run(params, test_ns).code

    def driven_states(self, params, y, dither, x1, x2, y_previous=-1):
        """Test-mode states after each clock, driven by y and dither (+1 or -1) from (x1, x2)."""
        y, dither = np.asarray(y), np.asarray(dither)
        if y.shape != dither.shape or y.ndim != 1 or y.size == 0:
            raise ModelError(f"y and dither must be equal 1-D sequences, got shapes {y.shape} and {dither.shape}")
        if not (np.all(np.isin(y, (-1, 1))) and np.all(np.isin(dither, (-1, 1)))):
            raise ModelError("y and dither must hold only +1 and -1")
        work = Path(tempfile.mkdtemp(prefix="drive_", dir=self.folder))
        lines = [f"{int(a > 0)} {int(b > 0)}" for a, b in zip(y, dither)]
        (work / "drive.txt").write_text("\n".join(lines) + "\n")
        self.run(params, "driven", x1=float(x1), x2=float(x2), y_previous=int(y_previous),
                          **{"in": str(work / "drive.txt"), "out": str(work / "states.txt")})
        return read_rows(work / "states.txt", 2, y.size, "driven run")

    def sndr_bits(self, params):
        """The SNDR run's last 65536 bits."""
        clocks = SNDR_SETTLE_CLOCKS + SNDR_SAMPLES
        amplitude = FULL_SCALE_V * 10 ** (SNDR_TONE_DBFS / 20)
        tone_hz = SNDR_TONE_BIN * CLOCK_HZ / SNDR_SAMPLES
        return self.tone_bits(params, clocks, amplitude, tone_hz)[SNDR_SETTLE_CLOCKS:]

    def sndr_db(self, params):
        return sndr_db(self.sndr_bits(params), CLOCK_HZ)


# the test code's mapping, notch = alpha code + beta

@dataclass
class Mapping:
    alpha_hz: float
    beta_hz: float

    def notch_hz(self, code):
        return self.alpha_hz * code + self.beta_hz


def fit_mapping(codes, notches_hz):
    """Least squares of notch = alpha code + beta."""
    codes = np.asarray(codes, dtype=float)
    notches_hz = np.asarray(notches_hz, dtype=float)
    if codes.shape != notches_hz.shape or codes.ndim != 1:
        raise ModelError(f"codes and notches differ in shape: {codes.shape} and {notches_hz.shape}")
    if np.unique(codes).size < 2:
        raise ModelError("the codes hold fewer than two distinct values, so no slope can be fitted")
    matrix = np.column_stack([codes, np.ones_like(codes)])
    alpha, beta = np.linalg.lstsq(matrix, notches_hz, rcond=None)[0]
    return Mapping(float(alpha), float(beta))


def mapping_error_pct(mapping, codes, notches_hz):
    """Signed error of the mapped notch against the true one, in percent, one per pair."""
    return 100 * (mapping.notch_hz(np.asarray(codes, dtype=float)) / np.asarray(notches_hz, dtype=float) - 1)


def read_mapping(path=MAPPING):
    values = read_pairs(path)
    if set(values) != {"alpha_hz", "beta_hz"} or not all(map(math.isfinite, values.values())):
        raise ModelError(f"{path}: needs finite alpha_hz and beta_hz, each once")
    return Mapping(values["alpha_hz"], values["beta_hz"])


def write_mapping(mapping, path, header):
    lines = [f"# {line}" for line in header.splitlines()]
    lines += [f"alpha_hz {mapping.alpha_hz!r}", f"beta_hz {mapping.beta_hz!r}"]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class CodeCheck:
    product_scale: float
    code: int
    notch_hz: float
    error_pct: float


def testcode_checks(params, mapping, model):
    """The code of the nominal set and of k1 k2 2% up and down, each against its own notch."""
    checks = []
    for scale in CHECK_PRODUCT_SCALES:
        shifted = with_product_scale(params, scale)
        code = model.test_code(shifted)
        notch_hz = notch(shifted).frequency_hz
        checks.append(CodeCheck(scale, code, notch_hz, float(mapping_error_pct(mapping, code, notch_hz))))
    return checks


def testcode_error_pct(params, mapping, model=None):
    """Worst error of the mapped code against the notch, in percent, with its sign.

    A model compiled in a temporary folder is used when none is given.
    """
    if model is None:
        with tempfile.TemporaryDirectory(prefix="sable_notch_model_") as scratch:
            return testcode_error_pct(params, mapping, LoopModel(scratch))
    return max((check.error_pct for check in testcode_checks(params, mapping, model)), key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.model", description=__doc__)
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--folder", help="run folder (a new temporary one by default)")
    parser.add_argument("--mapping", default=str(MAPPING), help="the test code's mapping")
    parser.add_argument("--test-logic", default=None, nargs="+", help="RTL files of the test logic (default the three in rtl/)")
    args = parser.parse_args(argv)

    params = read_params(args.params)
    mapping = read_mapping(args.mapping)
    with tempfile.TemporaryDirectory(prefix="sable_notch_model_") as scratch:
        model = LoopModel(args.folder or scratch, args.test_logic)
        resonance = notch(params)
        print_figure("notch_khz", resonance.frequency_hz / 1e3)
        print_figure("notch_error_pct", resonance.error_pct)
        print_figure("effective_offset_mv", 1e3 * effective_offset_v(params))
        print_figure("sndr_db", model.sndr_db(params))
        checks = testcode_checks(params, mapping, model)
        print_figure("test_code", checks[0].code)
        print_figure("testcode_error_pct", max(abs(check.error_pct) for check in checks))


if __name__ == "__main__":
    sys.exit(run_command(main))
