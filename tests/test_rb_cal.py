"""Cycle test of the calibration logic (rtl/rb_cal.sv) in Icarus Verilog."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rb_cal.sv"
TESTBENCH = ROOT / "tests" / "tb_rb_cal.sv"

FIELDS = ("done", "run", "latch_clk", "sel_b", "cm_b", "fb_b", "cm_a", "fb_a", "rnd_b", "rnd_a",
          "trim_b", "trim_a")
LINE = re.compile(r"^(RESET|PERIOD|ASYNC) (\d+) " + " ".join([r"(\S)"] * 10 + [r"(\S{6})"] * 2) + r"$")

MID_CODE = 0b100000
BIT_PERIODS = 18
OPAMP_PERIODS = 6 * BIT_PERIODS + 1
# The synchroniser holds reset through the first two periods after the release of rst_n.
SYNC_PERIODS = 2
DONE_PERIOD = SYNC_PERIODS + 2 * OPAMP_PERIODS

# (target A, target B): both ends of the range and codes either side of the mid-code carry
TARGETS = [(0, 63), (63, 0), (37, 26), (31, 32)]


class ToolMissing(RuntimeError):
    pass


def reset_outputs():
    return dict(done=0, run=0, latch_clk=0, sel_b=0, cm_b=0, fb_b=1, cm_a=0, fb_a=1, rnd_b=0, rnd_a=0,
                trim_b=MID_CODE, trim_a=MID_CODE)


def trial_code(target, bit):
    """Decided bits above `bit` taken from the target, `bit` set, the bits below clear."""
    upper = (target >> (bit + 1)) << (bit + 1)
    return upper | (1 << bit)


def expected(period, target_a, target_b):
    """Outputs during period `period` (0 starts on the first edge after the release of rst_n)."""
    out = reset_outputs()
    if period < SYNC_PERIODS:
        return out

    if period >= DONE_PERIOD:
        out.update(done=1, run=1, fb_a=0, fb_b=0, trim_a=target_a, trim_b=target_b)
        return out

    local = period - SYNC_PERIODS
    if local < OPAMP_PERIODS:
        side, other, target = "a", "b", target_a
        out["trim_b"] = MID_CODE
    else:
        side, other, target = "b", "a", target_b
        local -= OPAMP_PERIODS
        out["trim_a"] = target_a
        out["sel_b"] = 1
    out["fb_" + other], out["cm_" + other], out["rnd_" + other] = 1, 0, 0

    if local == 6 * BIT_PERIODS:
        out["trim_" + side] = target
        return out

    bit = 5 - local // BIT_PERIODS
    phase = local % BIT_PERIODS
    out["trim_" + side] = trial_code(target, bit)
    if phase > 0:
        out["fb_" + side], out["cm_" + side], out["rnd_" + side] = 0, 1, 1
    out["latch_clk"] = int(phase == BIT_PERIODS - 1)
    return out


def parse(text):
    """Testbench lines as (kind, index, raw field strings)."""
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            rows.append((match.group(1), int(match.group(2)), dict(zip(FIELDS, match.groups()[2:]))))
    return rows


def unknowns(rows):
    """Output bits that are X or Z in any line printed after reset was applied."""
    count = 0
    for _, _, raw in rows:
        count += sum(value.count(c) for value in raw.values() for c in "xXzZ")
    return count


def check(text, target_a, target_b):
    """List of failed checks of one testbench log against the expected sequence."""
    failures = []
    lines = text.splitlines()
    if any(line.startswith("TIMEOUT") for line in lines):
        failures.append("testbench timed out by cycle count")
    if "END" not in (line.strip() for line in lines):
        failures.append("testbench did not finish")

    rows = parse(text)
    n_unknown = unknowns(rows)
    if n_unknown:
        failures.append(f"{n_unknown} unknown output bits after reset")

    periods = {}
    for kind, index, raw in rows:
        try:
            got = {name: int(value, 2) for name, value in raw.items()}
        except ValueError:
            continue
        if kind == "PERIOD":
            periods[index] = got
            want = expected(index, target_a, target_b)
        else:
            want = reset_outputs()
        for name in FIELDS:
            if got[name] != want[name]:
                failures.append(f"{kind} {index}: {name} = {got[name]}, expected {want[name]}")

    n_reset = sum(1 for kind, _, _ in rows if kind == "RESET")
    n_async = sum(1 for kind, _, _ in rows if kind == "ASYNC")
    if n_reset < 2 or n_async < 2:
        failures.append("reset lines missing")
    missing = [p for p in range(DONE_PERIOD + 1) if p not in periods]
    if missing:
        failures.append(f"{len(missing)} periods missing, first {missing[0]}")
    return failures


def compile_bench(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolMissing(f"{tool} not found")
    binary = Path(workdir) / "tb_rb_cal.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_rb_cal", "-o", str(binary),
               str(TESTBENCH), str(RTL)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return binary


def run_bench(binary, target_a, target_b, period_limit=None):
    if shutil.which("vvp") is None:
        raise ToolMissing("vvp not found")
    args = ["vvp", "-n", str(binary), f"+target_a={target_a}", f"+target_b={target_b}"]
    if period_limit is not None:
        args.append(f"+period_limit={period_limit}")
    result = subprocess.run(args, capture_output=True, text=True)
    return result.stdout


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rb_cal"))


@pytest.fixture(scope="module")
def good_log(binary):
    return run_bench(binary, 37, 26)


# Sequence

@pytest.mark.parametrize("target_a,target_b", TARGETS)
def test_sequence(binary, target_a, target_b):
    failures = check(run_bench(binary, target_a, target_b), target_a, target_b)
    assert not failures, "\n".join(failures[:20])


def test_final_codes_and_done(binary):
    rows = {index: raw for kind, index, raw in parse(run_bench(binary, 5, 58)) if kind == "PERIOD"}
    assert rows[DONE_PERIOD - 1]["done"] == "0"
    assert rows[DONE_PERIOD]["done"] == "1" and rows[DONE_PERIOD]["run"] == "1"
    assert rows[DONE_PERIOD]["trim_a"] == "000101" and rows[DONE_PERIOD]["trim_b"] == "111010"


# The checker itself

def test_expected_table_spot_values():
    assert expected(0, 9, 9) == reset_outputs()
    assert expected(1, 9, 9) == reset_outputs()
    assert expected(2, 9, 50)["trim_a"] == 0b100000 and expected(2, 9, 50)["fb_a"] == 1
    assert expected(3, 9, 50)["cm_a"] == 1 and expected(3, 9, 50)["rnd_a"] == 1
    assert expected(20, 9, 50)["trim_a"] == 0b010000
    assert expected(18, 9, 50)["fb_a"] == 0 and expected(18, 9, 50)["latch_clk"] == 0
    assert expected(19, 9, 50)["fb_a"] == 0 and expected(19, 9, 50)["latch_clk"] == 1
    assert expected(109, 9, 50)["trim_a"] == 0b001001
    assert expected(110, 9, 50)["trim_a"] == 9 and expected(110, 9, 50)["fb_a"] == 1
    assert expected(111, 9, 50)["sel_b"] == 1 and expected(111, 9, 50)["trim_a"] == 9
    assert expected(219, 9, 50)["trim_b"] == 50 and expected(219, 9, 50)["sel_b"] == 1
    assert expected(219, 9, 50)["done"] == 0
    assert expected(220, 9, 50)["done"] == 1 and expected(220, 9, 50)["fb_b"] == 0


def mutate(log, period, field, value):
    out = []
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) == "PERIOD" and int(match.group(2)) == period:
            raw = dict(zip(FIELDS, match.groups()[2:]))
            raw[field] = value
            line = f"PERIOD {period} " + " ".join(raw[name] for name in FIELDS)
        out.append(line)
    return "\n".join(out) + "\n"


def test_checker_accepts_good_log(good_log):
    assert check(good_log, 37, 26) == []


@pytest.mark.parametrize("period,field,value", [
    (219, "trim_b", "011011"),   # hold period with the trial code's bit 0 set
    (19, "fb_a", "1"),           # unity gain on the edge that fires the latch
    (18, "latch_clk", "1"),      # latch fired a period early
    (1, "fb_a", "0"),            # search started before the synchroniser let go
    (111, "sel_b", "0"),
    (220, "run", "0"),
    (50, "trim_b", "10x000"),
])
def test_checker_catches_slips(good_log, period, field, value):
    assert check(mutate(good_log, period, field, value), 37, 26)


def test_checker_catches_swapped_targets(good_log):
    assert check(good_log, 26, 37)


def test_timeout_by_cycle_count_fails(binary):
    log = run_bench(binary, 37, 26, period_limit=150)
    assert any(line.startswith("TIMEOUT") for line in log.splitlines())
    assert check(log, 37, 26)


def test_unfinished_log_fails(good_log):
    assert check(good_log.replace("END", ""), 37, 26)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        compile_bench(tmp_path)
