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
import step_error  # noqa: E402

CASES = ROOT / "tests" / "cases"
RB_CAPS = ROOT / "circuits" / "rb_caps.spice"
DRAWN = {"cin": 5, "cfb": 5, "c3": 5, "cq": 7, "cint_a": 105, "cint_b": 105}
UNITS = DRAWN | {"cint_a_sleep": 5, "cint_b_sleep": 5}
IDEAL = model.OpAmp()
# the summing node's own capacitance, about what opamp_ac reads from the drawn op-amp's pin, in units
PARASITIC = 1.5
# Both clocks are written out here, so that a slip in the model's is seen.
FS = 32768.0
SLEEP_FS = 32768.0 / 6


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


def closed_form_figures(caps, gain=math.inf, parasitic=PARASITIC, clock=FS, frequency=1000.0):
    """-3 dB corner and attenuation at frequency."""
    numerator, denominator = closed_form(caps, gain, parasitic)

    def relative(at):
        z = np.exp(-2j * math.pi * np.array([0.0, at]) / clock)
        response = np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z)
        return 20 * math.log10(abs(response[1]) / abs(response[0]))

    corner = brentq(lambda at: relative(at) + 10 * math.log10(2), 1, 0.45 * clock, xtol=1e-6)
    return corner, -relative(frequency)


def figures(caps, amp=IDEAL, clock=FS, frequency=1000.0, amp_b=None):
    amp_b = amp if amp_b is None else amp_b
    return model.corner_hz(caps, amp, amp_b, clock), model.attenuation_db(frequency, caps, amp, amp_b, clock)


def mode_figures(units, amp, sleep, clock=None, frequency=1000.0):
    caps, amp_a, amp_b = model.loop_in_mode(units, amp, amp, sleep)
    return figures(caps, amp_a, model.fclk_hz(sleep) if clock is None else clock, frequency, amp_b)


# ideal loop

def test_drawn_capacitors_are_read_from_rb_caps():
    assert model.capacitor_units((CASES / "model_caps.spice").read_text()) == UNITS


def test_drawn_capacitors_are_read_from_the_circuit():
    assert model.capacitor_units(RB_CAPS.read_text()) == UNITS


def test_ideal_loop_gives_the_design_figures():
    corner, attenuation = figures(DRAWN)
    assert round(corner, 1) == 250.8
    assert round(attenuation, 1) == 24.4
    assert abs(model.frequency_response([0.0], DRAWN, IDEAL, IDEAL, FS)[0]) == pytest.approx(1.0, abs=1e-12)


def test_ideal_step_response_is_the_design_notes_difference_equation():
    inputs = np.r_[np.zeros(16), 0.2 * np.ones(201)]
    a, f, q, c = 5 / 105, 5 / 105, 7 / 105, 5 / 105
    wanted = signal.lfilter([0, c * a], [1 + q, c * f - 2 - q, 1], inputs)
    assert np.max(np.abs(model.step_response(inputs, DRAWN, IDEAL, IDEAL, FS) - wanted)) < 1e-12


# the two modes

def test_mode_clocks():
    assert model.fclk_hz(sleep=False) == FS
    assert model.fclk_hz(sleep=True) == pytest.approx(SLEEP_FS, rel=1e-12)
    assert model.phase_s(FS) == pytest.approx(15.1588e-6, abs=1e-10)
    assert model.phase_s(SLEEP_FS) == pytest.approx(91.4527e-6, abs=1e-10)


def test_switched_banks_go_in_feedback_in_sleep_and_on_the_summing_node_otherwise():
    amp = model.OpAmp(gain=1000.0, parasitic=PARASITIC)
    caps, amp_a, amp_b = model.loop_in_mode(UNITS | {"cint_b_sleep": 10}, amp, amp, sleep=True)
    assert caps == DRAWN | {"cint_a": 110, "cint_b": 115}
    assert amp_a == amp_b == amp
    caps, amp_a, amp_b = model.loop_in_mode(UNITS | {"cint_b_sleep": 10}, amp, amp, sleep=False)
    assert caps == DRAWN
    assert (amp_a.parasitic, amp_b.parasitic) == (PARASITIC + 5, PARASITIC + 10)
    assert amp.parasitic == PARASITIC


