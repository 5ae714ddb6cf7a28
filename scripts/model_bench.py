#!/usr/bin/env python3
"""The model bench: op-amp and filter runs at one corner, the model that they set, the model against the transistors
after a 200 mV step, and the sleep mode's corner with the op-amps at sleep bias."""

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
import model
import run_log
import step_error

ROOT = Path(__file__).resolve().parents[1]
FOLDED = ROOT / "build" / "layout" / "rb_opamp_folded.spice"
CELLS = ("rb_opamp", "rb_bias", "rb_latch", "rb_phases", "rb_tgate", "rb_caps", "rb_drv")
# The code that the search finds for both op-amps at tt.
PRESET_CODE = 29
ATTENUATION_HZ = 1000.0
# The sleep corner stands to 40 Hz as 1 kHz to 250 Hz.
SLEEP_ATTENUATION_HZ = 160.0
INCLUDE = re.compile(r"(?m)^\.include[ \t]+\.\./circuits/(\w+)\.spice[ \t]*\n?")
LOCAL_INCLUDE = re.compile(r"(?m)^\.include[ \t]+([\w.-]+)[ \t]*$")
BIQUAD = ROOT / "circuits" / "rb_biquad.spice"
# The filter run starts from its operating point, which is the model's zero state only if ngspice found it.
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op started")
SETTLE_TIMES = {"topen": 20e-6, "tdown": 30e-6, "tup": 70e-6, "tsmall": 110e-6, "tback": 150e-6, "tstop": 190e-6}
LOOP_GAIN = ("gain_a_db", "gain_b_db", "ugf_a_hz", "ugf_b_hz", "cgate_a_ff", "cgate_b_ff", "cin_ff")


class BenchError(Exception):
    pass


# decks

def bench_text(name):
    path = ROOT / "benches" / name
    if not path.is_file():
        raise BenchError(f"no bench {path.relative_to(ROOT)}")
    return path.read_text()


def compose(text, header, netlist):
    """A bench with its circuit includes replaced by the corner's header and the netlist of the blocks. rb_biquad,
    the level above the blocks, goes in as text without its own includes."""
    title, body = text.split("\n", 1) if "\n" in text else (text, "")
    included = INCLUDE.findall(body)
    if not included:
        raise BenchError(f"the bench '{title[:60]}' includes no circuits")
    if unknown := [cell for cell in included if cell not in CELLS + ("rb_biquad",)]:
        raise BenchError(f"the bench '{title[:60]}' includes {', '.join(unknown)}, which the netlist does not hold")
    circuits = f'.include "{header}"\n.include "{netlist}"\n'
    if "rb_biquad" in included:
        biquad = BIQUAD.read_text()
        circuits += "\n".join(line for line in biquad.split("\n") if not line.lower().startswith(".include"))
    parts = INCLUDE.split(body)
    body = parts[0] + circuits + "".join(part for index, part in enumerate(parts[1:], 1) if index % 2 == 0)
    # The bench's own include files, such as the loads of opamp_ac, lie beside it.
    body = LOCAL_INCLUDE.sub(lambda match: f'.include "{ROOT / "benches" / match.group(1)}"', body)
    return f"{title}\n{body}"


def opamp_ac(text, code):
    """The loop-gain bench with both op-amps at the preset code in place of its mid code."""
    found = re.findall(r"(?m)^rt([0-5]) (?:hi|lo) t\1 1k$", text)
    if sorted(found) != list("012345"):
        raise BenchError("the loop-gain bench no longer sets its trim bits as lines 'rtK hi|lo tK 1k'")
    for bit in range(6):
        level = "hi" if code >> bit & 1 else "lo"
        text = re.sub(rf"(?m)^rt{bit} (?:hi|lo) t{bit} 1k$", f"rt{bit} {level} t{bit} 1k", text)
    return text


