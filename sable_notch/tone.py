"""Tone amplitude of a +-1 bitstream, in dBFS."""

import argparse
import sys

import numpy as np

from .waveform import WaveformError, clock_instants, print_figure, read, run_command, to_bits

# 4-term Blackman-Harris, -92 dB sidelobes
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def tone_phasor(bits, tone_hz, clock_hz):
    """Complex amplitude of the tone: a cos(2 pi f k / fclk + phi) gives a e^(j phi)."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 16:
        raise WaveformError(f"need at least 16 samples for a tone, got {bits.size}")
    if not 0 < tone_hz < clock_hz / 2:
        raise WaveformError(f"tone {tone_hz:g} Hz is not between 0 and half the clock {clock_hz:g} Hz")

    window = blackman_harris(bits.size)
    turns = np.exp(-2j * np.pi * tone_hz / clock_hz * np.arange(bits.size))
    # Correlating at the tone itself, not at the nearest bin, leaves no scalloping loss.
    return 2 * np.sum(window * bits * turns) / np.sum(window)


def tone_dbfs(bits, tone_hz, clock_hz):
    """Full scale is a sine of amplitude 1, in the units of the +-1 bits."""
    return 20 * np.log10(abs(tone_phasor(bits, tone_hz, clock_hz)))


def bitstream(waveform, column, threshold, clock_hz, first_s, samples):
    instants = clock_instants(first_s, clock_hz, samples)
    return to_bits(waveform.sample(column, instants), threshold)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.tone", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--column", default="y")
    parser.add_argument("--threshold", type=float, required=True, help="V")
    parser.add_argument("--clock-hz", type=float, default=6e6)
    parser.add_argument("--first-s", type=float, required=True, help="first sample instant")
    parser.add_argument("--samples", type=int, default=400)
    parser.add_argument("--tone-hz", type=float, default=455e3)
    args = parser.parse_args(argv)

    waveform = read(args.file)
    bits = bitstream(waveform, args.column, args.threshold, args.clock_hz, args.first_s, args.samples)
    print_figure("tone_dbfs", tone_dbfs(bits, args.tone_hz, args.clock_hz))


if __name__ == "__main__":
    sys.exit(run_command(main))
