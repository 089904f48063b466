from pathlib import Path

import numpy as np
import pytest

from sable_notch import blocks
from sable_notch.model import effective_offset_v
from sable_notch.notch import Transfers, state_matrix, unit_transfers
from sable_notch.ports import clock
from sable_notch.waveform import WaveformError
from synthetic import write_wrdata

PORTS = Path(__file__).resolve().parent.parent / "benches" / "ports.inc"

# branch units of the drawn core, with the integrating capacitors as the plan rounds them
I1_CAPS = {"b": 9, "a1": 7, "k1": 7, "dither": 0.15}
I2_CAPS = {"k2": 14, "a2": 6, "test": 0.47}
I1_INTEGRATING = 20.92
I2_INTEGRATING = 21.0


def ideal_terms(gain=np.inf, transfers=None):
    transfers = transfers or unit_transfers(I1_CAPS, I2_CAPS, I1_INTEGRATING, I2_INTEGRATING)
    return blocks.named_terms(*blocks.state_update(transfers, (gain, gain)))


# coefficients from charge transfers

def test_ideal_core_gives_the_unit_ratios():
    terms = ideal_terms()
    assert terms["k1"] == pytest.approx(7 / I1_INTEGRATING, rel=1e-12)
    assert terms["k2"] == pytest.approx(14 / I2_INTEGRATING, rel=1e-12)
    assert terms["p1"] == pytest.approx(1, abs=1e-12)
    assert terms["p2"] == pytest.approx(1, abs=1e-12)
    assert terms["b"] == pytest.approx(9 / I1_INTEGRATING, rel=1e-12)
    assert terms["d1"] == pytest.approx(0.4 * 7 / I1_INTEGRATING, rel=1e-12)
    assert terms["d2"] == pytest.approx(0.4 * 6 / I2_INTEGRATING, rel=1e-12)
    # the test DAC is driven with the reversed sign, the dither plate like I1's DAC
    assert terms["t"] == pytest.approx(0.4 * 0.47 / I2_INTEGRATING, rel=1e-12)
    assert terms["g"] == pytest.approx(-0.4 * 0.15 / I1_INTEGRATING, rel=1e-12)
    assert terms["q1"] == pytest.approx(0, abs=1e-15)
    assert terms["q2"] == pytest.approx(0, abs=1e-15)


def test_update_matrix_is_the_notch_benchs_state_matrix():
    transfers = unit_transfers(I1_CAPS, I2_CAPS, I1_INTEGRATING, I2_INTEGRATING)
    matrix = blocks.state_update(transfers, (1000.0, 3000.0), (0.5, 0.2))[0]
    assert np.allclose(matrix, state_matrix(transfers, (1000.0, 3000.0), (0.5, 0.2)), rtol=1e-12, atol=0)


def test_finite_gain_leaks_and_takes_branch_gain():
    finite = ideal_terms(1000.0)
    assert finite["p1"] < 1 and finite["p2"] < 1
    assert finite["k1"] < 7 / I1_INTEGRATING
    assert finite["d1"] < 0.4 * 7 / I1_INTEGRATING


def test_a_plate_holding_the_last_decision_gives_the_previous_term():
    # 0.25 units from dac2 onto I1's island while plate b is joined and the DAC still holds y[n-1]
    charge = dict(unit_transfers(I1_CAPS, I2_CAPS, I1_INTEGRATING, I2_INTEGRATING).charge)
    for setting in ("read1", "phi2"):
        charge[setting, 1, "dac2"] -= 0.25
        charge[setting, 1, "vg1"] += 0.25
    terms = ideal_terms(transfers=Transfers(charge))
    # at the end of phi1 the plate holds y[n-1]; in phi2 the charge it then takes is y[n]'s
    assert terms["q1"] == pytest.approx(0.4 * 0.25 / I1_INTEGRATING, rel=1e-9)
    assert terms["d1"] == pytest.approx(0.4 * (7 + 0.25) / I1_INTEGRATING, rel=1e-9)


# op-amp output limits

