import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_record  # noqa: E402

CONFIG = """include = "signoff/redbiquad.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.98
temp = 0
"""


def project(tmp_path, logs):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    for (bench, corner), text in logs.items():
        folder = tmp_path / "runs" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    (tmp_path / "runs" / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "runs" / "spec" / "table.md").write_text("| Row | Status |\n|---|---|\n| gain | met |\n")
    return tmp_path


def test_figures_land_under_their_corner_and_column(tmp_path):
    folder = project(tmp_path, {("opamp_ac", "hot"): "gain_db = 80.04\npm_deg = 57.26\n",
                                ("opamp_ac", "cold"): "pm_deg = 61.0\ngain_db = 84.0\n"})
    problems = []
    lines = crossings_record.table(folder / "runs", crossings_record.crossings(folder / "crossings.toml"),
                                   crossings_record.BLOCK_COLUMNS[:2], problems)
    assert lines[2] == "| ff, 1.62 V, 70 C, RC high | 80.0 | 57.3 |"
    assert lines[3] == "| sf, 1.98 V, 0 C, RC typical | 84.0 | 61.0 |"
    assert not problems


def test_last_printed_value_counts_and_post_script_comes_last(tmp_path):
    (tmp_path / "run.log").write_text("trim_code = 12\ntrim_code = 29\npm_deg = 61\n")
    assert crossings_record.read_figure(tmp_path, "trim_code") == (29.0, None)
    (tmp_path / "post.log").write_text("pm_deg = 58.5\n")
    assert crossings_record.read_figure(tmp_path, "pm_deg") == (58.5, None)
    (tmp_path / "run.log").unlink()
    assert crossings_record.read_figure(tmp_path, "pm_deg")[0] is None


def test_missing_and_garbled_figures_are_listed(tmp_path):
    folder = project(tmp_path, {("opamp_ac", "hot"): "gain_db = failed\npm_deg = 57.26\n",
                                ("opamp_ac", "cold"): "pm_deg = nan\n"})
    text, problems = crossings_record.record_text(folder / "runs", crossings_record.crossings(folder / "crossings.toml"),
                                                  "make crossings")
    assert "| ff, 1.62 V, 70 C, RC high | missing | 57.3 |" in text
    assert any("gain_db reads 'failed'" in problem for problem in problems)
    assert any("no gain_db" in problem and "cold" in problem for problem in problems)
    assert any("pm_deg reads 'nan'" in problem for problem in problems)
    assert "| gain | met |" in text and "Runs that printed no figure" in text


def test_command_fails_without_configuration_or_runs(tmp_path):
    record = tmp_path / "record.md"
    assert crossings_record.main([str(tmp_path), "--config", str(tmp_path / "none.toml"), "--record", str(record)]) == 2
    (tmp_path / "crossings.toml").write_text(CONFIG)
    assert crossings_record.main([str(tmp_path), "--config", str(tmp_path / "crossings.toml"),
                                  "--record", str(record)]) == 1
    assert "missing" in record.read_text()
