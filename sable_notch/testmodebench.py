"""Test-mode bench: the whole circuit from rest, then the model running free on the run's own y and dither."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model, testmode
from .loopfit import ROOT, environment, simulate
from .modelbench import block_parameters
from .ports import clock
from .waveform import print_figure, read, run_command

DECK = ROOT / "benches" / "testmode.sp"
PORTS = ROOT / "benches" / "ports.inc"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.testmodebench", description=__doc__)
    parser.add_argument("--swing-v", type=float, default=0.4)
    parser.add_argument("--threshold", type=float, required=True, help="V, for y, the dither and the sampler gate")
    parser.add_argument("--first-clock", type=int, required=True, help="first clock of the settled window")
    parser.add_argument("--clocks", type=int, required=True, help="clocks in the window")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    simulate(DECK, "testmode", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder)
    waveform = read(folder / "testmode.txt")
    period_s, first_rise_s = clock(PORTS)

    window = testmode.phase_ends(period_s, first_rise_s, args.first_clock, args.clocks)
    figures, _, interval = testmode.settled_figures(waveform, window, args.threshold, args.swing_v)
    for name, value in figures:
        print_figure(name, value)

    # The model starts from the circuit's first phase-end states and then runs free, driven by
    # the circuit's decisions and dither bits, up to the end of the window.
    terms = block_parameters(folder)
    run = testmode.phase_ends(period_s, first_rise_s, 0, args.first_clock + args.clocks)
    record = testmode.phase_end_record(waveform, run, args.threshold)
    loop = model.LoopModel(folder / "model")
    states = loop.driven_states(terms, record.y[:-1], record.dither[:-1], record.x1[0], record.x2[0])
    measured = np.column_stack([record.x1[1:], record.x2[1:]])
    print_figure("state_error_mv", model.state_error_mv(states, measured))
    print_figure("model_threshold_mv", 1e3 * terms["vth"])
    print_figure("threshold_error_mv", testmode.threshold_error_mv(terms["vth"], interval))


if __name__ == "__main__":
    sys.exit(run_command(main))
