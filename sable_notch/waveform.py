"""Waveform files from ngspice's wrdata, with set wr_singlescale and set wr_vecnames."""

import math
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file or a request on it that can't give a trustworthy figure."""


class Waveform:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def index(self, name):
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            for number, column in enumerate(self.names):
                if column.lower() == candidate:
                    return number
        raise WaveformError(f"{self.path}: no column {name}; it has {', '.join(self.names)}")

    def column(self, name):
        return self.data[:, self.index(name)]

    def check_instants(self, instants):
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        start, stop = self.time[0], self.time[-1]
        # ngspice may stop a hair before tstop, so allow a part in 1e9 of the record.
        slack = 1e-9 * (stop - start)
        if instants.size == 0:
            raise WaveformError(f"{self.path}: no instants asked for")
        if not np.all(np.isfinite(instants)):
            raise WaveformError(f"{self.path}: an instant asked for is not a number")
        early, late = instants.min(), instants.max()
        if early < start - slack or late > stop + slack:
            raise WaveformError(
                f"{self.path}: instants {early:.6g} s to {late:.6g} s fall outside the record, {start:.6g} s to {stop:.6g} s")
        return np.clip(instants, start, stop)

    def sample(self, name, instants):
        """The column at the given instants, linearly interpolated."""
        values = self.column(name)
        return np.interp(self.check_instants(instants), self.time, values)

    def since(self, start):
        """Row mask of the part of the record from start to its end."""
        self.check_instants([start])
        mask = self.time >= start
        if mask.sum() < 2:
            raise WaveformError(f"{self.path}: fewer than two points after {start:.6g} s")
        return mask


def read(path):
    """Read a wrdata file into named columns. The first column must be time."""
    path = Path(path)
    try:
        text = path.read_text(errors="strict")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: can't be read as text ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0][1]
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: the header does not start with time (set wr_vecnames and wr_singlescale): {' '.join(names[:4])}")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"{path}: the header repeats a column name (was wr_singlescale set?)")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(words)} fields where the header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not numeric: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}, line {number}: a value is not finite: {' '.join(words)[:80]}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, too short for a waveform")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{path}: the record spans no time")
    return Waveform(path, names, data)


def to_bits(values, threshold):
    """+1 above the threshold, -1 at or below it."""
    return np.where(np.asarray(values, dtype=float) > threshold, 1.0, -1.0)


def clock_instants(first_s, clock_hz, samples):
    if clock_hz <= 0 or samples < 1:
        raise WaveformError(f"need a positive clock and sample count, got {clock_hz:g} Hz and {samples}")
    return first_s + np.arange(samples) / clock_hz


def print_figure(name, value):
    """name = value, with every digit that a float holds."""
    print(f"{name} = {float(value)!r}")


def run_command(main, argv=None):
    """Run a command line's main, turning our own errors into a message and exit code 1."""
    try:
        main(argv)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