def at_sleep_bias(text):
    """The loop-gain bench with both op-amps at sleep bias and the sleep mode's loads."""
    text, count = re.subn(r"(?m)^\.param sleep=0[ \t]*$", ".param sleep=1", text)
    if count != 1:
        raise BenchError("the loop-gain bench has no single line '.param sleep=0'")
    return text


def preset(deck, names, code):
    for name in names:
        deck, count = re.subn(rf"(?m)^\.param {name}=\d+$", f".param {name}={code}", deck)
        if count != 1:
            raise BenchError(f"the deck has no single line '.param {name}=N'")
    return deck


def simulate(folder, name, deck):
    """Runs one deck in ngspice on one thread and returns its log."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if done.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    return text


# block results

def figures(text, names, run):
    """The last 'name = number' of each name in a log."""
    values = {}
    for name in names:
        try:
            values[name] = run_log.figure(text, name)
        except run_log.FigureError as problem:
            raise BenchError(f"the {run} run printed {problem}") from None
    return values


def crossing(time, wave, level, after):
    """First time after the given one at which the wave crosses level, by straight lines between points."""
    start = int(np.searchsorted(time, after))
    side = wave[start:] > level
    index = np.nonzero(side[1:] != side[:-1])[0]
    if len(index) == 0:
        raise BenchError(f"the output never crosses {level * 1e3:.1f} mV after {after * 1e6:.1f} us")
    k = start + index[0]
    return time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])


def level_before(time, wave, moment, span=5e-6):
    window = (time > moment - span) & (time < moment - 100e-9)
    if window.sum() < 3:
        raise BenchError(f"the waveform has too few points before {moment * 1e6:.1f} us")
    return float(wave[window].mean())


def slew_rate(time, wave, start, end):
    """Slew rate (V/s) of the step that starts at start and has settled by end: its swing over the time between 20%
    and 60% of the way, where a two-stage op-amp is still slewing."""
    before, after = level_before(time, wave, start), level_before(time, wave, end)
    swing = after - before
    if abs(swing) < 0.1:
        raise BenchError(f"the output steps by {swing * 1e3:.1f} mV only, too little to slew")
    early = crossing(time, wave, before + 0.2 * swing, start)
    late = crossing(time, wave, before + 0.6 * swing, start)
    return 0.4 * abs(swing) / (late - early)


def settling_time(time, wave, start, end, share=1e-3):
    """Time (s) from start until the output stays within share of its step. The output first kicks the wrong way
    through the Miller capacitor and then rings, so the last moment outside the band is what counts."""
    before, after = level_before(time, wave, start), level_before(time, wave, end)
    swing = after - before
    if abs(swing) < 1e-3:
        raise BenchError(f"the output steps by {swing * 1e3:.2f} mV only")
    window = (time >= start) & (time < end - 100e-9)
    moments, left = time[window], np.abs(wave[window] - after) / abs(swing)
    outside = np.nonzero(left > share)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(left):
        raise BenchError(f"the step at {start * 1e6:.1f} us never settles within {100 * share:g}%")
    k = outside[-1]
    return moments[k] + (left[k] - share) / (left[k] - left[k + 1]) * (moments[k + 1] - moments[k]) - start


def step_run_figures(waves):
    """Slew rates (V/s) of the large steps and the longer settling time (s) of the two small ones."""
    moments, times = waves["time"], SETTLE_TIMES
    return {"slew_fall": slew_rate(moments, waves["v(out_s)"], times["tdown"], times["tup"]),
            "slew_rise": slew_rate(moments, waves["v(out_s)"], times["tup"], times["tsmall"]),
            "settle_time": max(settling_time(moments, waves["v(out_i)"], times["tsmall"], times["tback"]),
                               settling_time(moments, waves["v(out_i)"], times["tback"], times["tstop"]))}


def wire_ff(text, node):
    """The estimated wire load on a node of rb_biquad, in fF, from its line 'cw_NODE NODE vss Xf'."""
    found = re.findall(rf"(?im)^cw_{node}\s+{node}\s+vss\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"rb_biquad has no single wire load 'cw_{node} {node} vss ...'")
    value = re.fullmatch(r"(?i)(\d+(?:\.\d*)?)f", found[0])
    if not value:
        raise BenchError(f"rb_biquad's wire load on {node} reads {found[0]!r}, not a number of fF")
    return float(value.group(1))


def summing_node_units(gate_ff, wire, cin_ff, cin_units):
    """Capacitance of a summing node beyond the array, in unit cells: the op-amp's own input capacitance that
    opamp_ac reads at its pin, and the node's wire load. The unit cell is the Cin bank's capacitance at the corner
    over its number of cells."""
    if gate_ff <= 0 or cin_ff <= 0 or wire < 0:
        raise BenchError(f"summing node of {gate_ff:g} fF of gate and {wire:g} fF of wire over {cin_ff:g} fF of Cin")
    return (gate_ff + wire) / (cin_ff / cin_units)


def loop_gain_opamp(found, name, units, biquad, **others):
    """One op-amp as a loop-gain run reads it: its DC gain, its unity-gain frequency as GB and its summing node."""
    parasitic = summing_node_units(found[f"cgate_{name}_ff"], wire_ff(biquad, f"s{name}"), found["cin_ff"],
                                   units["cin"])
    return model.OpAmp(gain=10 ** (found[f"gain_{name}_db"] / 20), gb_hz=found[f"ugf_{name}_hz"],
                       parasitic=parasitic, **others)


def read_table(path, columns):
    waves = step_error.read_waves(path)
    for name in columns:
        step_error.column(waves, name)
    return waves


# model against transistors

def agreement(inputs, transistors, modelled):
    """(error_pct, step, transistor, model): output samples after the step, each referred to the mean of its own
    samples before the step, and their largest difference as a share of the input step. Output k answers input
    k - 1, as in the filter bench."""
    before, after, latency = step_error.BEFORE, step_error.AFTER, step_error.LATENCY
    inputs, transistors, modelled = (np.asarray(values, float) for values in (inputs, transistors, modelled))
    if not len(inputs) == len(transistors) == len(modelled) == before + after + latency:
        raise BenchError(f"need {before + after + latency} samples of input, transistors and model")
    step = inputs[before:before + after].mean() - inputs[:before].mean()
    if abs(step) < 1e-3:
        raise BenchError(f"the input steps by {step * 1e3:.3g} mV, too little to compare")
    transistor = transistors[latency:] - transistors[latency:before + latency].mean()
    modelled = modelled[latency:] - modelled[latency:before + latency].mean()
    error = np.max(np.abs(transistor[before:] - modelled[before:]))
    return 100 * error / abs(step), step, transistor, modelled


def write_step(path, transistor, modelled):
    with open(path, "w") as stream:
        stream.write("period transistor_mv model_mv\n")
        for index, (got, wanted) in enumerate(zip(transistor, modelled)):
            stream.write(f"{index - step_error.BEFORE} {1e3 * got:.4f} {1e3 * wanted:.4f}\n")


def write_response(path, caps, amp_a, amp_b, clock_hz):
    frequencies = np.geomspace(1.0, clock_hz / 2, 121)
    gains = np.abs(model.frequency_response(np.r_[0.0, frequencies], caps, amp_a, amp_b, clock_hz))
    with open(path, "w") as stream:
        stream.write("frequency_hz gain_db\n")
        for frequency, gain in zip(frequencies, gains[1:]):
            stream.write(f"{frequency:.4f} {20 * math.log10(gain / gains[0]):.4f}\n")
    return frequencies, 20 * np.log10(gains[1:] / gains[0])


# the bench

def bench(folder, header, netlist, code=PRESET_CODE):
    """Runs the block runs and the model of the 250 Hz mode, and the model against the transistors, and writes the
    tables. Returns the figures in print order and the model's frequency response."""
    units = model.capacitor_units(Path(netlist).read_text(errors="replace"))
    results = {f"{name}_units": count for name, count in units.items()}
    biquad = BIQUAD.read_text()
    clock_hz = model.fclk_hz(sleep=False)

    text = simulate(folder, "opamp_ac", opamp_ac(compose(bench_text("opamp_ac.sp"), header, netlist), code))
    found = figures(text, LOOP_GAIN + ("vos_a_signed_mv", "vos_b_signed_mv"), "opamp_ac")

    simulate(folder, "model_settle", preset(compose(bench_text("model_settle.sp"), header, netlist), ["code"], code))
    step_run = step_run_figures(read_table(folder / "model_settle_wave.txt", ["v(out_s)", "v(out_i)"]))

    amp_a, amp_b = (loop_gain_opamp(found, name, units, biquad, slew_rise=step_run["slew_rise"],
                                    slew_fall=step_run["slew_fall"], offset=1e-3 * found[f"vos_{name}_signed_mv"])
                    for name in ("a", "b"))
    caps, amp_a, amp_b = model.loop_in_mode(units, amp_a, amp_b, sleep=False)
    for name, amp in (("a", amp_a), ("b", amp_b)):
        results[f"gain_{name}_db"] = found[f"gain_{name}_db"]
        results[f"gb_{name}_khz"] = found[f"ugf_{name}_hz"] / 1e3
        results[f"offset_{name}_mv"] = abs(found[f"vos_{name}_signed_mv"])
        results[f"offset_{name}_signed_mv"] = found[f"vos_{name}_signed_mv"]
        results[f"summing_node_{name}_units"] = amp.parasitic
    results["slew_rise_v_per_us"] = step_run["slew_rise"] / 1e6
    results["slew_fall_v_per_us"] = step_run["slew_fall"] / 1e6
    results["settle_time_us"] = step_run["settle_time"] * 1e6
    results["preset_code"] = code

    results["f3db_hz"] = model.corner_hz(caps, amp_a, amp_b, clock_hz)
    results["atten_1k_db"] = model.attenuation_db(ATTENUATION_HZ, caps, amp_a, amp_b, clock_hz)
    response = write_response(folder / "model_response.txt", caps, amp_a, amp_b, clock_hz)

    deck = preset(compose(bench_text("model_filter.sp"), header, netlist), ["code_a", "code_b"], code)
    text = simulate(folder, "model_filter", deck)
    waves = read_table(folder / "model_filter_wave.txt", ["v(clk)", "v(vin)", "v(vcm)", "v(vout)"])
    # The model takes the input from vcm, as the input capacitor sees it.
    relative = dict(waves)
    relative["v(vin)"] = waves["v(vin)"] - waves["v(vcm)"]
    step_time = figures(text, ("t_step",), "model_filter")["t_step"]
    inputs, outputs = step_error.sample_periods(relative, step_time)
    modelled = model.step_response(inputs, caps, amp_a, amp_b, clock_hz)
    error, step, transistor, referred = agreement(inputs, outputs, modelled)
    write_step(folder / "model_step.txt", transistor, referred)
    results["step_mv"] = 1e3 * step
    results["step_error_pct"] = error
    return results, response


