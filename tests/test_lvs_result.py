import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lvs_result  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "lvs_result.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_match_is_printed():
    assert lvs_result.verdict((CASES / "lvs_match.out").read_text()) == (["Circuits match uniquely."], (61, 61), (33, 33))
    done = run(CASES / "lvs_match.out")
    assert done.returncode == 0
    assert done.stdout == "LVS of rb_opamp: netgen says 'Circuits match uniquely.' (61 devices and 33 nets in each)\n"


def test_mismatch_is_shown_with_both_counts():
    assert lvs_result.verdict((CASES / "lvs_mismatch.out").read_text())[1:] == ((61, 60), (33, 33))
    done = run(CASES / "lvs_mismatch.out")
    assert done.returncode == 0
    assert done.stdout.strip() == ("LVS of rb_opamp: netgen says 'Netlists do not match.' (61 devices and 33 nets "
                                   "in the layout, 60 and 33 in the schematic)")


def test_symmetries_and_property_errors_are_printed_as_netgen_wrote_them(tmp_path):
    text = (CASES / "lvs_match.out").read_text()
    path = tmp_path / "netgen.out"
    path.write_text(text.replace("Circuits match uniquely.", "Circuits match with 2 symmetries.\nProperty errors were found."))
    done = run(path)
    assert done.returncode == 0
    assert "'Circuits match with 2 symmetries. Property errors were found.'" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("lvs_unfinished.out", "no 'Final result:' line"),
    ("lvs_missing.out", "no such file"),
])
def test_unfinished_or_missing_report_fails(case, message):
    done = run(CASES / case)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("Number of devices", "Devices"), "no line 'Number of devices'"),
    (lambda text: text.replace("Final result: Circuits match uniquely.", "Final result:\n."), "final result is empty"),
])
def test_garbled_report_fails(tmp_path, damage, message):
    path = tmp_path / "netgen.out"
    path.write_text(damage((CASES / "lvs_match.out").read_text()))
    done = run(path)
    assert done.returncode == 2
    assert message in done.stderr
