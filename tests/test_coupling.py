import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES = Path(__file__).resolve().parent / "cases"

KNOWN = {"inn-x": "1.750", "inp-y": "1.500", "inn-y": "0.700", "inp-x": "0.900", "inn-inp": "3.100",
         "x-y": "2.200", "inn-vss": "6.000", "inp-vss": "6.100", "x-vss": "15.000", "y-vss": "18.000"}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=30)


def rows(output):
    table = {}
    for line in output.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells[1:]
    return table


def test_known_answer():
    result = run(CASES / "coupling_demo.spice", "--label", "demo")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["| Nets | demo |", "|---|---|"]
    # both orders of a pair add up, and a capacitor from x to itself counts nowhere
    assert {pair: values[0] for pair, values in rows(result.stdout).items()} == KNOWN


def test_value_swapped_between_nets_is_seen(tmp_path):
    text = (CASES / "coupling_demo.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("Cw3 inp y 1.5e-15", "Cw3 inp y 9e-16").replace("Cw5 inp x 9e-16", "Cw5 inp x 1.5e-15"))
    result = run(CASES / "coupling_demo.spice", swapped, "--label", "demo", "--label", "swapped")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["inp-y"] == ["1.500", "0.900"]
    assert table["inp-x"] == ["0.900", "1.500"]
    assert table["inn-x"] == ["1.750", "1.750"]


def test_chosen_pairs_and_absent_coupling():
    result = run(CASES / "coupling_demo.spice", "--pairs", "y-x,out-inn")
    assert result.returncode == 0, result.stderr
    assert rows(result.stdout) == {"y-x": ["2.200"], "out-inn": ["0.000"]}


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "none.spice: cannot read" in result.stderr
    assert "Traceback" not in result.stderr


def test_garbled_files_fail(tmp_path):
    text = (CASES / "coupling_demo.spice").read_text()
    cases = {
        "value": (text.replace("Cw6 x y 2.2e-15", "Cw6 x y 2.2e-1x5"), "capacitor Cw6 has a bad value"),
        "short": (text.replace("Cw6 x y 2.2e-15", "Cw6 x 2.2e-15"), "capacitor Cw6 is not"),
        "header": (text.replace(".subckt coupling_demo", "* .subckt coupling_demo"), "outside the subcircuit"),
        "cut": (text[:text.index("Cw0")], "no .ends"),
        "empty": ("", "0 subcircuits"),
        "binary": (None, "cannot read"),
    }
    for name, (content, message) in cases.items():
        path = tmp_path / f"{name}.spice"
        if content is None:
            path.write_bytes(b"\x80\x81\xfe\xff" * 16)
        else:
            path.write_text(content)
        result = run(path)
        assert result.returncode != 0, name
        assert message in result.stderr, (name, result.stderr)
        assert "Traceback" not in result.stderr


def test_unknown_net_fails():
    result = run(CASES / "coupling_demo.spice", "--pairs", "inn-z")
    assert result.returncode != 0
    assert "no net z" in result.stderr


def test_bad_arguments_fail():
    assert run(CASES / "coupling_demo.spice", "--pairs", "inn").returncode != 0
    assert run(CASES / "coupling_demo.spice", "--pairs", "x-x").returncode != 0
    assert run(CASES / "coupling_demo.spice", CASES / "coupling_demo.spice", "--label", "one").returncode != 0
