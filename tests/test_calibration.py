# =============================================================================
# test_calibration.py  held calibration and reading arithmetic
# =============================================================================
import math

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


# ---------------------------------------------------------------- single polarity
def one_polarity_gains(r_tx, offsets=OFFSETS):
    """The reversed crossbar loses 2% of channel 1's gain."""
    return {"straight": outputs(r_tx, offsets)["straight"],
            "reversed": outputs(r_tx, offsets, gain_1=GAIN_1 * 0.98)["reversed"]}


def test_single_polarity_own_gain_coefficient():
    for polarity, gain_1 in (("straight", GAIN_1), ("reversed", GAIN_1 * 0.98)):
        gain, results = cal.calibrate_and_read(OFFSETS, one_polarity_gains(20.0),
                                               {10.0: one_polarity_gains(10.0)}, polarity=polarity)
        assert gain == pytest.approx(1 / gain_1, rel=1e-12)
        assert results[10.0]["reading"] == pytest.approx(10.0, abs=1e-9)


def test_single_polarity_signal_sign():
    straight = cal.channel_signals(outputs(20.0), OFFSETS, "straight")
    reversed_ = cal.channel_signals(outputs(20.0), OFFSETS, "reversed")
    for signals in (straight, reversed_):
        assert signals["vdc1"] == pytest.approx(GAIN_1 * 1.4 * AMPLITUDE, rel=1e-12)
        assert signals["vdc2"] == pytest.approx(GAIN_2 * AMPLITUDE, rel=1e-12)


def test_offset_drift_cancels_only_with_reversal():
    # Channel 2's offset drifts by 1 mV, 1% of its signal, after calibration.
    # Straight reads (1.2 / 1.01 - 1) * 50 = 9.4059 ohm, reversed
    # (1.2 / 0.99 - 1) * 50 = 10.6061 ohm, both polarities 10 ohm.
    drifted = {p: {"vdc1": v["vdc1"], "vdc2": v["vdc2"] + 0.001} for p, v in OFFSETS.items()}
    readings = {10.0: outputs(10.0, offsets=drifted)}
    expected = {None: 0.0, "straight": 100 * (1.2 / 1.01 - 1.2) / 0.2,
                "reversed": 100 * (1.2 / 0.99 - 1.2) / 0.2}
    for polarity, error in expected.items():
        _, results = cal.calibrate_and_read(OFFSETS, outputs(20.0), readings, polarity=polarity)
        assert results[10.0]["error_pct"] == pytest.approx(error, abs=1e-9)
    assert expected["straight"] == pytest.approx(-5.9406, abs=1e-4)
    assert expected["reversed"] == pytest.approx(6.0606, abs=1e-4)


def test_single_polarity_needs_only_its_own():
    straight_only = {"straight": outputs(20.0)["straight"]}
    assert cal.ratio(straight_only, OFFSETS, "straight") == pytest.approx(GAIN_1 * 1.4, rel=1e-12)
    with pytest.raises(cal.CalibrationError):
        cal.ratio(straight_only, OFFSETS, "reversed")


def test_unknown_polarity_fails():
    with pytest.raises(cal.CalibrationError):
        cal.ratio(outputs(20.0), OFFSETS, "both")


@pytest.mark.parametrize("bad", ["abc", None, float("nan")])
def test_single_polarity_garbled_value_fails(bad):
    broken = outputs(20.0)
    broken["reversed"]["vdc2"] = bad
    with pytest.raises(cal.CalibrationError):
        cal.ratio(broken, OFFSETS, "reversed")


def test_single_polarity_dead_channel_fails():
    dead = outputs(20.0)
    dead["straight"]["vdc2"] = OFFSETS["straight"]["vdc2"]
    with pytest.raises(cal.CalibrationError):
        cal.ratio(dead, OFFSETS, "straight")


# ---------------------------------------------------------------- effective phase
def phased_outputs(r_tx, reactance, phase_deg, lo_phase_deg=1.0):
    """Channel 1 sees Re((Vin / Vout) exp(j phase)), channel 2 cos of its own phase."""
    phase, lo_phase = math.radians(phase_deg), math.radians(lo_phase_deg)
    signal_1 = GAIN_1 * AMPLITUDE * ((1 + r_tx / cal.R_LOAD) * math.cos(phase)
                                     - reactance / cal.R_LOAD * math.sin(phase))
    signal_2 = GAIN_2 * AMPLITUDE * math.cos(lo_phase)
    return {
        "straight": {"vdc1": OFFSETS["straight"]["vdc1"] + signal_1,
                     "vdc2": OFFSETS["straight"]["vdc2"] + signal_2},
        "reversed": {"vdc1": OFFSETS["reversed"]["vdc1"] - signal_1,
                     "vdc2": OFFSETS["reversed"]["vdc2"] - signal_2},
    }


@pytest.mark.parametrize("phase_deg", [2.0, -3.0])
def test_phase_from_held_calibration(phase_deg):
    # 20 ohm at +10 ohm reads 20 - 10 tan(2 deg) = 19.651 ohm
    gain = cal.gain_coefficient(cal.ratio(phased_outputs(20.0, 0.0, phase_deg), OFFSETS))
    plus = cal.reading(cal.ratio(phased_outputs(20.0, 10.0, phase_deg), OFFSETS), gain)
    minus = cal.reading(cal.ratio(phased_outputs(20.0, -10.0, phase_deg), OFFSETS), gain)
    assert plus == pytest.approx(20.0 - 10.0 * math.tan(math.radians(phase_deg)), abs=1e-9)
    assert cal.effective_phase_deg(plus, minus, 10.0) == pytest.approx(phase_deg, abs=1e-9)


def test_phase_known_answer_and_swapped_sign():
    # atan((20.5 - 19.5) / 20) = 2.8624 deg, and a common 0.3 ohm cancels
    assert cal.effective_phase_deg(19.5, 20.5, 10.0) == pytest.approx(2.8624, abs=1e-4)
    assert cal.effective_phase_deg(19.8, 20.8, 10.0) == pytest.approx(2.8624, abs=1e-4)
    assert cal.effective_phase_deg(20.5, 19.5, 10.0) == pytest.approx(-2.8624, abs=1e-4)


@pytest.mark.parametrize("plus, minus, reactance", [
    (19.5, 20.5, 0.0), (19.5, 20.5, -10.0), ("abc", 20.5, 10.0), (19.5, float("nan"), 10.0),
    (19.5, None, 10.0),
])
def test_phase_bad_input_fails(plus, minus, reactance):
    with pytest.raises(cal.CalibrationError):
        cal.effective_phase_deg(plus, minus, reactance)
