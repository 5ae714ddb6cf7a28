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
          "trim_b", "trim_a", "mode", "fclk")
LINE = re.compile(r"^(RESET|PERIOD|ASYNC) (-?\d+) " + " ".join([r"(\S)"] * 10 + [r"(\S{6})"] * 2)
                  + r" (\S) (\S{2})$")
EDGE = re.compile(r"^FCLK (-?\d+) ([01]) (\d+) (\S)$")

MID_CODE = 0b100000
# Periods of a bit and the first open-loop period of a bit, in the 250 Hz mode (0) and in sleep mode (1)
BIT_PERIODS = {0: 18, 1: 19}
FIRST_OPEN = {0: 1, 1: 2}
# The synchroniser holds reset through the first two periods after the release of rst_n.
SYNC_PERIODS = 2
DONE_PERIOD = 220
DIVIDE = 6

# (target A, target B): both ends of the range and codes either side of the mid-code carry
TARGETS = [(0, 63), (63, 0), (37, 26), (31, 32)]


class ToolMissing(RuntimeError):
    pass


def opamp_periods(mode):
    return 6 * BIT_PERIODS[mode] + 1


def calibration_periods(mode):
    return 2 * opamp_periods(mode)


# Expected sequence

class Scenario:
    """The sleep level at the release of rst_n, and the periods a quarter into which sleep toggles."""

    def __init__(self, sleep=0, toggles=()):
        self.sleep = sleep
        self.toggles = tuple(toggles)

    def at_edge(self, edge):
        """sleep as the rising edge that starts period `edge` samples it."""
        return self.sleep ^ (sum(1 for period in self.toggles if period < edge) % 2)

    def calibrations(self, periods):
        """(first period, mode) of each calibration. The logic sees the level that its synchroniser took two edges
        earlier, and starts again whenever that level differs from its mode."""
        starts = []
        for period in range(SYNC_PERIODS, periods):
            level = self.at_edge(period - 2)
            if not starts or level != starts[-1][1]:
                starts.append((period, level))
        return starts

    def plusargs(self):
        return [f"+sleep={self.sleep}"] + [f"+toggle{k}={period}" for k, period in enumerate(self.toggles)]


TODAY = Scenario()


def reset_outputs():
    return dict(done=0, run=0, latch_clk=0, sel_b=0, cm_b=0, fb_b=1, cm_a=0, fb_a=1, rnd_b=0, rnd_a=0,
                trim_b=MID_CODE, trim_a=MID_CODE, mode=0, fclk="00")


def trial_code(target, bit):
    """Decided bits above `bit` taken from the target, `bit` set, the bits below clear."""
    upper = (target >> (bit + 1)) << (bit + 1)
    return upper | (1 << bit)


def sequence(local, mode, target_a, target_b):
    """Outputs in period `local` of a calibration in `mode`, fclk aside."""
    out = reset_outputs()
    out["mode"] = mode
    if local >= calibration_periods(mode):
        out.update(done=1, run=1, fb_a=0, fb_b=0, trim_a=target_a, trim_b=target_b)
        return out

    if local < opamp_periods(mode):
        side, other, target = "a", "b", target_a
    else:
        side, other, target = "b", "a", target_b
        local -= opamp_periods(mode)
        out["trim_a"] = target_a
        out["sel_b"] = 1
    out["fb_" + other], out["cm_" + other], out["rnd_" + other] = 1, 0, 0

    bits = BIT_PERIODS[mode]
    if local == 6 * bits:
        out["trim_" + side] = target
        return out

    bit = 5 - local // bits
    phase = local % bits
    out["trim_" + side] = trial_code(target, bit)
    if phase >= FIRST_OPEN[mode]:
        out["fb_" + side], out["cm_" + side], out["rnd_" + side] = 0, 1, 1
    out["latch_clk"] = int(phase == bits - 1)
    return out


