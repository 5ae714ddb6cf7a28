import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_png.py"


def test_missing_layout_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "out.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.png").exists()
