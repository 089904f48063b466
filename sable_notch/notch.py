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


SETTINGS = ("phi1", "phi2", "read1", "read2")
NETS = ("v1", "v2", "vin", "dac1", "dac2", "dact", "dith", "vg1", "vg2")

# plate-a net of each branch while it samples and while it integrates, None for vcm
I1_PLATES = {"b": ("vin", None), "a1": (None, "dac1"), "k1": (None, "v2"), "dither": (None, "dith")}
I2_PLATES = {"k2": ("v1", None), "a2": (None, "dac2"), "test": (None, "dact")}


@dataclass
class Transfers:
    """Charge into each virtual ground per volt on each net, by switch setting.

    charge[setting, island, net] is dQ/dV in F, with island 1 or 2 and the island's
    own net (vg1 or vg2) giving its total capacitance. phi1 and phi2 are the two
    phases. read1 puts the plate-a switches as in phi1 and the plate-b switches as
    in phi2, so that I1's virtual ground reads what plate b held at the end of phi1
    and I2's virtual ground stands alone with the plates of phi1; read2 is the same
    the other way round.
    """
    charge: dict

    def __call__(self, setting, island, net):
        return self.charge[setting, island, net]


def unit_transfers(i1_caps, i2_caps, i1_integrating, i2_integrating):
    """Transfers of an ideal core: branch capacitors by name (I1_PLATES, I2_PLATES) and nothing else."""
    charge = {(setting, island, net): 0.0 for setting in SETTINGS for island in (1, 2) for net in NETS}

    def island(setting, number, integrating, caps, plates, joined, phase):
        charge[setting, number, f"v{number}"] -= integrating
        charge[setting, number, f"vg{number}"] += integrating
        if not joined:
            return
        for name, cap in caps.items():
            net = plates[name][phase]
            if net is not None:
                charge[setting, number, net] -= cap
            charge[setting, number, f"vg{number}"] += cap

    # I1 samples in phi1 and integrates in phi2, I2 the other way round
    for setting, joined1, joined2, phase1, phase2 in (("phi1", False, True, 0, 1), ("phi2", True, False, 1, 0),
                                                        ("read1", True, False, 0, 1), ("read2", False, True, 1, 0)):
        island(setting, 1, i1_integrating, i1_caps, I1_PLATES, joined1, phase1)
        island(setting, 2, i2_integrating, i2_caps, I2_PLATES, joined2, phase2)
    return Transfers(charge)


def state_matrix(transfers, gains, input_caps=(0.0, 0.0)):
    """State matrix from end of phi1 to end of phi1, states (x1, x2) from the charge transfers.

    Voltages are taken from vcm. An island (a virtual ground, with plate b while that
    is joined to it) keeps its charge except when a switch joins or splits it, and
    its charge in a setting is sum over nets of T(setting, island, net) v(net). The
    op-amp holds v(vg_i) = -x_i / A_i, where A_i is its incremental gain averaged over
    the swing; its own input adds input_caps[i] to the island's capacitance. With s
    the states at the end of phi1 and r those at the end of phi2, one clock is four
    balances:

    - phi2, I1 integrates: vg1 and plate b end phi2 (setting phi2) with the charge
      that vg1 held alone at the end of phi1 plus what plate b sampled then (read1).
    - phi2, I2 holds: vg2 ends phi2 (phi2) with the charge it kept alone when plate b
      left it at the end of phi1 (read1).
    - phi1, I2 integrates: vg2 and plate b end phi1 (phi1) with the charge of vg2 at
      the end of phi2 plus what plate b sampled then (read2).
    - phi1, I1 holds: vg1 ends phi1 (phi1) with the charge it kept when plate b left
      it at the end of phi2 (read2).

    So B r = C s and A s' = D r, and M = A^-1 D B^-1 C. An island's own capacitance
    is taken from the setting in which it stood as it was at that instant: vg1 alone
    at the end of phi1 is setting phi1, vg2 alone at the end of phi2 is phi2. Finite
    gain thus costs each integrator both pole and branch gain, as in a
    parasitic-insensitive integrator, and a coupling from a moving net onto a virtual
    ground acts in the hold phase as well.
    """
    def row(setting, island, own_setting=None):
        coefficients = []
        for number in (1, 2):
            gain = gains[number - 1]
            ground = f"vg{number}"
            if number == island:
                ground_charge = transfers(own_setting or setting, island, ground) + input_caps[island - 1]
            else:
                ground_charge = transfers(setting, island, ground)
            coefficients.append(transfers(setting, island, f"v{number}") - ground_charge / gain)
        return coefficients

    end_of_phi2 = np.array([row("phi2", 1), row("phi2", 2)])
    from_phi1 = np.array([row("read1", 1, "phi1"), row("read1", 2)])
    end_of_phi1 = np.array([row("phi1", 1), row("phi1", 2)])
    from_phi2 = np.array([row("read2", 1), row("read2", 2, "phi2")])
    return np.linalg.solve(end_of_phi1, from_phi2) @ np.linalg.solve(end_of_phi2, from_phi1)


