import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import opamp_worst  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "opamp_worst.py"


def log(gains, margins):
    text = "ugf_a_hz            =  1.2e+05\n"
    for loop, gain, margin in zip(("a", "b", "b_hold"), gains, margins):
        text += f"gain_{loop}_db           =  {gain:e}\npm_{loop}_deg = {margin}\n"
    return text


def test_picks_the_lowest_of_each_figure_in_every_order():
    assert opamp_worst.worst(log((84.6, 80.1, 82.0), (58.0, 63.5, 60.2))) == {"gain": (80.1, "b"), "pm": (58.0, "a")}
    assert opamp_worst.worst(log((80.1, 84.6, 82.0), (63.5, 58.0, 60.2))) == {"gain": (80.1, "a"), "pm": (58.0, "b")}
    assert opamp_worst.worst(log((84.6, 82.0, 80.1), (63.5, 60.2, 58.0))) == {"gain": (80.1, "b_hold"),
                                                                              "pm": (58.0, "b_hold")}


def test_negative_phase_margin_is_the_worse():
    assert opamp_worst.worst(log((70, 70, 70), (40.0, 41.0, -5.0)))["pm"] == (-5.0, "b_hold")


def test_last_printed_value_counts():
    text = log((84.6, 80.1, 82.0), (58.0, 63.5, 60.2)) + "pm_b_deg = 41.0\n"
    assert opamp_worst.worst(text)["pm"] == (41.0, "b")


def test_missing_figure_fails():
    with pytest.raises(opamp_worst.MeasureError, match="pm_b_hold_deg"):
        opamp_worst.worst("gain_a_db = 80\ngain_b_db = 81\ngain_b_hold_db = 81\npm_a_deg = 60\npm_b_deg = 61\n")


@pytest.mark.parametrize("value", ["failed", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(opamp_worst.MeasureError, match="gain_b_db"):
        opamp_worst.worst(f"gain_a_db = 80\ngain_b_db = {value}\ngain_b_hold_db = 81\n"
                          "pm_a_deg = 60\npm_b_deg = 61\npm_b_hold_deg = 62\n")


def test_command_prints_rows_and_fails_without_log(tmp_path):
    (tmp_path / "run.log").write_text(log((84.6, 80.1, 82.0), (58.0, 63.5, 60.2)))
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode == 0
    assert "gain_db = 80.1000" in done.stdout and "pm_deg = 58.0000" in done.stdout
    assert "gain_db is op-amp B's in phase 1" in done.stdout and "pm_deg is op-amp A's" in done.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, SCRIPT, empty], capture_output=True, text=True)
    assert done.returncode != 0 and "no log" in done.stderr
