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
BENCH_TEXT = model_bench.bench_text
PERIOD = 1 / 32768
T_STEP = 17.75 * PERIOD + 0.5e-6
# Made up for these tests, with a gain low enough that the corner shows which run the model took.
SLEEP_LOG = """vos_a_signed_mv = 0.2
vos_b_signed_mv = 0.2
cgate_a_ff = 150
cgate_b_ff = 160
cgate_b_hold_ff = 150
cin_ff = 500
gain_a_db = 46
ugf_a_hz = 9e4
gain_b_db = 40
ugf_b_hz = 8e4
"""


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


# The ports of the blocks as the sleep mode changes them.
BIQUAD_PORTS = ("vdd vss vin vout vcm iref fclk mode trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 "
                "trim_b3 trim_b2 trim_b1 trim_b0 rnd_a rnd_b fb_a cm_a fb_b cm_b sel_b latch_clk run cmp ph1 ph1b ph2 "
                "ph2b").split()
CAPS_PORTS = "cin_t cin_b cfb_t cfb_b c3_t c3_b cq_t cq_b cia_t cia_b cib_t cib_b cia_sleep_b cib_sleep_b vss".split()
BIAS_PORTS = "vdd vss iref vbn mode".split()
BIQUAD_TEXT = model_bench.BIQUAD.read_text()


