import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "fold_extracted.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(source, folder):
    out = folder / "folded.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)],
                            capture_output=True, text=True, timeout=30)
    return result, out


def fold(case, folder):
    result, out = run(CASES / case, folder)
    assert result.returncode == 0, result.stderr
    return result, out.read_text()


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XCRxcr"}


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


# hand-worked case

FOLDED_UNITS = """\
* fold_units, hand-written in the form of signoff's extraction
.subckt fold_units vdd vss x y vbn tail out
X0 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=1.2 l=3 m=4 mult=4
X4 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=2 m=2 mult=2
X6 y x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=2
X7 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=2
X8 x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=4 l=3
X9 vss x tail vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=3
X12 vss out vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2 m=2 mult=2
X14 out y sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X15 y out vss sky130_fd_pr__res_high_po_0p35 l=90
Cw0 x y 1.5e-15
Cw1 tail vss 2.25e-15
Cw2 out vss 2.5e-16
.ends fold_units
"""


def test_units_whole_output(tmp_path):
    _, text = fold("fold_units.spice", tmp_path)
    assert text == FOLDED_UNITS


def test_units_summary(tmp_path):
    result, _ = fold("fold_units.spice", tmp_path)
    assert result.stdout.strip() == ("fold_extracted: 14 transistors read, 7 written, 2 dropped as dummies, "
                                     "3 capacitors kept with 4.000 fF")


def test_unit_group_takes_count_and_mean_junctions(tmp_path):
    _, text = fold("fold_units.spice", tmp_path)
    devices = instances(text)
    assert not {"X1", "X2", "X3"} & devices.keys()
    # X0 carries the whole node area of both nets, the other three units none.
    assert parameters(devices["X0"]) == {"ad": "0.29", "pd": "2.29", "as": "0.58", "ps": "4.58",
                                         "w": "1.2", "l": "3", "m": "4", "mult": "4"}


def test_swapped_fingers_fold_net_by_net(tmp_path):
    _, text = fold("fold_units.spice", tmp_path)
    devices = instances(text)
    assert "X5" not in devices
    folded = parameters(devices["X4"])
    assert devices["X4"].split()[1:5] == ["x", "x", "vdd", "vdd"]
    assert (folded["m"], folded["mult"]) == ("2", "2")
    # a plain mean of each unit's ad would give 0.9 on x
    assert (folded["ad"], folded["pd"], folded["as"], folded["ps"]) == ("0.6", "4.6", "1.2", "9.2")


def test_other_drain_width_length_or_gate_stay_apart(tmp_path):
    source = (CASES / "fold_units.spice").read_text()
    _, text = fold("fold_units.spice", tmp_path)
    devices = instances(text)
    for name in ("X6", "X7", "X8", "X9"):
        assert devices[name] == instances(source)[name]
        assert "m" not in parameters(devices[name])


def test_dummies_dropped_and_mos_capacitor_kept(tmp_path):
    _, text = fold("fold_units.spice", tmp_path)
    devices = instances(text)
    assert "X10" not in devices and "X11" not in devices
    # drain and source tied but gate on out: a capacitor, folded with its twin
    assert devices["X12"].split()[1:5] == ["vss", "out", "vss", "vss"]
    assert parameters(devices["X12"])["m"] == "2"
    assert "X13" not in devices


def test_shorted_device_on_a_signal_net_is_kept(tmp_path):
    source = instances((CASES / "fold_shorted.spice").read_text())
    result, text = fold("fold_shorted.spice", tmp_path)
    devices = instances(text)
    # drain, gate and source on x with the body elsewhere: its gate and junctions load x
    for name in ("X0", "X1", "X6"):
        assert devices[name] == source[name]
    assert result.stdout.strip() == ("fold_extracted: 7 transistors read, 3 written, 4 dropped as dummies, "
                                     "1 capacitors kept with 1.000 fF")


def test_shorted_device_on_its_body_or_a_rail_is_dropped(tmp_path):
    _, text = fold("fold_shorted.spice", tmp_path)
    devices = instances(text)
    # on its own body (X2, X5), or on a rail with the body on the other (X3, X4, in either case)
    assert not {"X2", "X3", "X4", "X5"} & devices.keys()


