import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches/test_logic_cosim.inc"
SYNTH = ROOT / "build/synth/test_logic.json"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def subcircuit_ports(path, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", path.read_text())
    assert match, f"{path} defines no {name}"
    return match[1].split()


def pin_capacitance(liberty, cell, pin):
    """The pin's capacitance in pF, from the first capacitance attribute inside its group."""
    start = liberty.index(f'cell ("{cell}")')
    group = liberty.index(f'pin ("{pin}")', start)
    return float(re.search(r"\bcapacitance\s*:\s*([-+\d.eE]+)", liberty[group:group + 4000])[1])


def test_ports_match_the_transistor_views():
    assert subcircuit_ports(INCLUDE, "sable_notch_cosim") == subcircuit_ports(ROOT / "spice/sable_notch.spice", "sable_notch")
    assert subcircuit_ports(INCLUDE, "test_logic_cosim") == ["clk", "rst_n", "test", "dither", "vdd", "vss"]


def test_input_loads_follow_the_netlist():
    """Each bridge input carries the Liberty pin load of the synthesised netlist, so a change of the RTL shows here."""
    assert SYNTH.is_file(), f"{SYNTH} is missing; run make netlists first"
    assert LIBERTY.is_file(), f"the kit's Liberty is missing: {LIBERTY}"
    liberty = LIBERTY.read_text(errors="replace")
    module = json.loads(SYNTH.read_text())["modules"]["test_logic"]
    text = INCLUDE.read_text()

    for port in ("clk", "rst_n", "test"):
        bit = module["ports"][port]["bits"][0]
        load = sum(pin_capacitance(liberty, cell["type"], pin)
                   for cell in module["cells"].values()
                   for pin, bits in cell["connections"].items()
                   if bits == [bit] and cell["port_directions"][pin] == "input")
        written = re.search(rf"(?im)^c\w+\s+{port}\s+vss\s+([\d.]+)f\s*$", text)
        assert written, f"{INCLUDE.name} has no capacitor from {port} to vss"
        assert float(written[1]) == pytest.approx(1e3 * load, rel=1e-3), port