def sleep_bench(folder, header, netlist, code=PRESET_CODE):
    """The sleep mode's corner: the loop-gain bench at sleep bias and the model with the banks in feedback on
    fclk. Slew and offset do not enter the corner, so it needs no other run."""
    units = model.capacitor_units(Path(netlist).read_text(errors="replace"))
    results = {f"{name}_units": count for name, count in units.items()}
    deck = at_sleep_bias(opamp_ac(compose(bench_text("opamp_ac.sp"), header, netlist), code))
    text = simulate(folder, "opamp_ac_sleep", deck)
    found = figures(text, LOOP_GAIN, "opamp_ac_sleep")
    amp_a, amp_b = (loop_gain_opamp(found, name, units, BIQUAD.read_text()) for name in ("a", "b"))
    caps, amp_a, amp_b = model.loop_in_mode(units, amp_a, amp_b, sleep=True)
    for name, amp in (("a", amp_a), ("b", amp_b)):
        results[f"gain_{name}_sleep_db"] = found[f"gain_{name}_db"]
        results[f"gb_{name}_sleep_khz"] = found[f"ugf_{name}_hz"] / 1e3
        results[f"summing_node_{name}_sleep_units"] = amp.parasitic
    results["preset_code"] = code
    results["f3db_sleep_hz"] = model.corner_hz(caps, amp_a, amp_b, model.fclk_hz(sleep=True))
    response = write_response(Path(folder) / "model_response_sleep.txt", caps, amp_a, amp_b, model.fclk_hz(sleep=True))
    return results, response


