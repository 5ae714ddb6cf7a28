import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_estimate  # noqa: E402

UNIT = 100e-15
CAPS = {"cin": 5 * UNIT, "cfb": 5 * UNIT, "c3": 5 * UNIT, "cq": 7 * UNIT, "cinta": 105 * UNIT, "cintb": 105 * UNIT}
LOG = "cin_ff = 500\ncfb_ff = 500\nc3_ff = 500\ncq_ff = 700\ncinta_ff = 10500\ncintb_ff = 10500\n"


def spectrum(path, output, inputs):
    frequency = np.geomspace(0.1, 1e8, 181)
    with open(path, "w") as stream:
        stream.write(" frequency onoise_spectrum inoise_spectrum\n")
        for point in frequency:
            stream.write(f" {point:e} {output(point):e} {inputs(point):e}\n")
    return path


def test_offset_gains_of_the_two_integrators():
    gain_a, gain_b = noise_estimate.loop_gains(CAPS, [1e-3])
    charge_a, charge_b = noise_estimate.charge_gains(CAPS, [1e-3])
    assert math.sqrt(gain_a[0] * charge_a[0]) == pytest.approx(3.4, abs=1e-3)
    assert math.sqrt(gain_b[0] * charge_b[0]) == pytest.approx(1.4, abs=1e-3)


def test_band_integral_of_flat_and_one_over_f_densities():
    frequency = np.geomspace(0.1, 1e4, 50)
    assert noise_estimate.band(frequency, np.full(50, 1e-12), 0.5, 250) == pytest.approx(249.5e-12, rel=1e-4)
    assert noise_estimate.band(frequency, 1e-12 / frequency, 0.5, 250) == pytest.approx(1e-12 * math.log(500), rel=1e-3)
    with pytest.raises(noise_estimate.EstimateError, match="covers"):
        noise_estimate.band(frequency, np.full(50, 1e-12), 0.5, 2e4)


def in_band_rms(xa, xb):
    """The loop of the design notes run period by period with charge xa into A and xb into B (Cint units)."""
    f, q, c = 5 / 105, 7 / 105, 5 / 105
    v1 = vout = 0.0
    samples = np.empty(len(xa))
    for n in range(len(xa)):
        v1 = (v1 - f * vout + xa[n]) / (1 + q)
        vout = vout + c * v1 + xb[n]
        samples[n] = vout
    density = np.abs(np.fft.rfft(samples)) ** 2 * 2 / (len(xa) * noise_estimate.CLOCK_HZ)
    frequency = np.fft.rfftfreq(len(xa), 1 / noise_estimate.CLOCK_HZ)
    inside = (frequency >= 0.5) & (frequency <= 250)
    return math.sqrt(np.sum(density[inside]) * frequency[1])


def flat(level):
    return np.geomspace(0.1, 1e8, 50), np.full(50, level), np.full(50, level)


def test_ktc_term_matches_a_time_domain_run_of_the_loop():
    kt = noise_estimate.BOLTZMANN * 300.15
    generator = np.random.default_rng(7)
    count = 2 ** 18
    xa = math.sqrt(2 * kt * (CAPS["cin"] + CAPS["cfb"] + CAPS["cq"])) / CAPS["cinta"] * generator.standard_normal(count)
    xb = math.sqrt(2 * kt * CAPS["c3"]) / CAPS["cintb"] * generator.standard_normal(count)
    terms, _ = noise_estimate.estimate(CAPS, 27.0, flat(1e-15), flat(1e-15), flat(1e-15))
    assert terms["ktc"] == pytest.approx(in_band_rms(xa, xb), rel=0.1)
    assert terms["ktc"] == pytest.approx(35.4e-6, rel=0.02)


def wideband(rms):
    """A spectrum whose summing-node noise above half the clock has the given rms, flat to 1 MHz."""
    frequency = np.geomspace(0.1, 1e8, 400)
    output = np.where(frequency > noise_estimate.CLOCK_HZ / 2, 1e-7, 1e-12) * (frequency < 1e6) + 1e-15
    inputs = np.where(frequency < 100, 1e-12, output)
    scale = rms / math.sqrt(noise_estimate.sampled_variance((frequency, output, inputs)))
    return frequency, output * scale, inputs * scale


def test_sampled_noise_of_a_matches_a_time_domain_run():
    # White noise on A's summing node enters as k e[n] - e[n-1], k = 1 + switched capacitance over Cint
    generator = np.random.default_rng(11)
    count = 2 ** 18
    error = 1e-4 * generator.standard_normal(count + 1)
    terms, sampled = noise_estimate.estimate(CAPS, 27.0, wideband(1e-4), flat(1e-15), flat(1e-15))
    assert sampled["a"] == pytest.approx(1e-4)
    k_a = 1 + 17 / 105
    xa = k_a * error[1:] - error[:-1]
    assert terms["sampled_a"] == pytest.approx(in_band_rms(xa, np.zeros(count)), rel=0.1)
    assert terms["sampled_b"] < 1e-9


