#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last signoff run and the records (make datasheet)."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import model
import model_bench

ROOT = Path(__file__).resolve().parents[1]
RUN_FIRST = "run `make signoff` (or `make test`) first"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each bench's figures come from
SOURCES = {
    "filter": "transistors: whole filter with co-simulated logic, op-amps extracted",
    "trim": "transistors: power-up and search of op-amp A, op-amps extracted",
    "sleep": "transistors: whole filter through both mode changes with co-simulated logic, op-amps extracted",
    "opamp_ac": "extracted op-amp into its switched load",
    "opamp_reset": "extracted op-amp in its unity-gain reset",
    "model": "model",
    "model_sleep": "model, op-amps at sleep bias",
    "noise": "estimate from .noise (op-amps extracted) and kT/C",
    "dac": "schematic (the DAC's own bench)",
    "phases": "schematic",
    "tgate": "schematic",
    "latch": "schematic",
    "logic": "RTL in Icarus",
    "flow": "routed logic (OpenROAD, sky130hd)",
}
OWN_SOURCES = {"model_agreement": "model against transistors, trim codes preset, op-amps extracted"}

PINS = (
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "ground", "0 V"),
    ("vin", "analog input", "vcm + 0.2 V tested (200 mV step), sampled on phase 1"),
    ("vout", "analog output", "held in phase 2, where the next stage samples it (tested into 1 pF on ph2)"),
    ("ph2, ph2b", "digital outputs", "phase 2 and its complement, for the next stage's sampling switch"),
    ("vcm", "analog input", "0.9 V signal ground, 1 kOhm source"),
    ("iref", "bias input", "100 nA into the chip from vdd"),
    ("clk", "digital input", "32.768 kHz, 50% duty"),
    ("rst_n", "digital input", "low resets; calibration starts when it rises"),
    ("sleep", "digital input", "high selects the 40 Hz mode, low the 250 Hz mode; either edge starts a new calibration"),
    ("done", "digital output", "high once both op-amps are trimmed and the filter runs"),
    ("mode", "digital output", "high while the IP is in, or calibrating for, the 40 Hz mode"),
)


class DatasheetError(Exception):
    pass


def read_config(path):
    """Spec rows of a signoff configuration and of the files it includes: {name: row}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    rows = {}
    if "include" in config:
        rows.update(read_config(ROOT / config["include"] if not Path(config["include"]).is_absolute()
                                else config["include"]))
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {where: value}} of a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}: {RUN_FIRST}")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header must name row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record.get('row')!r} has value {record.get('value')!r}") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_status(path):
    """{about: (limit, status)} of a signoff table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}: {RUN_FIRST}")
    status = {}
    for line in path.read_text().split("\n")[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = (cells[1], cells[7])
        elif line.strip():
            raise DatasheetError(f"{path}: not a row of eight cells: {line[:80]!r}")
    return status


def read_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}: {RUN_FIRST}")
    report = json.loads(path.read_text())
    if "verdict" not in report:
        raise DatasheetError(f"{path} has no verdict")
    return report["verdict"], report.get("figures", {})


def read_pending(path):
    """[(key, reason)] of the open-items list: comment lines and blank lines aside, each row is a key and its reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no open-items list {path}")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not re.fullmatch(r"[A-Za-z0-9_*:.\-]+", words[0]):
            raise DatasheetError(f"{path}: not a key and a reason: {line[:80]!r}")
        rows.append((words[0], words[1].strip()))
    return rows


def source(row):
    if row["name"] in OWN_SOURCES:
        return OWN_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']} reads bench {bench}, whose source the datasheet does not know")
    return SOURCES[bench]


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def results_table(rows, values, status):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Status | Source |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if row["about"] not in status:
            raise DatasheetError(f"the sign-off table has no row '{row['about']}'")
        limit, verdict = status[row["about"]]
        found = values.get(name, {})
        unit = f" ({row['unit']})" if row.get("unit") else ""
        if row.get("samples"):
            cells = [number(max(found.values(), key=abs)) if found else "", "", ""]
            label = f"{name}, worst of {row['samples']} samples at tt{unit}"
        else:
            cells = [number(found[corner]) if corner in found else "" for corner in CORNERS]
            if row.get("at"):
                label = f"{name}, at {', '.join(f'{key} {value}' for key, value in row['at'].items())}{unit}"
                keyed = {where.split()[0]: value for where, value in found.items()}
                cells = [number(keyed.get(corner)) for corner in CORNERS]
            else:
                label = f"{name}{unit}"
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {verdict_word(verdict)} | {source(row)} |")
    return lines


def read_revision(path):
    """The revision that `make signoff` wrote beside its reports before it ran."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no revision file {path}: {RUN_FIRST}")
    revision = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", revision):
        raise DatasheetError(f"{path} reads {revision!r}, not a git revision")
    return revision


