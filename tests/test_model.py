import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
DRAWN = {"cin": 5, "cfb": 5, "c3": 5, "cq": 7, "cint_a": 105, "cint_b": 105}
IDEAL = model.OpAmp()
# the summing node's own capacitance, about what opamp_ac reads from the drawn op-amp's pin, in units
PARASITIC = 1.5
FS = model.CLOCK_HZ


# The loop as the design notes write it, with finite gain carried through the same charge balance:
# A: v1[n](D_A) = v1[n-1]((1+mu) + mu p) + a vin[n] - f vout[n], D_A = (1+q)(1+mu) + mu (p + a + f)
# B: vout[n](D_B) = vout[n-1]((1+mu) + mu p) + c v1[n-1], D_B = (1+mu) + mu (p + c)
def closed_form(caps, gain=math.inf, parasitic=PARASITIC):
    """(numerator, denominator) of H(z) in powers of 1/z, from input sample n to output sample n."""
    mu = 1 / gain
    a, f, q = (caps[name] / caps["cint_a"] for name in ("cin", "cfb", "cq"))
    c = caps["c3"] / caps["cint_b"]
    p_a, p_b = parasitic / caps["cint_a"], parasitic / caps["cint_b"]
    d_a = (1 + q) * (1 + mu) + mu * (p_a + a + f)
    d_b = (1 + mu) + mu * (p_b + c)
    alpha_a, alpha_b = ((1 + mu) + mu * p_a) / d_a, ((1 + mu) + mu * p_b) / d_b
    gain_in, gain_fb, gain_3 = a / d_a, f / d_a, c / d_b
    denominator = np.polymul([1, -alpha_a], [1, -alpha_b]) + np.array([0, gain_3 * gain_fb, 0])
    return np.array([0, gain_3 * gain_in]), denominator


def closed_form_figures(caps, gain=math.inf, parasitic=PARASITIC):
    numerator, denominator = closed_form(caps, gain, parasitic)

    def relative(frequency):
        z = np.exp(-2j * math.pi * np.array([0.0, frequency]) / FS)
        response = np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z)
        return 20 * math.log10(abs(response[1]) / abs(response[0]))

    corner = brentq(lambda frequency: relative(frequency) + 10 * math.log10(2), 10, 5000, xtol=1e-6)
    return corner, -relative(1000.0)


def figures(caps, amp=IDEAL):
    return model.corner_hz(caps, amp, amp), model.attenuation_db(1000.0, caps, amp, amp)


# ideal loop

def test_drawn_capacitors_are_read_from_rb_caps():
    assert model.capacitor_units((ROOT / "circuits" / "rb_caps.spice").read_text()) == DRAWN


def test_ideal_loop_gives_the_design_figures():
    corner, attenuation = figures(DRAWN)
    assert round(corner, 1) == 250.8
    assert round(attenuation, 1) == 24.4
    assert abs(model.frequency_response([0.0], DRAWN, IDEAL, IDEAL)[0]) == pytest.approx(1.0, abs=1e-12)


def test_ideal_step_response_is_the_design_notes_difference_equation():
    inputs = np.r_[np.zeros(16), 0.2 * np.ones(201)]
    a, f, q, c = 5 / 105, 5 / 105, 7 / 105, 5 / 105
    wanted = signal.lfilter([0, c * a], [1 + q, c * f - 2 - q, 1], inputs)
    assert np.max(np.abs(model.step_response(inputs, DRAWN, IDEAL, IDEAL) - wanted)) < 1e-12


# capacitor slips

@pytest.mark.parametrize("name, units", [("cq", 5), ("cq", 14), ("cint_b", 52.5), ("c3", 10), ("cint_a", 210)])
def test_capacitor_slip_moves_the_figures_as_the_closed_form(name, units):
    caps = DRAWN | {name: units}
    corner, attenuation = figures(caps)
    expected_corner, expected_attenuation = closed_form_figures(caps)
    assert corner == pytest.approx(expected_corner, abs=1e-3)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-4)
    assert abs(corner - 250.78) > 10


def test_cq_of_five_units_moves_the_corner_to_314_hz():
    text = (ROOT / "circuits" / "rb_caps.spice").read_text().replace("mult=7 m=7", "mult=5 m=5")
    caps = model.capacitor_units(text)
    assert caps["cq"] == 5
    assert figures(caps)[0] == pytest.approx(313.93, abs=0.01)


def test_input_capacitor_sets_the_dc_gain_alone():
    double = DRAWN | {"cin": 10}
    assert abs(model.frequency_response([0.0], double, IDEAL, IDEAL)[0]) == pytest.approx(2.0, rel=1e-12)
    assert figures(double) == pytest.approx(figures(DRAWN), abs=1e-6)


# finite gain

