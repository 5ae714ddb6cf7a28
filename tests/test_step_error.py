import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import step_error  # noqa: E402

# Both modes' clocks and corners are written out here rather than taken from step_error, so that a slip there is seen.
FILTER_HZ, FILTER_CORNER_HZ = 32768.0, 250.0
SLEEP_HZ, SLEEP_CORNER_HZ = 32768.0 / 6, 40.0
PERIOD = 1 / FILTER_HZ
STEP_V = 0.2
STEP_PERIOD = 30
EDGE = 20e-9
RECALIBRATION_S = 7e-3


def edges(start, period, count):
    return (start + np.arange(count)[:, None] * period + np.array([0, EDGE, period / 2, period / 2 + EDGE])).ravel()


def clock_level(time, start, period, count):
    """A clock with 20 ns edges that rises at start and runs for count periods, and is low outside them."""
    inside = (time >= start) & (time < start + count * period)
    level = np.interp((time - start) % period, [0, EDGE, period / 2, period / 2 + EDGE, period], [0, 1.8, 1.8, 0, 0])
    return np.where(inside, level, 0.0)


def synthetic(gain=1.0, shift=0.0, delay=step_error.LATENCY, busy_offset=0.3, periods=260, clock="clk",
              clock_hz=FILTER_HZ, corner_hz=FILTER_CORNER_HZ, start=0.0, step_period=STEP_PERIOD, step_phase=0.75):
    """A clock with 20 ns edges, a 200 mV input step with a 1 us edge (by default in the middle of phase 2), and an
    output that holds gain times the ideal answer (plus shift after the step) in phase 2 and something else in
    phase 1, as the real filter does. Points sit at every edge, so straight lines between them are the waveform."""
    period_s = 1 / clock_hz
    step_time = start + (step_period + step_phase) * period_s
    end = start + periods * period_s
    time = np.unique(np.concatenate([edges(start, period_s, periods), [step_time, step_time + 1e-6, end]]))
    before = (time - start - 1e-12) / period_s
    phase = before % 1.0
    index = np.clip(before.astype(int), 0, periods - 1)
    vin = 0.9 + STEP_V * np.clip((time - step_time) / 1e-6, 0, 1)
    stepped = np.arange(periods) + 0.5 > step_period + step_phase
    ideal = signal.lfilter(*signal.butter(2, corner_hz, fs=clock_hz), STEP_V * stepped)
    held = np.zeros(periods)
    held[delay:] = gain * ideal[:periods - delay] + shift * STEP_V * stepped[:periods - delay]
    # every other phase 1 is off by busy_offset, which a reference level cannot take out
    vout = 0.95 + held[index] + np.where(phase < 0.5, busy_offset * (index % 2), 0.0)
    return {"time": time, f"v({clock})": clock_level(time, start, period_s, periods), "v(vin)": vin,
            "v(vout)": vout}, step_time


def sleep_run(periods=330, **options):
    """What the sleep bench writes: 20 periods of the filter on clk, fclk low through the recalibration, the sleep
    mode with the step 100 of its periods after run, and then fclk low again and back on clk."""
    options = {"clock": "fclk", "clock_hz": SLEEP_HZ, "corner_hz": SLEEP_CORNER_HZ, "step_period": 100} | options
    start = 20 * PERIOD + RECALIBRATION_S
    waves, step_time = synthetic(periods=periods, start=start, **options)
    again = start + periods / options["clock_hz"] + RECALIBRATION_S
    time = np.unique(np.r_[edges(0.0, PERIOD, 20), 20 * PERIOD, waves["time"], edges(again, PERIOD, 20),
                           again + 20 * PERIOD])
    clock = f"v({options['clock']})"
    run = {"time": time}
    run[clock] = (clock_level(time, 0.0, PERIOD, 20) + np.interp(time, waves["time"], waves[clock], left=0, right=0)
                  + clock_level(time, again, PERIOD, 20))
    for name in ("v(vin)", "v(vout)"):
        run[name] = np.interp(time, waves["time"], waves[name])
    return run, step_time


def figures(**options):
    waves, step_time = synthetic(**options)
    return step_error.step_figures(*step_error.sample_periods(waves, step_time))


def write_run(folder, waves, step_time, log=True, name="filter_wave.txt"):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")
    if log:
        (folder / "run.log").write_text(f"t_step               =  {step_time:.6e}\n")


def test_ideal_filter_reads_zero():
    error, gain_db, step = figures()
    assert error < 0.05
    assert abs(gain_db) < 0.01
    assert step == pytest.approx(STEP_V, rel=1e-6)


# A gain error g - 1 is largest at the Butterworth's overshoot peak, 1 + exp(-pi) of the step.
@pytest.mark.parametrize("gain, error_pct", [(2.0, 104.32), (1.05, 5.216), (0.5, 52.16)])
def test_gain_error_is_read_exactly(gain, error_pct):
    error, gain_db, _ = figures(gain=gain)
    assert error == pytest.approx(error_pct, abs=0.1)
    assert gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_error_above_and_below_reads_the_same(shift):
    error, _, _ = figures(shift=shift)
    assert error == pytest.approx(3.0, abs=0.05)


