"""The loop benches' clock, read from their shared sources (benches/ports.inc)."""

import re
from pathlib import Path

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
PERIOD = re.compile(r"^\.param\s+period\s*=\s*([0-9.eE+-]+)([munp]?)\s*$", re.MULTILINE)
PULSE = re.compile(r"^vclk\s+\S+\s+\S+\s+pulse\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\{period\}\s*\)\s*$",
                   re.MULTILINE | re.IGNORECASE)


class PortsError(ValueError):
    pass


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text)
    if not match:
        raise PortsError(f"not a time: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def clock(path):
    """(period, first rising crossing of half vdd) in seconds, from the vclk pulse."""
    text = Path(path).read_text()
    periods, pulses = PERIOD.findall(text), PULSE.findall(text)
    if len(periods) != 1 or len(pulses) != 1:
        raise PortsError(f"{path}: needs one '.param period=' and one 'vclk ... pulse(0 {{vdd}} delay rise fall "
                         f"width {{period}})', found {len(periods)} and {len(pulses)}")
    period = seconds("".join(periods[0]))
    delay, rise = (seconds(value) for value in pulses[0])
    return period, delay + rise / 2
