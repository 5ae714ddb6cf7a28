#!/usr/bin/env python3
"""Record of the crossings run (make crossings): each bench's figures at every crossing."""

import argparse
import sys
import tomllib
from pathlib import Path

import run_log

# (bench, figure, column heading, decimals)
BLOCK_COLUMNS = (
    ("opamp_ac", "gain_db", "Gain dB", 1),
    ("opamp_ac", "pm_deg", "PM deg", 1),
    ("opamp_reset", "reset_pm_a_deg", "Reset PM A deg", 1),
    ("opamp_reset", "reset_pm_b_deg", "Reset PM B deg", 1),
    ("dac", "dnl_lsb", "DNL LSB", 3),
    ("dac", "step_mv", "Step mV", 3),
    ("phases", "nonoverlap_ns", "Gap ns", 1),
    ("tgate", "ron_kohm", "Ron kOhm", 1),
    ("latch", "tdec_ns", "Latch ns", 1),
    ("trim", "trim_untrimmed_mv", "Vos0 mV", 3),
    ("trim", "trim_signed_mv", "Vos mV", 3),
    ("trim", "trim_code", "Code", 0),
)
FILTER_COLUMNS = (
    ("filter", "vos_a_signed_mv", "Vos A mV", 3),
    ("filter", "vos_b_signed_mv", "Vos B mV", 3),
    ("filter", "cal_periods", "Cal periods", 1),
    ("filter", "power_uw", "Power uW", 3),
    ("filter", "dc_gain_db", "DC gain dB", 4),
    ("filter", "step_error_pct", "Step error %", 3),
    ("filter", "run_excursion_mv", "Excursion mV", 2),
)

SLEEP_COLUMNS = (
    ("sleep", "recal_sleep_periods", "Recal periods", 1),
    ("sleep", "vos_a_sleep_signed_mv", "Vos A mV", 3),
    ("sleep", "vos_b_sleep_signed_mv", "Vos B mV", 3),
    ("sleep", "power_sleep_uw", "Power uW", 3),
    ("sleep", "dc_gain_db", "DC gain dB", 4),
    ("sleep", "step_error_pct", "Step error %", 3),
    ("sleep", "recal_wake_periods", "Back periods", 1),
)


class RecordError(Exception):
    pass


def read_figure(run, name):
    """The last 'name = number' that a run printed, deck first and its post script after, or None with the reason."""
    log = run / "run.log"
    if not log.is_file():
        return None, f"no {log}"
    text = log.read_text(errors="replace")
    if (run / "post.log").is_file():
        text += "\n" + (run / "post.log").read_text(errors="replace")
    try:
        return run_log.figure(text, name), None
    except run_log.FigureError as problem:
        return None, f"{problem} in {run}"


def crossings(config):
    """The corners that the crossings configuration defines itself, in its order."""
    path = Path(config)
    if not path.is_file():
        raise RecordError(f"no configuration {path}")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise RecordError(f"{path} defines no corners")
    return corners


def describe(corner):
    rc = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, RC {rc}"


def table(folder, corners, columns, problems):
    lines = ["| Crossing | " + " | ".join(heading for _, _, heading, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        cells = []
        for bench, figure, _, decimals in columns:
            value, problem = read_figure(Path(folder) / "spec" / bench / corner["name"], figure)
            if problem:
                problems.append(f"{corner['name']}: {problem}")
                cells.append("missing")
            else:
                cells.append(f"{value:.{decimals}f}")
        lines.append(f"| {describe(corner)} | " + " | ".join(cells) + " |")
    return lines


def record_text(folder, corners, command):
    problems = []
    lines = ["# Crossings", "",
             f"Made by `{command}`, which runs signoff sim of benches/crossings.toml (the sign-off configuration "
             "with the corners below) with `--samples 0`, then scripts/crossings_record.py. The op-amps are the "
             "folded extraction of the drawn core, every other block its schematic.", "",
             "| Corner name | Conditions |", "|---|---|"]
    lines += [f"| {corner['name']} | {describe(corner)} |" for corner in corners]
    lines += ["", "## Blocks", ""] + table(folder, corners, BLOCK_COLUMNS, problems)
    lines += ["", "Gain and PM are the worst of opamp_ac's three loops into their switched loads, Reset PM the "
              "phase margin of each op-amp in the unity-gain reset of its search, DNL and Step the trim DAC's, Gap the smallest phase gap, Ron the switch at vcm, Latch the decision time for 1 mV, and Vos0, "
              "Vos and Code the offset of op-amp A before and after its search and the code found (trim bench).",
              "", "## Filter", ""] + table(folder, corners, FILTER_COLUMNS, problems)
    lines += ["", "## Sleep mode", ""] + table(folder, corners, SLEEP_COLUMNS, problems)
    lines += ["", "The sleep bench's step error is against the 40 Hz Butterworth at clk/6, its offsets are read after "
              "the search at sleep bias, and Back is the recalibration after sleep falls."]
    judged = Path(folder) / "spec" / "table.md"
    if not judged.is_file():
        problems.append(f"no {judged}")
    else:
        lines += ["", "## Rows as signoff sim judged them", "", judged.read_text().strip()]
    problems = list(dict.fromkeys(problems))
    if problems:
        lines += ["", "## Runs that printed no figure", ""] + [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim (--out)")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--record", required=True)
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)
    try:
        text, problems = record_text(args.folder, crossings(args.config), args.command)
    except RecordError as problem:
        print(f"crossings_record: {problem}", file=sys.stderr)
        return 2
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(text)
    for problem in problems:
        print(f"crossings_record: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