# vout read at the end of phase 2: B's integrating error e1 enters as (k - 1) e1[n], its holding error e2 as
# e2[n] - e2[n-1], and the two are independent
@pytest.mark.parametrize("integrating, holding", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_sampled_noise_of_b_read_in_phase_2_matches_a_time_domain_run(integrating, holding):
    generator = np.random.default_rng(13)
    count = 2 ** 18
    first = integrating * generator.standard_normal(count)
    second = holding * generator.standard_normal(count + 1)
    terms, sampled = noise_estimate.estimate(CAPS, 27.0, flat(1e-15), wideband(integrating), wideband(holding))
    assert (sampled["b"], sampled["b_hold"]) == pytest.approx((integrating, holding))
    k_b = 1 + 5 / 105
    xb = (k_b - 1) * first + second[1:] - second[:-1]
    assert terms["sampled_b"] == pytest.approx(in_band_rms(np.zeros(count), xb), rel=0.1)
    assert terms["sampled_a"] < 1e-9


def test_ktc_term_follows_temperature_and_capacitance():
    quiet = (np.geomspace(0.1, 1e8, 50), np.full(50, 1e-15), np.full(50, 1e-15))
    cold, _ = noise_estimate.estimate(CAPS, 0.0, quiet, quiet, quiet)
    hot, _ = noise_estimate.estimate(CAPS, 70.0, quiet, quiet, quiet)
    assert hot["ktc"] / cold["ktc"] == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-6)
    doubled, _ = noise_estimate.estimate({name: 2 * value for name, value in CAPS.items()}, 0.0, quiet, quiet, quiet)
    assert doubled["ktc"] / cold["ktc"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_slow_opamp_noise_lands_with_the_offset_gain():
    # 10 nV/sqrt(Hz) only below 1 Hz, where the loop passes the offset gains of 3.4 and 1.4
    frequency = np.geomspace(0.1, 1e8, 400)
    slow = np.where(frequency < 1, 1e-8, 1e-14)
    quiet = flat(1e-15)
    terms_a, _ = noise_estimate.estimate(CAPS, 27.0, (frequency, slow, slow), quiet, quiet)
    terms_b, _ = noise_estimate.estimate(CAPS, 27.0, quiet, (frequency, slow, slow), quiet)
    level = 1e-8 * math.sqrt(noise_estimate.band(frequency, np.where(frequency < 1, 1.0, 1e-12), 0.5, 250))
    assert terms_a["opamp_a"] == pytest.approx(3.4 * level, rel=0.02)
    assert terms_b["opamp_b"] == pytest.approx(1.4 * level, rel=0.02)
    assert terms_a["opamp_b"] < 1e-9 and terms_b["opamp_a"] < 1e-9


def test_sampled_term_takes_the_noise_above_half_the_clock():
    frequency = np.geomspace(0.1, 1e8, 400)
    output = np.where(frequency > noise_estimate.CLOCK_HZ / 2, 1e-7, 1e-12) * (frequency < 1e6) + 1e-15
    inputs = output.copy()
    inputs[frequency < 100] = 1e-12
    spectrum = (frequency, output, inputs)
    _, sampled = noise_estimate.estimate(CAPS, 27.0, spectrum, spectrum, spectrum)
    assert sampled["a"] == pytest.approx(1e-7 * math.sqrt(1e6 - noise_estimate.CLOCK_HZ / 2), rel=0.05)


def test_command_prints_every_term(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    spectrum(tmp_path / "noise_a.txt", lambda point: 1e-7, lambda point: 1e-7)
    spectrum(tmp_path / "noise_b.txt", lambda point: 1e-7, lambda point: 1e-7)
    spectrum(tmp_path / "noise_b_hold.txt", lambda point: 1e-7, lambda point: 1e-7)
    assert noise_estimate.main([str(tmp_path), "--temp", "27"]) == 0


@pytest.mark.parametrize("broken", ["missing log", "missing spectrum", "missing holding spectrum", "garbled spectrum",
                                    "garbled capacitor", "no temperature", "temperature out of range"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, broken):
    (tmp_path / "run.log").write_text(LOG.replace("cq_ff = 700", "cq_ff = failed") if broken == "garbled capacitor" else LOG)
    spectrum(tmp_path / "noise_a.txt", lambda point: 1e-7, lambda point: 1e-7)
    spectrum(tmp_path / "noise_b.txt", lambda point: 1e-7, lambda point: 1e-7)
    spectrum(tmp_path / "noise_b_hold.txt", lambda point: 1e-7, lambda point: 1e-7)
    arguments = [str(tmp_path), "--temp", "27"]
    if broken == "missing log":
        (tmp_path / "run.log").unlink()
    if broken == "missing spectrum":
        (tmp_path / "noise_b.txt").unlink()
    if broken == "missing holding spectrum":
        (tmp_path / "noise_b_hold.txt").unlink()
    if broken == "garbled spectrum":
        (tmp_path / "noise_a.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n 1 2\n")
    if broken == "no temperature":
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
        arguments = [str(tmp_path)]
    if broken == "temperature out of range":
        arguments = [str(tmp_path), "--temp", "125"]
    assert noise_estimate.main(arguments) == 2
