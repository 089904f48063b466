"""Test-mode relay oscillation: integrator swing and oscillation frequency."""

import argparse
import sys

import numpy as np

from .waveform import WaveformError, print_figure, read, run_command


def swing_pct(waveform, column, vcm, swing_v, start_s):
    """Peak of |v - vcm| from start_s to the end, as a share of the design swing."""
    if swing_v <= 0:
        raise WaveformError(f"the design swing must be positive, got {swing_v:g} V")
    mask = waveform.since(start_s)
    return 100 * np.max(np.abs(waveform.column(column)[mask] - vcm)) / swing_v


def growth_points(waveform, column, vcm, swing_v, start_s):
    """Peak in the second half of the window less the peak in the first, in points of the design swing."""
    mask = waveform.since(start_s)
    time, values = waveform.time[mask], np.abs(waveform.column(column)[mask] - vcm)
    middle = (time[0] + time[-1]) / 2
    return 100 * (np.max(values[time >= middle]) - np.max(values[time < middle])) / swing_v


def rising_edges(waveform, column, threshold, start_s):
    """Instants where the column crosses the threshold upwards, interpolated, from start_s on."""
    time, values = waveform.time, waveform.column(column)
    waveform.since(start_s)
    below = values < threshold
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    before, after = values[crossings], values[crossings + 1]
    instants = time[crossings] + (threshold - before) / (after - before) * (time[crossings + 1] - time[crossings])
    return instants[instants >= start_s]


def oscillation_hz(waveform, column, threshold, start_s):
    edges = rising_edges(waveform, column, threshold, start_s)
    if edges.size < 3:
        raise WaveformError(f"{waveform.path}: {column} has {edges.size} rising edges after {start_s:.6g} s, fewer than three")
    return (edges.size - 1) / (edges[-1] - edges[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.testmode", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vcm", type=float, default=0.9)
    parser.add_argument("--swing-v", type=float, default=0.4)
    parser.add_argument("--threshold", type=float, required=True, help="V, for the rising edges of y")
    parser.add_argument("--from-s", type=float, required=True, help="start of the settled part")
    parser.add_argument("--columns", nargs=2, default=["v1", "v2"], help="integrator outputs")
    parser.add_argument("--column", default="y", help="comparator output")
    args = parser.parse_args(argv)

    waveform = read(args.file)
    swings = [swing_pct(waveform, column, args.vcm, args.swing_v, args.from_s) for column in args.columns]
    growths = [growth_points(waveform, column, args.vcm, args.swing_v, args.from_s) for column in args.columns]
    frequency = oscillation_hz(waveform, args.column, args.threshold, args.from_s)
    for swing in swings:
        print_figure("swing_pct", swing)
    for growth in growths:
        print_figure("growth_points", growth)
    print_figure("osc_khz", frequency / 1e3)


if __name__ == "__main__":
    sys.exit(run_command(main))
