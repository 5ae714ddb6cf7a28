import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import step_error  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMES = model_bench.SETTLE_TIMES


# results printed by the runs

def test_figures_take_the_last_value_of_each_name():
    text = "gain_a_db = 70\nnoise\n  gain_a_db           =  8.3e+01\nugf_a_hz = 1.5e5\n"
    assert model_bench.figures(text, ("gain_a_db", "ugf_a_hz"), "opamp_ac") == {"gain_a_db": 83.0, "ugf_a_hz": 1.5e5}


@pytest.mark.parametrize("text, message", [
    ("gain_a_db = 83\n", "printed no ugf_a_hz"),
    ("gain_a_db = 83\nugf_a_hz = fast\n", "ugf_a_hz reads 'fast'"),
    ("gain_a_db = nan\nugf_a_hz = 1e5\n", "gain_a_db reads 'nan'"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(model_bench.BenchError, match=re.escape(message)):
        model_bench.figures(text, ("gain_a_db", "ugf_a_hz"), "opamp_ac")


# summing-node capacitance

def test_summing_node_takes_the_gate_and_the_wire_in_unit_cells():
    assert model_bench.summing_node_units(146.0, 5.0, 500.0, 5) == pytest.approx(1.51)
    assert model_bench.summing_node_units(146.0, 5.0, 1000.0, 5) == pytest.approx(0.755)
    assert model_bench.summing_node_units(3000.0, 5.0, 500.0, 5) == pytest.approx(30.05)


@pytest.mark.parametrize("gate, wire, cin", [(0.0, 5.0, 500.0), (146.0, 5.0, -500.0), (-146.0, 5.0, 500.0)])
def test_summing_node_without_a_positive_capacitance_fails(gate, wire, cin):
    with pytest.raises(model_bench.BenchError, match="summing node"):
        model_bench.summing_node_units(gate, wire, cin, 5)


def test_wire_load_is_read_from_rb_biquad():
    text = (ROOT / "circuits" / "rb_biquad.spice").read_text()
    assert model_bench.wire_ff(text, "sa") == 5.0
    assert model_bench.wire_ff("cw_sa sa vss 5f\ncw_sb sb vss 12.5f\n", "sb") == 12.5


@pytest.mark.parametrize("text, message", [
    ("cw_sb sb vss 5f\n", "no single wire load 'cw_sa"),
    ("cw_sa sa vss 5f\ncw_sa sa vss 6f\n", "no single wire load 'cw_sa"),
    ("cw_sa sa vss 5p\n", "reads '5p'"),
])
def test_missing_or_garbled_wire_load_fails(text, message):
    with pytest.raises(model_bench.BenchError, match=re.escape(message)):
        model_bench.wire_ff(text, "sa")


# slewing and settling

def step_run(fall=0.1e6, rise=0.08e6, tau_down=1e-6, tau_back=1e-6, kick=3.6):
    """The step run's two outputs: the slewing integrator steps 400 mV down and back at the given rates after a
    kick the wrong way, and the other one steps 17 mV down and back, each time kicking 3.6 times the step the wrong
    way and settling with its own time constant."""
    time = np.arange(0, TIMES["tstop"], 10e-9)
    slewing = np.full_like(time, 0.9)
    steps = ((TIMES["tdown"], TIMES["tup"], fall, 0.5), (TIMES["tup"], TIMES["tsmall"], rise, 0.9))
    for start, end, rate, target in steps:
        inside = (time >= start) & (time < end)
        origin = 0.9 if target == 0.5 else 0.5
        direction = math.copysign(1, target - origin)
        moved = origin - direction * 0.2 + direction * rate * (time[inside] - start)
        slewing[inside] = np.where(direction * (moved - target) < 0, moved, target)
    integrating = np.full_like(time, 0.9)
    for start, end, tau, swing in ((TIMES["tsmall"], TIMES["tback"], tau_down, -17e-3),
                                   (TIMES["tback"], TIMES["tstop"], tau_back, 17e-3)):
        inside = (time >= start) & (time < end)
        origin = 0.9 if swing < 0 else 0.9 - 17e-3
        integrating[inside] = origin + swing - (1 + kick) * swing * np.exp(-(time[inside] - start) / tau)
    return {"time": time, "v(out_s)": slewing, "v(out_i)": integrating}


def test_slew_rates_are_read_in_each_direction():
    found = model_bench.step_run_figures(step_run(fall=0.1e6, rise=0.08e6))
    assert found["slew_fall"] == pytest.approx(0.1e6, rel=1e-3)
    assert found["slew_rise"] == pytest.approx(0.08e6, rel=1e-3)
    swapped = model_bench.step_run_figures(step_run(fall=0.08e6, rise=0.1e6))
    assert swapped["slew_fall"] == pytest.approx(0.08e6, rel=1e-3)
    assert swapped["slew_rise"] == pytest.approx(0.1e6, rel=1e-3)


@pytest.mark.parametrize("down, back", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_settling_time_is_the_slower_step_from_its_kick(down, back):
    found = model_bench.step_run_figures(step_run(tau_down=down, tau_back=back))
    # the error starts at 4.6 times the step and must fall to 0.1% of it
    assert found["settle_time"] == pytest.approx(max(down, back) * math.log(4.6 / 1e-3), rel=2e-3)


def test_settling_time_counts_a_late_overshoot():
    time = np.arange(0, 40e-6, 10e-9)
    wave = np.where(time < 10e-6, 0.0, 0.01)
    wave = wave + np.where((time > 14e-6) & (time < 15e-6), 0.0002, 0.0)
    assert model_bench.settling_time(time, wave, 10e-6, 40e-6) == pytest.approx(5e-6, abs=2e-8)


def test_output_that_never_settles_fails():
    time = np.arange(0, 40e-6, 10e-9)
    wave = np.where(time < 10e-6, 0.0, 0.01 + 0.001 * np.sin(time / 1e-6))
    with pytest.raises(model_bench.BenchError, match="never settles"):
        model_bench.settling_time(time, wave, 10e-6, 40e-6)


def test_a_step_too_small_to_slew_fails():
    waves = step_run()
    waves["v(out_s)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(model_bench.BenchError, match="too little to slew"):
        model_bench.step_run_figures(waves)


# model against transistors

def samples(shift=0.0, level=0.0):
    before, after, latency = step_error.BEFORE, step_error.AFTER, step_error.LATENCY
    inputs = np.r_[np.zeros(before), 0.2 * np.ones(after + latency)]
    index = np.arange(before + after + latency)
    outputs = 0.2 * (1 - np.exp(-index / 30.0)) * (index > before)
    return inputs, outputs + level, outputs + shift * (index > before + 40)


def test_model_equal_to_transistors_reads_zero():
    inputs, transistors, modelled = samples()
    assert model_bench.agreement(inputs, transistors, modelled)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_difference_is_read_as_a_share_of_the_step_either_way(shift):
    inputs, transistors, modelled = samples(shift=shift)
    assert model_bench.agreement(inputs, transistors, modelled)[0] == pytest.approx(0.5, rel=1e-9)
    assert model_bench.agreement(inputs, modelled, transistors)[0] == pytest.approx(0.5, rel=1e-9)


def test_each_response_is_referred_to_its_own_level_before_the_step():
    inputs, transistors, modelled = samples(level=0.9)
    assert model_bench.agreement(inputs, transistors, modelled)[0] == pytest.approx(0.0, abs=1e-9)


def test_short_or_flat_comparisons_fail():
    inputs, transistors, modelled = samples()
    with pytest.raises(model_bench.BenchError, match="need 217 samples"):
        model_bench.agreement(inputs[:-1], transistors[:-1], modelled)
    with pytest.raises(model_bench.BenchError, match="too little to compare"):
        model_bench.agreement(np.zeros_like(inputs), transistors, modelled)


# decks

def test_loop_gain_bench_gets_the_corner_the_netlist_and_the_code():
    deck = model_bench.opamp_ac(model_bench.compose(model_bench.bench_text("opamp_ac.sp"), "H.spice", "N.spice"), 29)
    assert '.include "H.spice"\n.include "N.spice"\n' in deck
    assert "../circuits" not in deck
    # the bench's own loads lie beside it, and every include of the deck must name a file that is there
    assert f'.include "{ROOT / "benches" / "loads.inc"}"' in deck
    for name in re.findall(r'(?m)^\.include "?([^"\n]+)"?$', deck):
        assert name in ("H.spice", "N.spice") or Path(name).is_file(), name
    # 29 is 011101, bit 5 first
    assert re.findall(r"(?m)^rt\d (\w+) t\d 1k$", deck) == ["lo", "hi", "hi", "hi", "lo", "hi"]


def test_mid_code_leaves_the_loop_gain_bench_as_it_is():
    text = (ROOT / "benches" / "opamp_ac.sp").read_text()
    assert model_bench.opamp_ac(text, 32) == text


def test_filter_deck_carries_rb_biquad_without_its_includes():
    deck = model_bench.compose(model_bench.bench_text("model_filter.sp"), "H.spice", "N.spice")
    assert ".subckt rb_biquad" in deck
    assert not re.search(r"(?m)^\.include (rb_|\.\./)", deck)
    assert model_bench.preset(deck, ["code_a", "code_b"], 40).count(".param code_a=40\n") == 1


@pytest.mark.parametrize("text, message", [
    ("* title\n.include ../circuits/rb_other.spice\n", "includes rb_other"),
    ("* title\nv1 a 0 1\n", "includes no circuits"),
])
def test_deck_with_other_circuits_fails(text, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.compose(text, "H.spice", "N.spice")


def test_deck_without_its_code_line_fails():
    with pytest.raises(model_bench.BenchError, match="'.param code=N'"):
        model_bench.preset("* title\n.param other=1\n", ["code"], 29)
    with pytest.raises(model_bench.BenchError, match="trim bits"):
        model_bench.opamp_ac("* title\nrt5 hi t5 1k\n", 29)


# the bench as signoff runs it

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder with the corner's files, and an ngspice on PATH that prints what the test puts in place."""
    folder = tmp_path / "run"
    folder.mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((ROOT / "circuits" / "rb_caps.spice").read_text())
    for name, path in (("DIR", folder), ("HEADER", header), ("NETLIST", netlist)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text('#!/bin/sh\ncase "$2" in\n'
                                  f'  opamp_ac.sp) cat "{tmp_path}/opamp_ac.log" ;;\n'
                                  f'  model_settle.sp) [ ! -f "{tmp_path}/settle.txt" ] || '
                                  f'cp "{tmp_path}/settle.txt" model_settle_wave.txt ;;\n'
                                  'esac\n'
                                  f'exit $(cat "{tmp_path}/status")\n')
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{Path(sys.executable).parent}:/usr/bin:/bin")
    (tmp_path / "status").write_text("0\n")
    return tmp_path


def run_bench(capsys):
    status = model_bench.main([])
    return status, capsys.readouterr()


def test_failed_simulation_fails_the_bench(signoff_run, capsys):
    (signoff_run / "opamp_ac.log").write_text("Error: no such vector\n")
    status, printed = run_bench(capsys)
    assert status == 2
    assert "ngspice failed on opamp_ac.sp" in printed.err
    assert " = " not in printed.out


def test_ngspice_exit_code_fails_the_bench(signoff_run, capsys):
    (signoff_run / "opamp_ac.log").write_text((CASES / "model_opamp_ac.log").read_text())
    (signoff_run / "status").write_text("1\n")
    status, printed = run_bench(capsys)
    assert status == 2
    assert "exit 1" in printed.err


@pytest.mark.parametrize("log, message", [
    ((CASES / "model_opamp_ac_garbled.log").read_text(), "printed ugf_b_hz reads '1.80e+05kHz'"),
    ("", "printed no gain_a_db"),
    ((CASES / "model_opamp_ac.log").read_text().replace("cgate_b_ff", "cgate_bb_ff"), "printed no cgate_b_ff"),
])
def test_garbled_or_missing_loop_gain_result_fails(signoff_run, capsys, log, message):
    (signoff_run / "opamp_ac.log").write_text(log)
    status, printed = run_bench(capsys)
    assert status == 2
    assert message in printed.err


def test_garbled_step_run_fails(signoff_run, capsys):
    (signoff_run / "opamp_ac.log").write_text((CASES / "model_opamp_ac.log").read_text())
    (signoff_run / "settle.txt").write_text((CASES / "model_settle_garbled.txt").read_text())
    status, printed = run_bench(capsys)
    assert status == 2
    assert "model_settle_wave.txt:4: not a row of numbers" in printed.err


def test_missing_step_run_fails(signoff_run, capsys):
    (signoff_run / "opamp_ac.log").write_text((CASES / "model_opamp_ac.log").read_text())
    status, printed = run_bench(capsys)
    assert status == 2
    assert "no waveform file" in printed.err


def test_patched_rb_caps_without_cq_fails_before_any_run(signoff_run, capsys):
    Path(signoff_run / "cells.spice").write_text((CASES / "model_caps_no_cq.spice").read_text())
    status, printed = run_bench(capsys)
    assert status == 2
    assert "rb_caps: no cq" in printed.err


def test_bench_outside_signoff_needs_a_corner(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    status, printed = run_bench(capsys)
    assert status == 2
    assert "$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR not set" in printed.err


def test_missing_netlist_fails(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_run / "nothing.spice"))
    status, printed = run_bench(capsys)
    assert status == 2
    assert "no file" in printed.err


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "unknown corner 'nokit'"),
    (["--corner", "tt", "--vdd", "2.5"], "outside the supply range"),
    (["--corner", "ss", "--temp", "-40"], "outside the temperature range"),
    (["--corner", "ff", "--rc", "hot"], "unknown RC corner"),
])
def test_make_model_rejects_bad_conditions(arguments, message, capsys):
    assert model_bench.main(arguments) == 2
    assert message in capsys.readouterr().err
