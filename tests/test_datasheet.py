import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

ROWS = {
    "offset_a": {"name": "offset_a", "figure": "filter.vos_a_mv", "max": 0.6, "unit": "mV", "about": "Residual A"},
    "offset_a_mismatch": {"name": "offset_a_mismatch", "figure": "filter.vos_a_mv", "max": 0.6, "unit": "mV",
                          "samples": 8, "about": "Residual A, samples"},
    "corner_freq": {"name": "corner_freq", "figure": "model.f3db_hz", "min": 240, "max": 260, "unit": "Hz",
                    "about": "Corner"},
}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual A | at most 0.6 | 0.13 | mV | tt | 0.01 | 0.13 | met on the schematic |
| Residual A, samples | at most 0.6 | 0.15 | mV | tt sample 5 | 0.02 | 0.15 | met on the schematic |
| Corner | at least 240, at most 260 | 262 | Hz | ff_hot | 250 | 262 | missed |
"""
VALUES = """row,where,value,unit,netlist
offset_a,tt,0.1343,mV,schematic
offset_a,ss_cold,0.0134,mV,schematic
offset_a,ff_hot,0.1192,mV,schematic
offset_a_mismatch,tt sample 1,0.05,mV,schematic
offset_a_mismatch,tt sample 5,-0.1523,mV,schematic
corner_freq,tt,250.7,Hz,schematic
corner_freq,ss_cold,249.9,Hz,schematic
corner_freq,ff_hot,262.0,Hz,schematic
"""


def test_results_table_puts_each_corner_in_its_column(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    lines = datasheet.results_table(ROWS, datasheet.read_values(tmp_path / "values.csv"),
                                    datasheet.read_status(tmp_path / "table.md"))
    assert lines[2] == ("| offset_a (mV) | at most 0.6 | 0.1343 | 0.0134 | 0.1192 | met | "
                        f"{datasheet.SOURCES['filter']} |")
    assert lines[3].startswith("| offset_a_mismatch, worst of 8 samples at tt (mV) | at most 0.6 | -0.1523 |  |  |")
    assert lines[4] == "| corner_freq (Hz) | at least 240, at most 260 | 250.7 | 249.9 | 262 | missed | model |"


def test_unknown_bench_and_missing_row_fail(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    values = datasheet.read_values(tmp_path / "values.csv")
    status = datasheet.read_status(tmp_path / "table.md")
    odd = dict(ROWS, odd={"name": "odd", "figure": "nokit.figure", "about": "Residual A"})
    with pytest.raises(datasheet.DatasheetError, match="bench nokit"):
        datasheet.results_table(odd, values, status)
    lost = dict(ROWS, lost={"name": "lost", "figure": "filter.x", "about": "Not in the table"})
    with pytest.raises(datasheet.DatasheetError, match="no row 'Not in the table'"):
        datasheet.results_table(lost, values, status)


@pytest.mark.parametrize("text, says", [
    ("row,where\noffset_a,tt\n", "must name row, where and value"),
    ("row,where,value\noffset_a,tt,failed\n", "has value 'failed'"),
    ("row,where,value\n", "holds no values"),
])
def test_garbled_values_fail(tmp_path, text, says):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="run `make signoff`"):
        datasheet.read_values(tmp_path / "none.csv")


def test_garbled_status_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE + "| a stray row |\n")
    with pytest.raises(datasheet.DatasheetError, match="eight cells"):
        datasheet.read_status(tmp_path / "table.md")


def test_mismatch_record_figures(tmp_path):
    record = tmp_path / "mismatch.md"
    record.write_text("| samples run | 100 of 100 |\n| worst residual after trim | 0.187 mV (sample 45), limit 0.6 mV |\n"
                      "| offset before trim, mean | -0.802 mV |\n| offset before trim, sigma | 1.480 mV |\n")
    assert datasheet.record_figures(record) == {"samples": 100, "worst_mv": 0.187, "mean_mv": -0.802,
                                                 "sigma_mv": 1.48}
    record.write_text("| samples run | 100 of 100 |\n")
    with pytest.raises(datasheet.DatasheetError, match="worst_mv"):
        datasheet.record_figures(record)


def test_curve_tables(tmp_path):
    table = tmp_path / "step.txt"
    table.write_text("period transistor_mv model_mv\n-1 0.0 0.1\n0 1.5 1.4\n1 20.0 19.5\n")
    curve = datasheet.read_table_file(table, ["period", "transistor_mv", "model_mv"])
    assert curve["transistor_mv"] == [0.0, 1.5, 20.0] and curve["model_mv"] == [0.1, 1.4, 19.5]
    with pytest.raises(datasheet.DatasheetError, match="must name"):
        datasheet.read_table_file(table, ["frequency_hz", "gain_db"])
    table.write_text("period transistor_mv model_mv\n-1 0.0 x\n0 1.5 1.4\n")
    with pytest.raises(datasheet.DatasheetError, match="model_mv reads 'x'"):
        datasheet.read_table_file(table, ["period", "transistor_mv", "model_mv"])


def test_command_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_slack_slow_ns = 97.7\npower_tt_idle_nw = 98.4\nsome note\n")
    figures = datasheet.command_figures(log)
    assert figures == {"setup_slack_slow_ns": 97.7, "power_tt_idle_nw": 98.4}
    with pytest.raises(datasheet.DatasheetError, match="has no cells"):
        datasheet.need(figures, ["power_tt_idle_nw", "cells"], "the flow's log")
    log.write_text("cells = many\n")
    with pytest.raises(datasheet.DatasheetError, match="cells reads 'many'"):
        datasheet.command_figures(log)


def test_status_words():
    assert datasheet.verdict_word("met on the schematic") == "met"
    assert datasheet.verdict_word("missed on the schematic (stretch)") == "missed (stretch)"
    assert datasheet.verdict_word("met") == "met"
    with pytest.raises(datasheet.DatasheetError, match="does not know"):
        datasheet.verdict_word("passed somehow")


def test_pending_rows_keep_their_order_and_reasons(tmp_path):
    (tmp_path / "pending").write_text("# open items\n\nzeta_row     second reason, with words\n"
                                      "rb:spec:alpha  first reason\n")
    assert datasheet.read_pending(tmp_path / "pending") == [("zeta_row", "second reason, with words"),
                                                            ("rb:spec:alpha", "first reason")]
    (tmp_path / "empty").write_text("# nothing open\n")
    assert datasheet.read_pending(tmp_path / "empty") == []


@pytest.mark.parametrize("text", ["lonely_key\n", "bad/key a reason\n"])
def test_garbled_or_missing_pending_fails(tmp_path, text):
    (tmp_path / "pending").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(tmp_path / "pending")
    with pytest.raises(datasheet.DatasheetError, match="no open-items list"):
        datasheet.read_pending(tmp_path / "absent")


def test_modes_table_puts_each_mode_in_its_column():
    names = {"corner_freq": 250.7, "corner_freq_sleep": 39.9, "function": 1.41, "function_sleep": 1.17,
             "power": 3.41, "power_sleep": 1.79, "calibration_time": 220.3, "recalibration_time_wake": 220.4,
             "recalibration_time_sleep": 232.4}
    lines = datasheet.modes_table({name: {"tt": value} for name, value in names.items()})
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ")[1:] for line in lines if line.startswith("| ")}
    assert rows["-3 dB corner at tt (model)"] == ["250.7 Hz", "39.9 Hz |"]
    assert rows["analog power at tt"] == ["3.41 uW", "1.79 uW |"]
    assert rows["wait after done rises before vout is used (100 fclk periods)"] == ["3.1 ms", "18.3 ms |"]
    assert rows[next(key for key in rows if key.startswith("clk periods"))] == ["220.3 and 220.4", "232.4 |"]


@pytest.mark.parametrize("text, revision", [("a9be4ba\n", "a9be4ba"), ("a9be4ba-dirty\n", "a9be4ba-dirty")])
def test_revision_of_the_run(tmp_path, text, revision):
    path = tmp_path / "revision"
    path.write_text(text)
    assert datasheet.read_revision(path) == revision


@pytest.mark.parametrize("text", ["", "fatal: not a git repository\n", "a9be4ba extra\n"])
def test_garbled_or_missing_revision_fails(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.read_revision(tmp_path / "revision")
    (tmp_path / "revision").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="not a git revision"):
        datasheet.read_revision(tmp_path / "revision")


def test_plots_are_written(tmp_path):
    step = {"period": [-1.0, 0.0, 1.0, 2.0], "transistor_mv": [0.0, 1.5, 20.0, 60.0],
            "model_mv": [0.1, 1.4, 19.5, 59.0]}
    response = {"frequency_hz": [10.0, 250.0, 1000.0, 5000.0], "gain_db": [0.0, -3.0, -24.4, -50.0]}
    datasheet.plot_step(step, tmp_path / "step.png")
    datasheet.plot_response(response, tmp_path / "response.png")
    for name in ("step.png", "response.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(datasheet.DatasheetError, match="does not reach 1000 Hz"):
        datasheet.plot_response({"frequency_hz": [10.0, 500.0], "gain_db": [0.0, -10.0]}, tmp_path / "short.png")