def verdict_word(status):
    """signoff's status without its netlist words: the Source column says what each figure comes from."""
    for word in ("met", "missed", "not measured"):
        if status.startswith(word):
            return word + (" (stretch)" if status.endswith("(stretch)") else "")
    raise DatasheetError(f"a status that the datasheet does not know: {status!r}")


def record_figures(path):
    """Worst residual, offset before trim and sample count of the mismatch record."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no mismatch record {path}: run make mismatch")
    text = path.read_text()
    patterns = {"samples": r"\| samples run \| (\d+) of", "worst_mv": r"\| worst residual after trim \| ([-\d.]+) mV",
                "mean_mv": r"\| offset before trim, mean \| ([-\d.]+) mV", "sigma_mv": r"\| offset before trim, sigma \| ([-\d.]+) mV"}
    figures = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text)
        if not match:
            raise DatasheetError(f"{path} has no line for {name}")
        figures[name] = float(match.group(1))
    return figures


def read_table_file(path, columns):
    """Columns of a whitespace table with a header line, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    header = lines[0] if lines else []
    if any(name not in header for name in columns):
        raise DatasheetError(f"{path}: the header must name {', '.join(columns)}")
    table = {name: [] for name in columns}
    for words in lines[1:]:
        if len(words) != len(header):
            raise DatasheetError(f"{path}: a row of {len(words)} values under {len(header)} names")
        for name in columns:
            try:
                table[name].append(float(words[header.index(name)]))
            except ValueError:
                raise DatasheetError(f"{path}: {name} reads {words[header.index(name)]!r}") from None
    if len(table[columns[0]]) < 2:
        raise DatasheetError(f"{path} holds no curve")
    return table


