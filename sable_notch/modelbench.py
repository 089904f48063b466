"""Model bench: block runs at the corner and sample, then the loop model on their parameters."""

import argparse
import os
import sys
from pathlib import Path

from . import blocks, model
from .loopfit import ROOT, environment
from .waveform import print_figure, run_command


def block_parameters(folder):
    """Run the block runs in folder and write model.params there; returns the parameters."""
    blocks.run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    # a nominal run has no mismatch seed; its noise takes seed 1
    seed = os.environ.get("SIGNOFF_SEED") or 1
    terms = model.check_params(blocks.parameters(folder, ROOT / "benches" / "ports.inc", seed))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    model.write_params(terms, folder / "model.params", f"block runs at {corner}, seed {seed}")
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.modelbench", description=__doc__)
    parser.add_argument("--mapping", default=str(model.MAPPING), help="the test code's mapping")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    terms = block_parameters(folder)
    for name in ("k1", "k2", "c1t", "c2t", "dmp", "vth", "sigma1", "sigma2"):
        print_figure(name, terms[name])

    loop = model.LoopModel(folder / "model")
    resonance = model.notch(terms)
    print_figure("notch_khz", resonance.frequency_hz / 1e3)
    print_figure("effective_offset_mv", 1e3 * model.effective_offset_v(terms))
    print_figure("sndr_db", loop.sndr_db(terms))
    checks = model.testcode_checks(terms, model.read_mapping(args.mapping), loop)
    print_figure("test_code", checks[0].code)
    print_figure("testcode_error_pct", max(abs(check.error_pct) for check in checks))


if __name__ == "__main__":
    sys.exit(run_command(main))