# 160 Hz is to the sleep mode's corner what 1 kHz is to the 250 Hz mode's.
@pytest.mark.parametrize("frequency", [160.0, 1000.0])
def test_ideal_loop_in_sleep_mode_gives_the_closed_form(frequency):
    corner, attenuation = mode_figures(UNITS, IDEAL, sleep=True, frequency=frequency)
    sleep_caps = DRAWN | {"cint_a": 110, "cint_b": 110}
    expected_corner, expected_attenuation = closed_form_figures(sleep_caps, clock=SLEEP_FS, frequency=frequency)
    assert corner == pytest.approx(expected_corner, abs=1e-4)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-5)
    assert round(corner, 2) == 39.90
    assert abs(model.frequency_response([0.0], sleep_caps, IDEAL, IDEAL, SLEEP_FS)[0]) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("gain", [100.0, 10 ** (80 / 20)])
def test_finite_gain_in_sleep_mode_matches_the_closed_form(gain):
    corner, attenuation = mode_figures(UNITS, model.OpAmp(gain=gain, parasitic=PARASITIC), sleep=True, frequency=160.0)
    sleep_caps = DRAWN | {"cint_a": 110, "cint_b": 110}
    expected_corner, expected_attenuation = closed_form_figures(sleep_caps, gain, clock=SLEEP_FS, frequency=160.0)
    assert corner == pytest.approx(expected_corner, abs=1e-5)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-5)


def test_switched_units_of_the_250_hz_mode_move_the_figures_as_the_closed_form():
    corner, attenuation = mode_figures(UNITS, model.OpAmp(gain=100.0, parasitic=PARASITIC), sleep=False)
    expected_corner, expected_attenuation = closed_form_figures(DRAWN, 100.0, PARASITIC + 5)
    assert corner == pytest.approx(expected_corner, abs=1e-4)
    assert attenuation == pytest.approx(expected_attenuation, abs=1e-5)
    without = closed_form_figures(DRAWN, 100.0, PARASITIC)
    assert without[0] - corner == pytest.approx(0.115, abs=0.002)


def test_each_switched_bank_joins_its_own_integrator():
    units = UNITS | {"cint_b_sleep": 10}
    corner, attenuation = mode_figures(units, IDEAL, sleep=True, frequency=160.0)
    expected = closed_form_figures(DRAWN | {"cint_a": 110, "cint_b": 115}, clock=SLEEP_FS, frequency=160.0)
    swapped = closed_form_figures(DRAWN | {"cint_a": 115, "cint_b": 110}, clock=SLEEP_FS, frequency=160.0)
    assert (corner, attenuation) == pytest.approx(expected, abs=1e-5)
    assert abs(corner - swapped[0]) > 1.0


# Rows corner_freq (240 to 260 Hz) and corner_freq_sleep (38.4 to 41.6 Hz) catch each slip.
CORNER_FREQ, CORNER_FREQ_SLEEP = (240.0, 260.0), (38.4, 41.6)


@pytest.mark.parametrize("slip, sleep, clock, units, corner, row", [
    ("sleep mode at twice fclk", True, 2 * SLEEP_FS, UNITS, 79.79, CORNER_FREQ_SLEEP),
    ("sleep mode at half fclk", True, SLEEP_FS / 2, UNITS, 19.95, CORNER_FREQ_SLEEP),
    ("sleep mode on clk", True, FS, UNITS, 239.38, CORNER_FREQ_SLEEP),
    ("sleep mode without its banks", True, SLEEP_FS, UNITS | {"cint_a_sleep": 0, "cint_b_sleep": 0}, 41.80,
     CORNER_FREQ_SLEEP),
    ("250 Hz mode on fclk", False, SLEEP_FS, UNITS, 41.80, CORNER_FREQ),
    ("250 Hz mode with the banks in feedback", True, FS, UNITS, 239.38, CORNER_FREQ),
])
def test_wrong_clock_or_bank_leaves_the_rows(slip, sleep, clock, units, corner, row):
    assert mode_figures(units, IDEAL, sleep, clock)[0] == pytest.approx(corner, abs=0.01)
    assert not row[0] <= corner <= row[1]
    assert row[0] <= mode_figures(UNITS, IDEAL, row == CORNER_FREQ_SLEEP)[0] <= row[1]


def test_swapped_banks_in_rb_caps_move_the_250_hz_corner_only():
    text = (CASES / "model_caps.spice").read_text()
    text = text.replace("xcia cia_t", "xswap cia_t").replace("xcia_sleep cia_t", "xcia cia_t")
    swapped = model.capacitor_units(text.replace("xswap cia_t", "xcia_sleep cia_t"))
    assert (swapped["cint_a"], swapped["cint_a_sleep"]) == (5, 105)
    assert mode_figures(swapped, IDEAL, sleep=True)[0] == pytest.approx(mode_figures(UNITS, IDEAL, sleep=True)[0])
    assert mode_figures(swapped, IDEAL, sleep=False)[0] == pytest.approx(185.06, abs=0.01)


