# =============================================================================
# test_calibration.py  held calibration and reading arithmetic
# =============================================================================
import pytest

from bamir import calibration as cal

AMPLITUDE = 0.1
GAIN_1 = 1.07
GAIN_2 = 1.0
OFFSETS = {
    "straight": {"vdc1": 0.013, "vdc2": -0.021},
    "reversed": {"vdc1": 0.011, "vdc2": -0.018},
}


# ---------------------------------------------------------------- synthetic channels
def outputs(r_tx, offsets=OFFSETS, gain_1=GAIN_1, gain_2=GAIN_2):
    """Channel outputs of an ideal readout: the signal flips with polarity, offsets do not."""
    signal_1 = gain_1 * (1 + r_tx / cal.R_LOAD) * AMPLITUDE
    signal_2 = gain_2 * AMPLITUDE
    return {
        "straight": {"vdc1": offsets["straight"]["vdc1"] + signal_1,
                     "vdc2": offsets["straight"]["vdc2"] + signal_2},
        "reversed": {"vdc1": offsets["reversed"]["vdc1"] - signal_1,
                     "vdc2": offsets["reversed"]["vdc2"] - signal_2},
    }


def test_half_difference_removes_offsets():
    signals = cal.channel_signals(outputs(20.0), OFFSETS)
    assert signals["vdc1"] == pytest.approx(GAIN_1 * 1.4 * AMPLITUDE, rel=1e-12)
    assert signals["vdc2"] == pytest.approx(GAIN_2 * AMPLITUDE, rel=1e-12)


def test_uncalibrated_reading_known_answer():
    # (1.07 * 1.4 - 1) * 50 = 24.9 ohm, +24.5% of 20 ohm
    raw = cal.reading(cal.ratio(outputs(20.0), OFFSETS))
    assert raw == pytest.approx(24.9, abs=1e-9)
    assert cal.error_pct(raw, 20.0) == pytest.approx(24.5, abs=1e-9)


def test_calibration_recovers_every_reading():
    gain, results = cal.calibrate_and_read(OFFSETS, outputs(20.0),
                                           {10.0: outputs(10.0), 30.0: outputs(30.0)})
    assert gain == pytest.approx(1 / GAIN_1, rel=1e-12)
    for true, result in results.items():
        assert result["reading"] == pytest.approx(true, abs=1e-9)
        assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_drift_after_calibration_shows():
    # channel 1 gains 1% after calibration: ratio 1.01 x, reading at 10 ohm
    # (1.01 * 1.2 - 1) * 50 = 10.6 ohm, +6.0% of reading
    _, results = cal.calibrate_and_read(OFFSETS, outputs(20.0),
                                        {10.0: outputs(10.0, gain_1=GAIN_1 * 1.01)})
    assert results[10.0]["error_pct"] == pytest.approx(6.0, abs=1e-6)


def test_swapped_channels_give_wrong_reading():
    swapped = {p: {"vdc1": v["vdc2"], "vdc2": v["vdc1"]} for p, v in outputs(20.0).items()}
    swapped_offsets = {p: {"vdc1": v["vdc2"], "vdc2": v["vdc1"]} for p, v in OFFSETS.items()}
    assert cal.reading(cal.ratio(swapped, swapped_offsets)) < 0


def test_swapped_offset_polarity_is_caught():
    crossed = {"straight": OFFSETS["reversed"], "reversed": OFFSETS["straight"]}
    true_signal = cal.channel_signals(outputs(20.0), OFFSETS)["vdc2"]
    assert cal.channel_signals(outputs(20.0), crossed)["vdc2"] != pytest.approx(true_signal, rel=1e-3)


# ---------------------------------------------------------------- worst of two
def test_worst_in_both_orders():
    assert cal.worst([0.5, -1.2]) == -1.2
    assert cal.worst([-1.2, 0.5]) == -1.2
    assert cal.worst([1.3, -0.4]) == 1.3
    assert cal.worst([-0.4, 1.3]) == 1.3


# ---------------------------------------------------------------- bad input
def test_missing_polarity_fails():
    partial = {"straight": outputs(20.0)["straight"]}
    with pytest.raises(cal.CalibrationError):
        cal.ratio(partial, OFFSETS)


def test_missing_channel_fails():
    broken = outputs(20.0)
    del broken["reversed"]["vdc2"]
    with pytest.raises(cal.CalibrationError):
        cal.ratio(broken, OFFSETS)


@pytest.mark.parametrize("bad", ["abc", "", None, float("nan"), float("inf")])
def test_garbled_value_fails(bad):
    broken = outputs(20.0)
    broken["straight"]["vdc1"] = bad
    with pytest.raises(cal.CalibrationError):
        cal.ratio(broken, OFFSETS)


def test_dead_channel_fails():
    dead = {p: {"vdc1": v["vdc1"], "vdc2": OFFSETS[p]["vdc2"]} for p, v in outputs(20.0).items()}
    with pytest.raises(cal.CalibrationError):
        cal.ratio(dead, OFFSETS)


def test_empty_errors_fail():
    with pytest.raises(cal.CalibrationError):
        cal.worst([])