@pytest.mark.parametrize("gain", [100.0, 200.0, 10 ** (83.5 / 20)])
def test_finite_gain_matches_the_closed_form(gain):
    amp = model.OpAmp(gain=gain, parasitic=PARASITIC)
    corner, attenuation = figures(DRAWN, amp)
    expected_corner, expected_attenuation = closed_form_figures(DRAWN, gain)
    assert corner == pytest.approx(expected_corner, abs=1e-4)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-5)


def test_halving_the_gain_moves_the_figures_by_the_closed_form_amount():
    low = figures(DRAWN, model.OpAmp(gain=100.0, parasitic=PARASITIC))
    high = figures(DRAWN, model.OpAmp(gain=200.0, parasitic=PARASITIC))
    expected_low, expected_high = closed_form_figures(DRAWN, 100.0), closed_form_figures(DRAWN, 200.0)
    assert low[0] - high[0] == pytest.approx(expected_low[0] - expected_high[0], abs=1e-4)
    assert low[1] - high[1] == pytest.approx(expected_low[1] - expected_high[1], abs=1e-5)
    assert abs(low[0] - high[0]) > 1.0


def test_finite_gain_lowers_the_dc_gain():
    numerator, denominator = closed_form(DRAWN, 100.0)
    expected = sum(numerator) / sum(denominator)
    amp = model.OpAmp(gain=100.0, parasitic=PARASITIC)
    got = model.frequency_response([0.0], DRAWN, amp, amp)[0]
    assert abs(got) == pytest.approx(expected, rel=1e-9)
    assert abs(got) < 0.99


# A pair of 25 times the area puts about 30 units on each summing node.
@pytest.mark.parametrize("parasitic", [0.0, 1.5, 30.0])
def test_summing_node_capacitance_moves_the_figures_as_the_closed_form(parasitic):
    corner, attenuation = figures(DRAWN, model.OpAmp(gain=100.0, parasitic=parasitic))
    expected_corner, expected_attenuation = closed_form_figures(DRAWN, 100.0, parasitic)
    assert corner == pytest.approx(expected_corner, abs=1e-4)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-5)


def test_doubling_the_summing_node_capacitance_is_seen():
    small = figures(DRAWN, model.OpAmp(gain=100.0, parasitic=15.0))
    large = figures(DRAWN, model.OpAmp(gain=100.0, parasitic=30.0))
    assert abs(small[0] - large[0]) > 0.1


# offsets

def test_offsets_reach_the_output_with_gains_of_3_4_and_1_4():
    inputs = np.zeros(3000)
    only_a = model.step_response(inputs, DRAWN, model.OpAmp(offset=1e-3), IDEAL)[-1]
    only_b = model.step_response(inputs, DRAWN, IDEAL, model.OpAmp(offset=1e-3))[-1]
    assert only_a == pytest.approx(3.4e-3, rel=1e-6)
    assert only_b == pytest.approx(1.4e-3, rel=1e-6)
    swapped = model.step_response(inputs, DRAWN, model.OpAmp(offset=-0.5e-3), model.OpAmp(offset=1e-3))[-1]
    assert swapped == pytest.approx(-1.7e-3 + 1.4e-3, rel=1e-6)


def test_zero_state_starts_each_output_at_its_offset():
    amp_a, amp_b = model.OpAmp(gain=1000.0, offset=2e-3), model.OpAmp(gain=1000.0, offset=-1e-3)
    assert model.zero_state(amp_a, amp_b) == pytest.approx((2e-3 / 1.001, -1e-3 / 1.001))
    assert model.step_response([0.0], DRAWN, amp_a, amp_b)[0] == pytest.approx(-1e-3 / 1.001, rel=1e-9)


# settling

def test_settling_without_slewing_is_exponential():
    amp = model.OpAmp(gb_hz=100e3)
    tau = 1 / (2 * math.pi * 0.5 * 100e3)
    assert model.settle(0.0, 10e-3, amp, 0.5, time=3e-6) == pytest.approx(10e-3 * (1 - math.exp(-3e-6 / tau)))


def test_slewing_takes_the_rate_of_its_own_direction():
    amp = model.OpAmp(gb_hz=1e6, slew_rise=0.1e6, slew_fall=0.05e6)
    assert model.settle(0.0, 1.0, amp, 1.0, time=2e-6) == pytest.approx(0.2)
    assert model.settle(0.0, -1.0, amp, 1.0, time=2e-6) == pytest.approx(-0.1)
    swapped = model.OpAmp(gb_hz=1e6, slew_rise=0.05e6, slew_fall=0.1e6)
    assert model.settle(0.0, 1.0, swapped, 1.0, time=2e-6) == pytest.approx(0.1)


