import subprocess
import sys

import numpy as np
import pytest

from sable_notch import coefficients
from sable_notch.notch import (I1_BRANCHES, I2_BRANCHES, INTEGRATING_UNITS, NETS, SETTINGS, Notch, NotchError,
                               Transfers, plan_matrix, plan_notch, state_matrix, unit_transfers)
from synthetic import CLOCK_HZ, case

UNIT_F = 53e-15
VCM = 0.9


def closed_form(gain1, gain2, i1=I1_BRANCHES, i2=I2_BRANCHES, integrating=INTEGRATING_UNITS):
    """Two parasitic-insensitive integrators in turn: Vout_new = (p Vout + sum r dV) / (p + sigma/A), p = 1 + 1/A."""
    def integrate(gain, units):
        p = 1 + 1 / gain
        return p, 1 / (p + sum(units) / integrating / gain)

    k1, k2 = i1["k1"] / integrating, i2["k2"] / integrating
    p1, g1 = integrate(gain1, i1.values())
    p2, g2 = integrate(gain2, i2.values())
    return np.array([[g1 * p1, -g1 * k1],
                     [g2 * k2 * g1 * p1, g2 * p2 - g2 * k2 * g1 * k1]])


def core(**extra):
    """Transfers of the planned core in farads, with couplings added as {(island, net): F} in every setting."""
    i1 = {name: units * UNIT_F for name, units in I1_BRANCHES.items()}
    i2 = {name: units * UNIT_F for name, units in I2_BRANCHES.items()}
    transfers = unit_transfers(i1, i2, INTEGRATING_UNITS * UNIT_F, INTEGRATING_UNITS * UNIT_F)
    charge = dict(transfers.charge)
    for (island, net), cap in extra.get("couplings", {}).items():
        for setting in SETTINGS:
            charge[setting, island, net] -= cap
            charge[setting, island, f"vg{island}"] += cap
    return Transfers(charge)


def notch_hz(transfers, gains=(np.inf, np.inf), input_caps=(0.0, 0.0)):
    return Notch(state_matrix(transfers, gains, input_caps), CLOCK_HZ).frequency_hz


@pytest.mark.parametrize("gains", [(np.inf, np.inf), (1000, 1000), (3162, 1000), (1000, 3162)])
def test_units_reproduce_the_closed_form(gains):
    assert np.allclose(state_matrix(core(), gains), closed_form(*gains), rtol=0, atol=1e-12)


def test_plan_matrix_is_the_closed_form():
    assert np.allclose(plan_matrix(1000), closed_form(1000, 1000), rtol=0, atol=1e-12)
    assert np.allclose(plan_matrix(1000, k1_units=8), closed_form(1000, 1000, i1=dict(I1_BRANCHES, k1=8)), atol=1e-12)


def test_coupling_onto_the_virtual_ground_moves_the_notch_up():
    # 5 fF from the x2 wire to I1's virtual ground: +0.076%, which the branch capacitors alone read as nothing
    shift = 100 * (notch_hz(core(couplings={(1, "v2"): 5e-15})) / notch_hz(core()) - 1)
    assert shift == pytest.approx(0.076, abs=0.003)


def test_coupling_in_the_hold_phase_is_not_a_branch():
    # the same 5 fF added to the k1 branch would move the notch some eight times further
    branch = dict(core().charge)
    branch["phi2", 1, "v2"] -= 5e-15
    branch["phi2", 1, "vg1"] += 5e-15
    shift = 100 * (notch_hz(Transfers(branch)) / notch_hz(core()) - 1)
    assert shift == pytest.approx(0.67, abs=0.05)


def test_finite_gain_lowers_the_notch():
    ideal = notch_hz(core())
    assert notch_hz(core(), (1000, 1000)) < notch_hz(core(), (3162, 3162)) < ideal
    assert notch_hz(core(), (1000, np.inf)) < ideal
    assert notch_hz(core(), (np.inf, 1000)) < ideal
    assert 100 * (notch_hz(core(), (1000, 1000)) / ideal - 1) == pytest.approx(-0.154, abs=0.002)


def test_input_capacitance_adds_to_the_loss():
    plain = notch_hz(core(), (1000, 1000))
    loaded = notch_hz(core(), (1000, 1000), (0.25e-12, 0.25e-12))
    assert loaded < plain
    # 0.25 pF is about a fifth of the 1.2 pF of branches on each island
    assert 100 * (loaded / plain - 1) == pytest.approx(-0.03, abs=0.01)


