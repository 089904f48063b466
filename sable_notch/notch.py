"""Notch of the LDI resonator, from unit counts and from simulated states."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, clock_instants, print_figure, read, run_command, to_bits

NOTCH_HZ = 455e3
CLOCK_HZ = 6e6

# unit capacitors: integrating, then branches on the virtual ground while integrating
INTEGRATING_UNITS = 21
I1_BRANCHES = {"b": 9, "a1": 7, "k1": 7}
I2_BRANCHES = {"k2": 14, "a2": 6}

# regressors of the fit scaled to unit norm; above this it can't tell M from B and c
WORST_CONDITION = 1e6

# rms misfit of the state update, in V; a clean loop run fits within about 0.05 mV
WORST_RESIDUAL = 1e-3


class NotchError(WaveformError):
    pass


@dataclass
class Notch:
    matrix: np.ndarray
    clock_hz: float

    @property
    def pole(self):
        eigenvalues = np.linalg.eigvals(self.matrix)
        if np.any(np.abs(eigenvalues.imag) <= 1e-12 * np.abs(eigenvalues)):
            raise NotchError(f"the state matrix has real eigenvalues {eigenvalues.real}, so it has no resonance")
        return eigenvalues[np.argmax(eigenvalues.imag)]

    @property
    def frequency_hz(self):
        return np.angle(self.pole) * self.clock_hz / (2 * np.pi)

    @property
    def error_pct(self):
        """Signed error against 455 kHz."""
        return 100 * (self.frequency_hz / NOTCH_HZ - 1)

    @property
    def pole_radius(self):
        return abs(self.pole)


def integrate(gain, ratios):
    """One integration of a parasitic-insensitive integrator with dc gain A.

    Charge at the virtual ground, which sits at -Vout/A, gives
    Vout_new = (p Vout_old + sum r_j (Va_j - Vb_j)) / (p + sigma/A) with p = 1 + 1/A.
    Returns (p, 1 / (p + sigma/A)).
    """
    p = 1 + 1 / gain
    sigma = sum(ratios)
    return p, 1 / (p + sigma / gain)


def plan_matrix(gain, k1_units=None, k2_units=None, i1_units=None, i2_units=None, integrating_units=INTEGRATING_UNITS):
    """State matrix from end of phi1 to end of phi1, states (x1, x2).

    I1 integrates -k1 x2 in phi2 while I2 holds, then I2 integrates +k2 x1 (the new x1) in phi1.
    """
    i1 = dict(I1_BRANCHES, **(i1_units or {}))
    i2 = dict(I2_BRANCHES, **(i2_units or {}))
    if k1_units is not None:
        i1["k1"] = k1_units
    if k2_units is not None:
        i2["k2"] = k2_units
    k1, k2 = i1["k1"] / integrating_units, i2["k2"] / integrating_units
    p1, g1 = integrate(gain, [units / integrating_units for units in i1.values()])
    p2, g2 = integrate(gain, [units / integrating_units for units in i2.values()])
    return np.array([[g1 * p1, -g1 * k1],
                     [g2 * k2 * g1 * p1, g2 * p2 - g2 * k2 * g1 * k1]])


def plan_notch(gain, clock_hz=CLOCK_HZ, **units):
    return Notch(plan_matrix(gain, **units), clock_hz)


def gain_shift_pct(gain, clock_hz=CLOCK_HZ, **units):
    """Notch move caused by finite gain, against the same counts at infinite gain."""
    ideal = plan_notch(np.inf, clock_hz, **units).frequency_hz
    return 100 * (plan_notch(gain, clock_hz, **units).frequency_hz / ideal - 1)


@dataclass
class Fit:
    matrix: np.ndarray
    feedback: np.ndarray
    offset: np.ndarray
    condition: float
    residual: float


def fit_states(x1, x2, y):
    """Least squares of x[k+1] = M x[k] + B y[k] + c over the sampled sequence.

    y may hold one decision fewer than there are states, since the last one is not used.
    """
    states = np.column_stack([np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)])
    y = np.asarray(y, dtype=float)
    steps = states.shape[0] - 1
    if y.size not in (steps, steps + 1):
        raise NotchError(f"{states.shape[0]} states against {y.size} decisions")
    if steps < 8:
        raise NotchError(f"{steps} steps are too few to fit four unknowns per state")

    # Centre the states first, so that vcm does not crowd the constant column.
    centre = states.mean(axis=0)
    moved = states - centre
    regressors = np.column_stack([moved[:-1], y[:steps], np.ones(steps)])
    targets = moved[1:]
    norms = np.linalg.norm(regressors, axis=0)
    if np.any(norms == 0):
        raise NotchError("a state never moves, so the fit is singular")
    scaled = regressors / norms
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else np.inf
    if not condition < WORST_CONDITION:
        raise NotchError(f"the fit is ill-conditioned (condition number {condition:.3g}); "
                         "the states or decisions do not move enough, or y never toggles")

    solution = np.linalg.lstsq(scaled, targets, rcond=None)[0] / norms[:, None]
    residual = np.sqrt(np.mean((regressors @ solution - targets) ** 2))
    matrix = solution[:2].T
    offset = solution[3] + (np.eye(2) - matrix) @ centre
    return Fit(matrix, solution[2], offset, condition, residual)


def sampled_states(waveform, first_s, samples, clock_hz, threshold, columns=("x1", "x2"), decision="y"):
    """x1, x2 at the end of each phi1, and y in the middle of the phi2 that follows (one fewer)."""
    instants = clock_instants(first_s, clock_hz, samples)
    x1 = waveform.sample(columns[0], instants)
    x2 = waveform.sample(columns[1], instants)
    y = to_bits(waveform.sample(decision, instants[:-1] + 0.25 / clock_hz), threshold)
    return x1, x2, y


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.notch", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--first-s", type=float, required=True, help="end of the first phi1 sampled")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--threshold", type=float, required=True, help="V, for y")
    parser.add_argument("--columns", nargs=2, default=["x1", "x2"], help="integrator outputs")
    parser.add_argument("--column", default="y", help="comparator output")
    args = parser.parse_args(argv)

    waveform = read(args.file)
    x1, x2, y = sampled_states(waveform, args.first_s, args.samples, args.clock_hz, args.threshold, args.columns, args.column)
    fit = fit_states(x1, x2, y)
    if not fit.residual <= WORST_RESIDUAL:
        raise NotchError(f"the states miss a linear update by {fit.residual * 1e3:.3g} mV rms "
                         f"(at most {WORST_RESIDUAL * 1e3:g} mV); a decision glitched, an integrator "
                         "clipped or the instants are off")
    notch = Notch(fit.matrix, args.clock_hz)

    # the row bounds the size of the error; notch_khz keeps its sign
    print_figure("notch_error_pct", abs(notch.error_pct))
    print_figure("notch_khz", notch.frequency_hz / 1e3)
    print_figure("pole_radius", notch.pole_radius)


if __name__ == "__main__":
    sys.exit(run_command(main))