def fclk_levels(runs):
    """fclk in the high and the low half of each period, from run and the mode of each period.

    While run is high fclk is clk in the 250 Hz mode, and clk/6 rising with run in sleep mode. The gate closes on
    the falling edge one period after run falls, so the 250 Hz mode gives two more pulses, and in sleep mode a high
    fclk stays high through the period in which run falls and falls one period later."""
    levels = []
    rise = fall = None
    sleep_mode = 0
    for period, (run, mode) in enumerate(runs):
        if run and (period == 0 or not runs[period - 1][0]):
            rise, sleep_mode = period, mode
        if not run and period > 0 and runs[period - 1][0]:
            fall = period
        if run:
            high = not sleep_mode or (period - rise) % DIVIDE < DIVIDE // 2
            levels.append(("11" if high else "00") if sleep_mode else "10")
        elif fall is not None and period - fall in (0, 1):
            if not sleep_mode:
                levels.append("10")
            elif period == fall and levels[-1] == "11":
                levels.append("11")
            else:
                levels.append("00")
        else:
            levels.append("00")
    return levels


def expected_table(target_a, target_b, scenario=TODAY, periods=DONE_PERIOD + 9):
    """Outputs of every period from the first edge after the release of rst_n."""
    starts = scenario.calibrations(periods)
    table = []
    for period in range(periods):
        current = [(first, mode) for first, mode in starts if first <= period]
        if not current:
            table.append(reset_outputs())
        else:
            first, mode = current[-1]
            table.append(sequence(period - first, mode, target_a, target_b))
    for out, fclk in zip(table, fclk_levels([(out["run"], out["mode"]) for out in table])):
        out["fclk"] = fclk
    return table


def expected(period, target_a, target_b, scenario=TODAY):
    return expected_table(target_a, target_b, scenario, period + 1)[period]


def last_run_rise(scenario, periods):
    first, mode = scenario.calibrations(periods)[-1]
    return first + calibration_periods(mode)


# Testbench log

def parse(text):
    """Testbench lines as (kind, index, raw field strings)."""
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            rows.append((match.group(1), int(match.group(2)), dict(zip(FIELDS, match.groups()[2:]))))
    return rows


def edges(text):
    """fclk changes as (period, half, ns into the half, value)."""
    found = []
    for line in text.splitlines():
        match = EDGE.match(line.strip())
        if match:
            found.append((int(match.group(1)), int(match.group(2)), int(match.group(3)), match.group(4)))
    return found


def unknowns(rows):
    """Output bits that are X or Z in any line printed after reset was applied."""
    count = 0
    for _, _, raw in rows:
        count += sum(value.count(c) for value in raw.values() for c in "xXzZ")
    return count


def edge_failures(found):
    """fclk may change only on a clock edge, at most once a half period, and never to X or Z."""
    failures = []
    previous = None
    for period, half, offset, value in found:
        if value not in "01":
            failures.append(f"fclk {value} in period {period}")
        elif offset != 0:
            failures.append(f"fclk changed {offset} ns into half {half} of period {period}")
        elif previous is not None and previous == (period, half):
            failures.append(f"fclk changed twice at one edge in period {period}")
        previous = (period, half)
    return failures


def check(text, target_a, target_b, scenario=TODAY):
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
    failures += edge_failures(edges(text))

    last = max([index for kind, index, _ in rows if kind == "PERIOD"], default=0)
    table = expected_table(target_a, target_b, scenario, last + 1)
    periods = {}
    for kind, index, raw in rows:
        try:
            got = {name: (raw[name] if name == "fclk" else int(raw[name], 2)) for name in FIELDS}
        except ValueError:
            continue
        if kind == "PERIOD":
            periods[index] = got
            want = table[index]
        else:
            want = reset_outputs()
        for name in FIELDS:
            if got[name] != want[name]:
                failures.append(f"{kind} {index}: {name} = {got[name]}, expected {want[name]}")

    n_reset = sum(1 for kind, _, _ in rows if kind == "RESET")
    n_async = sum(1 for kind, _, _ in rows if kind == "ASYNC")
    if n_reset < 2 or n_async < 2:
        failures.append("reset lines missing")
    end = last_run_rise(scenario, last + 1)
    missing = [p for p in range(end + 1) if p not in periods]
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


def run_bench(binary, target_a, target_b, period_limit=None, scenario=TODAY):
    if shutil.which("vvp") is None:
        raise ToolMissing("vvp not found")
    args = ["vvp", "-n", str(binary), f"+target_a={target_a}", f"+target_b={target_b}"] + scenario.plusargs()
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


