"""Result parsing and failure paths of the logic bench (scripts/logic_bench.py)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402


# Result lines

def test_result_known_answer():
    text = "FAIL case 3 op-amp A: final code 100000, nearest 011111 (31)\nfailures = 17\n"
    assert logic_bench.result(text, "failures") == 17
    assert logic_bench.result("checks 36\nreset_unknowns = 0\n", "reset_unknowns") == 0


def test_result_reads_its_own_name_only():
    text = "reset_unknowns = 4\nfailures = 2\n"
    assert logic_bench.result(text, "failures") == 2
    assert logic_bench.result(text, "reset_unknowns") == 4


@pytest.mark.parametrize("text", [
    "",
    "periods differing 0\n",
    "failure = 0\n",
])
def test_result_missing_fails(text):
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.result(text, "failures")


@pytest.mark.parametrize("text", [
    "failures = x\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures =\n",
    "failures 3\n",
    "failures = 3 periods\n",
])
def test_result_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.result(text, "failures")


def test_result_repeated_fails():
    with pytest.raises(logic_bench.BenchError, match="expected one"):
        logic_bench.result("failures = 0\nfailures = 0\n", "failures")


# Whole script with stand-in tools

def fake_tools(folder, search_output, reset_output, compile_status=0):
    """iverilog and vvp stand-ins that print the given bench output."""
    folder.mkdir(exist_ok=True)
    (folder / "iverilog").write_text(f"#!/bin/sh\necho 'syntax error' >&2\nexit {compile_status}\n")
    (folder / "vvp").write_text(
        "#!/bin/sh\n"
        'case "$2" in\n'
        f"  *search*) printf '%s' '{search_output}' ;;\n"
        f"  *) printf '%s' '{reset_output}' ;;\n"
        "esac\n")
    for name in ("iverilog", "vvp"):
        (folder / name).chmod(0o755)
    return f"{folder}{os.pathsep}/bin{os.pathsep}/usr/bin"


def run_main(tmp_path, monkeypatch, path, capsys):
    monkeypatch.setenv("PATH", path)
    work = tmp_path / "run"
    work.mkdir()
    status = logic_bench.main(["--dir", str(work)])
    return status, capsys.readouterr()


def test_main_known_answer(tmp_path, monkeypatch, capsys):
    path = fake_tools(tmp_path / "bin", "FAIL case 1 period 5: got\noff_nearest_codes = 7\nfailures = 3\n",
                      "checks 36\nreset_unknowns = 2\n")
    status, out = run_main(tmp_path, monkeypatch, path, capsys)
    assert status == 0
    lines = out.out.splitlines()
    assert "failures = 3" in lines and "reset_unknowns = 2" in lines and "off_nearest_codes = 7" in lines
    assert "FAIL case 1 period 5: got" in lines


@pytest.mark.parametrize("search,reset", [
    ("periods differing 0\noff_nearest_codes = 0\n", "reset_unknowns = 0\n"),
    ("failures = 0\n", ""),
    ("off_nearest_codes = 0\n", "reset_unknowns = 0\n"),
    ("failures = many\noff_nearest_codes = 0\n", "reset_unknowns = 0\n"),
    ("failures = 0\noff_nearest_codes = 0\n", "reset_unknowns = 0.5\n"),
])
def test_main_missing_or_garbled_output_fails(tmp_path, monkeypatch, capsys, search, reset):
    path = fake_tools(tmp_path / "bin", search, reset)
    status, out = run_main(tmp_path, monkeypatch, path, capsys)
    assert status != 0
    assert "logic_bench:" in out.err
    assert " = " not in out.out


def test_main_compile_error_fails(tmp_path, monkeypatch, capsys):
    path = fake_tools(tmp_path / "bin", "failures = 0\n", "reset_unknowns = 0\n", compile_status=2)
    status, out = run_main(tmp_path, monkeypatch, path, capsys)
    assert status != 0
    assert "iverilog" in out.err and "syntax error" in out.err


def test_main_missing_tool_fails(tmp_path, monkeypatch, capsys):
    status, out = run_main(tmp_path, monkeypatch, str(tmp_path / "empty"), capsys)
    assert status != 0
    assert "iverilog not found" in out.err


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
    assert "no run folder" in capsys.readouterr().err


# Whole script with Icarus

def test_broken_rtl_fails(tmp_path, capsys):
    broken = tmp_path / "rb_cal.sv"
    broken.write_text("module rb_cal(input logic clk;\nendmodule\n")
    status = logic_bench.main(["--dir", str(tmp_path), "--rtl", str(broken)])
    assert status != 0
    assert "iverilog on tb_rb_cal_search.sv exited" in capsys.readouterr().err


def test_real_benches_run(tmp_path, capsys):
    assert logic_bench.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "periods differing 0" in lines
    assert "reset_unknowns = 0" in lines and "failures = 0" in lines
    assert sum(line.startswith("failures = ") for line in lines) == 1
