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


def load_sim(monkeypatch, root):
    sys.path.insert(0, str(SCRIPT.parent))
    import sim
    monkeypatch.setattr(sim, "ROOT", root)
    monkeypatch.setattr(sim, "COSIM", Path(__file__))
    return sim


def fake_project(tmp_path, tolerance_line):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "benches" / "rig.inc").write_text("* rig\n")
    (tmp_path / "benches" / "filter.sp").write_text(f"* filter\n.include rig.inc\n.control\n{tolerance_line}\nrun\n.endc\n")
    return tmp_path


@pytest.fixture
def kit(monkeypatch, tmp_path):
    library = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_strict_reference_tightens_the_tolerance(monkeypatch, tmp_path, kit):
    sim = load_sim(monkeypatch, fake_project(tmp_path / "project", "set xtrtol=18"))
    assert "set xtrtol=18" in sim.deck_text("tt", 1.8, 27)
    strict = sim.deck_text("tt", 1.8, 27, strict=True)
    assert "set xtrtol=7" in strict and "xtrtol=18" not in strict


def test_strict_reference_needs_the_tolerance_line(monkeypatch, tmp_path, kit):
    sim = load_sim(monkeypatch, fake_project(tmp_path / "project", "set xtrtol=9"))
    with pytest.raises(sim.SimError, match="no single 'set xtrtol=18' line"):
        sim.deck_text("tt", 1.8, 27, strict=True)
