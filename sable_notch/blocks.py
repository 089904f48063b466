"""Parameters of the loop model from short block runs at one corner and mismatch sample."""

import math
from pathlib import Path

import numpy as np

from . import coefficients
from .loopfit import ROOT, compose, run_ngspice
from .notch import NotchError
from .waveform import read, to_bits
from .ports import clock

DECKS = ("model_blocks", "model_noise", "comparator_offset", "model_loop")

# plate nets whose levels the loop sets, in the order of the input matrices
INPUT_NETS = ("vin", "dac1", "dac2", "dact", "dith")

# vrefp and vrefn about vcm; y = +1 selects vrefp on dac1 and dac2, vrefn on dact
REFERENCE_V = 0.4
VCM = 0.9

# The op-amp's output limit is where its input has moved 1 mV from its level at vcm, where
# the gain over the swing has fallen to about 52 dB against 0.4 V.
LIMIT_INPUT_V = 1e-3

# widest bracket the bisection may leave, and the range it searches
THRESHOLD_STEP_V = 5e-5
THRESHOLD_RANGE_V = 0.02

# The last part of each integrating phase, over which the settling error is read, the least
# step it is read on, and the least spread of x2 that tells the damping from I2's constant
# step. The set start moves I1 by 30 to 80 mV in the first 10 ns, depending on the sample,
# so the first clock's steps vary from sample to sample.
SETTLING_WINDOW_S = 5e-9
SETTLING_STEP_V = 0.02
SPREAD_V = 0.1

# The integrating phase's output noise, doubled for the sampling phase, whose switches put
# about the same kT/C on the same capacitors. ngspice has no periodic noise analysis, so
# this is an estimate.
NOISE_PHASES = 2


class BlockError(NotchError):
    pass


def state_update(transfers, gains, input_caps=(0.0, 0.0)):
    """The loop's update over one clock, from the end of phi1 to the next, with the plate nets as inputs.

    The four charge balances of sable_notch.notch.state_matrix, with every other net a
    known input: e0 the input nets' levels at the first end of phi1, e1 at the end of
    phi2, e2 at the second end of phi1. Returns M and F0, F1, F2, so that
    x[n+1] = M x[n] + F0 e0 + F1 e1 + F2 e2.
    """
    def rows(setting, island, own_setting=None):
        states, inputs = [], []
        for number in (1, 2):
            ground = f"vg{number}"
            if number == island:
                ground_charge = transfers(own_setting or setting, island, ground) + input_caps[island - 1]
            else:
                ground_charge = transfers(setting, island, ground)
            states.append(transfers(setting, island, f"v{number}") - ground_charge / gains[number - 1])
        inputs = [transfers(setting, island, net) for net in INPUT_NETS]
        return states, inputs

    def balance(*settings):
        pairs = [rows(*setting) for setting in settings]
        return np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])

    end_of_phi2, inputs_phi2 = balance(("phi2", 1), ("phi2", 2))
    from_phi1, inputs_read1 = balance(("read1", 1, "phi1"), ("read1", 2))
    end_of_phi1, inputs_phi1 = balance(("phi1", 1), ("phi1", 2))
    from_phi2, inputs_read2 = balance(("read2", 1), ("read2", 2, "phi2"))

    # r = B^-1 (C s + R1 e0 - P2 e1), s' = A^-1 (D r + R2 e1 - P1 e2)
    to_phi2 = np.linalg.inv(end_of_phi2)
    to_phi1 = np.linalg.inv(end_of_phi1)
    matrix = to_phi1 @ from_phi2 @ to_phi2 @ from_phi1
    first = to_phi1 @ from_phi2 @ to_phi2 @ inputs_read1
    middle = to_phi1 @ (inputs_read2 - from_phi2 @ to_phi2 @ inputs_phi2)
    last = -to_phi1 @ inputs_phi1
    return matrix, first, middle, last


def levels(vin=0.0, dac=0.0, dact=0.0, dith=0.0):
    return np.array([vin, dac, dac, dact, dith])