def test_pair_end_dummies_on_x_and_y_are_kept(tmp_path):
    result, text = fold("fold_signal_dummy.spice", tmp_path)
    devices = instances(text)
    assert "X3" not in devices and "X4" not in devices
    # the pair's end dummies carry the junction area that Magic gave x and y
    assert devices["X0"] == ("X0 x x x vss sky130_fd_pr__nfet_01v8 ad=0.76125 pd=5.685 as=2.9 ps=23.2 "
                             "w=3.5 l=3.5 m=2 mult=2")
    assert devices["X2"].split()[1:5] == ["y", "y", "y", "vss"]
    assert result.stdout.strip() == ("fold_extracted: 6 transistors read, 4 written, 1 dropped as dummies, "
                                     "1 capacitors kept with 1.000 fF")


def test_capacitors_resistors_and_mim_kept(tmp_path):
    source = (CASES / "fold_units.spice").read_text()
    _, text = fold("fold_units.spice", tmp_path)
    kept = [line for line in source.splitlines() if line.split()[0] in ("X14", "X15", "Cw0", "Cw1", "Cw2")]
    assert [line for line in text.splitlines() if line in kept] == kept


def test_header_ports_and_ends_kept(tmp_path):
    source = (CASES / "fold_units.spice").read_text().splitlines()
    _, text = fold("fold_units.spice", tmp_path)
    lines = text.splitlines()
    assert lines[:2] == source[:2]
    assert lines[-1] == source[-1]


# netlist written by signoff extract from a small drawn cell

def test_signoff_extraction_folds(tmp_path):
    result, text = fold("fold_demo.spice", tmp_path)
    devices = instances(text)
    assert devices["X1"] == ("X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 "
                             "w=2 l=9 m=4 mult=4")
    assert devices["X3"] == ("X3 c g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 "
                             "w=2 l=9 m=2 mult=2")
    assert devices["X6"] == ("X6 p pg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 "
                             "w=2 l=6 m=2 mult=2")
    assert not {"X0", "X2", "X9", "X10", "X11", "X12"} & devices.keys()
    # the MIM, the W=1 unit, the MOS capacitor and the resistor as written
    original = instances((CASES / "fold_demo.spice").read_text())
    for name in ("X4", "X5", "X7", "X8"):
        assert devices[name] == original[name]
    assert result.stdout.strip() == ("fold_extracted: 11 transistors read, 5 written, 1 dropped as dummies, "
                                     "36 capacitors kept with 87.942 fF")


def test_signoff_extraction_keeps_every_capacitor(tmp_path):
    source = (CASES / "fold_demo.spice").read_text().splitlines()
    _, text = fold("fold_demo.spice", tmp_path)
    capacitors = [line for line in source if line.startswith("C")]
    assert len(capacitors) == 36
    assert [line for line in text.splitlines() if line.startswith("C")] == capacitors


def test_names_unique(tmp_path):
    for case in ("fold_demo.spice", "fold_units.spice"):
        _, text = fold(case, tmp_path)
        names = [line.split()[0].lower() for line in text.splitlines() if line[:1] in "XCRxcr"]
        assert len(names) == len(set(names))


def test_nothing_to_fold_is_copied(tmp_path):
    result, text = fold("fold_nothing.spice", tmp_path)
    assert text == (CASES / "fold_nothing.spice").read_text()
    assert "3 transistors read, 3 written, 0 dropped" in result.stdout


# bad input

@pytest.mark.parametrize("case, message", [
    ("fold_bad_value.spice", "bad value"),
    ("fold_bad_parameter.spice", "after the parameters"),
    ("fold_no_width.spice", "has no w"),
    ("fold_no_length.spice", "has no l"),
    ("fold_two_subckts.spice", "2 subcircuits"),
    ("fold_no_subckt.spice", "no .subckt"),
    ("fold_no_ends.spice", "no .ends"),
    ("fold_bad_letter.spice", "unknown element letter 'D'"),
])
def test_bad_input_fails(tmp_path, case, message):
    result, out = run(CASES / case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    result, out = run(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not out.exists()