def test_slewing_hands_over_to_exponential_settling():
    amp = model.OpAmp(gb_hz=1e6 / (2 * math.pi), slew_rise=0.1e6, slew_fall=0.1e6)
    # tau is 1 us, so slewing ends 0.1 V short of the final value, after 4 us of a 0.5 V step.
    assert model.settle(0.0, 0.5, amp, 1.0, time=4e-6) == pytest.approx(0.4)
    assert model.settle(0.0, 0.5, amp, 1.0, time=6e-6) == pytest.approx(0.5 - 0.1 * math.exp(-2))


# Each op-amp as a single pole, integrated through each phase, with both op-amps moving together. This is the
# loop as a circuit, not as the model's phase-by-phase updates.
def simulated_gain(caps, gb_hz, frequency, periods=500, tail=200, parasitic=PARASITIC):
    omega = 2 * math.pi * gb_hz
    half = model.PHASE_S
    time = np.arange(periods) / FS
    inputs = np.ones(periods) if frequency == 0 else np.sin(2 * math.pi * frequency * time)
    charge_a = charge_b = v1 = vout = 0.0
    outputs = []
    for vin in inputs:
        # phase 1: B integrates C3, A holds
        charge_b -= caps["c3"] * v1
        total_b, total_a = caps["cint_b"] + caps["c3"] + parasitic, caps["cint_a"] + parasitic

        def phase_1(_, state):
            node_a = (charge_a + caps["cint_a"] * state[0]) / total_a
            node_b = (charge_b + caps["cint_b"] * state[1]) / total_b
            return [-omega * node_a, -omega * node_b]

        v1, vout = solve_ivp(phase_1, (0, half), [v1, vout], rtol=1e-11, atol=1e-15).y[:, -1]
        node_b = (charge_b + caps["cint_b"] * vout) / total_b
        charge_b -= caps["c3"] * node_b

        # phase 2: A integrates Cin, Cfb and CQ, B holds
        charge_a -= caps["cin"] * vin
        total_a = caps["cint_a"] + caps["cq"] + caps["cin"] + caps["cfb"] + parasitic
        total_b = caps["cint_b"] + parasitic

        def phase_2(_, state):
            node_a = (charge_a + (caps["cint_a"] + caps["cq"]) * state[0] + caps["cfb"] * state[1]) / total_a
            node_b = (charge_b + caps["cint_b"] * state[1]) / total_b
            return [-omega * node_a, -omega * node_b]

        v1, vout = solve_ivp(phase_2, (0, half), [v1, vout], rtol=1e-11, atol=1e-15).y[:, -1]
        node_a = (charge_a + (caps["cint_a"] + caps["cq"]) * v1 + caps["cfb"] * vout) / total_a
        charge_a -= caps["cin"] * node_a + caps["cfb"] * (node_a - vout) + caps["cq"] * (node_a - v1)
        outputs.append(vout)
    outputs = np.array(outputs)[-tail:]
    if frequency == 0:
        return abs(outputs.mean())
    phase = 2 * math.pi * frequency * time[-tail:]
    fit = np.linalg.lstsq(np.column_stack([np.sin(phase), np.cos(phase)]), outputs, rcond=None)[0]
    return math.hypot(*fit)


@pytest.mark.parametrize("gb_hz", [25e3, 50e3])
def test_slow_op_amps_move_the_figures_as_the_circuit_does(gb_hz):
    amp = model.OpAmp(gb_hz=gb_hz, parasitic=PARASITIC)
    corner, attenuation = figures(DRAWN, amp)
    dc = simulated_gain(DRAWN, gb_hz, 0.0)
    assert 20 * math.log10(simulated_gain(DRAWN, gb_hz, 1000.0) / dc) == pytest.approx(-attenuation, abs=0.002)
    assert 20 * math.log10(simulated_gain(DRAWN, gb_hz, corner) / dc) == pytest.approx(-10 * math.log10(2), abs=0.002)


def test_halving_the_gain_bandwidth_moves_the_figures():
    slow, fast = figures(DRAWN, model.OpAmp(gb_hz=25e3)), figures(DRAWN, model.OpAmp(gb_hz=50e3))
    assert abs(slow[1] - fast[1]) > 0.05
    assert fast[0] == pytest.approx(figures(DRAWN)[0], abs=0.2)


# netlists that are no rb_caps

@pytest.mark.parametrize("case, message", [
    ("model_caps_no_subckt.spice", "no subcircuit rb_caps"),
    ("model_caps_no_cq.spice", "no cq"),
    ("model_caps_m_mult.spice", "m=5 and mult=7"),
    ("model_caps_two_cells.spice", "different cells"),
    ("model_caps_bad_number.spice", "not a plain number"),
    ("model_caps_no_m.spice", "has no m="),
])
def test_garbled_rb_caps_fails_clearly(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.capacitor_units((CASES / case).read_text())
