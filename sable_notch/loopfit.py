"""Full-loop state fit against the coefficient method, on one mismatch draw."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import coefficients
from .notch import CLOCK_HZ, Fit, Notch, NotchError, fitted_notch
from .waveform import print_figure, run_command

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "loopfit.sp"
COEFFICIENT_DECK = ROOT / "benches" / "notch.sp"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# both decks print these draws with 15 digits; equal draws agree to the last few
DRAW_TOLERANCE = 1e-12


def compose(deck, header, netlist):
    """A deck to run with signoff's header and cells, its own includes made absolute."""
    title, _, body = Path(deck).read_text().partition("\n")
    body = INCLUDE.sub(lambda match: match.group(1) + str((ROOT / match.group(2)).resolve()), body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(deck, name, header, netlist, folder):
    """Runs one composed deck in folder; any ngspice error fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    run_ngspice(path, folder)


def run_ngspice(path, folder):
    """ngspice in batch mode on a deck in folder; an error line or a bad exit fails."""
    path = Path(path)
    log = folder / f"{path.stem}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise NotchError(f"ngspice failed on {path.name}: {detail}; see {log}")


def read_draws(path):
    path = Path(path)
    if not path.is_file():
        raise NotchError(f"{path}: no such file")
    draws = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            value = float(value) if equals else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or name in draws:
            raise NotchError(f"{path}, line {number}: not a single 'name = number': {line[:80]}")
        draws[name] = value
    if not draws:
        raise NotchError(f"{path}: empty file")
    return draws


def compare_draws(loop, measured):
    """Count of draws that agree; the decks must print the same names with the same values."""
    if list(loop) != list(measured):
        raise NotchError(f"the decks print different draws: {', '.join(loop)} against {', '.join(measured)}")
    for name in loop:
        if abs(loop[name] - measured[name]) > DRAW_TOLERANCE * max(abs(loop[name]), abs(measured[name]), 1e-30):
            raise NotchError(f"{name} is {loop[name]!r} in the loop and {measured[name]!r} in the coefficient deck, "
                             "so the two decks did not get the same mismatch draw")
    return len(loop)


@dataclass
class MethodCheck:
    fit: Fit
    loop_notch: Notch
    coefficient_notch: Notch

    @property
    def difference_pct(self):
        """Signed, positive when the coefficient method's notch is the higher."""
        return 100 * (self.coefficient_notch.frequency_hz / self.loop_notch.frequency_hz - 1)


def method_check(coefficient_path, loop_path, first_s, samples, clock_hz, threshold):
    """The coefficient record's notch against the state fit of the loop record.

    The drawn core couples I2's DAC plate, which holds the previous decision's reference at the end of
    phi1, to I1's shared plate and virtual ground (about 0.24 fF), so the fit takes y[k-1] too.
    """
    fit, loop_notch = fitted_notch(loop_path, first_s, samples, clock_hz, threshold, previous=True)
    return MethodCheck(fit, loop_notch, coefficients.read(coefficient_path).notch(clock_hz))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NotchError(f"{name} is not set; run this bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.loopfit", description=__doc__)
    parser.add_argument("--first-s", type=float, required=True, help="end of the first phi1 sampled")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--threshold", type=float, required=True, help="V, for y")
    parser.add_argument("--vcm", type=float, default=0.9)
    args = parser.parse_args(argv)

    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    # the short coefficient runs first, so that a broken deck fails early
    simulate(COEFFICIENT_DECK, "coefficients", header, netlist, folder)
    measured_draws = read_draws(folder / "draws.txt")
    (folder / "draws.txt").rename(folder / "coefficient_draws.txt")
    simulate(LOOP_DECK, "loop", header, netlist, folder)
    compared = compare_draws(read_draws(folder / "draws.txt"), measured_draws)

    check = method_check(folder / "coefficients.txt", folder / "notch.txt", args.first_s, args.samples, args.clock_hz,
                         args.threshold)
    fit, fitted, measured, difference = check.fit, check.loop_notch, check.coefficient_notch, check.difference_pct

    print(f"{compared} device draws agree between the loop and the coefficient deck")
    print_figure("fit_notch_khz", fitted.frequency_hz / 1e3)
    print_figure("fit_residual_mv", fit.residual * 1e3)
    print_figure("fit_standard_error_pct", fit.notch_standard_error_pct(args.clock_hz))

    # constant charge per clock (switch charge and op-amp offsets), and I1's referred to x2 through k1
    drift = fit.drift(args.vcm)
    print_figure("fit_drift_i1_mv", drift[0] * 1e3)
    print_figure("fit_drift_i2_mv", drift[1] * 1e3)
    print_figure("fit_offset_at_x2_mv", drift[0] / fit.matrix[0, 1] * 1e3)
    print_figure("fit_previous_decision_i1_mv", fit.previous_feedback[0] * 1e3)
    print_figure("fit_previous_decision_i2_mv", fit.previous_feedback[1] * 1e3)
    print_figure("coefficient_notch_khz", measured.frequency_hz / 1e3)
    print_figure("signed_difference_pct", difference)
    print_figure("difference_pct", abs(difference))


if __name__ == "__main__":
    sys.exit(run_command(main))