def plan_matrix(gain, k1_units=None, k2_units=None, i1_units=None, i2_units=None, integrating_units=INTEGRATING_UNITS):
    """State matrix of the unit counts, states (x1, x2) at the end of phi1.

    I1 integrates -k1 x2 in phi2 while I2 holds, then I2 integrates +k2 x1 (the new x1) in phi1.
    """
    i1 = dict(I1_BRANCHES, **(i1_units or {}))
    i2 = dict(I2_BRANCHES, **(i2_units or {}))
    if k1_units is not None:
        i1["k1"] = k1_units
    if k2_units is not None:
        i2["k2"] = k2_units
    transfers = unit_transfers(i1, i2, integrating_units, integrating_units)
    return state_matrix(transfers, (gain, gain))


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
    # covariance of the matrix entries, [i, j, k, l] between M[i, j] and M[k, l]
    covariance: np.ndarray
    # B', the charge of the decision one clock back
    previous_feedback: np.ndarray

    def drift(self, vcm):
        """Change of each state in one clock with both at vcm and the DAC at its midpoint (y = 0)."""
        return self.offset - (np.eye(2) - self.matrix) @ np.full(2, vcm)

    def notch_standard_error_pct(self, clock_hz=CLOCK_HZ):
        """Standard error of the notch, as if the misfit were random, from the entries' covariance."""
        step = 1e-7
        centre = Notch(self.matrix, clock_hz).frequency_hz
        gradient = np.zeros((2, 2))
        for i in range(2):
            for j in range(2):
                nudge = np.zeros((2, 2))
                nudge[i, j] = step
                gradient[i, j] = (Notch(self.matrix + nudge, clock_hz).frequency_hz
                                  - Notch(self.matrix - nudge, clock_hz).frequency_hz) / (2 * step)
        variance = np.einsum("ij,ijkl,kl->", gradient, self.covariance, gradient)
        return 100 * np.sqrt(variance) / centre


def fit_states(x1, x2, y, previous=False):
    """Least squares of x[k+1] = M x[k] + B y[k] + c over the sampled sequence.

    With previous, the update also takes B' y[k-1], and the first state only starts the sequence.
    y may hold one decision fewer than there are states, since the last one is not used.
    """
    states = np.column_stack([np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)])
    y = np.asarray(y, dtype=float)
    steps = states.shape[0] - 1
    if y.size not in (steps, steps + 1):
        raise NotchError(f"{states.shape[0]} states against {y.size} decisions")
    first = 1 if previous else 0
    unknowns = 5 if previous else 4
    if steps - first < 2 * unknowns:
        raise NotchError(f"{steps - first} steps are too few to fit {unknowns} unknowns per state")

    # Centre the states first, so that vcm does not crowd the constant column.
    centre = states.mean(axis=0)
    moved = states - centre
    columns = [moved[first:-1], y[first:steps]]
    if previous:
        columns.append(y[:steps - 1])
    regressors = np.column_stack(columns + [np.ones(steps - first)])
    targets = moved[first + 1:]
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
    misfit = regressors @ solution - targets
    residual = np.sqrt(np.mean(misfit ** 2))
    matrix = solution[:2].T
    offset = solution[-1] + (np.eye(2) - matrix) @ centre
    previous_feedback = solution[3] if previous else np.zeros(2)

    # each state's row of M shares the regressors, so Cov = Sigma (x) (X'X)^-1 on the state columns
    spread = misfit.T @ misfit / (steps - first - unknowns)
    inverse = np.linalg.inv(scaled.T @ scaled) / np.outer(norms, norms)
    covariance = np.einsum("ik,jl->ijkl", spread, inverse[:2, :2])
    return Fit(matrix, solution[2], offset, condition, residual, covariance, previous_feedback)


def sampled_states(waveform, first_s, samples, clock_hz, threshold, columns=("x1", "x2"), decision="y"):
    """x1, x2 at the end of each phi1, and y in the middle of the phi2 that follows (one fewer)."""
    instants = clock_instants(first_s, clock_hz, samples)
    x1 = waveform.sample(columns[0], instants)
    x2 = waveform.sample(columns[1], instants)
    y = to_bits(waveform.sample(decision, instants[:-1] + 0.25 / clock_hz), threshold)
    return x1, x2, y


def fitted_notch(path, first_s, samples, clock_hz, threshold, columns=("x1", "x2"), decision="y", previous=False):
    """The fit of a loop run's states, refused when the states miss a linear update."""
    x1, x2, y = sampled_states(read(path), first_s, samples, clock_hz, threshold, columns, decision)
    fit = fit_states(x1, x2, y, previous)
    if not fit.residual <= WORST_RESIDUAL:
        raise NotchError(f"the states miss a linear update by {fit.residual * 1e3:.3g} mV rms "
                         f"(at most {WORST_RESIDUAL * 1e3:g} mV); a decision glitched, an integrator "
                         "clipped or the instants are off")
    return fit, Notch(fit.matrix, clock_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.notch", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--first-s", type=float, required=True, help="end of the first phi1 sampled")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--threshold", type=float, required=True, help="V, for y")
    parser.add_argument("--columns", nargs=2, default=["x1", "x2"], help="integrator outputs")
    parser.add_argument("--column", default="y", help="comparator output")
    parser.add_argument("--previous-decision", action="store_true", help="fit the decision one clock back too")
    args = parser.parse_args(argv)

    _, notch = fitted_notch(args.file, args.first_s, args.samples, args.clock_hz, args.threshold, args.columns,
                            args.column, args.previous_decision)

    # the row bounds the size of the error; notch_khz keeps its sign
    print_figure("notch_error_pct", abs(notch.error_pct))
    print_figure("notch_khz", notch.frequency_hz / 1e3)
    print_figure("pole_radius", notch.pole_radius)


if __name__ == "__main__":
    sys.exit(run_command(main))