def netlist_text():
    """The blocks as signoff gives them to a bench: circuits/, with the op-amp as its folded extraction."""
    parts = []
    for cell in CELLS:
        path = ROOT / "circuits" / f"{cell}.spice"
        if cell == "rb_opamp":
            if not FOLDED.is_file():
                raise BenchError(f"{FOLDED.relative_to(ROOT)} is missing: run 'make layout'")
            path = FOLDED
        parts.append(f"* {cell}\n{path.read_text()}")
    return "\n".join(parts)


# Every figure of the bench goes under one heading. signoff reads the 'name = number' lines and skips the rest.
SECTIONS = (
    ("Capacitor banks of rb_caps, in unit cells", lambda name: name[:-len("_units")] in model.CAPACITORS.values()),
    ("Op-amps A and B at the preset trim code (loop-gain, slewing and settling runs)",
     lambda name: name == "preset_code" or re.fullmatch(
         r"(gain|gb|offset|summing_node)_[ab]_(db|khz|mv|signed_mv|units)|slew_(rise|fall)_v_per_us|settle_time_us",
         name) is not None),
    ("Model of the 250 Hz mode", lambda name: name in ("f3db_hz", "atten_1k_db")),
    ("Model against the transistors after the input step\n"
     f"step_error_pct is their largest difference over {step_error.AFTER} clock periods, in % of the step. It is not "
     "the filter's step error against the ideal Butterworth, which make sim prints.",
     lambda name: name in ("step_mv", "step_error_pct")),
    ("Sleep mode, op-amps at sleep bias and the model on fclk",
     lambda name: re.fullmatch(r"(gain_[ab]_sleep_db|gb_[ab]_sleep_khz|summing_node_[ab]_sleep_units|f3db_sleep_hz)",
                               name) is not None),
)


