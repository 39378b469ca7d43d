# =============================================================================
# calibration.py  held calibration and reading of Re(Z_TX)
# =============================================================================
"""Calibration arithmetic of the two-channel readout.

A reading is taken in both LO polarities.  Each channel's signal is half the
difference of its two polarity outputs, less the same half-difference of the
outputs recorded with the excitation off, so static offsets cancel:

    V = ((on_straight - off_straight) - (on_reversed - off_reversed)) / 2

The channel ratio r = V1 / V2 estimates Re(Vin / Vout) = 1 + Re(Z_TX) / R_L.
Calibration at a known Re(Z_TX) = R_cal sets the gain coefficient

    k = (1 + R_cal / R_L) / r_cal

and every later reading is Re(Z_TX) = (k r - 1) R_L.

A single-polarity reading takes one polarity alone, V = on - off, with the
reversed polarity's sign flipped and its own k from the calibration in that
polarity.  An offset that drifts after calibration stays in it.

A reading at Re(Z_TX) + jX errs by about -X tan(phi), where phi is the
effective phase between the rf and LO paths.  Readings at +X and -X give

    tan(phi) = (reading(-X) - reading(+X)) / 2X

in which every error that does not follow X cancels.
"""

import math

R_LOAD = 50.0
R_CAL = 20.0
POLARITIES = ("straight", "reversed")
CHANNELS = ("vdc1", "vdc2")


class CalibrationError(ValueError):
    pass


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{what}: not a number: {value!r}")
    if not math.isfinite(number):
        raise CalibrationError(f"{what}: not finite: {value!r}")
    return number


def _outputs(outputs, what, polarity):
    """outputs[polarity][channel] as floats, both channels."""
    if not isinstance(outputs, dict):
        raise CalibrationError(f"{what}: expected outputs per polarity")
    if polarity not in outputs:
        raise CalibrationError(f"{what}: {polarity} polarity missing")
    values = {}
    for channel in CHANNELS:
        if channel not in outputs[polarity]:
            raise CalibrationError(f"{what}: {polarity} {channel} missing")
        values[channel] = _number(outputs[polarity][channel], f"{what} {polarity} {channel}")
    return values


# ---------------------------------------------------------------- channel signals
def channel_signals(excited, offsets, polarity=None):
    """Offset-corrected signal of each channel.

    The default is the half-difference of both polarities.  A polarity name
    gives that polarity alone, with the reversed one's sign flipped.
    """
    if polarity is None:
        straight = channel_signals(excited, offsets, "straight")
        reversed_ = channel_signals(excited, offsets, "reversed")
        return {channel: (straight[channel] + reversed_[channel]) / 2 for channel in CHANNELS}

    if polarity not in POLARITIES:
        raise CalibrationError(f"unknown polarity {polarity!r}")
    on = _outputs(excited, "excited", polarity)
    off = _outputs(offsets, "offsets", polarity)
    sign = 1 if polarity == "straight" else -1
    return {channel: sign * (on[channel] - off[channel]) for channel in CHANNELS}


def ratio(excited, offsets, polarity=None):
    signals = channel_signals(excited, offsets, polarity)
    if signals["vdc2"] == 0:
        raise CalibrationError("channel 2 signal is zero")
    return signals["vdc1"] / signals["vdc2"]


# ---------------------------------------------------------------- gain and reading
def gain_coefficient(ratio_at_cal, r_cal=R_CAL, r_load=R_LOAD):
    ratio_at_cal = _number(ratio_at_cal, "calibration ratio")
    if ratio_at_cal <= 0:
        raise CalibrationError(f"calibration ratio {ratio_at_cal} is not positive")
    return (1 + r_cal / r_load) / ratio_at_cal


def reading(channel_ratio, gain=1.0, r_load=R_LOAD):
    """Re(Z_TX) in ohm; gain 1 gives the uncalibrated reading."""
    return (_number(gain, "gain") * _number(channel_ratio, "ratio") - 1) * r_load


def error_pct(measured, true):
    true = _number(true, "true value")
    if true == 0:
        raise CalibrationError("true value is zero")
    return 100 * (_number(measured, "reading") - true) / true


def effective_phase_deg(reading_plus, reading_minus, reactance):
    """Phase between the rf and LO paths from readings at +X and -X ohm."""
    reactance = _number(reactance, "reactance")
    if reactance <= 0:
        raise CalibrationError(f"reactance {reactance} is not positive")
    difference = _number(reading_minus, "reading at -X") - _number(reading_plus, "reading at +X")
    return math.degrees(math.atan(difference / (2 * reactance)))


def worst(errors):
    """The error of largest magnitude, sign kept."""
    values = [_number(e, "error") for e in errors]
    if not values:
        raise CalibrationError("no error to judge")
    return max(values, key=abs)


# ---------------------------------------------------------------- whole procedure
def calibrate_and_read(offsets, calibration, readings, r_cal=R_CAL, r_load=R_LOAD, polarity=None):
    """Gain from the calibration run, then each reading's value and error.

    offsets and calibration are outputs per polarity taken at the calibration
    point; readings maps a true Re(Z_TX) in ohm to its outputs per polarity.
    A polarity name calibrates and reads in that polarity alone.
    """
    gain = gain_coefficient(ratio(calibration, offsets, polarity), r_cal, r_load)
    if not readings:
        raise CalibrationError("no reading given")
    results = {}
    for true, excited in readings.items():
        value = reading(ratio(excited, offsets, polarity), gain, r_load)
        results[true] = {"reading": value, "error_pct": error_pct(value, true)}
    return gain, results
