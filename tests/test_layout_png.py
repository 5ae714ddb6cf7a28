import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_png.py"
sys.path.insert(0, str(SCRIPT.parent))
import layout_png  # noqa: E402


def test_missing_layout_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "out.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.png").exists()



def measure(name):
    return 7 * len(name), 9


def test_close_pins_get_labels_that_do_not_overlap():
    # seven pins 20 px apart along the bottom, as the trim inputs sit, and two pins 4 px apart
    pins = [(name, 200 + 20 * index, 660) for index, name in enumerate(("t0", "t1", "t2", "t3", "t4", "t5", "rnd"))]
    pins += [("inn", 190, 130), ("inp", 194, 130)]
    placed = layout_png.place_labels(pins, measure, 700, 700)
    assert [name for name, *_ in placed] == [name for name, *_ in pins]
    boxes = [box for *_, box in placed]
    for index, box in enumerate(boxes):
        assert 0 <= box[0] < box[2] <= 700 and 0 <= box[1] < box[3] <= 700
        assert not any(layout_png.overlaps(box, other, layout_png.GAP) for other in boxes[index + 1:])
        for _, x, y in pins:
            assert not (box[0] <= x <= box[2] and box[1] <= y <= box[3])
    for name, x, y, box in placed:
        assert max(box[0] - x, x - box[2], box[1] - y, y - box[3]) <= max(layout_png.STEPS)


def test_label_goes_out_from_the_middle():
    (_, _, _, box), = layout_png.place_labels([("vdd", 100, 350)], measure, 700, 700)
    assert box[2] <= 100
    (_, _, _, box), = layout_png.place_labels([("t0", 350, 660)], measure, 700, 700)
    assert box[1] >= 660


def test_crowded_pins_are_refused():
    pins = [(f"n{index}", 10 + index % 3, 10 + index // 3) for index in range(200)]
    with pytest.raises(ValueError, match="no room"):
        layout_png.place_labels(pins, measure, 60, 60)


def test_only_the_top_cell_labels_are_ports():
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    metal = layout.layer(69, 5)
    top.shapes(metal).insert(db.DText("inn", db.DTrans(db.DVector(-14.3, 18.75))))
    child.shapes(metal).insert(db.DText("x", db.DTrans(db.DVector(3.3, 94.3))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-6.3, -110.1))))
    assert layout_png.port_labels(layout) == [("inn", -14.3, 18.75)]