def report(results, heading):
    """The printed lines: the heading, then each section's figures as 'name = value'."""
    placed = {name: next((title for title, holds in SECTIONS if holds(name)), None) for name in results}
    if stray := [name for name, title in placed.items() if title is None]:
        raise BenchError(f"no section for {', '.join(stray)}")
    lines = [heading]
    for title, _ in SECTIONS:
        names = [name for name in results if placed[name] == title]
        if names:
            lines += ["", title] + [f"{name} = {results[name]:.6g}" for name in names]
    return lines


def signoff_heading():
    """The corner as signoff gives it to the command."""
    where = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "PROCESS", "VDD", "TEMP")}
    if missing := [f"$SIGNOFF_{name}" for name, value in where.items() if not value]:
        raise BenchError(f"{', '.join(missing)} not set, so the corner is unknown")
    rc = os.environ.get("SIGNOFF_RES")
    passives = f", RC {'typical' if rc == 'typ' else rc}" if rc else ""
    return (f"Model bench at corner {where['CORNER']}: process {where['PROCESS']}{passives}, {where['VDD']} V, "
            f"{where['TEMP']} C")


def plot(path, frequencies, gains, title, marks=(step_error.FILTER.corner_hz, ATTENUATION_HZ),
         clock_hz=model.CLOCK_HZ):
    """The response with the corner, the attenuation frequency and the -3 dB level marked. Returns the gain (dB)
    read off the curve at each marked frequency."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, gains = np.asarray(frequencies, float), np.asarray(gains, float)
    if len(frequencies) < 2 or frequencies.shape != gains.shape:
        raise BenchError(f"a response of {len(frequencies)} frequencies and {len(gains)} gains")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains)) and np.all(np.diff(frequencies) > 0)
            and frequencies[0] > 0):
        raise BenchError("the response's frequencies must rise from above 0 Hz, and every gain must be finite")
    marked = {}
    for frequency in marks:
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise BenchError(f"the response does not reach {frequency:g} Hz")
        marked[frequency] = float(np.interp(math.log(frequency), np.log(frequencies), gains))

    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.semilogx(frequencies, gains, color="tab:blue", label="model")
    axis.axhline(model.HALF_POWER_DB, color="0.5", linestyle="--", linewidth=0.8, label="-3 dB")
    for frequency, gain in marked.items():
        axis.axvline(frequency, color="0.5", linestyle=":", linewidth=0.8)
        axis.plot(frequency, gain, "o", markersize=4, color="tab:red")
        where = f"{frequency / 1e3:g} kHz" if frequency >= 1e3 else f"{frequency:g} Hz"
        axis.annotate(f"{gain:.1f} dB at {where}", (frequency, gain), xytext=(5, 5),
                      textcoords="offset points", fontsize=7)
    axis.set_xlim(1, clock_hz / 2)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="process tt, ss, ff, sf or fs; without it the bench runs under signoff")
    parser.add_argument("--rc", default="", help="passives: typical, high or low (default high at ss, low at ff)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--sleep", action="store_true",
                        help="the sleep mode's corner alone (bench model_sleep under signoff); without it, "
                             "--corner runs both modes and signoff the 250 Hz mode")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.corner is None:
            where = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
            if missing := [f"$SIGNOFF_{name}" for name, value in where.items() if not value]:
                raise BenchError(f"{', '.join(missing)} not set: give --corner, or run under signoff")
            folder, header, netlist = Path(where["DIR"]), Path(where["HEADER"]), Path(where["NETLIST"])
            for path in (header, netlist):
                if not path.is_file():
                    raise BenchError(f"no file {path}")
            heading = signoff_heading()
        else:
            rc = kit.conditions(args.corner, args.rc, args.vdd, args.temp)
            title = f"{args.corner}, RC {rc}, {args.vdd:g} V, {args.temp:g} C"
            heading = f"Model bench at process {args.corner}, RC {rc}, {args.vdd:g} V, {args.temp:g} C"
            folder = ROOT / "build" / "model" / f"{args.corner}_{rc}_{args.vdd:g}V_{args.temp:g}C"
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist = folder / "header.spice", folder / "cells.spice"
            header.write_text(f"{kit.header(args.corner, rc)}.temp {args.temp:g}\n.param vdd={args.vdd:g}\n")
            netlist.write_text(netlist_text())
        if args.sleep:
            results, (frequencies, gains) = sleep_bench(folder, header, netlist)
            marks, clock_hz = (step_error.SLEEP.corner_hz, SLEEP_ATTENUATION_HZ), model.fclk_hz(sleep=True)
        else:
            results, (frequencies, gains) = bench(folder, header, netlist)
            marks, clock_hz = (step_error.FILTER.corner_hz, ATTENUATION_HZ), model.CLOCK_HZ
            if args.corner is not None:
                results |= sleep_bench(folder, header, netlist)[0]
        lines = report(results, heading)
        if args.corner is not None:
            picture = ROOT / "build" / "model" / f"response_{folder.name}{'_sleep' * args.sleep}.png"
            plot(picture, frequencies, gains, f"redbiquad model response, {'sleep mode, ' * args.sleep}{title}",
                 marks, clock_hz)
    except (BenchError, model.ModelError, kit.KitError, step_error.MeasureError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    if args.corner is not None:
        print(f"\nRun time {time.monotonic() - started:.0f} s. Tables in {folder}, plot {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
