"""Test-mode relay oscillation: swing on the phase-end states, frequency and the comparator's threshold."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ports import PortsError, clock
from .waveform import WaveformError, print_figure, read, run_command, to_bits

PORTS = Path(__file__).resolve().parent.parent / "benches" / "ports.inc"

# states are taken this long before the clock edge that ends their phase
BEFORE_EDGE_S = 1e-9


@dataclass
class PhaseEnds:
    """Sampling instants of clocks first_clock on, clock n starting at its rising edge with phi1.

    phi2_before[n] ends the phi2 ahead of clock n (V1, the x1 of the state at the end of phi1),
    phi1[n] ends clock n's phi1 (V2), and phi2[n] ends clock n's own phi2, where I1 has taken the
    dither and y holds the decision made on V2 at the end of phi1.
    """
    clocks: np.ndarray
    phi2_before: np.ndarray
    phi1: np.ndarray
    phi2: np.ndarray


def phase_ends(period_s, first_rise_s, first_clock, clocks, before_s=BEFORE_EDGE_S):
    if not period_s > 0 or clocks < 1 or first_clock < 0:
        raise WaveformError(f"need a positive period and clock count, got {period_s:g} s, clock {first_clock} "
                            f"and {clocks} clocks")
    numbers = np.arange(first_clock, first_clock + clocks)
    rises = first_rise_s + numbers * period_s
    return PhaseEnds(numbers, rises - before_s, rises + period_s / 2 - before_s, rises + period_s - before_s)


@dataclass
class PhaseEndRecord:
    """One entry a clock: states in V about vcm, decision and dither bit as +1 or -1."""
    clocks: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    y: np.ndarray
    dither: np.ndarray


def phase_end_record(waveform, ends, threshold, columns=("v1", "v2"), vcm="vcm", decision="y", dither="dither"):
    """V1 at the end of phi2, V2 at the end of phi1, each less vcm at the same instant, with y and the dither.

    y is read 1 ns before the rising edge, about midway between the decisions before and after it,
    and the dither at the same instant, in the phi2 where I1 takes its charge.
    """
    x1 = waveform.sample(columns[0], ends.phi2_before) - waveform.sample(vcm, ends.phi2_before)
    x2 = waveform.sample(columns[1], ends.phi1) - waveform.sample(vcm, ends.phi1)
    y = to_bits(waveform.sample(decision, ends.phi2), threshold)
    bits = to_bits(waveform.sample(dither, ends.phi2), threshold)
    return PhaseEndRecord(ends.clocks, x1, x2, y, bits)


def swing_pct(states, swing_v):
    """Largest |state| as a share of the design swing."""
    states = np.asarray(states, dtype=float)
    if swing_v <= 0:
        raise WaveformError(f"the design swing must be positive, got {swing_v:g} V")
    if states.size == 0:
        raise WaveformError("no states to take a swing from")
    return 100 * np.max(np.abs(states)) / swing_v


def growth_points(states, swing_v):
    """Peak in the second half of the states less the peak in the first, in points of the design swing."""
    states = np.abs(np.asarray(states, dtype=float))
    if states.size < 2:
        raise WaveformError(f"{states.size} states are too few for a growth")
    middle = states.size // 2
    return 100 * (np.max(states[middle:]) - np.max(states[:middle])) / swing_v


def half_cycle_peaks(states, swing_v):
    """Largest |state| of every whole half-cycle, in % of the design swing.

    A half-cycle is a run of states of one sign; the runs cut by the ends of the record are left out.
    """
    states = np.asarray(states, dtype=float)
    signs = np.where(states >= 0, 1, -1)
    changes = np.nonzero(np.diff(signs))[0] + 1
    if changes.size < 2:
        raise WaveformError(f"the states change sign {changes.size} times, too few for a whole half-cycle")
    return np.array([100 * np.max(np.abs(states[start:stop])) / swing_v
                     for start, stop in zip(changes[:-1], changes[1:])])


def rising_edges(waveform, column, threshold, start_s, stop_s):
    """Instants from start_s to stop_s where the column crosses the threshold upwards, interpolated."""
    waveform.check_instants([start_s, stop_s])
    time, values = waveform.time, waveform.column(column)
    below = values < threshold
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    before, after = values[crossings], values[crossings + 1]
    instants = time[crossings] + (threshold - before) / (after - before) * (time[crossings + 1] - time[crossings])
    return instants[(instants >= start_s) & (instants <= stop_s)]


def oscillation_hz(waveform, column, threshold, start_s, stop_s):
    edges = rising_edges(waveform, column, threshold, start_s, stop_s)
    if edges.size < 3:
        raise WaveformError(f"{waveform.path}: {column} has {edges.size} rising edges from {start_s:.6g} s "
                            f"to {stop_s:.6g} s, fewer than three")
    return (edges.size - 1) / (edges[-1] - edges[0])


def hold_differences(waveform, ends, threshold, sampler="latchc", positive="gp", negative="gn"):
    """gp - gn of the comparator at each decision, as its sampler gate latchc rises after the end of phi1.

    Both samplers are off once latchc crosses the threshold, and the tail turns on two inverters
    later, so that crossing is the last instant before the kickback of the decision. Every clock
    must show exactly one rising crossing between the end of its phi1 and the end of its phi2.
    """
    instants = []
    for start, stop in zip(ends.phi1, ends.phi2):
        edges = rising_edges(waveform, sampler, threshold, start, stop)
        if edges.size != 1:
            raise WaveformError(f"{waveform.path}: {sampler} rises {edges.size} times from {start:.6g} s "
                                f"to {stop:.6g} s, not once")
        instants.append(edges[0])
    return waveform.sample(positive, instants) - waveform.sample(negative, instants)


@dataclass
class Threshold:
    """Comparator thresholds on gp - gn that agree with every decision, in V.

    low is the largest difference that gave y low and high the smallest that gave y high. When
    low is above high, no single threshold agrees with every decision.
    """
    low: float
    high: float
    sampling_rms: float


def threshold_interval(differences, x2, y):
    """Interval of thresholds from the held differences and decisions, and their rms step from V2 - vcm."""
    differences, x2, y = (np.asarray(values, dtype=float) for values in (differences, x2, y))
    if not differences.size == x2.size == y.size or differences.size == 0:
        raise WaveformError(f"{differences.size} held differences, {x2.size} states and {y.size} decisions")
    if not np.all(np.isin(y, (-1.0, 1.0))):
        raise WaveformError("decisions must be +1 or -1")
    if np.all(y > 0) or np.all(y < 0):
        raise WaveformError("y never toggles, so the threshold is bounded on one side only")
    low, high = np.max(differences[y < 0]), np.min(differences[y > 0])
    return Threshold(low, high, np.sqrt(np.mean((differences - x2) ** 2)))


def threshold_error_mv(threshold, interval):
    """Distance of a threshold in V outside the interval, in mV; zero inside it."""
    return 1e3 * max(interval.low - threshold, threshold - interval.high, 0.0)


def settled_figures(waveform, ends, threshold_v, swing_v):
    """[(name, value)] of the settled window, with its phase-end record and threshold interval."""
    record = phase_end_record(waveform, ends, threshold_v)
    frequency = oscillation_hz(waveform, "y", threshold_v, ends.phi2_before[0], ends.phi2[-1])
    threshold = threshold_interval(hold_differences(waveform, ends, threshold_v), record.x2, record.y)
    states = (record.x1, record.x2)
    figures = [("swing_pct", swing_pct(values, swing_v)) for values in states]
    figures += [("growth_points", growth_points(values, swing_v)) for values in states]
    figures.append(("osc_khz", frequency / 1e3))
    figures += [("half_cycle_median_pct", np.median(half_cycle_peaks(values, swing_v))) for values in states]
    figures += [("half_cycle_least_pct", np.min(half_cycle_peaks(values, swing_v))) for values in states]
    figures += [("threshold_low_mv", 1e3 * threshold.low), ("threshold_high_mv", 1e3 * threshold.high),
                ("hold_sampling_rms_mv", 1e3 * threshold.sampling_rms)]
    return figures, record, threshold


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.testmode", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--swing-v", type=float, default=0.4)
    parser.add_argument("--threshold", type=float, required=True,
                        help="V, for y, the dither and the comparator's sampler gate")
    parser.add_argument("--first-clock", type=int, required=True, help="first clock of the settled window")
    parser.add_argument("--clocks", type=int, required=True, help="clocks in the window")
    parser.add_argument("--ports", default=str(PORTS), help="the benches' clock source")
    args = parser.parse_args(argv)

    try:
        period_s, first_rise_s = clock(args.ports)
    except (PortsError, OSError) as error:
        raise WaveformError(str(error)) from None
    waveform = read(args.file)
    ends = phase_ends(period_s, first_rise_s, args.first_clock, args.clocks)
    for name, value in settled_figures(waveform, ends, args.threshold, args.swing_v)[0]:
        print_figure(name, value)


if __name__ == "__main__":
    sys.exit(run_command(main))
