"""Notch from the resonator core's charge transfers and the op-amps' gains over the swing."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .notch import CLOCK_HZ, NETS, SETTINGS, Notch, NotchError, Transfers, state_matrix
from .waveform import print_figure, run_command

TRANSFER_TITLE = "op-amp transfer"
INPUT_TITLE = re.compile(r"op-amp input at (\S+) Hz")
SWEEP_NAMES = ("output1", "input1", "output2", "input2")
INPUT_NAMES = ("current{}_real", "current{}_imag", "input{}_real", "input{}_imag", "output{}_real")
SWEEP_POINTS = 3

# the sweep drives the output over +-0.37 V about vcm; an op-amp that can't follow is railed
SWING_V = 0.74
SWING_TOLERANCE = 0.05


@dataclass
class Opamp:
    outputs: np.ndarray
    inputs: np.ndarray
    current: complex
    input: complex
    output: complex
    frequency_hz: float

    @property
    def gain(self):
        """Incremental gain averaged over the swing: the secant of the transfer from end to end."""
        return (self.outputs[-1] - self.outputs[0]) / (self.inputs[0] - self.inputs[-1])

    @property
    def gain_at_vcm(self):
        return -(self.output / self.input).real

    @property
    def input_cap(self):
        """Charge the inverting input takes per volt it moves, along the op-amp's own loop."""
        charge = -self.current / (2j * np.pi * self.frequency_hz)
        return (charge / self.input).real


@dataclass
class Coefficients:
    transfers: Transfers
    opamps: tuple

    @property
    def gains(self):
        return tuple(opamp.gain for opamp in self.opamps)

    @property
    def input_caps(self):
        return tuple(opamp.input_cap for opamp in self.opamps)

    @property
    def k1(self):
        """k1 branch over I1's integrating capacitance, as the loop equations use it."""
        return self.transfers("phi2", 1, "v2") / self.transfers("phi2", 1, "v1")

    @property
    def k2(self):
        return self.transfers("read2", 2, "v1") / self.transfers("phi1", 2, "v2")

    def notch(self, clock_hz=CLOCK_HZ):
        return Notch(state_matrix(self.transfers, self.gains, self.input_caps), clock_hz)


def sections(path):
    """Title lines, each with the 'name = value' lines under it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NotchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NotchError(f"{path}: can't be read as text ({error})") from None

    found = {}
    title = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if "=" not in line:
            if line in found:
                raise NotchError(f"{path}, line {number}: '{line}' comes twice")
            title = line
            found[title] = []
            continue
        if title is None:
            raise NotchError(f"{path}, line {number}: a value before any title")
        name, _, value = (part.strip() for part in line.partition("="))
        try:
            number_value = float(value)
        except ValueError:
            raise NotchError(f"{path}, line {number}: not a number: {line[:80]}") from None
        if not math.isfinite(number_value):
            raise NotchError(f"{path}, line {number}: not finite: {line[:80]}")
        found[title].append((name, number_value))
    if not found:
        raise NotchError(f"{path}: empty file")
    return found


def take(path, found, title, names):
    if title not in found:
        raise NotchError(f"{path}: no section '{title}'")
    values = found.pop(title)
    if [name for name, _ in values] != list(names):
        raise NotchError(f"{path}: section '{title}' holds {', '.join(name for name, _ in values) or 'nothing'}, "
                         f"not {', '.join(names)}")
    return [value for _, value in values]


def read(path):
    found = sections(path)

    sweep = np.array(take(path, found, TRANSFER_TITLE, SWEEP_NAMES * SWEEP_POINTS)).reshape(SWEEP_POINTS, 4)
    input_titles = [title for title in found if INPUT_TITLE.fullmatch(title)]
    if len(input_titles) != 1:
        raise NotchError(f"{path}: no single section 'op-amp input at F Hz'")
    frequency_hz = float(INPUT_TITLE.fullmatch(input_titles[0]).group(1))
    names = [name.format(number) for number in (1, 2) for name in INPUT_NAMES]
    ac = take(path, found, input_titles[0], names)

    opamps = []
    for number in (1, 2):
        current_real, current_imag, input_real, input_imag, output_real = ac[5 * (number - 1):5 * number]
        opamp = Opamp(sweep[:, 2 * (number - 1)], sweep[:, 2 * number - 1], complex(current_real, current_imag),
                      complex(input_real, input_imag), complex(output_real, 0.0), frequency_hz)
        span = opamp.outputs[-1] - opamp.outputs[0]
        if abs(span / SWING_V - 1) > SWING_TOLERANCE:
            raise NotchError(f"{path}: op-amp {number} moved {span:.4g} V over a {SWING_V:g} V sweep, so it "
                             "did not follow its loop")
        if not opamp.gain > 1:
            raise NotchError(f"{path}: op-amp {number} shows a gain of {opamp.gain:.4g} over the swing")
        opamps.append(opamp)

    charge = {}
    for setting in SETTINGS:
        for net in NETS:
            charge[setting, 1, net], charge[setting, 2, net] = take(path, found, f"{setting} {net}", ("charge1", "charge2"))
    if found:
        raise NotchError(f"{path}: unexpected section '{next(iter(found))}'")
    return Coefficients(Transfers(charge), tuple(opamps))


def print_coefficients(coefficients, clock_hz=CLOCK_HZ):
    notch = coefficients.notch(clock_hz)
    # the row bounds the size of the error; notch_khz keeps its sign
    print_figure("notch_error_pct", abs(notch.error_pct))
    print_figure("notch_khz", notch.frequency_hz / 1e3)
    print_figure("pole_radius", notch.pole_radius)
    print_figure("k1", coefficients.k1)
    print_figure("k2", coefficients.k2)
    for number, opamp in enumerate(coefficients.opamps, 1):
        print_figure(f"gain{number}_db", 20 * math.log10(opamp.gain))
    return notch


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sable_notch.coefficients", description=__doc__)
    parser.add_argument("file", help="coefficients.txt of the notch bench")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    args = parser.parse_args(argv)
    print_coefficients(read(args.file), args.clock_hz)


if __name__ == "__main__":
    sys.exit(run_command(main))