def named_terms(matrix, first, middle, last):
    """The model's named coefficients from the update, in volts about vcm.

    The DAC holds the decision y[n-1] at the first end of phi1 and y[n] after it. The dither
    steps on the falling clock edge, so it holds bit n from phi2 to the next end of phi1 in
    the same way. The input is sampled at the end of phi1.
    """
    p1, k1 = matrix[0, 0], -matrix[0, 1]
    k2 = matrix[1, 0] / p1
    p2 = matrix[1, 1] + k2 * k1

    def split(column):
        """x1's step, and x2's own step beside k2 times x1's."""
        return column[0], column[1] - k2 * column[0]

    decision = (middle + last) @ levels(dac=REFERENCE_V)
    previous = first @ levels(dac=REFERENCE_V)
    test_decision = (middle + last) @ levels(dact=-REFERENCE_V)
    dither = (middle + last) @ levels(dith=REFERENCE_V)
    sampled = first @ levels(vin=1.0)
    d1, d2 = (-value for value in split(decision))
    q1, q2 = split(previous)
    _, t = split(test_decision)
    g, _ = split(dither)
    b, _ = split(sampled)
    return dict(p1=p1, k1=k1, k2=k2, p2=p2, d1=d1, d2=d2, q1=q1, q2=q2, t=t, g=g, b=b)


