#!/usr/bin/env python3
"""Runs the whole filter (benches/filter.sp, or benches/sleep.sp through both mode changes) in ngspice at one
process corner, supply and temperature."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import kit
import step_error

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "rb_cal_cosim.so"
FOLDED = ROOT / "build" / "layout" / "rb_opamp_folded.spice"
CI_TOLERANCE = "set xtrtol=18"
STRICT_TOLERANCE = "set xtrtol=7"
SHOWN = ("code_a", "code_b", "vos_a_untrimmed_mv", "vos_b_untrimmed_mv", "vos_a_signed_mv", "vos_b_signed_mv",
         "cal_periods", "power_uw", "run_excursion_mv")
SHOWN_SLEEP = ("recal_sleep_periods", "recal_wake_periods", "vos_a_sleep_signed_mv", "vos_b_sleep_signed_mv",
               "vos_a_wake_signed_mv", "vos_b_wake_signed_mv", "power_sleep_uw")


class SimError(Exception):
    pass


def circuits_text(schematic):
    """rb_biquad with absolute includes, and the op-amp as the folded extraction unless schematic is set."""
    text = (ROOT / "circuits" / "rb_biquad.spice").read_text()
    opamp = ROOT / "circuits" / "rb_opamp.spice"
    if not schematic:
        if not FOLDED.is_file():
            raise SimError(f"{FOLDED.relative_to(ROOT)} is missing: run 'make layout', or give SCHEMATIC=1")
        opamp = FOLDED
    if text.count(".include rb_opamp.spice") != 1:
        raise SimError("circuits/rb_biquad.spice has no single '.include rb_opamp.spice' line")
    text = text.replace(".include rb_opamp.spice", f".include {opamp}")
    return text.replace(".include rb_", f".include {ROOT / 'circuits'}/rb_")


def deck_text(corner, rc, vdd, temp, strict=False, schematic=False, deck="filter.sp"):
    if not COSIM.is_file():
        raise SimError(f"{COSIM.relative_to(ROOT)} is missing: run 'make build' first")
    # The rig goes in whole, because ngspice itself leaves $ROOT in the co-simulation model unexpanded.
    rig = (ROOT / "benches" / "rig.inc").read_text()
    if rig.count(".include ../circuits/rb_biquad.spice") != 1:
        raise SimError("benches/rig.inc has no single '.include ../circuits/rb_biquad.spice' line")
    rig = rig.replace(".include ../circuits/rb_biquad.spice", circuits_text(schematic))
    bench = (ROOT / "benches" / deck).read_text().split("\n", 1)[1].replace(".include rig.inc", rig)
    bench = bench.replace("$ROOT", str(ROOT))
    # The strict reference checks the numerics of the CI deck: Gear at the truncation tolerance that SPICE uses by
    # default, against the looser one that the CI deck runs at.
    if strict:
        if bench.count(CI_TOLERANCE) != 1:
            raise SimError(f"benches/{deck} has no single '{CI_TOLERANCE}' line to tighten")
        bench = bench.replace(CI_TOLERANCE, STRICT_TOLERANCE)
    return (f"* redbiquad {deck} at {corner}, RC {rc}, {vdd:g} V, {temp:g} C\n"
            f"{kit.header(corner, rc)}.temp {temp:g}\n.param vdd={vdd:g}\n{bench}")


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def read_step_table(path):
    """(period, vout_mv, ideal_mv) of a table that step_error.write_table wrote."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no step table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[0] != ["period", "vin_mv", "vout_mv", "ideal_mv"]:
        raise SimError(f"{path}: the first line must be 'period vin_mv vout_mv ideal_mv'")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = (int(words[0]), *map(float, words[1:]))
        except ValueError:
            raise SimError(f"{path}:{number}: not a row of numbers: {' '.join(words)[:80]!r}") from None
        if len(row) != 4 or not all(map(math.isfinite, row)):
            raise SimError(f"{path}:{number}: expected a period and three finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise SimError(f"{path} holds no step response")
    table = np.array(rows)
    return table[:, 0].astype(int), table[:, 2], table[:, 3]


def plot(table, path, title, mode=step_error.FILTER):
    """The step response over the ideal one, and below it the transistors minus the Butterworth, which is too small
    to see in the upper panel."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    period, vout, ideal = read_step_table(table)
    figure, (response, difference) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6), dpi=100,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    response.plot(period, vout, "o", markersize=3, color="tab:blue", alpha=0.4, label="vout (transistors)")
    # The Butterworth goes on top, so the points do not hide it.
    response.plot(period, ideal, color="tab:orange", linewidth=1.2, zorder=3,
                  label=f"ideal {mode.corner_hz:g} Hz Butterworth")
    response.set_ylabel("output step (mV)")
    response.set_title(title, fontsize=9)
    response.grid(alpha=0.3)
    response.legend(fontsize=8)
    difference.axhline(0, color="0.6", linewidth=0.8)
    difference.plot(period, vout - ideal, ".-", markersize=3, linewidth=0.6, color="tab:blue")
    difference.set_xlabel(f"{mode.clock} period after the step")
    difference.set_ylabel("transistors minus\nButterworth (mV)")
    difference.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return vout - ideal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="process: tt, ss, ff, sf or fs")
    parser.add_argument("--rc", default="", help="passives: typical, high or low (default high at ss, low at ff)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--strict", action="store_true", help="strict reference numerics (xtrtol 7)")
    parser.add_argument("--schematic", action="store_true", help="the op-amp's schematic in place of its extraction")
    parser.add_argument("--sleep", action="store_true",
                        help="the sleep bench: 250 Hz mode, sleep mode with its 40 Hz step, and back")
    args = parser.parse_args(argv)
    mode = step_error.SLEEP if args.sleep else step_error.FILTER
    deck_name = "sleep.sp" if args.sleep else "filter.sp"
    try:
        rc = kit.conditions(args.corner, args.rc, args.vdd, args.temp)
        netlist = "schematic" if args.schematic else "extracted"
        folder = ROOT / "build" / "sim" / (f"{args.corner}_{rc}_{args.vdd:g}V_{args.temp:g}C_{netlist}"
                                           f"{'_sleep' * args.sleep}{'_strict' * args.strict}")
        deck = deck_text(args.corner, rc, args.vdd, args.temp, args.strict, args.schematic, deck_name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / deck_name).write_text(deck)
        started = time.monotonic()
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        seconds = time.monotonic() - started
        text = (folder / "run.log").read_text(errors="replace")
        if done.returncode or re.search(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", text):
            raise SimError(f"ngspice failed; see {folder / 'run.log'}")
        values = figures(text)
        if missing := [name for name in (SHOWN_SLEEP if args.sleep else SHOWN) if name not in values]:
            raise SimError(f"the run printed no {', '.join(missing)}; see {folder / 'run.log'}")
        waves = step_error.read_waves(folder / mode.wave_file)
        inputs, outputs = step_error.sample_periods(waves, step_error.step_time_from_log(folder / "run.log"), mode)
        error, gain, _ = step_error.step_figures(inputs, outputs, mode)
        step_error.write_table(folder / "step.txt", inputs, outputs, mode)
        where = "op-amps extracted" if netlist == "extracted" else "schematic"
        what = "sleep mode step response" if args.sleep else "step response"
        plot(folder / "step.txt", folder / "step.png",
             f"redbiquad {what}, {args.corner}, RC {rc}, {args.vdd:g} V, {args.temp:g} C ({where})\n"
             f"step error {error:.2f}%", mode)
    except (kit.KitError, SimError, step_error.MeasureError) as problem:
        print(f"make sim: {problem}", file=sys.stderr)
        return 2

    numerics = "strict reference, xtrtol 7" if args.strict else "CI numerics, xtrtol 18"
    bench = "sleep bench" if args.sleep else "filter"
    print(f"redbiquad {bench}, {where}, {args.corner}, RC {rc}, {args.vdd:g} V, {args.temp:g} C, {numerics}")
    print()
    if args.sleep:
        print("| Mode change | clk periods to run | Residual A after trim (mV) | Residual B after trim (mV) |")
        print("|---|---|---|---|")
        for change, name in (("into sleep mode", "sleep"), ("back to the 250 Hz mode", "wake")):
            print(f"| {change} | {values[f'recal_{name}_periods']:.1f} | {values[f'vos_a_{name}_signed_mv']:.3f} | "
                  f"{values[f'vos_b_{name}_signed_mv']:.3f} |")
        print()
        print(f"supply power in sleep mode {values['power_sleep_uw']:.3f} uW")
    else:
        print("| Op-amp | Trim code | Offset before trim (mV) | Residual after trim (mV) |")
        print("|---|---|---|---|")
        for name in ("a", "b"):
            print(f"| {name.upper()} | {int(values[f'code_{name}'])} | {values[f'vos_{name}_untrimmed_mv']:.3f} | "
                  f"{values[f'vos_{name}_signed_mv']:.3f} |")
        print()
        print(f"calibration periods {values['cal_periods']:.1f}, supply power {values['power_uw']:.3f} uW, "
              f"output excursion after run {values['run_excursion_mv']:.2f} mV")
    print(f"step error {error:.3f} % of the step against the {mode.corner_hz:g} Hz Butterworth, "
          f"DC gain {gain:.4f} dB")
    print(f"ngspice run time {seconds:.0f} s on one thread")
    print()
    print(f"Step response, every 5th {mode.clock} period (mV, referred to the level before the step):")
    print("| Period | vin | vout | ideal |")
    print("|---|---|---|---|")
    for line in (folder / "step.txt").read_text().split("\n")[1:]:
        words = line.split()
        if words and int(words[0]) >= -5 and int(words[0]) % 5 == 0:
            print("| " + " | ".join(words) + " |")
    print(f"\nPlot: {folder / 'step.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