def write_coefficients(path, transfers, gains, input_caps=(0.0, 0.0), frequency_hz=10.0, drop=None, extra=""):
    """A file as the notch deck writes it, for op-amps of exactly the given gains."""
    lines = ["op-amp transfer"]
    for output in (VCM - 0.37, VCM, VCM + 0.37):
        values = []
        for number, gain in enumerate(gains, 1):
            values += [(f"output{number}", output), (f"input{number}", VCM - (output - VCM) / gain)]
        lines += [f"{name} = {value!r}" for name, value in values]
    lines.append(f"op-amp input at {frequency_hz:g} Hz")
    for number, (gain, cap) in enumerate(zip(gains, input_caps), 1):
        voltage = -1 / (1 + gain)
        current = -2j * np.pi * frequency_hz * cap * voltage
        lines += [f"current{number}_real = {current.real!r}", f"current{number}_imag = {current.imag!r}",
                  f"input{number}_real = {voltage!r}", f"input{number}_imag = 0.0",
                  f"output{number}_real = {gain / (1 + gain)!r}"]
    for setting in SETTINGS:
        for net in NETS:
            if (setting, net) == drop:
                continue
            lines += [f"{setting} {net}", f"charge1 = {transfers(setting, 1, net)!r}",
                      f"charge2 = {transfers(setting, 2, net)!r}"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_coefficients(path):
    command = [sys.executable, "-m", "sable_notch.coefficients", str(path)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.strip().split("\n"))}


def test_file_known_answer(tmp_path):
    path = write_coefficients(tmp_path / "coefficients.txt", core(), (1000.0, 3162.0), (0.2e-12, 0.3e-12))
    read = coefficients.read(path)
    assert read.gains == pytest.approx((1000.0, 3162.0), rel=1e-9)
    assert read.input_caps == pytest.approx((0.2e-12, 0.3e-12), rel=1e-9)
    assert read.k1 == pytest.approx(7 / 21, rel=1e-12)
    assert read.k2 == pytest.approx(14 / 21, rel=1e-12)

    done = run_coefficients(path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    expected = Notch(state_matrix(core(), (1000.0, 3162.0), (0.2e-12, 0.3e-12)), CLOCK_HZ)
    assert printed["notch_khz"] == pytest.approx(expected.frequency_hz / 1e3, rel=1e-9)
    assert printed["notch_error_pct"] == pytest.approx(abs(expected.error_pct), rel=1e-6)
    assert printed["pole_radius"] == pytest.approx(expected.pole_radius, rel=1e-9)
    assert printed["gain1_db"] == pytest.approx(60.0, abs=1e-6)
    assert printed["gain2_db"] == pytest.approx(70.0, abs=1e-3)
    # without the input capacitance it is the plan's notch at these gains
    plain = write_coefficients(tmp_path / "plain.txt", core(), (1000.0, 1000.0))
    assert figures(run_coefficients(plain).stdout)["notch_khz"] == pytest.approx(plan_notch(1000).frequency_hz / 1e3, rel=1e-9)


def test_measured_core_at_typical():
    # nominal tt run of the notch bench; the trim cell makes I1's integrating capacitor 20.92 units
    read = coefficients.read(case("coefficients_tt.txt"))
    assert read.k1 == pytest.approx(7 / 20.92, rel=2e-3)
    assert read.k2 == pytest.approx(14 / 21, rel=1e-3)
    assert 20 * np.log10(read.gains[0]) == pytest.approx(79.0, abs=0.5)
    assert read.input_caps[0] == pytest.approx(0.27e-12, rel=0.1)
    assert read.notch().frequency_hz == pytest.approx(455.2192578e3, rel=1e-9)


def test_swapped_transfer_sign_is_caught(tmp_path):
    # a transfer read with the wrong sign turns the resonator into a real pair of poles
    swapped = dict(core().charge)
    for setting in SETTINGS:
        swapped[setting, 1, "v2"] *= -1
    path = write_coefficients(tmp_path / "coefficients.txt", Transfers(swapped), (1000.0, 1000.0))
    done = run_coefficients(path)
    assert done.returncode != 0 and "real eigenvalues" in done.stderr


def test_railed_opamp_fails(tmp_path):
    path = write_coefficients(tmp_path / "coefficients.txt", core(), (1000.0, 1000.0))
    text = path.read_text().replace("output1 = 1.27", "output1 = 1.07")
    path.write_text(text)
    done = run_coefficients(path)
    assert done.returncode != 0 and "did not follow its loop" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_coefficients(tmp_path / "coefficients.txt")
    assert done.returncode != 0 and "no such file" in done.stderr
    assert "notch_khz" not in done.stdout


def test_missing_transfer_fails(tmp_path):
    path = write_coefficients(tmp_path / "coefficients.txt", core(), (1000.0, 1000.0), drop=("read2", "v1"))
    done = run_coefficients(path)
    assert done.returncode != 0 and "no section 'read2 v1'" in done.stderr


def test_unexpected_section_fails(tmp_path):
    path = write_coefficients(tmp_path / "coefficients.txt", core(), (1000.0, 1000.0), extra="phi3 v1\ncharge1 = 0\ncharge2 = 0\n")
    done = run_coefficients(path)
    assert done.returncode != 0 and "unexpected section" in done.stderr


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("coefficients_truncated.txt", "no section"),
    ("coefficients_garbled.txt", "not a number"),
    ("coefficients_not_finite.txt", "not finite"),
    ("coefficients_wrong_names.txt", "holds charge1, charge3"),
])
def test_bad_file_fails(name, message):
    done = run_coefficients(case(name))
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert "notch_khz" not in done.stdout


def test_parse_refuses_a_value_before_any_title(tmp_path):
    path = tmp_path / "coefficients.txt"
    path.write_text("output1 = 0.53\n")
    with pytest.raises(NotchError, match="before any title"):
        coefficients.read(path)
