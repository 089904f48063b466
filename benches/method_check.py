#!/usr/bin/env python3
"""Integration method of the loop benches against a tight reference run of the same deck.

    method_check.py decks OUT          reference copies of the tone and test-mode decks, and a
                                       configuration OUT/method.toml that adds them as benches
    method_check.py compare BENCH REF RUN    decisions, and tone or swings, of two runs of one bench
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sable_notch.ports import clock  # noqa: E402
from sable_notch.testmode import phase_end_record, phase_ends, swing_pct  # noqa: E402
from sable_notch.tone import tone_dbfs  # noqa: E402
from sable_notch.waveform import WaveformError, clock_instants, print_figure, read, to_bits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ".option method=gear reltol=1e-4"
REFERENCE_STEP = "0.5n"
METHOD = re.compile(r"^\.option method=.*\n\.tran (\S+) (\S+)$", re.MULTILINE)

# the tone bench's 400 demodulated clocks and the test-mode bench's settled window
CLOCK_HZ = 6e6
TONE_FIRST_S = 8.468333e-6
TONE_SAMPLES = 400
SWING_FIRST_CLOCK = 200
SWING_CLOCKS = 100
PERIOD_S, FIRST_RISE_S = clock(ROOT / "benches" / "ports.inc")
FIRST_DECISION_S = FIRST_RISE_S + 0.75 / CLOCK_HZ


def reference_deck(text):
    if len(METHOD.findall(text)) != 1:
        raise WaveformError("the deck needs exactly one '.option method=' line right above its '.tran'")
    deck = METHOD.sub(lambda match: f"{REFERENCE}\n.tran {REFERENCE_STEP} {match.group(2)}", text)
    # Comments are left out after the title, so a reworded comment keeps the reference run.
    title, *lines = deck.split("\n")
    return "\n".join([title] + [line for line in lines if not line.startswith("*")])


def write_decks(out):
    out.mkdir(parents=True, exist_ok=True)
    entries = ['include = "signoff/modulator.toml"\n']
    for bench in ("tone", "testmode"):
        deck = out / f"{bench}_reference.sp"
        text = reference_deck((ROOT / "benches" / f"{bench}.sp").read_text())
        if not deck.exists() or deck.read_text() != text:
            deck.write_text(text)
        entries.append(f'[[bench]]\nname = "{bench}_reference"\ndeck = "{deck.relative_to(ROOT)}"\nminutes = 240\n')
    config = out / "method.toml"
    if not config.exists() or config.read_text() != "\n".join(entries):
        config.write_text("\n".join(entries))


def compare(reference, run, bench):
    first, last = reference.time[-1], run.time[-1]
    clocks = int((min(first, last) - FIRST_DECISION_S) * CLOCK_HZ)
    instants = clock_instants(FIRST_DECISION_S, CLOCK_HZ, clocks)
    decisions = [to_bits(wave.sample("y", instants), 0.8) for wave in (reference, run)]
    differ = np.nonzero(decisions[0] != decisions[1])[0]
    print_figure("decisions", clocks)
    print_figure("decisions_differing", differ.size)
    if differ.size:
        print_figure("first_differing_clock", differ[0])
    for column in ("v1", "v2"):
        states = [wave.sample(column, instants) for wave in (reference, run)]
        print_figure(f"{column}_largest_difference_mv", 1e3 * np.max(np.abs(states[0] - states[1])))
    if bench == "tone":
        tones = [tone_dbfs(to_bits(wave.sample("y", clock_instants(TONE_FIRST_S, CLOCK_HZ, TONE_SAMPLES)), 0.8),
                           455e3, CLOCK_HZ) for wave in (reference, run)]
        print_figure("tone_difference_db", tones[1] - tones[0])
    else:
        ends = phase_ends(PERIOD_S, FIRST_RISE_S, SWING_FIRST_CLOCK, SWING_CLOCKS)
        records = [phase_end_record(wave, ends, 0.8) for wave in (reference, run)]
        for name, column in (("v1", "x1"), ("v2", "x2")):
            swings = [swing_pct(getattr(record, column), 0.4) for record in records]
            print_figure(f"{name}_swing_difference_points", swings[1] - swings[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks")
    decks.add_argument("out", type=Path)
    pair = commands.add_parser("compare")
    pair.add_argument("bench", choices=("tone", "testmode"))
    pair.add_argument("reference")
    pair.add_argument("run")
    args = parser.parse_args(argv)
    if args.command == "decks":
        write_decks(args.out.resolve())
    else:
        compare(read(args.reference), read(args.run), args.bench)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
