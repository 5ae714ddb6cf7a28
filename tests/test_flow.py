import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow.py"
FINISH = Path(__file__).resolve().parent / "cases" / "flow_finish.rpt"

POWER_TABLE = """Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.82e-08   6.33e-10   6.83e-07   7.22e-07  45.8%
----------------------------------------------------------------
Total                  6.36e-08   1.82e-08   1.49e-06   {total} 100.0%
                           4.0%       1.2%      94.8%
"""


def timing_log(setup, hold, endpoints=98):
    return (f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\ntimed_endpoints = {endpoints}\n"
            "Startpoint: stage[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            "Path Type: min\n             0.8784   slack (MET)\n")


def power_report(**totals):
    return "".join(POWER_TABLE.format(corner=corner, total=total) for corner, total in totals.items())


ROUTE = {"detailedroute__route__drc_errors__iter:0": 86, "detailedroute__route__drc_errors": 0}
FINAL = {"finish__design__instance__count__stdcell": 332, "finish__design__instance__area__stdcell": 2304.71}


def all_figures(slow=(97.7439, 0.8784), fast=(99.2516, 0.2830), report=None, route=ROUTE, final=FINAL,
                typical=None):
    return flow.figures({"slow": timing_log(*slow), "fast": timing_log(*fast)},
                        FINISH.read_text() if report is None else report, route, final,
                        power_report(typical="1.0527e-07", typical_idle="9.8408e-08") if typical is None else typical)


def test_known_report():
    result = all_figures()
    assert result["setup_slack_slow_ns"] == 97.7439
    assert result["hold_slack_slow_ns"] == 0.8784
    assert result["setup_slack_fast_ns"] == 99.2516
    assert result["hold_slack_fast_ns"] == 0.2830
    assert result["route_violations"] == 0
    assert result["power_slow_nw"] == pytest.approx(1570.0)
    assert result["power_fast_nw"] == pytest.approx(238.0)
    assert result["power_tt_nw"] == pytest.approx(105.27)
    assert result["power_tt_idle_nw"] == pytest.approx(98.408)
    assert result["cells"] == 332 and result["area_um2"] == 2304.71


def test_slow_and_fast_stay_apart_in_both_orders():
    one = all_figures(slow=(12.5, 0.31), fast=(20.25, -0.05))
    assert (one["setup_slack_slow_ns"], one["hold_slack_slow_ns"]) == (12.5, 0.31)
    assert (one["setup_slack_fast_ns"], one["hold_slack_fast_ns"]) == (20.25, -0.05)
    other = all_figures(slow=(20.25, -0.05), fast=(12.5, 0.31))
    assert (other["setup_slack_slow_ns"], other["hold_slack_slow_ns"]) == (20.25, -0.05)
    assert (other["setup_slack_fast_ns"], other["hold_slack_fast_ns"]) == (12.5, 0.31)


def test_power_tables_in_either_order():
    assert flow.corner_powers(power_report(slow="1.57e-06", fast="2.38e-07")) == \
        {"slow": pytest.approx(1.57e-6), "fast": pytest.approx(2.38e-7)}
    assert flow.corner_powers(power_report(fast="1.57e-06", slow="2.38e-07")) == \
        {"fast": pytest.approx(1.57e-6), "slow": pytest.approx(2.38e-7)}


def test_path_corner_lines_are_not_power_tables():
    # The case's timing path names corner fast before the power tables of slow and fast.
    assert FINISH.read_text().index("Corner: fast") < FINISH.read_text().index("Corner: slow")
    assert flow.corner_powers(FINISH.read_text())["fast"] == pytest.approx(2.38e-7)


def test_negative_slack_is_printed_as_it_is():
    result = all_figures(slow=(-1.25, -0.5))
    assert result["setup_slack_slow_ns"] == -1.25 and result["hold_slack_slow_ns"] == -0.5


def test_last_printed_slack_counts():
    text = timing_log(97.7, 0.88) + "setup_slack_ns = 3.5\n"
    assert flow.corner_timing(text) == (3.5, 0.88)


def test_route_violations_are_counted():
    assert all_figures(route={"detailedroute__route__drc_errors": 7})["route_violations"] == 7


@pytest.mark.parametrize("log, message", [
    ("hold_slack_ns = 0.2\ntimed_endpoints = 98\n", "setup_slack_ns"),
    ("setup_slack_ns = 1.0\ntimed_endpoints = 98\n", "hold_slack_ns"),
    ("setup_slack_ns = INF\nhold_slack_ns = 0.2\ntimed_endpoints = 98\n", "setup_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = nan\ntimed_endpoints = 98\n", "hold_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2ns\ntimed_endpoints = 98\n", "hold_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\n", "timed_endpoints"),
    (timing_log(1.0, 0.2, endpoints=0), "no endpoint"),
    ("", "timed_endpoints"),
])
def test_garbled_timing_log_fails(log, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_timing(log)


def test_missing_fast_power_fails():
    with pytest.raises(flow.FlowError, match="no corner fast"):
        all_figures(report=power_report(slow="1.57e-06"))


@pytest.mark.parametrize("report, message", [
    ("", "no power table"),
    (FINISH.read_text().replace("Total                  9.32e-08", "Sum                    9.32e-08"),
     "corner fast has no Total"),
    (power_report(slow="1.57e-06", fast="n/a"), "total power of corner fast"),
    (power_report(slow="1.57e-06", fast="2.38e-07") + power_report(slow="1.6e-06"), "two tables of corner slow"),
])
def test_garbled_power_report_fails(report, message):
    with pytest.raises(flow.FlowError, match=message):
        all_figures(report=report)


@pytest.mark.parametrize("tables", [{"typical": "1.0e-07"}, {"typical_idle": "1.0e-07"},
                                    {"slow": "1.0e-07", "typical_idle": "9.0e-08"}])
def test_typical_session_needs_both_typical_tables(tables):
    with pytest.raises(flow.FlowError, match="typical and typical_idle"):
        all_figures(typical=power_report(**tables))


def test_typical_tables_in_either_order():
    result = all_figures(typical=power_report(typical_idle="9.8408e-08", typical="1.0527e-07"))
    assert result["power_tt_nw"] == pytest.approx(105.27)
    assert result["power_tt_idle_nw"] == pytest.approx(98.408)


@pytest.mark.parametrize("route, final, message", [
    ({}, FINAL, "drc_errors"),
    ({"detailedroute__route__drc_errors": "many"}, FINAL, "drc_errors"),
    ({"detailedroute__route__drc_errors": -1}, FINAL, "violation count"),
    ({"detailedroute__route__drc_errors": 2.5}, FINAL, "violation count"),
    (ROUTE, {"finish__design__instance__count__stdcell": 332}, "area__stdcell"),
    (ROUTE, {"finish__design__instance__area__stdcell": 2304.71, "finish__design__instance__count__stdcell": None},
     "count__stdcell"),
])
def test_missing_or_garbled_metrics_fail(route, final, message):
    with pytest.raises(flow.FlowError, match=message):
        all_figures(route=route, final=final)


def test_metrics_file_must_be_json(tmp_path):
    with pytest.raises(flow.FlowError, match="no metrics"):
        flow.load_metrics(tmp_path / "5_2_route.json")
    (tmp_path / "cut.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.load_metrics(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text(json.dumps([0]))
    with pytest.raises(flow.FlowError, match="not a table"):
        flow.load_metrics(tmp_path / "list.json")


def test_printed_figures(capsys):
    flow.print_figures({"setup_slack_slow_ns": 97.74394, "route_violations": 0})
    assert capsys.readouterr().out == "setup_slack_slow_ns = 97.7439\nroute_violations = 0\n"


def test_command_fails_without_its_tools(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT, "--work", tmp_path], capture_output=True, text=True, env=env)
    assert done.returncode != 0 and "not on PATH" in done.stderr
    assert done.stdout == ""


def test_command_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    for tool in flow.TOOLS:
        (tmp_path / tool).write_text("#!/bin/sh\nexit 0\n")
        (tmp_path / tool).chmod(0o755)
    env["PATH"] = f"{tmp_path}{os.pathsep}{env['PATH']}"
    done = subprocess.run([sys.executable, SCRIPT, "--work", tmp_path / "run"], capture_output=True, text=True,
                          env=env)
    assert done.returncode != 0 and "FLOW_HOME" in done.stderr
    assert done.stdout == ""


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run([sys.executable, "-c", "print('step log'); raise SystemExit(3)"], tmp_path / "step.log", tmp_path,
                 dict(os.environ))
    assert "step log" in (tmp_path / "step.log").read_text()


# Constraints against the ports of rb_cal

def rb_cal_ports():
    """{name: direction} from the port list of rtl/rb_cal.sv, one port a line."""
    text = (ROOT / "rtl" / "rb_cal.sv").read_text()
    header = text[text.index("module rb_cal ("):text.index(");", text.index("module rb_cal ("))]
    return {name: direction for direction, name in
            re.findall(r"(?m)^\s*(input|output)\s+logic(?:\s*\[[^]]*\])?\s+(\w+)", header)}


def sdc_lines():
    return [line.strip() for line in (ROOT / "flow" / "rb_cal.sdc").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def test_ports_are_read():
    ports = rb_cal_ports()
    assert [name for name, direction in ports.items() if direction == "input"] == ["clk", "rst_n", "sleep", "cmp"]
    assert "mode" in ports and "fclk" in ports and ports["trim_a"] == "output"


def test_every_input_has_a_delay():
    delayed = " ".join(line for line in sdc_lines() if line.startswith("set_input_delay"))
    for name, direction in rb_cal_ports().items():
        if direction == "input" and name != "clk":
            assert re.search(rf"\b{name}\b", delayed), name


def test_sleep_is_asynchronous_like_rst_n():
    for command in ("set_max_delay -ignore_clock_latency 100 -from", "set_false_path -hold -from"):
        lines = [line for line in sdc_lines() if line.startswith(command)]
        assert any("rst_n" in line and "sleep" in line for line in lines), command


def test_fclk_is_an_output_bounded_from_its_launching_edge():
    lines = sdc_lines()
    assert "set_max_delay 100 -to [get_ports fclk]" in lines
    assert "set_output_delay -clock clk -max 0 [get_ports fclk]" in lines
    assert not any(line.startswith("create_generated_clock") for line in lines)