# The ideal loop against the bilinear Butterworth of each mode, with one period of latency: the floor of the
# function rows.
@pytest.mark.parametrize("sleep, mode, error_pct", [(False, step_error.FILTER, 1.421), (True, step_error.SLEEP, 1.173)])
def test_ideal_loop_against_the_butterworth(sleep, mode, error_pct):
    inputs = np.r_[np.zeros(step_error.BEFORE), 0.2 * np.ones(step_error.AFTER + step_error.LATENCY)]
    caps, amp_a, amp_b = model.loop_in_mode(UNITS, IDEAL, IDEAL, sleep)
    outputs = model.step_response(inputs, caps, amp_a, amp_b, model.fclk_hz(sleep))
    error, gain_db, _ = step_error.step_figures(inputs, outputs, mode)
    assert error == pytest.approx(error_pct, abs=0.001)
    assert abs(gain_db) < 0.01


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
    text = (CASES / "model_caps.spice").read_text().replace("mult=7 m=7", "mult=5 m=5")
    caps = model.capacitor_units(text)
    assert caps["cq"] == 5
    assert figures(caps)[0] == pytest.approx(313.93, abs=0.01)


def test_input_capacitor_sets_the_dc_gain_alone():
    double = DRAWN | {"cin": 10}
    assert abs(model.frequency_response([0.0], double, IDEAL, IDEAL, FS)[0]) == pytest.approx(2.0, rel=1e-12)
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
    got = model.frequency_response([0.0], DRAWN, amp, amp, FS)[0]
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
    only_a = model.step_response(inputs, DRAWN, model.OpAmp(offset=1e-3), IDEAL, FS)[-1]
    only_b = model.step_response(inputs, DRAWN, IDEAL, model.OpAmp(offset=1e-3), FS)[-1]
    assert only_a == pytest.approx(3.4e-3, rel=1e-6)
    assert only_b == pytest.approx(1.4e-3, rel=1e-6)
    swapped = model.step_response(inputs, DRAWN, model.OpAmp(offset=-0.5e-3), model.OpAmp(offset=1e-3), FS)[-1]
    assert swapped == pytest.approx(-1.7e-3 + 1.4e-3, rel=1e-6)


def test_zero_state_starts_each_output_at_its_offset():
    amp_a, amp_b = model.OpAmp(gain=1000.0, offset=2e-3), model.OpAmp(gain=1000.0, offset=-1e-3)
    assert model.zero_state(amp_a, amp_b) == pytest.approx((2e-3 / 1.001, -1e-3 / 1.001))
    assert model.step_response([0.0], DRAWN, amp_a, amp_b, FS)[0] == pytest.approx(-1e-3 / 1.001, rel=1e-9)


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
def simulated_gain(caps, gb_hz, frequency, periods=500, tail=200, parasitic=PARASITIC, clock=FS):
    omega = 2 * math.pi * gb_hz
    half = 0.5 / clock - 100e-9
    time = np.arange(periods) / clock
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


def test_slow_op_amps_in_sleep_mode_move_the_figures_as_the_circuit_does():
    gb_hz = 25e3 / 6
    caps, amp_a, amp_b = model.loop_in_mode(UNITS, model.OpAmp(gb_hz=gb_hz, parasitic=PARASITIC),
                                            model.OpAmp(gb_hz=gb_hz, parasitic=PARASITIC), sleep=True)
    corner, attenuation = figures(caps, amp_a, SLEEP_FS, 160.0, amp_b)
    dc = simulated_gain(caps, gb_hz, 0.0, clock=SLEEP_FS)
    at_160 = simulated_gain(caps, gb_hz, 160.0, clock=SLEEP_FS)
    at_corner = simulated_gain(caps, gb_hz, corner, clock=SLEEP_FS)
    assert 20 * math.log10(at_160 / dc) == pytest.approx(-attenuation, abs=0.002)
    assert 20 * math.log10(at_corner / dc) == pytest.approx(-10 * math.log10(2), abs=0.002)
    assert attenuation - figures(caps, IDEAL, SLEEP_FS, 160.0)[1] > 0.1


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
    ("model_caps_no_sleep_bank.spice", "no cint_b_sleep"),
    ("model_caps_sleep_two_cells.spice", "different cells"),
    ("model_caps_sleep_m_mult.spice", "xcib_sleep has m=4 and mult=5"),
    ("model_caps_sleep_twice.spice", "xcia_sleep appears twice"),
    ("model_caps_sleep_not_mim.spice", "xcib_sleep is not a cap_mim_m3_1 bank"),
])
def test_garbled_rb_caps_fails_clearly(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.capacitor_units((CASES / case).read_text())
