#!/usr/bin/env python3
"""Step response of the filter bench against the ideal 250 Hz Butterworth, or of the sleep bench against the 40 Hz
one, and its DC gain."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

import model

LATENCY = 1
BEFORE = 16
AFTER = 200
GAIN_TAIL = 32
# Samples sit this far ahead of the clock edge that ends their phase.
GUARD_S = 100e-9


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Mode:
    wave_file: str
    clock: str
    clock_hz: float
    corner_hz: float


# The sleep bench samples on fclk, which is clk/6 in sleep mode and stops while run is low.
FILTER = Mode("filter_wave.txt", "clk", model.fclk_hz(sleep=False), 250.0)
SLEEP = Mode("sleep_wave.txt", "fclk", model.fclk_hz(sleep=True), 40.0)
MODES = {"filter": FILTER, "sleep": SLEEP}
# A clock period in the measured span may differ from the mode's by this share.
PERIOD_TOLERANCE = 0.01


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: holds no waveform")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # Steps below the printed resolution repeat a time. The last point of each such run is kept.
    table = table[np.append(steps > 0, True)]
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the waveform has no column {name} (it has {', '.join(waves)})")


def crossings(time, wave, rising):
    """Times at which the wave crosses the middle of its swing, in one direction."""
    middle = 0.5 * (wave.min() + wave.max())
    above = wave > middle
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (middle - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_periods(waves, step_time, mode=FILTER):
    """One input and one output sample a clock period around the step.

    The input is taken at the end of phase 1 (clock falling), where the input capacitor samples it, and the output at
    the end of phase 2 (clock rising), where vout is held. The step falls at index BEFORE.
    """
    time = column(waves, "time")
    clock = column(waves, mode.clock)
    if clock.max() - clock.min() < 0.5:
        raise MeasureError(f"{mode.clock} does not switch in the waveform")
    falls = crossings(time, clock, rising=False)
    rises = crossings(time, clock, rising=True)
    first = int(np.searchsorted(falls, step_time))
    if first < BEFORE or first + AFTER + LATENCY > len(falls):
        raise MeasureError(f"the waveform holds {first} clock periods before the step and {len(falls) - first} after; "
                           f"{BEFORE} and {AFTER + LATENCY} are needed")
    falls = falls[first - BEFORE:first + AFTER + LATENCY]
    periods = np.diff(falls)
    if np.any(np.abs(periods * mode.clock_hz - 1) > PERIOD_TOLERANCE):
        odd = periods[np.argmax(np.abs(periods * mode.clock_hz - 1))]
        raise MeasureError(f"{mode.clock} has a period of {odd * 1e6:.2f} us around the step, where the "
                           f"{mode.clock_hz:.2f} Hz clock has {1e6 / mode.clock_hz:.2f} us")
    following = np.searchsorted(rises, falls)
    if following[-1] >= len(rises):
        raise MeasureError("the waveform ends before the last output sample")
    inputs = np.interp(falls - GUARD_S, time, column(waves, "vin"))
    outputs = np.interp(rises[following] - GUARD_S, time, column(waves, "vout"))
    return inputs, outputs


def butterworth(inputs, mode=FILTER):
    numerator, denominator = signal.butter(2, mode.corner_hz, fs=mode.clock_hz)
    return signal.lfilter(numerator, denominator, inputs)


def referred(inputs, outputs, mode=FILTER):
    """(step, ideal, measured): both responses referred to the mean of the BEFORE samples ahead of the step.

    Output sample k answers input sample k - LATENCY, so ideal[k] is the Butterworth's answer to input sample k and
    measured[k] is output sample k + LATENCY.
    """
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) != len(outputs) or len(inputs) != BEFORE + AFTER + LATENCY:
        raise MeasureError(f"need {BEFORE + AFTER + LATENCY} samples of input and output, got {len(inputs)} and {len(outputs)}")
    input_level = inputs[:BEFORE].mean()
    output_level = outputs[LATENCY:BEFORE + LATENCY].mean()
    step = inputs[BEFORE:BEFORE + AFTER].mean() - input_level
    if abs(step) < 1e-3:
        raise MeasureError(f"the input steps by {step * 1e3:.3g} mV, too little to measure")
    ideal = butterworth(inputs - input_level, mode)[:BEFORE + AFTER]
    return step, ideal, outputs[LATENCY:] - output_level


def step_figures(inputs, outputs, mode=FILTER):
    """(step_error_pct, dc_gain_db, step_v): the largest difference over the AFTER periods from the step on, as a
    share of the step, and the DC gain over the last GAIN_TAIL of them."""
    step, ideal, measured = referred(inputs, outputs, mode)
    error = measured[BEFORE:] - ideal[BEFORE:]
    # The ideal response is still 0.15% short of its final value here, so the gain is taken against it.
    gain = measured[-GAIN_TAIL:].mean() / ideal[-GAIN_TAIL:].mean()
    if gain <= 0:
        raise MeasureError(f"the output moves against the step (gain {gain:.3g})")
    return 100 * np.max(np.abs(error)) / abs(step), 20 * math.log10(gain), step


def write_table(path, inputs, outputs, mode=FILTER):
    step, ideal, measured = referred(inputs, outputs, mode)
    level = np.asarray(inputs[:BEFORE]).mean()
    with open(path, "w") as stream:
        stream.write("period vin_mv vout_mv ideal_mv\n")
        for index, (given, got, wanted) in enumerate(zip(inputs, measured, ideal)):
            stream.write(f"{index - BEFORE} {1e3 * (given - level):.4f} {1e3 * got:.4f} {1e3 * wanted:.4f}\n")


def step_time_from_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no run log {path}")
    found = re.findall(r"(?m)^\s*t_step\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"no line 't_step = number' in {path}")
    # ngspice prints 't_step = failed' when the measure finds no step.
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: t_step reads {found[-1]!r}, so the deck found no input step") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: t_step reads {found[-1]!r}, not a time after the start")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the waveform and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--mode", choices=MODES, default="filter",
                        help="filter: filter_wave.txt on clk against 250 Hz; sleep: sleep_wave.txt on fclk at clk/6 "
                             "against 40 Hz")
    parser.add_argument("--table", help="also write the per-period samples to this file")
    args = parser.parse_args(argv)
    folder, mode = Path(args.folder), MODES[args.mode]
    try:
        waves = read_waves(folder / mode.wave_file)
        inputs, outputs = sample_periods(waves, step_time_from_log(folder / "run.log"), mode)
        error, gain, step = step_figures(inputs, outputs, mode)
    except MeasureError as problem:
        print(f"step_error: {problem}", file=sys.stderr)
        return 2
    if args.table:
        write_table(args.table, inputs, outputs, mode)
    print(f"step_error_pct = {error:.4f}")
    print(f"dc_gain_db = {gain:.4f}")
    print(f"step_mv = {step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