def test_inverted_output_fails():
    with pytest.raises(step_error.MeasureError, match="against the step"):
        figures(gain=-1.0)


def test_output_one_period_late_is_seen():
    error, _, _ = figures(delay=step_error.LATENCY + 1)
    assert 1.5 < error < 3.0


def test_output_is_taken_in_the_hold_phase():
    error, _, _ = figures(busy_offset=0.3)
    assert error < 0.05
    # With the clock inverted the output is read at the end of phase 1, where every other sample is 300 mV off.
    waves, step_time = synthetic(busy_offset=0.3)
    waves["v(clk)"] = 1.8 - waves["v(clk)"]
    assert step_error.step_figures(*step_error.sample_periods(waves, step_time))[0] == pytest.approx(75.0, abs=0.1)


def test_run_folder_end_to_end(tmp_path, capsys):
    waves, step_time = synthetic(gain=1.05)
    write_run(tmp_path, waves, step_time)
    assert step_error.main([str(tmp_path), "--table", str(tmp_path / "table.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["step_error_pct"]) == pytest.approx(5.216, abs=0.1)
    assert float(printed["step_mv"]) == pytest.approx(200.0, abs=0.01)
    rows = (tmp_path / "table.txt").read_text().split("\n")
    assert rows[0].split() == ["period", "vin_mv", "vout_mv", "ideal_mv"]


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_step = 1e-3\n")
    assert step_error.main([str(tmp_path)]) == 2


def test_missing_step_time_fails(tmp_path):
    waves, step_time = synthetic()
    write_run(tmp_path, waves, step_time, log=False)
    assert step_error.main([str(tmp_path)]) == 2


def test_failed_step_measure_fails_with_its_own_message(capsys):
    case = Path(__file__).parent / "cases" / "step_failed"
    assert step_error.main([str(case)]) == 2
    printed = capsys.readouterr()
    assert "t_step reads 'failed'" in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("value, message", [("nan", "not a time"), ("-1e-3", "not a time"), ("1e-3x", "reads")])
def test_unreadable_step_time_fails(tmp_path, value, message):
    (tmp_path / "run.log").write_text(f"t_step = {value}\n")
    with pytest.raises(step_error.MeasureError, match=message):
        step_error.step_time_from_log(tmp_path / "run.log")


def test_missing_run_log_fails(tmp_path, capsys):
    waves, step_time = synthetic()
    write_run(tmp_path, waves, step_time, log=False)
    (tmp_path / "run.log").unlink(missing_ok=True)
    assert step_error.main([str(tmp_path)]) == 2
    assert "no run log" in capsys.readouterr().err


def test_step_time_is_read_from_the_last_line(tmp_path):
    (tmp_path / "run.log").write_text("t_step = 1e-3\nt_step               =  2.5e-03\n")
    assert step_error.step_time_from_log(tmp_path / "run.log") == 2.5e-3


def test_repeated_time_keeps_the_last_point(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(vout)\n0 1\n1e-6 2\n1e-6 3\n2e-6 4\n")
    waves = step_error.read_waves(tmp_path / "wave.txt")
    assert list(waves["time"]) == [0, 1e-6, 2e-6]
    assert list(waves["v(vout)"]) == [1, 3, 4]


@pytest.mark.parametrize("damage", ["text", "nan", "header", "column", "short", "still", "backwards"])
def test_garbled_waveform_fails(tmp_path, damage):
    waves, step_time = synthetic()
    if damage == "column":
        del waves["v(clk)"]
    if damage == "short":
        waves = {name: values[: 150 * 4] for name, values in waves.items()}
    if damage == "still":
        waves["v(clk)"] = np.zeros_like(waves["v(clk)"])
    write_run(tmp_path, waves, step_time)
    path = tmp_path / "filter_wave.txt"
    lines = path.read_text().split("\n")
    if damage == "text":
        lines[500] = lines[500].replace("e", "x", 3)
    if damage == "nan":
        lines[500] = " ".join(["nan"] * len(lines[500].split()))
    if damage == "header":
        lines = lines[1:]
    if damage == "backwards":
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines))
    assert step_error.main([str(tmp_path)]) == 2


# sleep mode

def sleep_figures(mode=step_error.SLEEP, **options):
    waves, step_time = sleep_run(**options)
    return step_error.step_figures(*step_error.sample_periods(waves, step_time, mode), mode)


def test_ideal_sleep_response_reads_zero():
    error, gain_db, step = sleep_figures()
    assert error < 0.05
    assert abs(gain_db) < 0.01
    assert step == pytest.approx(STEP_V, rel=1e-6)


@pytest.mark.parametrize("gain, error_pct", [(1.05, 5.216), (0.5, 52.16)])
def test_sleep_gain_error_is_read_exactly(gain, error_pct):
    error, gain_db, _ = sleep_figures(gain=gain)
    assert error == pytest.approx(error_pct, abs=0.01)
    assert gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_sleep_error_above_and_below_reads_the_same(shift):
    assert sleep_figures(shift=shift)[0] == pytest.approx(3.0, abs=0.01)


def test_sleep_output_one_period_late_is_seen():
    assert 1.5 < sleep_figures(delay=step_error.LATENCY + 1)[0] < 3.0


# On the ideal 40 Hz response, a sleep mode with half or twice the corner reads tens of percent and one with half or
# twice the clock finds fclk at the wrong rate.
@pytest.mark.parametrize("corner_hz", [20.0, 80.0])
def test_sleep_corner_off_by_two_is_seen(corner_hz):
    assert sleep_figures(replace(step_error.SLEEP, corner_hz=corner_hz))[0] > 40


@pytest.mark.parametrize("clock_hz", [SLEEP_HZ / 2, SLEEP_HZ * 2])
def test_sleep_clock_off_by_two_fails(clock_hz):
    with pytest.raises(step_error.MeasureError, match="fclk has a period of 183.11 us"):
        sleep_figures(replace(step_error.SLEEP, clock_hz=clock_hz))


def test_sleep_clock_edges_are_told_apart():
    waves, step_time = sleep_run(busy_offset=0.3)
    waves["v(fclk)"] = 1.8 - waves["v(fclk)"]
    inverted = step_error.step_figures(*step_error.sample_periods(waves, step_time, step_error.SLEEP), step_error.SLEEP)
    assert inverted[0] == pytest.approx(75.0, abs=0.1)

    # A step in phase 1 reaches the input samples one period later when they are taken on the other edge.
    assert sleep_figures(step_phase=0.25, busy_offset=0.0)[0] < 0.05
    waves, step_time = sleep_run(step_phase=0.25, busy_offset=0.0)
    waves["v(fclk)"] = 1.8 - waves["v(fclk)"]
    inverted = step_error.step_figures(*step_error.sample_periods(waves, step_time, step_error.SLEEP), step_error.SLEEP)
    assert 1.5 < inverted[0] < 3.0


@pytest.mark.parametrize("options, message", [
    ({"clock_hz": 32768.0 / 3}, "fclk has a period of 91.55 us"),
    ({"clock_hz": 32768.0 / 12}, "fclk has a period of 366.21 us"),
    ({"step_period": 10}, "fclk has a period of 7106.81 us"),
    ({"periods": 300}, "fclk has a period of"),
    ({"periods": 250}, "201 are needed"),
])
def test_sleep_span_off_its_clock_fails(options, message):
    with pytest.raises(step_error.MeasureError, match=message):
        sleep_figures(**options)


def test_sleep_run_folder_end_to_end(tmp_path, capsys):
    waves, step_time = sleep_run(gain=1.05)
    write_run(tmp_path, waves, step_time, name="sleep_wave.txt")
    assert step_error.main([str(tmp_path), "--mode", "sleep", "--table", str(tmp_path / "table.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert sorted(printed) == ["dc_gain_db", "step_error_pct", "step_mv"]
    assert float(printed["step_error_pct"]) == pytest.approx(5.216, abs=0.01)
    assert float(printed["dc_gain_db"]) == pytest.approx(20 * math.log10(1.05), abs=0.01)
    assert float(printed["step_mv"]) == pytest.approx(200.0, abs=0.01)
    assert len((tmp_path / "table.txt").read_text().strip().split("\n")) == 1 + step_error.BEFORE + step_error.AFTER


def test_sleep_mode_reads_no_filter_waveform(tmp_path, capsys):
    waves, step_time = synthetic()
    write_run(tmp_path, waves, step_time)
    assert step_error.main([str(tmp_path), "--mode", "sleep"]) == 2
    assert "no waveform file" in capsys.readouterr().err
    assert step_error.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("damage, message", [
    ("text", "not a row of numbers"),
    ("nan", "finite numbers"),
    ("clk", "no column fclk"),
    ("still", "fclk does not switch"),
    ("short", "are needed"),
])
def test_garbled_sleep_waveform_fails(tmp_path, capsys, damage, message):
    waves, step_time = sleep_run()
    if damage == "clk":
        waves["v(clk)"] = waves.pop("v(fclk)")
    if damage == "still":
        waves["v(fclk)"] = np.zeros_like(waves["v(fclk)"])
    if damage == "short":
        waves = {name: values[:600] for name, values in waves.items()}
    write_run(tmp_path, waves, step_time, name="sleep_wave.txt")
    path = tmp_path / "sleep_wave.txt"
    lines = path.read_text().split("\n")
    if damage == "text":
        lines[500] = lines[500].replace("e", "x", 3)
    if damage == "nan":
        lines[500] = " ".join(["nan"] * len(lines[500].split()))
    path.write_text("\n".join(lines))
    assert step_error.main([str(tmp_path), "--mode", "sleep"]) == 2
    assert message in capsys.readouterr().err
