#!/usr/bin/env python3
"""The test-mode deck run for 1000 clocks, to see where the relay's envelope settles.

    testmode_long.py decks OUT      OUT/testmode_long.sp and a configuration OUT/long.toml that adds it
    testmode_long.py envelope FILE  peak of each integrator in every 30-clock block of a run
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sable_notch.ports import clock  # noqa: E402
from sable_notch.waveform import WaveformError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 1 / clock(ROOT / "benches" / "ports.inc")[0]
CLOCKS = 1000
BLOCK = 30
TRAN = re.compile(r"^\.tran (\S+) (\S+)$", re.MULTILINE)


def write_decks(out):
    text = (ROOT / "benches" / "testmode.sp").read_text()
    if len(TRAN.findall(text)) != 1:
        raise WaveformError("the test-mode deck needs exactly one '.tran' line")

    # the dither include covers 1100 clocks, so 1000 need no other stimulus
    stop_us = (CLOCKS + 0.06) / CLOCK_HZ * 1e6
    text = TRAN.sub(lambda match: f".tran {match.group(1)} {stop_us:.2f}u", text)
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "testmode_long.sp"
    deck.write_text(text)
    (out / "long.toml").write_text(
        'include = "signoff/modulator.toml"\n\n'
        f'[[bench]]\nname = "testmode_long"\ndeck = "{deck.relative_to(ROOT)}"\nminutes = 240\n')


def envelope(wave, vcm=0.9, swing_v=0.4):
    edges = np.arange(0, wave.time[-1] * CLOCK_HZ, BLOCK)
    print(f"{'clocks':>11} {'v1 peak %':>10} {'v2 peak %':>10}")
    for first in edges[:-1]:
        inside = (wave.time >= first / CLOCK_HZ) & (wave.time < (first + BLOCK) / CLOCK_HZ)
        peaks = [100 * np.max(np.abs(wave.column(name)[inside] - vcm)) / swing_v for name in ("v1", "v2")]
        print(f"{int(first):>5}-{int(first + BLOCK):<5} {peaks[0]:>10.1f} {peaks[1]:>10.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("decks").add_argument("out", type=Path)
    commands.add_parser("envelope").add_argument("file")
    args = parser.parse_args(argv)
    if args.command == "decks":
        write_decks(args.out.resolve())
    else:
        envelope(read(args.file))


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
