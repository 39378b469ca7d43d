# =============================================================================
# test_curves.py  plot measurements against known answers
# =============================================================================
import numpy as np
import pytest

from bamir import curves


def two_pole_loop(gain, pole1, pole2, frequency):
    s = 1j * frequency
    loop = gain / ((1 + s / pole1) * (1 + s / pole2))
    return {"frequency": frequency, "loopmag": np.abs(loop), "loopph": np.degrees(np.angle(loop))}


# ---------------------------------------------------------------- phase margin
def test_margin_of_two_pole_loop():
    # unity gain at 10 MHz of a 1 kHz and 10 MHz pole pair: about 45 degrees
    frequency = np.logspace(1, 9, 3201)
    loop = two_pole_loop(1e4 * np.sqrt(2), 1e3, 1e7, frequency)
    crossing, _, margin = curves.phase_margin(loop, "test")
    assert crossing == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.5)


def test_margin_takes_last_crossing():
    frequency = np.logspace(1, 9, 801)
    loop = two_pole_loop(1e4, 1e3, 1e9, frequency)
    loop["loopmag"] = loop["loopmag"].copy()
    loop["loopmag"][(frequency > 1e5) & (frequency < 2e5)] = 0.5
    crossing, _, margin = curves.phase_margin(loop, "test")
    assert crossing == pytest.approx(1e7, rel=0.02)
    assert margin == pytest.approx(90.0, abs=1.0)


def test_loop_without_crossing_fails():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(curves.CurveError):
        curves.phase_margin(two_pole_loop(0.5, 1e3, 1e7, frequency), "test")


# ---------------------------------------------------------------- settling
def test_settling_error_known_answer():
    time = np.linspace(0, 8e-6, 1601)
    value = 0.2 * (1 - np.exp(-time / 0.5e-6))
    error, final = curves.settling_error_pct(time, value)
    assert final == pytest.approx(0.2, rel=1e-4)
    assert np.interp(3e-6, time, error) == pytest.approx(100 * np.exp(-6), rel=0.02)


def test_dead_output_fails():
    time = np.linspace(0, 8e-6, 1601)
    with pytest.raises(curves.CurveError):
        curves.settling_error_pct(time, 1e-5 * np.ones_like(time))


# ---------------------------------------------------------------- data files
@pytest.mark.parametrize("text", ["", " frequency loopmag\n", " frequency loopmag loopph\n 1 2\n",
                                  " frequency loopmag loopph\n" + "1 2 x\n" * 12])
def test_garbled_curve_refused(tmp_path, text):
    path = tmp_path / "ota_diff.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_curve(str(path), curves.OTA_COLUMNS, curves.OTA_SPAN_HZ)


def test_missing_curve_refused(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_curve(str(tmp_path / "none.txt"), curves.OTA_COLUMNS, curves.OTA_SPAN_HZ)