def write_limits(folder, gain=5000.0, low=-0.7, high=0.6, slope=0.05, vcm=0.9, step=0.1):
    """The two half sweeps of an op-amp whose input walks slope V per V past its limits."""
    for half, stop in ((1, -0.95), (2, 1.0)):
        ctl = np.arange(0, stop + np.sign(stop) * step / 2, np.sign(stop) * step)
        output = ctl
        walk = np.abs(output) / gain + slope * (np.maximum(0, low - output) + np.maximum(0, output - high))
        lines = [" v-sweep ctl output1 input1 output2 input2"]
        for value, out, moved in zip(ctl, output, walk):
            lines.append(f" {value:.8e} {value:.8e} {vcm + out:.10e} {vcm + moved:.10e} {vcm + out:.10e} "
                         f"{vcm + moved:.10e}")
        (Path(folder) / f"limits{half}.txt").write_text("\n".join(lines) + "\n")


def crossing(gain, limit, slope, sign):
    """Output where |o| / gain + slope (|o| - |limit|) reaches 1 mV."""
    return sign * (blocks.LIMIT_INPUT_V + slope * abs(limit)) / (1 / gain + slope)


def test_limits_where_the_input_has_moved_1_mv(tmp_path):
    write_limits(tmp_path)
    (low1, high1), (low2, high2) = blocks.output_limits(tmp_path)
    assert low1 == pytest.approx(crossing(5000.0, -0.7, 0.05, -1), abs=1e-3)
    assert high1 == pytest.approx(crossing(5000.0, 0.6, 0.05, 1), abs=1e-3)
    assert (low2, high2) == pytest.approx((low1, high1))


def test_limits_not_in_the_sweep_fail(tmp_path):
    write_limits(tmp_path, high=2.0)
    with pytest.raises(blocks.BlockError, match="stays within"):
        blocks.output_limits(tmp_path)


def test_limits_missing_or_garbled_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.output_limits(tmp_path)
    write_limits(tmp_path)
    path = tmp_path / "limits2.txt"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.output_limits(tmp_path)


# comparator threshold and noise

def test_threshold_is_the_middle_of_the_bracket(tmp_path):
    path = tmp_path / "comparator.txt"
    path.write_text("comparator threshold\nlow = 1.02e-03\nhigh = 1.04e-03\n")
    assert blocks.comparator_threshold(path) == pytest.approx(1.03e-3)


@pytest.mark.parametrize("text", ["comparator threshold\nlow = 1e-03\nhigh = 2e-03\n",
                                  "comparator threshold\nlow = 0.01999\nhigh = 0.02\n",
                                  "comparator threshold\nhigh = 1.04e-03\nlow = 1.02e-03\n",
                                  "threshold\nlow = 1.02e-03\nhigh = 1.04e-03\n"])
def test_threshold_bad_records_fail(tmp_path, text):
    path = tmp_path / "comparator.txt"
    path.write_text(text)
    with pytest.raises(blocks.NotchError):
        blocks.comparator_threshold(path)


