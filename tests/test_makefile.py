import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(folder, target, **environment):
    """The project's Makefile run in an empty folder, so that nothing it might start touches the project's build."""
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), "-f", str(ROOT / "Makefile"), target],
                          capture_output=True, text=True, env=os.environ | environment)


@pytest.mark.parametrize("target", ["layout", "layout-gds", "build", "kit"])
def test_wrong_kit_stops_before_magic(tmp_path, target):
    done = make(tmp_path, target, PDK_ROOT="/nokit")
    assert done.returncode != 0
    assert "PDK_ROOT=/nokit holds no sky130A kit: /nokit/sky130A/libs.tech/magic/sky130A.magicrc is missing" in done.stderr
    assert "magic" not in done.stdout
    assert not (tmp_path / "build").exists()


def test_unset_kit_stops(tmp_path):
    done = make(tmp_path, "kit", PDK_ROOT="")
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_installed_kit_passes(tmp_path):
    done = make(tmp_path, "kit")
    assert done.returncode == 0, done.stderr
