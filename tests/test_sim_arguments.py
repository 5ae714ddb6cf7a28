import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sim.py"


@pytest.mark.parametrize("arguments, says", [
    (["--corner", "nokit"], "use one of tt, ss, ff, sf, fs"),
    (["--vdd", "1.5"], "outside the supply range 1.62 to 1.98 V"),
    (["--vdd", "2.0"], "outside the supply range 1.62 to 1.98 V"),
    (["--temp", "-5"], "outside the temperature range 0 to 70 C"),
    (["--temp", "85"], "outside the temperature range 0 to 70 C"),
])
def test_bad_conditions_are_refused(arguments, says):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode == 2
    assert says in done.stderr


def test_garbled_number_is_refused():
    done = subprocess.run([sys.executable, str(SCRIPT), "--vdd", "1.8V"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "invalid float value" in done.stderr