def instances(text, cell):
    """Port to node of each instance of a cell in a deck, by instance name."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for words in (line.split() for line in text.split("\n")):
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            found[words[0]] = words[1:-1]
    return found


def test_filter_deck_runs_the_250_hz_mode_on_clk():
    deck = model_bench.bench_text("model_filter.sp")
    (nodes,) = instances(deck, "rb_biquad").values()
    assert len(nodes) == len(BIQUAD_PORTS)
    pins = dict(zip(BIQUAD_PORTS, nodes))
    assert pins["fclk"] == "clk"
    assert re.search(rf"(?m)^r\w+ low_src {pins['mode']} 1k$", deck)
    assert re.search(r"(?m)^vlow low_src 0 0$", deck)


def test_filter_deck_matches_rb_biquad():
    joined = re.sub(r"\n\+", " ", BIQUAD_TEXT)
    assert re.search(r"(?m)^\.subckt rb_biquad (.*)$", joined).group(1).split() == BIQUAD_PORTS


def test_settle_deck_hangs_the_switched_banks_on_vcm():
    deck = model_bench.bench_text("model_settle.sp")
    banks = instances(deck, "rb_caps")
    assert sorted(banks) == ["xcaps_i", "xcaps_s"]
    for nodes in banks.values():
        pins = dict(zip(CAPS_PORTS, nodes))
        assert len(nodes) == len(CAPS_PORTS)
        assert pins["cia_sleep_b"] == pins["cib_sleep_b"] == "vcm"
    assert dict(zip(CAPS_PORTS, banks["xcaps_i"]))["cia_t"] == "sum_i"
    biases = instances(deck, "rb_bias")
    assert sorted(biases) == ["xbias_i", "xbias_s"]
    for nodes in biases.values():
        assert len(nodes) == len(BIAS_PORTS)
        assert dict(zip(BIAS_PORTS, nodes))["mode"] == "0"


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
    netlist.write_text((CASES / "model_caps.spice").read_text())
    for name, path in (("DIR", folder), ("HEADER", header), ("NETLIST", netlist)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("RES", "typ"), ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text('#!/bin/sh\ncase "$2" in\n'
                                  f'  opamp_ac.sp) cat "{tmp_path}/opamp_ac.log" ;;\n'
                                  f'  model_settle.sp) [ ! -f "{tmp_path}/settle.txt" ] || '
                                  f'cp "{tmp_path}/settle.txt" model_settle_wave.txt ;;\n'
                                  f'  model_filter.sp) [ ! -f "{tmp_path}/filter.txt" ] || '
                                  f'{{ cp "{tmp_path}/filter.txt" model_filter_wave.txt; '
                                  f'echo "t_step = {T_STEP!r}"; }} ;;\n'
                                  f'  opamp_ac_sleep.sp) [ ! -f "{tmp_path}/opamp_ac_sleep.log" ] || '
                                  f'cat "{tmp_path}/opamp_ac_sleep.log" ;;\n'
                                  'esac\n'
                                  f'exit $(cat "{tmp_path}/status")\n')
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{Path(sys.executable).parent}:/usr/bin:/bin")
    (tmp_path / "status").write_text("0\n")
    return tmp_path


def run_bench(capsys, sleep=False):
    status = model_bench.main(["--sleep"] if sleep else [])
    return status, capsys.readouterr()


def write_table(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def filter_run(tmp_path):
    """What the filter run writes: clk from one period on with 20 ns edges, vin stepping 200 mV at T_STEP, and vout
    following a period later."""
    edges = np.arange(1, 222)[:, None] * PERIOD + np.array([0, 20e-9, PERIOD / 2, PERIOD / 2 + 20e-9])
    time = np.unique(np.r_[0.0, edges.ravel(), T_STEP - 0.5e-6, T_STEP + 0.5e-6])
    clock = np.interp(time % PERIOD, [0, 20e-9, PERIOD / 2, PERIOD / 2 + 20e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    clock[time < PERIOD] = 0.0
    vin = 0.9 + 0.2 * np.clip((time - T_STEP + 0.5e-6) / 1e-6, 0, 1)
    vout = 0.9 + 0.2 * (1 - np.exp(-np.clip(time - T_STEP - PERIOD, 0, None) / (30 * PERIOD)))
    write_table(tmp_path / "filter.txt", {"time": time, "v(clk)": clock, "v(vin)": vin,
                                          "v(vcm)": np.full_like(time, 0.9), "v(vout)": vout})


def through_the_filter(tmp_path, sleep_log=SLEEP_LOG):
    (tmp_path / "opamp_ac.log").write_text((CASES / "model_opamp_ac.log").read_text())
    write_table(tmp_path / "settle.txt", step_run())
    filter_run(tmp_path)
    if sleep_log is not None:
        (tmp_path / "opamp_ac_sleep.log").write_text(sleep_log)


def printed_figures(printed):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed.out)}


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


# sleep mode

def test_filter_bench_leaves_the_sleep_mode_alone(signoff_run, capsys):
    through_the_filter(signoff_run)
    status, printed = run_bench(capsys)
    assert status == 0, printed.err
    found = printed_figures(printed)
    # the 250 Hz mode has the switched banks on its summing nodes
    unit = 499.849 / 5
    assert found["summing_node_a_units"] == pytest.approx((145.629 + 5) / unit + 5, abs=1e-4)
    assert found["f3db_hz"] == pytest.approx(250.78, abs=0.05)
    assert "f3db_sleep_hz" not in found
    assert not (signoff_run / "run" / "opamp_ac_sleep.sp").exists()


def test_sleep_run_is_made_and_read(signoff_run, capsys):
    through_the_filter(signoff_run)
    status, printed = run_bench(capsys, sleep=True)
    assert status == 0, printed.err
    found = printed_figures(printed)

    # the sleep deck is the loop-gain deck with its sleep line set, at the same code, and the only run
    folder = signoff_run / "run"
    deck = model_bench.opamp_ac(model_bench.compose(BENCH_TEXT("opamp_ac.sp"), signoff_run / "header.spice",
                                                    signoff_run / "cells.spice"), model_bench.PRESET_CODE)
    sleep_deck = (folder / "opamp_ac_sleep.sp").read_text()
    assert sleep_deck == deck.replace("\n.param sleep=0\n", "\n.param sleep=1\n")
    assert sleep_deck != deck
    assert sorted(path.name for path in folder.glob("*.sp")) == ["opamp_ac_sleep.sp"]

    # the sleep mode has the switched banks in feedback
    assert found["cint_a_sleep_units"] == found["cint_b_sleep_units"] == 5
    assert found["summing_node_a_sleep_units"] == pytest.approx((150 + 5) / 100, abs=1e-5)
    assert found["summing_node_b_sleep_units"] == pytest.approx((160 + 5) / 100, abs=1e-5)
    assert (found["gain_a_sleep_db"], found["gb_a_sleep_khz"]) == (46, 90)
    assert (found["gain_b_sleep_db"], found["gb_b_sleep_khz"]) == (40, 80)

    sleep_caps = {"cin": 5, "cfb": 5, "c3": 5, "cq": 7, "cint_a": 110, "cint_b": 110}
    amp_a = model_bench.model.OpAmp(gain=10 ** (46 / 20), gb_hz=9e4, parasitic=1.55)
    amp_b = model_bench.model.OpAmp(gain=10 ** (40 / 20), gb_hz=8e4, parasitic=1.65)
    expected = model_bench.model.corner_hz(sleep_caps, amp_a, amp_b, 32768 / 6)
    assert found["f3db_sleep_hz"] == pytest.approx(expected, abs=1e-4)
    ideal = model_bench.model.OpAmp()
    assert abs(expected - model_bench.model.corner_hz(sleep_caps, ideal, ideal, 32768 / 6)) > 0.01
    assert "f3db_hz" not in found


def test_sleep_deck_changes_the_sleep_line_alone():
    text = "* title\n.param sleep=0\nvdd vdd 0 1.8\n"
    assert model_bench.at_sleep_bias(text) == "* title\n.param sleep=1\nvdd vdd 0 1.8\n"


@pytest.mark.parametrize("text", ["* title\nvdd vdd 0 1.8\n", "* title\n.param sleep=1\n",
                                  "* title\n.param sleep=0\n.param sleep=0\n"])
def test_loop_gain_bench_without_a_single_sleep_line_fails(text):
    with pytest.raises(model_bench.BenchError, match=re.escape("no single line '.param sleep=0'")):
        model_bench.at_sleep_bias(text)


def test_bench_without_its_sleep_line_fails_before_any_run(signoff_run, monkeypatch, capsys):
    through_the_filter(signoff_run)
    monkeypatch.setattr(model_bench, "bench_text", lambda name: BENCH_TEXT(name).replace(".param sleep=0\n", ""))
    status, printed = run_bench(capsys, sleep=True)
    assert status == 2
    assert "no single line '.param sleep=0'" in printed.err
    assert not list((signoff_run / "run").glob("*.sp"))


@pytest.mark.parametrize("log, message", [
    (None, "opamp_ac_sleep run printed no gain_a_db"),
    (SLEEP_LOG.replace("gain_b_db", "gain_bb_db"), "opamp_ac_sleep run printed no gain_b_db"),
    (SLEEP_LOG.replace("ugf_a_hz = 9e4", "ugf_a_hz = 90kHz"), "ugf_a_hz reads '90kHz'"),
    (SLEEP_LOG.replace("cgate_a_ff = 150", "cgate_a_ff = nan"), "cgate_a_ff reads 'nan'"),
    (SLEEP_LOG.replace("cgate_b_ff = 160", "cgate_b_ff = -160"), "summing node of -160 fF"),
    (SLEEP_LOG + "Error: no such vector ugf_b\n", "ngspice failed on opamp_ac_sleep.sp"),
])
def test_missing_or_garbled_sleep_figure_fails(signoff_run, capsys, log, message):
    through_the_filter(signoff_run, log)
    status, printed = run_bench(capsys, sleep=True)
    assert status == 2
    assert message in printed.err
    assert " = " not in printed.out


# the printed report

def test_report_names_the_corner_and_labels_the_agreement(signoff_run, capsys):
    through_the_filter(signoff_run)
    status, printed = run_bench(capsys)
    assert status == 0, printed.err
    lines = printed.out.rstrip("\n").split("\n")
    assert lines[0] == "Model bench at corner tt: process tt, RC typical, 1.8 V, 27 C"
    figures = [line.split(" = ")[0] for line in lines if re.fullmatch(r"\w+ = \S+", line)]
    assert len(figures) == len(set(figures))
    assert "step_error_pct" in figures and "f3db_hz" in figures
    # signoff takes any 'name = ...' line as a figure, so the headings hold no '='
    assert all("=" not in line for line in lines if line.split(" = ")[0] not in figures)
    section = lines.index("Model against the transistors after the input step")
    assert lines[section + 1].startswith("step_error_pct is their largest difference over 200 clock periods, in % of "
                                         "the step.")
    assert lines[section + 2:section + 4] == [f"{name} = {printed_figures(printed)[name]:.6g}"
                                              for name in ("step_mv", "step_error_pct")]


def test_sleep_report_has_its_own_heading(signoff_run, capsys):
    through_the_filter(signoff_run)
    status, printed = run_bench(capsys, sleep=True)
    assert status == 0, printed.err
    assert "\nSleep mode, op-amps at sleep bias and the model on fclk\n" in printed.out
    assert "step_error_pct" not in printed.out


@pytest.mark.parametrize("name", ["CORNER", "PROCESS", "VDD", "TEMP"])
def test_bench_without_its_corner_fails_before_any_run(signoff_run, monkeypatch, capsys, name):
    through_the_filter(signoff_run)
    monkeypatch.delenv(f"SIGNOFF_{name}")
    status, printed = run_bench(capsys)
    assert status == 2
    assert f"$SIGNOFF_{name} not set" in printed.err
    assert printed.out == ""
    assert not list((signoff_run / "run").glob("*.sp"))


def test_figure_without_a_section_fails():
    with pytest.raises(model_bench.BenchError, match="no section for step_error"):
        model_bench.report({"f3db_hz": 250.0, "step_error": 0.1}, "heading")


# the response plot

def butterworth_db(frequencies, corner=250.0, clock=32768.0):
    from scipy import signal
    _, response = signal.freqz(*signal.butter(2, corner, fs=clock), worN=frequencies, fs=clock)
    return 20 * np.log10(np.abs(response))


def test_response_plot_marks_the_corner_and_1_khz(tmp_path):
    frequencies = np.geomspace(1.0, 16384.0, 121)
    marked = model_bench.plot(tmp_path / "response.png", frequencies, butterworth_db(frequencies), "known")
    assert marked[250.0] == pytest.approx(-3.01, abs=0.02)
    assert marked[1000.0] == pytest.approx(butterworth_db([1000.0])[0], abs=0.05)
    assert (tmp_path / "response.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sleep_response_plot_marks_40_hz_and_160_hz(tmp_path):
    clock = 32768.0 / 6
    frequencies = np.geomspace(1.0, clock / 2, 121)
    gains = butterworth_db(frequencies, 40.0, clock)
    marked = model_bench.plot(tmp_path / "response.png", frequencies, gains, "known",
                              (40.0, model_bench.SLEEP_ATTENUATION_HZ), clock)
    assert marked[40.0] == pytest.approx(-3.01, abs=0.02)
    assert marked[160.0] == pytest.approx(butterworth_db([160.0], 40.0, clock)[0], abs=0.05)
    # the 250 Hz marks are not where the sleep response has its corner
    with pytest.raises(model_bench.BenchError, match="does not reach 1000 Hz"):
        model_bench.plot(tmp_path / "short.png", frequencies[frequencies < 900], gains[frequencies < 900], "known")


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1.0, 10.0, 5.0], [0.0, 0.0, -1.0], "must rise"),
    ([1.0, 10.0, 2000.0], [0.0, math.nan, -30.0], "finite"),
    ([1.0, 2000.0], [0.0], "2 frequencies and 1 gains"),
    ([300.0, 2000.0], [-4.0, -30.0], "does not reach 250 Hz"),
    ([1.0, 500.0], [0.0, -12.0], "does not reach 1000 Hz"),
])
def test_garbled_response_fails(tmp_path, frequencies, gains, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.plot(tmp_path / "response.png", frequencies, gains, "garbled")
    assert not (tmp_path / "response.png").exists()
