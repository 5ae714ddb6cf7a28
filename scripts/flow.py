#!/usr/bin/env python3
"""The stock OpenROAD flow of rb_cal on sky130hd, then the routed design timed at each corner with a 5% derate."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import run_log

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rb_cal.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
NUM_CORES = 2


class FlowError(Exception):
    pass


# Report parsing

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where} reads {text!r}")
    return value


def read_figure(text, name):
    """The last value printed as 'name = number'."""
    try:
        return run_log.figure(text, name)
    except run_log.FigureError as problem:
        raise FlowError(f"the timing session printed {problem}") from None


def corner_timing(text):
    """(setup, hold) worst slack in ns from the log of one timing session."""
    if read_figure(text, "timed_endpoints") < 1:
        raise FlowError("the timing session timed no endpoint")
    return read_figure(text, "setup_slack_ns"), read_figure(text, "hold_slack_ns")


def corner_powers(text):
    """{corner: total power in W} from each report_power table headed by a line 'Corner: NAME'.

    Timing paths in the same report carry 'Corner: NAME' lines too, so only a line followed by the table's
    header counts."""
    heads = list(re.finditer(r"(?m)^Corner:[ \t]*(\S+)[ \t]*\n[ \t]*Group[ \t]+Internal[ \t]+Switching", text))
    powers = {}
    for index, head in enumerate(heads):
        corner = head.group(1)
        end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
        total = re.search(r"(?m)^Total[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)", text[head.end():end])
        if not total:
            raise FlowError(f"power table of corner {corner} has no Total row")
        if corner in powers:
            raise FlowError(f"power report has two tables of corner {corner}")
        powers[corner] = number(total.group(4), f"total power of corner {corner}")
    if not powers:
        raise FlowError("no power table headed 'Corner: NAME'")
    return powers


def metric(metrics, key):
    """One figure of an ORFS metrics file."""
    if key not in metrics:
        raise FlowError(f"the metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} reads {value!r}, not a number")
    return number(str(value), key)


def load_metrics(path):
    if not path.is_file():
        raise FlowError(f"no metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise FlowError(f"metrics {path} are not JSON: {problem}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics {path} are not a table")
    return metrics


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise FlowError(f"detailed router's violation count reads {count}")
    return int(count)


def figures(timing_logs, power_report, route_metrics, final_metrics, typical_log):
    """Every printed figure, from the flow's reports and the logs of the timing sessions."""
    result = {}
    for corner in CORNERS:
        setup, hold = corner_timing(timing_logs[corner])
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["route_violations"] = route_violations(route_metrics)

    powers = corner_powers(power_report)
    for corner in CORNERS:
        if corner not in powers:
            raise FlowError(f"the flow's power report has no corner {corner}")
        result[f"power_{corner}_nw"] = powers[corner] * 1e9
    typical = corner_powers(typical_log)
    if sorted(typical) != ["typical", "typical_idle"]:
        raise FlowError("the typical session should print power tables of typical and typical_idle, "
                        f"not {', '.join(typical)}")
    result["power_tt_nw"] = typical["typical"] * 1e9
    result["power_tt_idle_nw"] = typical["typical_idle"] * 1e9

    result["cells"] = int(metric(final_metrics, "finish__design__instance__count__stdcell"))
    result["area_um2"] = metric(final_metrics, "finish__design__instance__area__stdcell")
    return result


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# Running the flow

def run(command, log, cwd, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode} (log {log}):\n{tail}")
    return log.read_text(errors="replace")


def flow_variables(make, names, env, cwd):
    done = subprocess.run(make + [f"print-{name}" for name in names], cwd=cwd, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow's make could not read the configuration:\n{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's configuration leaves {name} empty")
    return values


def one_file(listing, name):
    files = listing.split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} should name one Liberty file, not {listing!r}")
    return files[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")),
                        help="folder for the flow's run (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not on PATH: {', '.join(missing)}")
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts (no Makefile)")
        if not os.environ.get("PDK_ROOT"):
            raise FlowError("PDK_ROOT is not set")

        # The flow's folders live under WORK_HOME, away from $FLOW_HOME and the repository.
        work = args.work.resolve() / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # The flow's tools get a home of their own in the run folder, so KLayout and Qt write their settings there
        # (with HOME empty KLayout wrote to /.klayout) and no user's own KLayout macros reach the run.
        home = work / "home"
        runtime = work / "runtime"
        home.mkdir()
        runtime.mkdir(mode=0o700)
        env = dict(os.environ, FLOW_HOME=str(flow_home), HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
        make = ["make", "--no-print-directory", f"--file={flow_home / 'Makefile'}",
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]

        variables = flow_variables(
            make, ("SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"),
            env, work)
        liberty = {"slow": one_file(variables["SLOW_LIB_FILES"], "SLOW_LIB_FILES"),
                   "fast": one_file(variables["FAST_LIB_FILES"], "FAST_LIB_FILES"),
                   "typical": one_file(variables["LIB_FILES"], "LIB_FILES")}
        results = Path(variables["RESULTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        reports = Path(variables["REPORTS_DIR"])

        run(make + ["finish"], work / "flow.log", work, env)

        # Routed design, one corner loaded at a time
        sessions = {}
        for corner in CORNERS + ("typical",):
            session_env = dict(env, FLOW_LIBERTY=liberty[corner], FLOW_ODB=str(results / "6_final.odb"),
                               FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC), FLOW_CORNER=corner)
            sessions[corner] = run(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit",
                                    str(TIMING)], work / f"timing_{corner}.log", work, session_env)

        power_report = reports / "6_finish.rpt"
        if not power_report.is_file():
            raise FlowError(f"no final report {power_report}")
        result = figures({corner: sessions[corner] for corner in CORNERS},
                         power_report.read_text(errors="replace"),
                         load_metrics(logs / "5_2_route.json"), load_metrics(logs / "6_report.json"),
                         sessions["typical"])
    except FlowError as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 2

    print_figures(result)
    print(f"flow: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