# Sleep low: the sequence of the 250 Hz mode

@pytest.mark.parametrize("target_a,target_b", TARGETS)
def test_sequence(binary, target_a, target_b):
    failures = check(run_bench(binary, target_a, target_b), target_a, target_b)
    assert not failures, "\n".join(failures[:20])


def test_final_codes_and_done(binary):
    rows = {index: raw for kind, index, raw in parse(run_bench(binary, 5, 58)) if kind == "PERIOD"}
    assert rows[DONE_PERIOD - 1]["done"] == "0"
    assert rows[DONE_PERIOD]["done"] == "1" and rows[DONE_PERIOD]["run"] == "1"
    assert rows[DONE_PERIOD]["trim_a"] == "000101" and rows[DONE_PERIOD]["trim_b"] == "111010"
    assert all(rows[p]["mode"] == "0" for p in rows)


def test_fclk_follows_clk_from_run(good_log):
    rows = {index: raw for kind, index, raw in parse(good_log) if kind == "PERIOD"}
    assert all(rows[p]["fclk"] == "00" for p in range(DONE_PERIOD))
    assert all(rows[p]["fclk"] == "10" for p in range(DONE_PERIOD, DONE_PERIOD + 9))
    rises = [(period, half) for period, half, _, value in edges(good_log) if value == "1"]
    assert rises[0] == (DONE_PERIOD, 0)
    assert [value for period, _, _, value in edges(good_log) if period < 0] == ["0"]


# Sleep mode and the changes between modes

SCENARIOS = {
    "sleep from the release": Scenario(sleep=1),
    "both directions while running": Scenario(toggles=(240, 493)),
    "during the search of A": Scenario(toggles=(50,)),
    "during the search of B, in sleep mode": Scenario(sleep=1, toggles=(180,)),
    "in the hold period of A": Scenario(toggles=(108,)),
    "with run rising": Scenario(toggles=(217,)),
    "one period after run": Scenario(sleep=1, toggles=(230,)),
    "two edges within the synchroniser": Scenario(toggles=(60, 61)),
    "two edges while running": Scenario(sleep=1, toggles=(250, 251)),
}


@pytest.mark.parametrize("name", SCENARIOS)
def test_sleep_sequence(binary, name):
    scenario = SCENARIOS[name]
    failures = check(run_bench(binary, 37, 26, scenario=scenario), 37, 26, scenario)
    assert not failures, "\n".join(failures[:20])


def test_sleep_calibration_length(binary):
    log = run_bench(binary, 9, 50, scenario=SCENARIOS["sleep from the release"])
    rows = {index: raw for kind, index, raw in parse(log) if kind == "PERIOD"}
    assert rows[231]["done"] == "0" and rows[232]["done"] == "1"
    assert rows[232]["trim_a"] == "001001" and rows[232]["trim_b"] == "110010"
    # two reset periods a bit, then 16 open loop and the latch period
    assert [rows[p]["fb_a"] for p in range(2, 22)] == list("11" + "0" * 17 + "1")
    assert [rows[p]["latch_clk"] for p in (19, 20, 21)] == ["0", "1", "0"]
    assert all(rows[p]["mode"] == "1" for p in range(2, 240))


def test_recalibration_time_both_ways(binary):
    # sleep toggles a quarter into periods 240 and 493
    log = run_bench(binary, 37, 26, scenario=SCENARIOS["both directions while running"])
    rows = {index: raw for kind, index, raw in parse(log) if kind == "PERIOD"}
    rises = [p for p in rows if rows[p]["run"] == "1" and rows.get(p - 1, {}).get("run") == "0"]
    assert rises == [220, 473, 714]
    assert 473 - 240.25 == 232.75 and 714 - 493.25 == 220.75
    assert max(473 - 240.25, 714 - 493.25) < 256
    assert rows[242]["run"] == "1" and rows[243]["run"] == "0" and rows[243]["mode"] == "1"
    assert rows[495]["run"] == "1" and rows[496]["run"] == "0" and rows[496]["mode"] == "0"
    assert rows[243]["trim_a"] == rows[243]["trim_b"] == "100000"


