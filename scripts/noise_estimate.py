#!/usr/bin/env python3
"""Output noise of the filter from 0.5 to 250 Hz, estimated from each op-amp's .noise and the array's kT/C. The
output is read at the end of phase 2, where vout holds and the next stage samples it."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import run_log

CLOCK_HZ = 32768.0
BAND_HZ = (0.5, 250.0)
BOLTZMANN = 1.380649e-23
CAPACITORS = ("cin_ff", "cfb_ff", "c3_ff", "cq_ff", "cinta_ff", "cintb_ff")


class EstimateError(Exception):
    pass


def integral(values, grid):
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def read_spectrum(path):
    """(frequency, output noise, input-referred noise) of an ngspice wrdata file, in Hz and V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no noise spectrum {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise EstimateError(f"{path}: the first line must name frequency, onoise_spectrum and inoise_spectrum")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise EstimateError(f"{path}: holds a row that is not three numbers") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 10:
        raise EstimateError(f"{path}: holds no spectrum of three columns")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise EstimateError(f"{path}: holds a value that is not a positive number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise EstimateError(f"{path}: frequency does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def read_capacitors(text):
    """The array's capacitors in farads, from the 'name = number' lines (fF) of the deck's log."""
    values = {}
    for name in CAPACITORS:
        try:
            value = run_log.figure(text, name)
        except run_log.FigureError as problem:
            raise EstimateError(f"the log has {problem}") from None
        if value <= 0:
            raise EstimateError(f"{name} reads {value:g}")
        values[name[:-3]] = value * 1e-15
    return values


def loop_gains(caps, frequency):
    """|H|^2 from a charge step into each integrator (in units of its own Cint) to the output sample.

    With a = Cin/CintA, f = Cfb/CintA, q = CQ/CintA and c = C3/CintB, the loop of the design notes gives
    Y = [c XA + (1 + q - 1/z) XB] / D with D = (1 + q - 1/z)(1 - 1/z) + c f / z.
    """
    f = caps["cfb"] / caps["cinta"]
    q = caps["cq"] / caps["cinta"]
    c = caps["c3"] / caps["cintb"]
    inverse = np.exp(-2j * np.pi * np.asarray(frequency) / CLOCK_HZ)
    denominator = (1 + q - inverse) * (1 - inverse) + c * f * inverse
    return np.abs(c / denominator) ** 2, np.abs((1 + q - inverse) / denominator) ** 2


def switched_ratios(caps):
    """k of each integrator, one plus its switched capacitance over its integrating capacitor."""
    return 1 + (caps["cin"] + caps["cfb"] + caps["cq"]) / caps["cinta"], 1 + caps["c3"] / caps["cintb"]


def charge_gains(caps, frequency):
    """|k - 1/z|^2 of each integrator: an error e that the summing node keeps through both phases enters as
    k e[n] - e[n-1], because the integrating capacitor holds its charge through the other phase."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequency) / CLOCK_HZ)
    k_a, k_b = switched_ratios(caps)
    return np.abs(k_a - inverse) ** 2, np.abs(k_b - inverse) ** 2


def sampled_variance(spectrum):
    """Variance of the summing node's wideband noise: the output noise above half the clock, referred back to the
    summing node by the low-frequency gain."""
    frequency, output, inputs = spectrum
    feedback = float(np.interp(10.0, frequency, inputs / output))
    return feedback ** 2 * band(frequency, output ** 2, CLOCK_HZ / 2, frequency[-1])


def band(frequency, density_squared, low, high):
    """Integral of a one-sided density over [low, high], linear between points on a log axis."""
    frequency, density_squared = np.asarray(frequency), np.asarray(density_squared)
    if frequency[0] > low or frequency[-1] < high:
        raise EstimateError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density_squared)))
    return integral(values, grid)


def estimate(caps, temperature_c, spectrum_a, spectrum_b, spectrum_b_hold):
    """In-band output noise terms in volts rms, and the sampled wideband noise of each summing node. spectrum_a and
    spectrum_b are the op-amps in their integrating phases, spectrum_b_hold is op-amp B holding in phase 2."""
    grid = np.geomspace(*BAND_HZ, 2000)
    gain_a, gain_b = loop_gains(caps, grid)
    charge_a, charge_b = charge_gains(caps, grid)
    white = 1 / (CLOCK_HZ / 2)
    kt = BOLTZMANN * (temperature_c + 273.15)
    terms = {}

    # baseband op-amp noise, input-referred, which is the same in both phases
    for name, spectrum, gain, charge in (("a", spectrum_a, gain_a, charge_a), ("b", spectrum_b, gain_b, charge_b)):
        frequency, output, inputs = spectrum
        density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(inputs ** 2)))
        terms[f"opamp_{name}"] = math.sqrt(integral(gain * charge * density, grid))

    # Wideband noise folds into the band as white noise, one fresh sample in each phase. v1 is read only at the
    # end of phase 2, so A's error in its holding phase cancels. vout is read at the end of phase 2 too, where
    # B holds: its error there enters as e2[n] - e2[n-1], and the error of its integrating phase as (k - 1) e1[n].
    sampled = {name: math.sqrt(sampled_variance(spectrum))
               for name, spectrum in (("a", spectrum_a), ("b", spectrum_b), ("b_hold", spectrum_b_hold))}
    k_b = switched_ratios(caps)[1]
    difference = np.abs(1 - np.exp(-2j * np.pi * grid / CLOCK_HZ)) ** 2
    terms["sampled_a"] = math.sqrt(integral(gain_a * charge_a * sampled["a"] ** 2 * white, grid))
    held = (k_b - 1) ** 2 * sampled["b"] ** 2 + difference * sampled["b_hold"] ** 2
    terms["sampled_b"] = math.sqrt(integral(gain_b * held * white, grid))

    # kT/C of every switched capacitor, once in each phase
    charge_noise_a = 2 * kt * (caps["cin"] + caps["cfb"] + caps["cq"]) / caps["cinta"] ** 2
    charge_noise_b = 2 * kt * caps["c3"] / caps["cintb"] ** 2
    terms["ktc"] = math.sqrt(integral((gain_a * charge_noise_a + gain_b * charge_noise_b) * white, grid))
    terms["total"] = math.sqrt(sum(value ** 2 for name, value in terms.items()))
    return terms, sampled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding run.log, noise_a.txt, noise_b.txt and noise_b_hold.txt "
                             "(default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        temperature = args.temp
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise EstimateError("no temperature: give --temp or set SIGNOFF_TEMP")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        if not 0 <= temperature <= 70:
            raise EstimateError(f"temperature {temperature:g} C is outside 0 to 70 C")
        if not (folder / "run.log").is_file():
            raise EstimateError(f"no log {folder / 'run.log'}")
        caps = read_capacitors((folder / "run.log").read_text(errors="replace"))
        terms, sampled = estimate(caps, temperature, *(read_spectrum(folder / f"noise_{name}.txt")
                                                       for name in ("a", "b", "b_hold")))
    except (EstimateError, ValueError) as problem:
        print(f"noise_estimate: {problem}", file=sys.stderr)
        return 2
    print("noise_uv is an estimate: ngspice has no periodic noise analysis, so each term below is folded by hand")
    for name in ("opamp_a", "opamp_b", "sampled_a", "sampled_b", "ktc"):
        print(f"noise_{name}_uv = {terms[name] * 1e6:.3f}")
    for name in ("a", "b", "b_hold"):
        print(f"sampled_rms_{name}_uv = {sampled[name] * 1e6:.2f}")
    print(f"noise_uv = {terms['total'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