def sweep(path, names):
    """Columns of a dc sweep from wrdata (sweep, then name and value pairs), by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: can't be read ({error})") from None
    if not lines or lines[0].split()[1:] != list(names):
        raise BlockError(f"{path}: the header is not 'v-sweep {' '.join(names)}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: not a sweep of {len(names) + 1} finite columns")
    return {name: data[:, number + 1] for number, name in enumerate(names)}


def output_limits(folder, vcm=VCM):
    """(low, high) output of each op-amp about vcm where its input has left its level at vcm by 1 mV.

    A single step of the sweep reads the gain badly, because the latches in the circuit put up
    to 0.3 mV of numerical noise on the op-amp's input near vcm, so the limit is read on the
    input's walk instead, which that noise moves by a few percent.
    """
    names = ("ctl", "output1", "input1", "output2", "input2")
    down, up = (sweep(Path(folder) / f"limits{half}.txt", names) for half in (1, 2))
    # one table from the lowest output up, vcm once
    table = {name: np.concatenate([down[name][::-1], up[name][1:]]) for name in names}
    limits = []
    for number in (1, 2):
        output, inputs = table[f"output{number}"], table[f"input{number}"]
        centre = int(np.argmin(np.abs(output - vcm)))
        walk = np.abs(inputs - inputs[centre])
        sides = []
        for side in (np.arange(centre, -1, -1), np.arange(centre, output.size)):
            beyond = np.flatnonzero(walk[side] > LIMIT_INPUT_V)
            if beyond.size == 0:
                raise BlockError(f"{folder}: op-amp {number}'s input stays within {1e3 * LIMIT_INPUT_V:g} mV to the end of "
                                 "the sweep, so its limits are not in it")
            inside, outside = side[beyond[0] - 1], side[beyond[0]]
            share = (LIMIT_INPUT_V - walk[inside]) / (walk[outside] - walk[inside])
            sides.append(output[inside] + share * (output[outside] - output[inside]) - vcm)
        limits.append(tuple(sides))
    return limits


def comparator_threshold(path):
    found = coefficients.sections(path)
    low, high = coefficients.take(path, found, "comparator threshold", ("low", "high"))
    if not high - low <= THRESHOLD_STEP_V * (1 + 1e-9):
        raise BlockError(f"{path}: the bisection left {1e3 * (high - low):.4g} mV between its bounds")
    if not (-THRESHOLD_RANGE_V < low and high < THRESHOLD_RANGE_V):
        raise BlockError(f"{path}: the threshold is not inside +-{1e3 * THRESHOLD_RANGE_V:g} mV")
    return (low + high) / 2


def integrator_noise(path):
    found = coefficients.sections(path)
    noise = coefficients.take(path, found, "integrator noise", ("integrated1", "integrated2"))
    if not all(value > 0 for value in noise):
        raise BlockError(f"{path}: the integrated noise is not positive")
    return [math.sqrt(NOISE_PHASES) * value for value in noise]


def phase_ends(ports, clocks):
    """Instants 1 ns before each end of phi1 (falling clk) and of phi2 (rising clk), from the first fall."""
    period, rise = clock(ports)
    falls = rise + period / 2 + period * np.arange(clocks + 1) - 1e-9
    return falls, falls[:-1] + period / 2


def loop_terms(path, terms, ports, threshold=VCM, vcm=VCM):
    """Constant steps, damping and settling from the loop in test mode, dither held low.

    The run starts from set states in phi2, and the op-amps settle from that start through the
    first phi1, so only the phases after the first end of phi1 are taken. As in the test-mode
    bench, x1 is V1 at the end of phi2, where the k2 plate samples it, and x2 is V2 at the end
    of phi1; I1 drifts by up to a few mV while it holds in phi1, which belongs to its own
    constant step and must not reach I2's. Given the coefficients from the charge transfers,
    I1's residual over its clock is its constant step, and I2's two residuals give its constant
    step and the damping. The damping is measured here and not from charge transfers, because
    its switches' charge grows with x2: the plate's small-signal capacitance reads about 5%
    more damping than the loop shows.
    """
    waveform = read(path)
    period, _ = clock(ports)
    ends_phi1, ends_phi2 = phase_ends(ports, 2)
    x1 = waveform.sample("x1", ends_phi2) - vcm
    x2 = waveform.sample("x2", ends_phi1) - vcm
    # each decision, in its valid window
    y = to_bits(waveform.sample("y", ends_phi1[:-1] + period / 4), threshold)

    p1, k1, k2, p2, t, g = (terms[name] for name in ("p1", "k1", "k2", "p2", "t", "g"))
    constant1 = x1[1] - (p1 * x1[0] - k1 * x2[1] - g)
    residual2 = x2[1:] - (p2 * x2[:-1] + k2 * x1 + t * y)
    if abs(x2[0] - x2[1]) < SPREAD_V:
        raise BlockError(f"{path}: x2 took {1e3 * x2[0]:.4g} and {1e3 * x2[1]:.4g} mV, too close to tell the damping "
                         "from the constant step")
    damping, constant2 = np.linalg.solve(np.column_stack([-x2[:-1], np.ones(2)]), residual2)

    # share of the first whole phases' steps still moving over their last 5 ns
    settle = []
    for column, end, begin in (("x1", ends_phi2[1], ends_phi1[1]), ("x2", ends_phi1[1], ends_phi2[0])):
        final, earlier = waveform.sample(column, [end, end - SETTLING_WINDOW_S])
        step = final - waveform.sample(column, [begin])[0]
        if abs(step) < SETTLING_STEP_V:
            raise BlockError(f"{path}: {column} took a step of under {1e3 * SETTLING_STEP_V:g} mV in its integrating phase")
        settle.append(float(abs(final - earlier) / abs(step)))
    return dict(c1t=float(constant1), c2t=float(constant2), dmp=float(damping), s1=settle[0], s2=settle[1])


def parameters(folder, ports, seed):
    """Every model parameter from the block runs' records in folder."""
    measured = coefficients.read(folder / "coefficients.txt")
    update = state_update(measured.transfers, measured.gains, measured.input_caps)
    terms = named_terms(*update)
    terms.update(loop_terms(folder / "loop.txt", terms, ports))

    # The normal mode's constant steps are taken as the test mode's. They differ by the DAC
    # plates' levels, whose switch charge is partly odd in y, a small DAC gain error, and
    # partly even, which no block run measures.
    terms["c1"], terms["c2"] = terms["c1t"], terms["c2t"]
    (terms["lo1"], terms["hi1"]), (terms["lo2"], terms["hi2"]) = output_limits(folder)
    terms["sigma1"], terms["sigma2"] = integrator_noise(folder / "noise.txt")
    terms["vth"] = comparator_threshold(folder / "comparator.txt")
    # the two-clock bisection read no hysteresis within its step (doc/design_notes.md, Model block runs)
    terms["vhys"] = 0.0
    terms["seed"] = int(seed)
    return terms


def run(folder, header, netlist):
    """The block runs in one ngspice process, each deck with signoff's header and cells."""
    sources = []
    for name in DECKS:
        path = folder / f"{name}.sp"
        path.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist))
        sources.append(f"source {path}")
    master = folder / "blocks.sp"
    master.write_text("sable-notch model block runs\n.control\n" + "\n".join(sources) + "\n.endc\n.end\n")
    run_ngspice(master, folder)

