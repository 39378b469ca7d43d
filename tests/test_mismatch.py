# =============================================================================
# test_mismatch.py  mismatch statistics against known answers
# =============================================================================
import math

import pytest

from bamir import mismatch


def log(error_10, error_30, offset1, offset2):
    return (f"offset1_mv = {offset1}\n"
            f"offset2_mv = {offset2}\n"
            "cal_vdc1_mv = 234.818\n"
            "gain_coefficient = 1.00038\n"
            f"error_10_pct = {error_10}\n"
            f"error_30_pct = {error_30}\n"
            "error_straight_pct = -9.95675\n"
            f"error_pct = {max(abs(error_10), abs(error_30))}\n")


def write_run(root, corner, logs):
    for number, text in enumerate(logs, 1):
        folder = root / "spec" / "readout" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


# ---------------------------------------------------------------- statistics
def test_mean_and_sample_sigma():
    # deviations -2 -1 0 3, squares sum to 14, over N - 1 = 3
    values = [1.0, 2.0, 3.0, 6.0]
    assert mismatch.mean(values) == pytest.approx(3.0)
    assert mismatch.DDOF == 1
    assert mismatch.sigma(values) == pytest.approx(math.sqrt(14 / 3), rel=1e-9)


def test_sigma_of_one_value_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma([1.0])


@pytest.mark.parametrize("values, expected", [
    ([-5.0, 4.0], -5.0), ([4.0, -5.0], -5.0), ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert mismatch.worst(values) == expected


def test_share_above_limit():
    # exactly 50 mV is not above
    assert mismatch.share_above([10.0, -60.0, 50.0, 51.0], 50.0) == pytest.approx(0.5)


# ---------------------------------------------------------------- logs
def test_calibrated_error_takes_sign_of_reading():
    assert mismatch.sample(log(-2.5, 1.0, 3, 4), "test")["error_pct"] == -2.5
    assert mismatch.sample(log(0.5, 1.5, 3, 4), "test")["error_pct"] == 1.5


def test_corner_table_known_answer(tmp_path):
    logs = [log(1.0, 0.5, -60.0, 10.0), log(-3.4, 2.0, 20.0, 55.0), log(0.2, 0.4, -10.0, -5.0)]
    rows = mismatch.corner_samples(write_run(tmp_path, "slow_cold", logs), "slow_cold", 3)
    assert [row["error_pct"] for row in rows.values()] == [1.0, -3.4, 0.4]
    table = mismatch.corner_table("slow_cold", rows).splitlines()
    error = next(line for line in table if line.startswith("error_pct ")).split()
    assert [float(x) for x in error[1:]] == pytest.approx([-0.6667, 2.386, -3.4], abs=1e-3)
    offset1 = next(line for line in table if line.startswith("offset1_mv ")).split()
    assert [float(x) for x in offset1[1:]] == pytest.approx([-16.67, 40.41, -60.0], abs=1e-2)
    assert "offset above 50 mV: 2 of 6 channel outputs (33.3 %)" in table
    assert "error above 3 %: 1 of 3 samples (slow_cold_sample_2)" in table
    assert any(line.startswith("slow_cold_sample_2 ") and line.endswith("miss") for line in table)


def test_main_prints_tables_and_writes_histogram(tmp_path, capsys):
    run = write_run(tmp_path / "run", "slow_cold", [log(1.0, 0.5, 1, 2), log(-0.3, 0.1, 3, 4)])
    write_run(run, "fast_hot", [log(0.2, 0.1, 5, 6), log(0.6, -0.7, 7, 8)])
    plot = tmp_path / "doc" / "error.png"
    assert mismatch.main([str(run), str(plot), "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "slow_cold: 2 mismatch samples" in out and "fast_hot: 2 mismatch samples" in out
    assert plot.stat().st_size > 1000


# ---------------------------------------------------------------- failures
def test_missing_run_folder_fails(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "none"), str(tmp_path / "error.png"), "--samples", "2"]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert not (tmp_path / "error.png").exists()


def test_fewer_samples_than_asked_fails(tmp_path):
    run = write_run(tmp_path, "fast_hot", [log(1.0, 0.5, 1, 2), log(0.3, 0.1, 3, 4)])
    with pytest.raises(mismatch.MismatchError, match="2 of 3 samples"):
        mismatch.corner_samples(run, "fast_hot", 3)


def test_missing_log_fails(tmp_path):
    run = write_run(tmp_path, "fast_hot", [log(1.0, 0.5, 1, 2)])
    (run / "spec" / "readout" / "fast_hot_sample_2").mkdir()
    with pytest.raises(mismatch.MismatchError, match="command.log"):
        mismatch.corner_samples(run, "fast_hot", 2)


def test_missing_figure_fails():
    text = log(1.0, 0.5, 1, 2).replace("offset2_mv = 2\n", "")
    with pytest.raises(mismatch.MismatchError, match="offset2_mv not printed"):
        mismatch.sample(text, "test")


@pytest.mark.parametrize("bad", ["offset1_mv = 1.2.3", "offset1_mv = nan", "offset1_mv = ",
                                 "offset1_mv = 7"])
def test_garbled_or_repeated_value_fails(bad):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample(log(1.0, 0.5, 1, 2) + bad + "\n", "test")


def test_error_unlike_its_readings_fails():
    text = log(1.0, 0.5, 1, 2).replace("error_pct = 1.0", "error_pct = 2.0")
    with pytest.raises(mismatch.MismatchError, match="none of the reading errors"):
        mismatch.sample(text, "test")
