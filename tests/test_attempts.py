# =============================================================================
# test_attempts.py  band_error attempt records
# =============================================================================
import pytest

from bamir import attempts

LOG = """phase_trim_10mhz_10_ohm_error_pct = 3.5
phase_trim_50mhz_30_ohm_error_pct = -4.2
phase_trim_band_error_pct = 4.2
built_band_error_pct = 57.1
"""


def figures_at(values):
    return {corner: dict(values) for corner in attempts.CORNERS}


def test_figures_known_answer():
    assert attempts.figures(LOG)["phase_trim_band_error_pct"] == 4.2


def test_figures_empty_log_fails():
    with pytest.raises(ValueError):
        attempts.figures("ngspice crashed\n")


def test_record_names_command_and_worst():
    values = figures_at(attempts.figures(LOG))
    values["fast_hot"]["phase_trim_band_error_pct"] = 7.3
    text = attempts.record(2, values)
    assert "make band-attempts" in text.splitlines()[1]
    assert "Generated" in text
    assert "worst band_error_pct over the corners: 7.3" in text
    assert "50mhz_30_ohm_error_pct" in text
    assert "built" not in text.split("figures")[1].split("worst")[0]


def test_record_worst_in_either_order():
    values = figures_at(attempts.figures(LOG))
    values["tt"]["phase_trim_band_error_pct"] = 9.0
    assert "corners: 9 " in attempts.record(2, values)


def test_record_missing_attempt_fails():
    with pytest.raises(ValueError):
        attempts.record(3, figures_at(attempts.figures(LOG)))


def test_main_missing_run_fails(tmp_path):
    assert attempts.main([str(tmp_path / "none"), str(tmp_path / "out")]) == 1
