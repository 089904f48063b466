"""Synthetic signals and wrdata files for the tests."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
CLOCK_HZ = 6e6
TONE_HZ = 455e3

# ideal loop, unscaled
G = 0.47198
A1 = 1.6468
A2 = 1.0
B1 = 1 / G


def case(name):
    """A kept input file. A missing one fails the test, never passes it."""
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    return path


def write_wrdata(path, columns):
    """A file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def modulator(amplitude, phase, samples, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ):
    """Ideal second-order bandpass loop: the +-1 bits and the states before each update."""
    x1 = x2 = 0.0
    bits, states = [], []
    for step in range(samples):
        u = amplitude * np.sin(2 * np.pi * tone_hz / clock_hz * step + phase)
        y = 1.0 if x2 >= 0 else -1.0
        states.append((x1, x2))
        bits.append(y)
        x1 = x1 - G * x2 - A1 * y + B1 * u
        x2 = x2 + G * x1 - A2 * y
    return np.array(bits), np.array(states)


def held_levels(first_s, clock_hz, levels, width):
    """Time and value of a signal that holds levels[k] for width/clock_hz from first_s + k/clock_hz, with 1 ps edges."""
    period = 1 / clock_hz
    time, value = [], []
    for step, level in enumerate(levels):
        start = first_s + step * period
        time += [start + 1e-12, start + width * period - 1e-12]
        value += [level, level]
    return np.array(time), np.array(value)


def steps(edges, levels, first_level, ramp=10e-12):
    """Time and value of a signal that starts at first_level and takes levels[k] at edges[k], with ramp-long edges."""
    time, value = [0.0], [first_level]
    previous = first_level
    for edge, level in zip(edges, levels):
        time += [edge - ramp / 2, edge + ramp / 2]
        value += [previous, level]
        previous = level
    return np.array(time), np.array(value)


def write_signals(path, signals, stop_s):
    """A wrdata file of (time, value) signals on the union of their time points, up to stop_s."""
    time = np.unique(np.concatenate([points for points, _ in signals.values()] + [[0.0, stop_s]]))
    time = time[(time >= 0) & (time <= stop_s)]
    columns = {"time": time}
    columns.update({name: np.interp(time, points, values) for name, (points, values) in signals.items()})
    return write_wrdata(path, columns)