def test_fclk_divides_by_six_with_half_duty(binary):
    log = run_bench(binary, 37, 26, scenario=SCENARIOS["both directions while running"])
    rows = {index: raw for kind, index, raw in parse(log) if kind == "PERIOD"}
    assert [rows[p]["fclk"] for p in range(471, 486)] == ["00"] * 2 + (["11"] * 3 + ["00"] * 3) * 2 + ["11"]
    changes = [(period, half, value) for period, half, _, value in edges(log) if 470 <= period < 496]
    assert all(half == 0 for _, half, _ in changes)
    assert [period for period, _, _ in changes] == list(range(473, 496, 3))


def test_fclk_stops_without_runt(binary):
    # run falls at 243 with clk/6 off; the gate passes clk through 244 and closes on its falling edge.
    log = run_bench(binary, 37, 26, scenario=SCENARIOS["both directions while running"])
    rows = {index: raw for kind, index, raw in parse(log) if kind == "PERIOD"}
    assert [rows[p]["fclk"] for p in range(241, 247)] == ["10", "10", "10", "10", "00", "00"]
    # run falls at 496 with clk/6 low, which stays low
    assert [rows[p]["fclk"] for p in range(494, 499)] == ["00"] * 5
    # run falls at 233 during a high clk/6 period, which holds through 233 and falls on the next edge
    log = run_bench(binary, 37, 26, scenario=SCENARIOS["one period after run"])
    rows = {index: raw for kind, index, raw in parse(log) if kind == "PERIOD"}
    assert rows[233]["run"] == "0" and [rows[p]["fclk"] for p in range(232, 236)] == ["11", "11", "00", "00"]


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
    assert expected(219, 9, 50)["done"] == 0 and expected(219, 9, 50)["fclk"] == "00"
    assert expected(220, 9, 50)["done"] == 1 and expected(220, 9, 50)["fb_b"] == 0
    assert expected(220, 9, 50)["fclk"] == "10" and expected(220, 9, 50)["mode"] == 0


def test_expected_sleep_spot_values():
    sleep = Scenario(sleep=1)
    assert expected(1, 9, 50, sleep)["mode"] == 0 and expected(2, 9, 50, sleep)["mode"] == 1
    assert expected(3, 9, 50, sleep)["fb_a"] == 1 and expected(4, 9, 50, sleep)["cm_a"] == 1
    assert expected(20, 9, 50, sleep)["latch_clk"] == 1 and expected(21, 9, 50, sleep)["trim_a"] == 0b010000
    assert expected(116, 9, 50, sleep)["trim_a"] == 9 and expected(117, 9, 50, sleep)["sel_b"] == 1
    assert expected(231, 9, 50, sleep)["done"] == 0 and expected(232, 9, 50, sleep)["done"] == 1
    assert [expected(p, 9, 50, sleep)["fclk"] for p in range(231, 239)] == ["00"] + ["11"] * 3 + ["00"] * 3 + ["11"]
    toggled = Scenario(toggles=(240,))
    assert expected(242, 9, 50, toggled)["run"] == 1 and expected(243, 9, 50, toggled)["run"] == 0
    assert expected(243, 9, 50, toggled)["mode"] == 1 and expected(243, 9, 50, toggled)["fclk"] == "10"
    assert expected(245, 9, 50, toggled)["fclk"] == "00" and expected(245, 9, 50, toggled)["cm_a"] == 1
    assert Scenario(toggles=(60, 61)).calibrations(300) == [(2, 0), (63, 1), (64, 0)]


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
    (219, "fclk", "10"),         # fclk before run
    (221, "fclk", "11"),
    (100, "mode", "1"),
])
def test_checker_catches_slips(good_log, period, field, value):
    assert check(mutate(good_log, period, field, value), 37, 26)


@pytest.mark.parametrize("line", [
    "FCLK 225 0 3 1",            # an edge away from the clock edge
    "FCLK 225 1 0 x",
    "FCLK 228 1 0 1\nFCLK 228 1 0 0",
])
def test_checker_catches_fclk_edges(good_log, line):
    assert check(good_log.replace("END", line + "\nEND"), 37, 26)


def test_checker_catches_swapped_targets(good_log):
    assert check(good_log, 26, 37)


def test_checker_catches_a_missed_sleep_edge(good_log):
    assert check(good_log, 37, 26, Scenario(toggles=(100,)))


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
