import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_record  # noqa: E402


def run_log(untrimmed, signed, code):
    return (f"trim_untrimmed_mv = {untrimmed:e}\ntrim_signed_mv = {signed:e}\n"
            f"trim_vos_mv = {abs(signed):e}\ntrim_code = {code:e}\n")


def folder_with(tmp_path, logs):
    for sample, text in enumerate(logs, 1):
        run = tmp_path / "spec" / "trim" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(text)
    (tmp_path / "spec" / "trim" / "tt").mkdir()
    return tmp_path


def test_known_statistics_and_histogram(tmp_path):
    folder = folder_with(tmp_path, [run_log(-2.0, 0.10, 29), run_log(0.0, -0.25, 31), run_log(2.0, 0.05, 29)])
    samples, broken = mismatch_record.read_samples(folder, 3)
    result = mismatch_record.summary(samples)
    assert not broken
    assert result["worst"] == 2 and result["worst_mv"] == pytest.approx(0.25)
    assert result["mean_mv"] == pytest.approx(0.0)
    assert result["sigma_mv"] == pytest.approx(2.0)
    assert result["histogram"][29] == 2 and result["histogram"][31] == 1 and sum(result["histogram"]) == 3
    assert not result["misses"]


def test_worst_in_both_orders(tmp_path):
    for order, logs in enumerate(([run_log(1, 0.3, 20), run_log(1, -0.5, 21)],
                                  [run_log(1, -0.5, 21), run_log(1, 0.3, 20)])):
        folder = folder_with(tmp_path / str(order), logs)
        result = mismatch_record.summary(mismatch_record.read_samples(folder, 2)[0])
        assert result["worst_mv"] == pytest.approx(0.5)
        assert result["worst"] == 2 - order


def test_misses_and_end_codes_are_listed(tmp_path):
    folder = folder_with(tmp_path, [run_log(1, 0.7, 20), run_log(1, 0.1, 63), run_log(1, 0.1, 30), None])
    samples, broken = mismatch_record.read_samples(folder, 4)
    result = mismatch_record.summary(samples)
    assert sorted(result["misses"]) == [1, 2]
    assert broken == {4: "no run.log"}
    text = mismatch_record.record_text("make mismatch", samples, broken, result)
    assert "| 1 | 0.700 | 20 | residual over the limit |" in text
    assert "| 2 | 0.100 | 63 | code at the end of the range |" in text
    assert "| 4 | | | run failed: no run.log |" in text


def test_record_command_exits_non_zero_on_a_miss(tmp_path):
    folder = folder_with(tmp_path / "runs", [run_log(1, 0.7, 20), run_log(1, 0.1, 30)])
    record = tmp_path / "record.md"
    assert mismatch_record.main([str(folder), "--samples", "2", "--record", str(record)]) == 1
    assert "worst residual after trim | 0.700 mV (sample 1)" in record.read_text()


@pytest.mark.parametrize("text, reason", [
    ("trim_untrimmed_mv = 1\ntrim_signed_mv = 0.1\ntrim_vos_mv = 0.1\n", "no trim_code in run.log"),
    (run_log(1, 0.1, 20).replace("2.000000e+01", "failed"), "trim_code reads 'failed' in run.log"),
    (run_log(1, 0.1, 20).replace("2.000000e+01", "2.050000e+01"), "trim_code reads 20.5"),
    (run_log(float("nan"), 0.1, 20), "trim_untrimmed_mv reads 'nan' in run.log"),
    ("Error: measure  t_next  when(WHEN) : out of interval\n" + run_log(1, 0.1, 20),
     "ngspice reports 'Error: measure  t_next  when(WHEN) : out of interval'"),
])
def test_garbled_log_is_a_failed_run(tmp_path, text, reason):
    folder = folder_with(tmp_path, [run_log(1, 0.1, 20), run_log(1, 0.1, 21), text])
    samples, broken = mismatch_record.read_samples(folder, 3)
    assert broken == {3: reason}


def test_missing_samples_fail(tmp_path):
    folder = folder_with(tmp_path, [run_log(1, 0.1, 20), run_log(1, 0.1, 21)])
    with pytest.raises(mismatch_record.RecordError, match="expected 1 to 3"):
        mismatch_record.read_samples(folder, 3)
    with pytest.raises(mismatch_record.RecordError, match="no trim runs"):
        mismatch_record.read_samples(tmp_path / "nothing", 3)
