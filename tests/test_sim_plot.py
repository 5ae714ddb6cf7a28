import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sim  # noqa: E402
import step_error  # noqa: E402

SAMPLES = step_error.BEFORE + step_error.AFTER + step_error.LATENCY


def known_table(path, gain):
    """The samples of a filter that is gain times the ideal 250 Hz Butterworth, one period late, after a 200 mV step."""
    inputs = np.where(np.arange(SAMPLES) >= step_error.BEFORE, 1.1, 0.9)
    ideal = signal.lfilter(*signal.butter(2, 250.0, fs=32768.0), inputs - 0.9)
    outputs = 0.95 + gain * np.r_[0.0, ideal[:-1]]
    step_error.write_table(path, inputs, outputs)
    return 1e3 * ideal[:step_error.BEFORE + step_error.AFTER]


def test_plot_shows_the_difference_from_the_butterworth(tmp_path):
    ideal_mv = known_table(tmp_path / "step.txt", gain=1.05)
    difference = sim.plot(tmp_path / "step.txt", tmp_path / "step.png", "known waveform")
    assert difference == pytest.approx(0.05 * ideal_mv, abs=2e-4)
    # the largest difference is 5% of the Butterworth's peak, 1 + exp(-pi) of the 200 mV step
    assert difference.max() == pytest.approx(0.05 * 200 * (1 + np.exp(-np.pi)), rel=2e-3)
    assert (tmp_path / "step.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_ideal_filter_plots_no_difference(tmp_path):
    known_table(tmp_path / "step.txt", gain=1.0)
    assert np.abs(sim.plot(tmp_path / "step.txt", tmp_path / "step.png", "ideal")).max() < 1e-3


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[1:], "first line must be"),
    (lambda lines: lines[:1], "holds no step response"),
    (lambda lines: lines[:5] + [lines[5].replace(".", "x", 1)] + lines[6:], "not a row of numbers"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "three finite numbers"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:], "three finite numbers"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan nan nan"] + lines[6:], "three finite numbers"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    known_table(tmp_path / "step.txt", gain=1.0)
    lines = (tmp_path / "step.txt").read_text().strip().split("\n")
    (tmp_path / "step.txt").write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(sim.SimError, match=message):
        sim.plot(tmp_path / "step.txt", tmp_path / "step.png", "garbled")
    assert not (tmp_path / "step.png").exists()


def test_missing_table_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no step table"):
        sim.read_step_table(tmp_path / "step.txt")


def test_sleep_plot_against_the_40_hz_butterworth(tmp_path):
    inputs = np.where(np.arange(SAMPLES) >= step_error.BEFORE, 1.1, 0.9)
    ideal = signal.lfilter(*signal.butter(2, 40.0, fs=32768.0 / 6), inputs - 0.9)
    step_error.write_table(tmp_path / "step.txt", inputs, 0.95 + 1.02 * np.r_[0.0, ideal[:-1]], step_error.SLEEP)
    difference = sim.plot(tmp_path / "step.txt", tmp_path / "step.png", "known sleep waveform", step_error.SLEEP)
    assert difference == pytest.approx(0.02 * 1e3 * ideal[:step_error.BEFORE + step_error.AFTER], abs=2e-4)
    assert (tmp_path / "step.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
