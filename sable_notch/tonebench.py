"""Tone bench: the whole circuit at the corner, then the model on that corner's block parameters."""

import argparse
import math
import sys
from pathlib import Path

from . import model, tone
from .blocks import phase_ends
from .loopfit import ROOT, environment, simulate
from .modelbench import block_parameters
from .waveform import print_figure, read, run_command

DECK = ROOT / "benches" / "tone.sp"
PORTS = ROOT / "benches" / "ports.inc"

# the deck's source: vin = vcm + 0.2 sin(2 pi 455 kHz t), through 1 kohm, over 450 clocks
AMPLITUDE_V = 0.2
TONE_HZ = 455e3
CLOCKS = 450


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.tonebench", description=__doc__)
    parser.add_argument("--first-s", type=float, required=True, help="first y sample of the demodulation")
    parser.add_argument("--samples", type=int, default=400)
    parser.add_argument("--threshold", type=float, required=True, help="V, for y")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    # whole circuit
    simulate(DECK, "tone", header, netlist, folder)
    bits = tone.bitstream(read(folder / "tone.txt"), "y", args.threshold, model.CLOCK_HZ, args.first_s, args.samples)
    circuit_dbfs = tone.tone_dbfs(bits, TONE_HZ, model.CLOCK_HZ)
    power = read_power(folder / "power.txt")

    # Model on the same stimulus: input n is sampled at the n-th end of phi1, and decision n,
    # made then, is valid in the clock that follows, where the demodulation samples it.
    terms = block_parameters(folder)
    ends_phi1, _ = phase_ends(PORTS, CLOCKS)
    first_decision = int(round((args.first_s - ends_phi1[0]) * model.CLOCK_HZ - 0.5))
    if not 0 <= first_decision <= CLOCKS - args.samples:
        raise model.ModelError(f"--first-s {args.first_s:g} s does not fall on a decision of the {CLOCKS}-clock run")
    loop = model.LoopModel(folder / "model")
    model_bits = loop.tone_bits(terms, CLOCKS, AMPLITUDE_V, TONE_HZ, t0_s=float(ends_phi1[0]))
    model_dbfs = tone.tone_dbfs(model_bits[first_decision:first_decision + args.samples], TONE_HZ, model.CLOCK_HZ)

    print_figure("tone_dbfs", circuit_dbfs)
    print_figure("power_mw", power)
    print_figure("model_tone_dbfs", model_dbfs)
    print_figure("amplitude_error_db", abs(model_dbfs - circuit_dbfs))


def read_power(path):
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path}: the tone run wrote no power figure")
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["power_mw", "="]:
        raise model.ModelError(f"{path}: not 'power_mw = number'")
    value = float(words[2])
    if not math.isfinite(value) or value <= 0:
        raise model.ModelError(f"{path}: power {value!r} mW is not a positive number")
    return value


if __name__ == "__main__":
    sys.exit(run_command(main))
