import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sizing.py"
sys.path.insert(0, str(SCRIPT.parent))

spec = importlib.util.spec_from_file_location("sizing", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

OPAMP_ROWS = ("M1", "M2", "M3", "M4", "M5", "M6", "M7")


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def row(output, name):
    match = re.search(rf"^\s+{name}\s+(\S+ x\S+)\s+(.*)$", output, re.M)
    assert match, f"no row for {name}"
    return [float(value) for value in match.group(2).split()]


# bad inputs

@pytest.mark.parametrize("corner", ["xx", "ss_cold", "TT", ""])
def test_unknown_corner_fails(corner, tmp_path):
    done = run("--corner", corner, "--vdd", "1.8", "--temp", "27", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "unknown corner" in done.stderr


@pytest.mark.parametrize("vdd", ["1.5", "1.619", "1.981", "2.5", "nan"])
def test_supply_out_of_range_fails(vdd, tmp_path):
    done = run("--corner", "tt", "--vdd", vdd, "--temp", "27", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "supply" in done.stderr


@pytest.mark.parametrize("temp", ["-1", "70.5", "125"])
def test_temperature_out_of_range_fails(temp, tmp_path):
    done = run("--corner", "tt", "--vdd", "1.8", "--temp", temp, "--out", str(tmp_path))
    assert done.returncode != 0
    assert "temperature" in done.stderr


def test_missing_and_garbled_arguments_fail(tmp_path):
    assert run("--corner", "tt", "--temp", "27").returncode != 0
    done = run("--corner", "tt", "--vdd", "one", "--temp", "27", "--out", str(tmp_path))
    assert done.returncode != 0


def test_range_ends_are_accepted():
    for corner, vdd, temp in (("ss", 1.62, 0.0), ("ff", 1.98, 70.0), ("tt", 1.8, 27.0), ("sf", 1.8, 27.0)):
        sizing.check_conditions(corner, vdd, temp)
    assert sizing.check_conditions("ss", 1.62, 0.0) == "high"
    assert sizing.check_conditions("ff", 1.98, 70.0, "high") == "high"


def test_unknown_passives_fail(tmp_path):
    done = run("--corner", "tt", "--rc", "nokit", "--vdd", "1.8", "--temp", "27", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "unknown RC corner" in done.stderr


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = run("--corner", "tt", "--vdd", "1.8", "--temp", "27", "--out", str(tmp_path / "run"), env=env)
    assert done.returncode != 0
    assert "no sky130 combined models" in done.stderr


def run_with_fake_ngspice(tmp_path, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    ngspice = fake / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    return run("--corner", "tt", "--vdd", "1.8", "--temp", "27", "--out", str(tmp_path / "run"), env=env)


def test_garbled_simulator_output_fails(tmp_path):
    done = run_with_fake_ngspice(tmp_path, "echo 'v(out) = garbled'\nexit 0\n")
    assert done.returncode != 0
    assert "ngspice gave no" in done.stderr


def test_failing_simulator_fails(tmp_path):
    done = run_with_fake_ngspice(tmp_path, "exit 1\n")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr


# weak-inversion relations with known answers

def test_gm_over_id_limits():
    n, ut = 1.43, 0.02585
    assert sizing.gm_over_id(1e-9, n, ut) == pytest.approx(1 / (n * ut), rel=1e-6)
    # strong inversion: gm/Id = 2/(n UT sqrt(IC)) for large IC
    assert sizing.gm_over_id(1e4, n, ut) == pytest.approx(1 / (n * ut * math.sqrt(1e4)), rel=0.02)
    assert sizing.gm_over_id(1.0, n, ut) < sizing.gm_over_id(0.1, n, ut)


def test_inversion_round_trips():
    n, ut = 1.43, 0.02585
    for inversion in (0.01, 0.3, 4.0):
        ratio = sizing.gm_over_id(inversion, n, ut)
        assert sizing.inversion_for_gm_over_id(ratio, n, ut) == pytest.approx(inversion, rel=1e-6)
        vov = sizing.overdrive(inversion, n, ut)
        assert sizing.inversion_for_overdrive(vov, n, ut) == pytest.approx(inversion, rel=1e-6)
    assert sizing.overdrive(0.01, n, ut) < 0 < sizing.overdrive(4.0, n, ut)
    with pytest.raises(sizing.SizingError):
        sizing.inversion_for_gm_over_id(1.01 / (n * ut), n, ut)


def test_saturation_voltage():
    ut = 0.02585
    assert sizing.saturation_voltage(0.0, ut) == pytest.approx(4 * ut)
    assert sizing.inversion_for_saturation(sizing.saturation_voltage(2.0, ut), ut) == pytest.approx(2.0)


def test_high_po_resistance():
    # 325 Ohm/sq body of (l + 0.247)/(w - 0.001 - 0.0672 (0.69 - w)) squares, plus the head
    weff = 0.35 - 0.001 - 0.0672 * 0.34
    expected = 325 * 90.247 / weff + 345.8312 / (weff + 0.1558)
    assert sizing.high_po_resistance(0.35, 90) == pytest.approx(expected)
    assert 85e3 < sizing.high_po_resistance(0.35, 90) < 95e3


def test_hand_procedure_numbers():
    kit = sizing.kit_dir()
    sizes = sizing.device_sizes(ROOT / "circuits" / "rb_opamp.spice")
    passives = sizing.passive_sizes(ROOT / "circuits" / "rb_opamp.spice")
    lines, hand = sizing.hand_sizing(kit, sizes, passives)
    assert hand["cc"] == pytest.approx(1.0e-12, rel=0.02)
    assert hand["i5"] == pytest.approx(100e-9, rel=0.02)
    assert hand["n_nmos"] == pytest.approx(1.43, abs=0.03)
    assert hand["gm1"] == pytest.approx(1.33e-6, rel=0.05)
    assert hand["gm6"] == pytest.approx(10 * hand["gm1"], rel=1e-9)
    assert 700e-9 < hand["i6"] < 800e-9
    assert any("Section 6 (5)" in line for line in lines)


# a run at tt

def test_tt_run_prints_every_device(tmp_path):
    done = run("--corner", "tt", "--vdd", "1.8", "--temp", "27", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    output = done.stdout
    for name in OPAMP_ROWS:
        row(output, name)
    for label in ("bias diode", "DAC feed", "DAC bit 0, one unit", "DAC bit 5, 32 units"):
        assert label in output
    assert "Basic Two-stage unbuffered Op-Amp Example" in output

    # Id nA, gm uS, gm/Id, Vgs, Vds, Vdsat, Vth
    m1, m2, m5, m6, m7 = (row(output, name) for name in ("M1", "M2", "M5", "M6", "M7"))
    assert m1[0] == pytest.approx(50, rel=0.1) and m2[0] == pytest.approx(50, rel=0.1)
    assert m5[0] == pytest.approx(100, rel=0.1)
    assert m7[0] == pytest.approx(755, rel=0.1)
    assert m6[0] == pytest.approx(m7[0], rel=0.01)
    assert 24 < m1[2] < 28
    assert 16 < m6[2] < 19
    assert m6[1] / m1[1] > 9.5
    assert (tmp_path / "opamp_op.sp").is_file() and (tmp_path / "run.log").is_file()
