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
    monkeypatch.setattr(sim, "FOLDED", root / "build" / "layout" / "rb_opamp_folded.spice")
    return sim


def fake_project(tmp_path, tolerance_line, folded=True):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches" / "rig.inc").write_text("* rig\n.include ../circuits/rb_biquad.spice\n")
    (tmp_path / "benches" / "filter.sp").write_text(f"* filter\n.include rig.inc\n.control\n{tolerance_line}\nrun\n.endc\n")
    (tmp_path / "circuits" / "rb_biquad.spice").write_text("* biquad\n.include rb_opamp.spice\n.include rb_bias.spice\n")
    if folded:
        (tmp_path / "build" / "layout").mkdir(parents=True)
        (tmp_path / "build" / "layout" / "rb_opamp_folded.spice").write_text("* folded\n")
    return tmp_path


@pytest.fixture
def kit(monkeypatch, tmp_path):
    library = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice"):
        (library / name).parent.mkdir(parents=True, exist_ok=True)
        (library / name).write_text("* models\n")
    for process in ("tt", "ss", "ff", "sf", "fs"):
        (library / "continuous" / f"parameters_fet_{process}.spice").write_text("*\n")
        (library / "corners" / process).mkdir(parents=True)
        (library / "corners" / f"{process}.spice").write_text("*\n")
        (library / "corners" / process / "specialized_cells.spice").write_text("*\n")
    (library / "rescap").mkdir()
    for level, pair in (("nom", "typical"), ("high", "high"), ("low", "low")):
        (library / "continuous" / f"parameters_res_{level}.spice").write_text("*\n")
        (library / "continuous" / f"parameters_cap_{level}.spice").write_text("*\n")
        (library / "rescap" / f"res_{pair}__cap_{pair}.spice").write_text("*\n")
        (library / "rescap" / f"res_{pair}__cap_{pair}__lin.spice").write_text("*\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return library


def test_strict_reference_tightens_the_tolerance(monkeypatch, tmp_path, kit):
    sim = load_sim(monkeypatch, fake_project(tmp_path / "project", "set xtrtol=18"))
    assert "set xtrtol=18" in sim.deck_text("tt", "typical", 1.8, 27)
    strict = sim.deck_text("tt", "typical", 1.8, 27, strict=True)
    assert "set xtrtol=7" in strict and "xtrtol=18" not in strict


def test_strict_reference_needs_the_tolerance_line(monkeypatch, tmp_path, kit):
    sim = load_sim(monkeypatch, fake_project(tmp_path / "project", "set xtrtol=9"))
    with pytest.raises(sim.SimError, match="no single 'set xtrtol=18' line"):
        sim.deck_text("tt", "typical", 1.8, 27, strict=True)


def test_extraction_stands_in_for_the_opamp_schematic(monkeypatch, tmp_path, kit):
    project = fake_project(tmp_path / "project", "set xtrtol=18")
    sim = load_sim(monkeypatch, project)
    deck = sim.deck_text("tt", "typical", 1.8, 27)
    assert f".include {project}/build/layout/rb_opamp_folded.spice" in deck
    assert "circuits/rb_opamp.spice" not in deck and f".include {project}/circuits/rb_bias.spice" in deck
    deck = sim.deck_text("tt", "typical", 1.8, 27, schematic=True)
    assert f".include {project}/circuits/rb_opamp.spice" in deck and "folded" not in deck


def test_missing_extraction_fails(monkeypatch, tmp_path, kit):
    sim = load_sim(monkeypatch, fake_project(tmp_path / "project", "set xtrtol=18", folded=False))
    with pytest.raises(sim.SimError, match="rb_opamp_folded.spice is missing"):
        sim.deck_text("tt", "typical", 1.8, 27)


@pytest.mark.parametrize("process, given, expected", [
    ("ss", "", "high"), ("ff", "", "low"), ("tt", "", "typical"), ("sf", "", "typical"), ("fs", "", "typical"),
    ("ss", "low", "low"), ("ff", "high", "high"),
])
def test_passives_default_as_the_signoff_corners(process, given, expected):
    sys.path.insert(0, str(SCRIPT.parent))
    import kit as kit_module
    assert kit_module.conditions(process, given, 1.8, 27) == expected


def test_header_names_the_corner_files(kit):
    sys.path.insert(0, str(SCRIPT.parent))
    import kit as kit_module
    header = kit_module.header("ss", "high")
    assert f'.include "{kit}/continuous/parameters_fet_ss.spice"' in header
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert "rescap/res_high__cap_high__lin.spice" in header and "corners/ss/specialized_cells.spice" in header
    assert "_tt" not in header and "nom" not in header
    assert "parameters_res_nom.spice" in kit_module.header("sf", "typical")
    (kit / "rescap" / "res_low__cap_low.spice").unlink()
    with pytest.raises(kit_module.KitError, match="res_low__cap_low.spice"):
        kit_module.header("ff", "low")


def test_unknown_passives_are_refused():
    done = subprocess.run([sys.executable, str(SCRIPT), "--rc", "nominal"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown RC corner 'nominal': use one of typical, high, low" in done.stderr


def test_sleep_bench_is_composed_like_the_filter(monkeypatch, tmp_path, kit):
    project = fake_project(tmp_path / "project", "set xtrtol=18")
    (project / "benches" / "sleep.sp").write_text("* sleep\n.include rig.inc\n.control\nset xtrtol=18\n"
                                                   "wrdata sleep_wave.txt v(fclk)\n.endc\n")
    sim = load_sim(monkeypatch, project)
    deck = sim.deck_text("tt", "typical", 1.8, 27, deck="sleep.sp")
    assert deck.startswith("* redbiquad sleep.sp at tt") and "wrdata sleep_wave.txt" in deck
    assert f".include {project}/build/layout/rb_opamp_folded.spice" in deck and ".include rig.inc" not in deck
    assert "set xtrtol=7" in sim.deck_text("tt", "typical", 1.8, 27, strict=True, deck="sleep.sp")
    with pytest.raises(OSError):
        sim.deck_text("tt", "typical", 1.8, 27, deck="nothing.sp")