def plot_step(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (axis, below) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    axis.plot(table["period"], table["transistor_mv"], "o", markersize=4, color="tab:blue", alpha=0.5,
              label="transistors, trim codes preset")
    axis.plot(table["period"], table["model_mv"], color="tab:orange", linewidth=1.2, label="model")
    axis.set_ylabel("output step (mV)")
    axis.set_title("Step response at tt: model bench (model and transistors)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)

    difference = [transistor - model for transistor, model in zip(table["transistor_mv"], table["model_mv"])]
    below.plot(table["period"], difference, color="tab:blue", linewidth=1)
    below.axhline(0, color="0.6", linewidth=0.8)
    below.set_xlabel("clock period after the step")
    below.set_ylabel("transistors - model (mV)", fontsize=8)
    below.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_response(table, path):
    try:
        model_bench.plot(path, table["frequency_hz"], table["gain_db"], "Frequency response at tt (model)")
    except model_bench.BenchError as problem:
        raise DatasheetError(f"response plot: {problem}") from None


def command_figures(path):
    """'name = number' lines of a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log {path}: {RUN_FIRST}")
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} reads {value!r}") from None
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} has no {', '.join(missing)}")
    return [figures[name] for name in names]


def modes_table(values):
    """The two modes side by side, from the sign-off run at tt."""
    def tt(name):
        return values[name]["tt"]

    valid_ms = [1e3 * 100 / model.fclk_hz(sleep) for sleep in (False, True)]
    return [
        "", "## Modes", "",
        "| | 250 Hz mode (sleep low) | 40 Hz mode (sleep high) |", "|---|---|---|",
        "| switching clock fclk | clk, 32.768 kHz | clk/6, 5.461 kHz |",
        f"| -3 dB corner at tt (model) | {tt('corner_freq'):.1f} Hz | {tt('corner_freq_sleep'):.1f} Hz |",
        f"| step error against the ideal Butterworth at tt | {tt('function'):.2f}% | {tt('function_sleep'):.2f}% |",
        f"| analog power at tt | {tt('power'):.2f} uW | {tt('power_sleep'):.2f} uW |",
        f"| clk periods to run, from the release of rst_n or from a sleep edge into the mode, at tt | "
        f"{tt('calibration_time'):.1f} and {tt('recalibration_time_wake'):.1f} | "
        f"{tt('recalibration_time_sleep'):.1f} |",
        f"| wait after done rises before vout is used (100 fclk periods) | {valid_ms[0]:.1f} ms | "
        f"{valid_ms[1]:.1f} ms |", "",
        "Either edge of sleep is taken as a reset release: done falls two to three clk periods after the edge, mode "
        "follows the new level, both op-amps are trimmed again at the new bias, and the filter restarts from zero "
        "state when done rises. vout is no filter output from the sleep edge until then: it swings rail to rail "
        "during op-amp B's search. The 40 Hz mode samples its input at 5.461 kHz, so the front end ahead of it must "
        "attenuate near that frequency and its multiples."]


def document(rows, values, status, verdicts, figures, record, pending, made):
    """The datasheet's text."""
    power_uw = values["power"]["tt"]
    logic_nw, logic_idle_nw, cells, area = need(figures["flow"], ["power_tt_nw", "power_tt_idle_nw", "cells", "area_um2"],
                                                "the flow's log")
    f3db = values["corner_freq"]
    lines = [
        "# redbiquad datasheet", "",
        f"Generated by `make datasheet` (scripts/datasheet.py) from the sign-off run of commit {made} and the "
        f"records in doc/records. The sign-off verdicts of that run were {verdicts['rb_opamp']} for "
        f"signoff/rb_opamp.toml and {verdicts['redbiquad']} for signoff/redbiquad.toml.", "",
        "redbiquad is a self-calibrating switched-capacitor Butterworth low-pass filter for the ECG front end of a "
        "wearable patch chip on SKY130. Its -3 dB corner is 250 Hz at a 32.768 kHz clock. At power-up a "
        "successive-approximation search trims the input offset of both op-amps through a 6-bit current DAC in "
        "each, and the filter then runs on a few microwatts with its comparator and logic idle.", "",
        "## Block diagram", "", "```",
        " vin --> Cin --+                 +-- C3 --+",
        "               v                 ^        v",
        "          [ op-amp A ]---- v1 ---+   [ op-amp B ]---- vout --> next stage",
        "           ^ CintA ^ CQ                 ^ CintB",
        "           +- Cfb <-------------------------------- vout",
        " trim_a --> DAC A       trim_b --> DAC B       (inside each op-amp)",
        " v1, vout --> mux --> latch --> cmp --> rb_cal (SAR) --> trim, fb, cm, run, done",
        " clk, sleep --> rb_cal --> fclk (clk or clk/6) --> rb_phases --> ph1, ph2, ph1d, ph2d, clr --> switches",
        "                  +--> mode --> Cint banks (105 or 110 units), rb_bias (10 or 5 nA a unit)",
        " iref 100 nA --> rb_bias --> vbn --> both op-amps and DACs", "```", "",
        "## Pins", "", "| Pin | Direction | Range |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {span} |" for pin, direction, span in PINS]
    lines += [
        "", "## Operating conditions", "", "| Condition | Range |", "|---|---|",
        "| supply vdd | 1.62 to 1.98 V |", "| temperature | 0 to 70 C |", "| clock | 32.768 kHz |",
        "| bias reference iref | 100 nA |", "| signal ground vcm | 0.9 V |",
        "| process | SKY130 (sky130A): tt, ss with high passives, ff with low passives in sign-off; "
        "sf, fs and the other pairings in the crossings record |", "",
        "## Results", "",
        "Each figure is the sign-off run's, at its three corners: tt (typical, 1.8 V, 27 C), ss_cold (slow, "
        "1.62 V, 0 C, high passives) and ff_hot (fast, 1.98 V, 70 C, low passives). The last column says what "
        "the figure comes from. Rows with samples take the worst of their fixed-seed mismatch samples at tt. "
        "Stretch rows are printed and gate nothing.", ""]
    lines += results_table(rows, values, status)
    lines += [
        "", "Each offset and trim residual row is read after a search at the same corner. The trim holds at the "
        "supply and temperature of the search that found it: one code step follows absolute temperature while the "
        "offset that it cancels does not, so a code found at 0 C and held to 70 C can leave more than the rows' "
        "limit. Pulling rst_n low and releasing it runs the search again at the new conditions."]
    lines += modes_table(values)
    lines += ["", "## Open items", ""]
    if pending:
        lines += ["From signoff/pending, the list of items not met or not built, which CI prints:", ""]
        lines += [f"- {key}: {reason}" for key, reason in pending]
    else:
        lines += ["signoff/pending lists nothing."]
    lines += [
        "", "## Power", "",
        "| Part | tt, 1.8 V, 27 C | Source |", "|---|---|---|",
        f"| analog, after calibration | {power_uw:.3f} uW | transistors, row power |",
        f"| logic, clock only (after calibration) | {logic_idle_nw / 1000:.3f} uW | routed logic, OpenSTA at "
        "tt_025C_1v80 with every input still |",
        f"| total | {power_uw + logic_idle_nw / 1000:.3f} uW | limit 4 uW |",
        f"| analog in sleep mode, after calibration | {values['power_sleep']['tt']:.3f} uW | transistors, row "
        "power_sleep (limit 2 uW) |",
        f"| total in sleep mode | {values['power_sleep']['tt'] + logic_idle_nw / 1000:.3f} uW | the logic's "
        "clock-only figure of the 250 Hz mode |", "",
        f"With OpenSTA's default activity the logic takes {logic_nw:.1f} nW. It has {cells:.0f} cells on "
        f"{area:.0f} um2, and the clock tree and the flops' clock pins take nearly all of its power.", "",
        "## Step response", "",
        "![Step response at tt, model and transistors](datasheet_step.png)", "",
        f"The model bench drives the filter with both trim codes preset and compares a 200 mV step with the model "
        f"over 200 periods: the largest difference is {values['model_agreement']['tt']:.3f}% of the step at tt "
        "(row model_agreement).", "",
        "## Frequency response", "",
        "![Frequency response at tt, model](datasheet_response.png)", "",
        f"The model's -3 dB corner is {f3db['tt']:.1f} Hz at tt, {f3db['ss_cold']:.1f} Hz at ss_cold and "
        f"{f3db['ff_hot']:.1f} Hz at ff_hot, and 1 kHz is attenuated by "
        f"{values['attenuation_1k']['tt']:.1f} dB at tt.", "",
        "## Layout", "",
        "![The drawn core, op-amp above and trim DAC below](rb_opamp_layout.png)", "",
        f"The drawn core is one op-amp with its trim DAC, {figures['area']:.0f} um2, with the input pair in common "
        "centroid. It passes DRC and LVS in signoff/rb_opamp.toml, and the filter benches simulate its extraction.",
        "", "## Trim codes", "",
        "![Trim codes over the mismatch record](trim_codes.png)", "",
        f"Over {record['samples']:.0f} mismatch samples at tt (`make mismatch`, transistors) the worst residual "
        f"offset of op-amp A after its search is {record['worst_mv']:.3f} mV (limit 0.6 mV), and its offset "
        f"before trim is {record['mean_mv']:.2f} mV mean and {record['sigma_mv']:.2f} mV sigma.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff run's reports")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    run = Path(args.signoff)
    out = Path(args.out)
    try:
        rows = read_config(ROOT / "signoff" / "redbiquad.toml")
        values = read_values(run / "redbiquad" / "spec" / "values.csv")
        status = read_status(run / "redbiquad" / "spec" / "table.md")
        verdicts = {}
        verdicts["redbiquad"], _ = read_verdict(run / "redbiquad" / "report.json")
        verdicts["rb_opamp"], opamp_figures = read_verdict(run / "rb_opamp" / "report.json")
        for name in ("corner_freq", "model_agreement", "attenuation_1k"):
            if not set(CORNERS) <= set(values.get(name, {})):
                raise DatasheetError(f"the run has no {name} at every corner")
        for name in ("power", "power_sleep", "corner_freq_sleep", "function", "function_sleep", "calibration_time",
                     "recalibration_time_sleep", "recalibration_time_wake"):
            if "tt" not in values.get(name, {}):
                raise DatasheetError(f"the run has no {name} at tt")
        figures = {"flow": command_figures(run / "redbiquad" / "spec" / "flow" / "tt" / "command.log"),
                   "area": need(opamp_figures, ["rb_opamp.area_um2"], "the rb_opamp report")[0]}
        record = record_figures(ROOT / "doc" / "records" / "mismatch.md")
        model_run = run / "redbiquad" / "spec" / "model" / "tt"
        step = read_table_file(model_run / "model_step.txt", ["period", "transistor_mv", "model_mv"])
        response = read_table_file(model_run / "model_response.txt", ["frequency_hz", "gain_db"])
        pending = read_pending(ROOT / "signoff" / "pending")
        text = document(rows, values, status, verdicts, figures, record, pending, read_revision(run / "revision"))
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 2
    plot_step(step, out.parent / "datasheet_step.png")
    plot_response(response, out.parent / "datasheet_response.png")
    out.write_text(text)
    print(f"wrote {out}, {out.parent / 'datasheet_step.png'} and {out.parent / 'datasheet_response.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
