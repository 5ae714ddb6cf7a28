import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import step_error  # noqa: E402

PERIOD = 1 / step_error.CLOCK_HZ
STEP_V = 0.2
STEP_PERIOD = 30


def synthetic(gain=1.0, shift=0.0, delay=step_error.LATENCY, busy_offset=0.3, periods=260):
    """A clock with 20 ns edges, a 200 mV input step with a 1 us edge in the middle of phase 2, and an output that
    holds gain times the ideal answer (plus shift after the step) in phase 2 and something else in phase 1, as the
    real filter does. Points sit at every edge, so straight lines between them are the waveform."""
    edge = 20e-9
    step_time = (STEP_PERIOD + 0.75) * PERIOD
    starts = np.arange(periods)[:, None] * PERIOD + np.array([0, edge, PERIOD / 2, PERIOD / 2 + edge])
    time = np.unique(np.concatenate([starts.ravel(), [step_time, step_time + 1e-6, periods * PERIOD]]))
    before = time - 1e-12
    phase = (before / PERIOD) % 1.0
    period = np.clip((before / PERIOD).astype(int), 0, periods - 1)
    clock = np.interp(time % PERIOD, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, 1.8, 1.8, 0, 0])
    vin = 0.9 + STEP_V * np.clip((time - step_time) / 1e-6, 0, 1)
    samples = 0.9 + STEP_V * (np.arange(periods) + 0.5 > STEP_PERIOD + 0.75)
    ideal = step_error.butterworth(samples - 0.9)
    held = np.zeros(periods)
    held[delay:] = gain * ideal[:periods - delay] + shift * STEP_V * (np.arange(periods - delay) >= STEP_PERIOD + 1)
    vout = 0.95 + held[period] + np.where(phase < 0.5, busy_offset, 0.0)
    return {"time": time, "v(clk)": clock, "v(vin)": vin, "v(vout)": vout}, step_time


def figures(**options):
    waves, step_time = synthetic(**options)
    return step_error.step_figures(*step_error.sample_periods(waves, step_time))


def write_run(folder, waves, step_time, log=True):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "filter_wave.txt").write_text("\n".join(lines) + "\n")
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
    # A whole 300 mV offset in phase 1 would read as 150% if the output were sampled on the other clock edge.
    error, _, _ = figures(busy_offset=0.3)
    assert error < 0.05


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
