# =============================================================================
# test_crosstalk.py  error shifts against known answers
# =============================================================================
import pytest

from bamir import crosstalk


def log(tmp_path, name, error_10, error_30, extra=""):
    path = tmp_path / name
    path.write_text(f"gain_coefficient = 1.0002\nerror_10_pct = {error_10}\n"
                    f"error_30_pct = {error_30}\nerror_pct = 9\n{extra}")
    return str(path)


def run(capsys, argv):
    status = crosstalk.main(argv)
    return status, capsys.readouterr().out


# ---------------------------------------------------------------- shifts
def test_shift_is_case_minus_base(tmp_path, capsys):
    base = log(tmp_path, "base.log", 0.10, -0.02)
    case = log(tmp_path, "case.log", 0.30, -0.12)
    status, out = run(capsys, [base, f"rf1p_rf2p={case}"])
    assert status == 0
    assert "rf1p_rf2p_error_10_shift_pct = 0.2\n" in out
    assert "rf1p_rf2p_error_30_shift_pct = -0.1\n" in out
    assert "rf1p_rf2p_shift_pct = 0.2\n" in out


@pytest.mark.parametrize("error_10, error_30, expected", [
    (0.3, -0.6, "-0.6"), (-0.6, 0.3, "-0.6"), (0.6, -0.3, "0.6"), (-0.3, 0.6, "0.6")])
def test_worst_shift_keeps_sign_in_either_order(tmp_path, capsys, error_10, error_30, expected):
    base = log(tmp_path, "base.log", 0.0, 0.0)
    case = log(tmp_path, "case.log", error_10, error_30)
    status, out = run(capsys, [base, f"lop_rf1p={case}"])
    assert status == 0
    assert f"lop_rf1p_shift_pct = {expected}\n" in out


# ---------------------------------------------------------------- bad input
def test_missing_log_fails(tmp_path, capsys):
    base = log(tmp_path, "base.log", 0.1, 0.1)
    assert crosstalk.main([base, f"lop_rf1p={tmp_path / 'none.log'}"]) == 1


def test_missing_reading_fails(tmp_path, capsys):
    base = log(tmp_path, "base.log", 0.1, 0.1)
    case = tmp_path / "case.log"
    case.write_text("error_10_pct = 0.2\nerror_pct = 0.2\n")
    assert crosstalk.main([base, f"lop_rf1p={case}"]) == 1


def test_garbled_value_fails(tmp_path, capsys):
    base = log(tmp_path, "base.log", 0.1, 0.1)
    case = tmp_path / "case.log"
    case.write_text("error_10_pct = 0.2\nerror_30_pct = nan\n")
    assert crosstalk.main([base, f"lop_rf1p={case}"]) == 1


def test_case_without_name_fails(tmp_path, capsys):
    base = log(tmp_path, "base.log", 0.1, 0.1)
    assert crosstalk.main([base, base]) == 1