def test_noise_takes_both_phases(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("integrator noise\nintegrated1 = 5e-05\nintegrated2 = 6e-05\n")
    assert blocks.integrator_noise(path) == pytest.approx([5e-5 * np.sqrt(2), 6e-5 * np.sqrt(2)])
    path.write_text("integrator noise\nintegrated1 = 5e-05\nintegrated2 = -6e-05\n")
    with pytest.raises(blocks.BlockError):
        blocks.integrator_noise(path)
    with pytest.raises(blocks.NotchError):
        blocks.integrator_noise(tmp_path / "missing.txt")


# constant steps, damping and settling from the loop run

def write_loop(path, terms, c1t, c2t, dmp, settle=(2e-4, 1e-4), start=(-0.15, 0.24), vcm=0.9):
    """A loop run in test mode with the dither low: states held through each phase, each
    integrating phase ending on its update with the given share still moving 5 ns before."""
    period, rise = clock(PORTS)
    ends_phi1, ends_phi2 = blocks.phase_ends(PORTS, 2)
    x1, x2 = [start[0]], [start[1]]
    y = []
    for n in range(2):
        y.append(1.0 if x2[n] > 0 else -1.0)
        x1.append(terms["p1"] * x1[n] - terms["k1"] * x2[n] - terms["g"] + c1t)
        x2.append(terms["p2"] * x2[n] + terms["k2"] * x1[n + 1] + terms["t"] * y[n] - dmp * x2[n] + c2t)
    points = {}

    def hold(time, first, second, decision):
        points[time] = (first, second, decision)

    hold(0.0, x1[0], x2[0], 1.0)
    for n in range(2):
        # phi1 end: x held, then I1 moves in phi2 and ends 5 ns short by settle[0] of its step
        hold(ends_phi1[n], x1[n], x2[n], y[n - 1] if n else 1.0)
        hold(ends_phi1[n] + 2e-9, x1[n], x2[n], y[n])
        step1 = x1[n + 1] - x1[n]
        hold(ends_phi2[n] - blocks.SETTLING_WINDOW_S, x1[n + 1] - settle[0] * step1, x2[n], y[n])
        hold(ends_phi2[n], x1[n + 1], x2[n], y[n])
        step2 = x2[n + 1] - x2[n]
        hold(ends_phi1[n + 1] - blocks.SETTLING_WINDOW_S, x1[n + 1], x2[n + 1] - settle[1] * step2, y[n])
    hold(ends_phi1[2], x1[2], x2[2], y[1])
    hold(ends_phi1[2] + 2e-9, x1[2], x2[2], y[1])
    times = sorted(points)
    write_wrdata(path, {"time": times, "y": [1.8 * (points[t][2] > 0) for t in times],
                        "x1": [vcm + points[t][0] for t in times], "x2": [vcm + points[t][1] for t in times]})


def test_constants_damping_and_settling_known_answer(tmp_path):
    terms = ideal_terms(3000.0)
    write_loop(tmp_path / "loop.txt", terms, c1t=1.1e-3, c2t=-0.4e-3, dmp=0.053)
    found = blocks.loop_terms(tmp_path / "loop.txt", terms, PORTS)
    assert found["c1t"] == pytest.approx(1.1e-3, abs=1e-7)
    assert found["c2t"] == pytest.approx(-0.4e-3, abs=1e-7)
    assert found["dmp"] == pytest.approx(0.053, abs=1e-5)
    assert found["s1"] == pytest.approx(2e-4, rel=1e-3)
    assert found["s2"] == pytest.approx(1e-4, rel=1e-3)


def test_an_i1_opamp_offset_reads_3_3_times_at_x2(tmp_path):
    # 1 mV at I1's input moves every branch plate of I1 by 1 mV each clock: 23.15 units of
    # branches over 20.92 of integrating capacitance, about 3.3 mV at x2 through k1
    terms = ideal_terms(3000.0)
    offset = 1e-3
    write_loop(tmp_path / "loop.txt", terms, c1t=offset * 23.15 / I1_INTEGRATING, c2t=0.0, dmp=0.053)
    found = dict(terms, **blocks.loop_terms(tmp_path / "loop.txt", terms, PORTS), vth=0.0)
    assert abs(effective_offset_v(found)) == pytest.approx(3.3e-3, rel=0.02)


def test_x2_too_close_to_tell_damping_fails(tmp_path):
    terms = ideal_terms(3000.0)
    write_loop(tmp_path / "loop.txt", terms, c1t=0.0, c2t=0.0, dmp=0.053, start=(-0.01, 0.03))
    with pytest.raises(blocks.BlockError):
        blocks.loop_terms(tmp_path / "loop.txt", terms, PORTS)


def test_loop_record_cut_short_fails(tmp_path):
    terms = ideal_terms(3000.0)
    write_loop(tmp_path / "loop.txt", terms, c1t=0.0, c2t=0.0, dmp=0.053)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    (tmp_path / "loop.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(WaveformError):
        blocks.loop_terms(tmp_path / "loop.txt", terms, PORTS)
