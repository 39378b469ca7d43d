# =============================================================================
# test_model.py  readout model against known answers
# =============================================================================
import cmath
import math

import numpy as np
import pytest

from bamir import calibration, model

BAND = np.array([5e6, 120e6])
LEVELS = range(len(model.LO_FRACTIONS))


# ---------------------------------------------------------------- ideal blocks
def ideal_point(freqs=(model.FREQ,), gain1=1.0, gain2=1.0, phase_deg=0.0, c_in=0.0,
                offsets=((0.010, -0.020), (-0.004, 0.030)), rf_noise=(0.0, 0.0), supply=2e-3):
    """Converters of unit gain, equal multipliers and a filter gain of 2."""
    ones = np.ones(2, dtype=complex)
    y_out = 1j * 2 * math.pi * BAND * c_in
    frontend = model.Frontend(
        freqs=BAND, h_rf1=ones, h_rf2=ones, h_lo={"straight": ones, "reversed": -ones},
        y_in=np.zeros(2, dtype=complex), y_out=y_out,
        offsets={"straight": {"vdc1": offsets[0][0], "vdc2": offsets[0][1]},
                 "reversed": {"vdc1": offsets[1][0], "vdc2": offsets[1][1]}},
        mix_offsets={"straight": (0.0, 0.0), "reversed": (0.0, 0.0)}, rf_noise=rf_noise,
        supply_current=supply)
    noise_freqs = np.logspace(2, 8, 61)
    flat = np.full(61, 1e-16)
    channel = model.Channel(
        dc_gain=(2.0, 2.0), ls_gain=(0.8, 0.8), filter_gain=(2.5, 2.5), residue=(0.0, 0.0),
        ripple_freqs=np.array([10e6, 240e6]), ripple_path=(np.zeros(2, complex), np.zeros(2, complex)),
        baseband_freqs=np.array([100.0, 1e8]), baseband_path=(np.full(2, 2.0), np.full(2, 2.0)),
        noise_freqs=noise_freqs,
        noise={(output, level): flat for output in ("noise1", "noise2") for level in LEVELS}
        | {("noisediff", level): 2 * flat for level in LEVELS})
    laws = {f: model.Law(freq=f, phase=math.radians(phase_deg), gain1=np.array([10.0 * gain1]),
                         gain2=np.array([10.0 * gain2]), second=(0j, 0j)) for f in freqs}
    return model.Point(frontend=frontend, channel=channel, laws=laws)


def reading(cal, point, rtx, freq=model.FREQ, xtx=None):
    return model.read(cal, point, [rtx], freq=freq, xtx=xtx)[1][rtx]["reading"]


# ---------------------------------------------------------------- resonator
def test_resonator_holds_vin_and_divides():
    vin, vout = model.resonator(model.FREQ, 20.0, 3.0)
    assert abs(vin) == pytest.approx(model.VIN_PEAK, rel=1e-12)
    assert vout / vin == pytest.approx(50 / complex(70, 3), rel=1e-12)


def test_reactance_at_bench_default():
    # 2 pi 30 MHz 3 uH - 1 / (2 pi 30 MHz 9.4 pF) = +1.107 ohm
    assert model.reactance(model.FREQ) == pytest.approx(1.107, abs=1e-3)


# ---------------------------------------------------------------- known readings
@pytest.mark.parametrize("freq, xtx", [(model.FREQ, None), (model.FREQ, 40.0), (model.FREQ, -40.0),
                                       (12e6, None)])
@pytest.mark.parametrize("rtx", [10.0, 30.0])
def test_ideal_pair_reads_bench_value(freq, xtx, rtx):
    cal = ideal_point()
    point = ideal_point(freqs=(model.FREQ, freq))
    assert reading(cal, point, rtx, freq, xtx) == pytest.approx(rtx, abs=1e-9)


def test_factor_two_gain_is_read():
    # calibrated on equal channels, then channel 1 doubles: (2 (1 + 10/50) - 1) 50 = 70 ohm
    assert reading(ideal_point(), ideal_point(gain1=2.0), 10.0) == pytest.approx(70.0, rel=1e-9)
    assert reading(ideal_point(), ideal_point(gain2=2.0), 10.0) == pytest.approx(-20.0, rel=1e-9)


def test_input_capacitance_off_resonance():
    # -X w C R_L with X = -1505 ohm at 10 MHz and 0.2 pF: +0.9456 ohm, less the
    # 30 MHz term that calibration takes out
    freq, c_in = 10e6, 0.2e-12
    expected = -model.reactance(freq) * 2 * math.pi * freq * c_in * model.R_LOAD
    cal = ideal_point(c_in=c_in)
    value = reading(cal, ideal_point(freqs=(model.FREQ, freq), c_in=c_in), 10.0, freq)
    assert value - 10.0 == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.9456, rel=1e-3)


@pytest.mark.parametrize("phase_deg", [2.0, -2.0])
def test_phase_sign_is_kept(phase_deg):
    # Re((1 + Z/R_L) exp(-j phi)) moves a reading at +X by X sin(phi), so the
    # effective phase comes back with the opposite sign
    phase = model.effective_phase_deg(ideal_point(), ideal_point(phase_deg=phase_deg))
    assert phase == pytest.approx(-phase_deg, abs=0.01)


def test_offsets_cancel_and_drift_shows():
    cal = ideal_point()
    shifted = ideal_point(offsets=((0.510, 0.480), (0.496, 0.530)))
    assert reading(cal, shifted, 10.0) == pytest.approx(10.0, abs=1e-9)

    # 1 mV more in channel 1's straight polarity adds 0.5 mV to its signal
    drifted = ideal_point(offsets=((0.011, -0.020), (-0.004, 0.030)))
    signal = model.signals(drifted, model.FREQ, 10.0, model.reactance(model.FREQ))
    cal_outputs = model.outputs(cal, model.FREQ, 20.0, model.reactance(model.FREQ))
    gain = calibration.gain_coefficient(calibration.ratio(cal_outputs, cal.frontend.offsets))
    expected = calibration.reading((signal["vdc1"] + 0.0005) / signal["vdc2"], gain)
    assert reading(cal, drifted, 10.0) == pytest.approx(expected, rel=1e-9)
    assert abs(expected - 10.0) > 0.01


def test_missing_frequency_refused():
    with pytest.raises(model.ModelError):
        reading(ideal_point(), ideal_point(), 10.0, freq=12e6)


# ---------------------------------------------------------------- conversion law
def test_law_recovers_gain_and_phase():
    frontend = ideal_point().frontend
    gain, phase = 12.0, math.radians(3.0)
    outcomes = []
    for label, vout in (("i10", 0.0833), ("i20", 0.0714), ("i30", 0.0625), ("q", -0.0714j)):
        vin = 0.1
        z1 = vin * np.conj(vout)
        dc1 = gain * (1 + 2 * abs(vout) ** 2) * (z1 * cmath.exp(-1j * phase)).real
        dc2 = 0.9 * gain * abs(vout) ** 2
        outcomes.append({"drive": model.Drive(model.FREQ, vin, vout, label), "vin": vin, "vout": vout,
                         "dc": [dc1, dc2], "second": [0j, 0j]})
    law = model.law_from(outcomes, frontend, model.FREQ)
    assert math.degrees(law.phase) == pytest.approx(3.0, abs=1e-6)
    assert law.gain(0, 0.0714) == pytest.approx(gain * (1 + 2 * 0.0714 ** 2), rel=1e-6)
    assert law.gain(1, 0.05) == pytest.approx(0.9 * gain, rel=1e-9)


def test_law_needs_quadrature_run():
    frontend = ideal_point().frontend
    outcome = {"drive": model.Drive(model.FREQ, 0.1, 0.07, "i20"), "vin": 0.1, "vout": 0.07,
               "dc": [0.1, 0.05], "second": [0j, 0j]}
    with pytest.raises(model.ModelError):
        model.law_from([outcome], frontend, model.FREQ)


# ---------------------------------------------------------------- multiplier record
def record(freq, columns, stop=model.MULTIPLIER_STOP, step=0.5e-9):
    time = np.arange(0, stop + step / 2, step)
    return {"time": time} | {name: function(time) for name, function in columns.items()}


def test_fourier_known_phasor_and_dc():
    freq = model.FREQ
    omega = 2 * math.pi * freq
    table = record(freq, {"v": lambda t: 0.02 + 0.1 * np.sin(omega * t + 0.3)
                          + 0.01 * np.cos(2 * omega * t)})
    assert model.fourier(table, "v", freq, 0) == pytest.approx(0.02, abs=1e-9)
    assert model.fourier(table, "v", freq, 1) == pytest.approx(0.1 * cmath.exp(1j * (0.3 - math.pi / 2)),
                                                               abs=1e-9)
    assert model.fourier(table, "v", freq, 2) == pytest.approx(0.01, abs=1e-9)


def test_fourier_refuses_partial_periods():
    table = record(31e6, {"v": np.sin})
    with pytest.raises(model.ModelError):
        model.fourier(table, "v", 31e6, 0)


def test_polarity_half_difference():
    freq = model.FREQ
    omega = 2 * math.pi * freq
    frontend = ideal_point().frontend
    frontend.mix_offsets = {"straight": (0.003, 0.0), "reversed": (0.003, 0.0)}
    sine = {"vin": lambda t: 0.1 * np.sin(omega * t), "vout": lambda t: 0.07 * np.sin(omega * t)}
    tables = {"straight": record(freq, sine | {"mix1": lambda t: 0.003 + 0.1 + 0 * t,
                                               "mix2": lambda t: 0.05 + 0 * t}),
              "reversed": record(freq, sine | {"mix1": lambda t: 0.003 - 0.1 + 0 * t,
                                               "mix2": lambda t: -0.05 + 0 * t})}
    outcome = model.multiplier_outcome(model.Drive(freq, -0.1j, -0.07j, "i20"), tables, frontend)
    assert outcome["dc"] == pytest.approx([0.1, 0.05], abs=1e-12)
    assert outcome["vout"] == pytest.approx(-0.07j, abs=1e-9)


# ---------------------------------------------------------------- noise
def test_sigma_known_answer():
    # Independent channels of 1e-16 V^2/Hz from 100 Hz to 100 MHz, weighted by
    # sin^2, give V^2 = 1e-16 (1e8 / 2) per channel; sigma = 1.4 R_L sqrt(2 V^2 / S^2)
    point = ideal_point()
    signal = model.signals(point, model.FREQ, 20.0, model.reactance(model.FREQ))
    relative = 1e-16 * (1e8 / 2) * (1 / signal["vdc1"] ** 2 + 1 / signal["vdc2"] ** 2)
    assert model.reading_sigma(point) == pytest.approx(1.4 * 50 * math.sqrt(relative), rel=0.01)


def test_correlated_noise_cancels():
    point = ideal_point()
    for level in LEVELS:
        point.channel.noise[("noisediff", level)] = np.zeros(61)
    signal = model.signals(point, model.FREQ, 20.0, model.reactance(model.FREQ))
    # fully correlated equal noise leaves (1/V1 - 1/V2)^2 of it
    relative = 1e-16 * (1e8 / 2) * (1 / signal["vdc1"] - 1 / signal["vdc2"]) ** 2
    assert model.reading_sigma(point) == pytest.approx(1.4 * 50 * math.sqrt(relative), rel=0.01)


def test_mixed_converter_noise_known_answer():
    # Only converter noise: e = 10 nV/rtHz at the rf outputs is mixed down as
    # 2 (G |l|)^2 e^2 and passed at the filter's gain of 2, on both channels
    point = ideal_point(rf_noise=(10e-9, 10e-9))
    for key in point.channel.noise:
        point.channel.noise[key] = np.full(61, 1e-300)
    lo = abs(model.resonator(model.FREQ, 20.0, model.reactance(model.FREQ))[1])
    density = 2 * (10.0 * lo) ** 2 * 1e-16 * 4
    noise1, noise2 = model.channel_noise_uv(point)
    assert noise1 == pytest.approx(1e6 * math.sqrt(density * 1e8 / 2), rel=0.01)
    assert noise2 == pytest.approx(noise1, rel=1e-9)


def test_noise_levels_average_as_power():
    # Half the LO levels at 1e-16 V^2/Hz and half at 3e-16 read as 2e-16
    point = ideal_point()
    for level in LEVELS:
        density = 1e-16 if level % 2 else 3e-16
        for output in ("noise1", "noise2"):
            point.channel.noise[(output, level)] = np.full(61, density)
        point.channel.noise[("noisediff", level)] = np.full(61, 2 * density)
    noise1, noise2 = model.channel_noise_uv(point)
    assert noise1 == pytest.approx(1e6 * math.sqrt(2e-16 * 1e8 / 2), rel=0.01)
    assert noise2 == pytest.approx(noise1, rel=1e-9)


def test_lo_levels_sample_the_period():
    # Midpoints of a quarter period: mean of sin^2 is exactly one half, signs balance
    fractions = np.array(model.LO_FRACTIONS)
    assert len(fractions) == 8
    assert np.mean(fractions ** 2) == pytest.approx(0.5, abs=1e-12)
    assert np.sum(fractions) == pytest.approx(0.0, abs=1e-12)
    assert max(abs(fractions)) == pytest.approx(math.sin(7 * math.pi / 16), abs=1e-12)


def test_energy_known_answer():
    # 2 mA at 3.3 V over 8 us is 52.8 nJ
    assert model.energy_nj(ideal_point(supply=2e-3), 3.3) == pytest.approx(52.8, rel=1e-9)
    assert model.energy_nj(ideal_point(supply=1e-3), 3.3) == pytest.approx(26.4, rel=1e-9)


# ---------------------------------------------------------------- block results
def test_table_read(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency a b\n 1.0 2.0 3.0\n 2.0 4.0 6.0\n")
    table = model.read_table(path, ("a", "b"))
    assert list(table["b"]) == [3.0, 6.0]


@pytest.mark.parametrize("text", [
    " frequency a c\n 1.0 2.0 3.0\n 2.0 4.0 6.0\n",
    " frequency a b\n 1.0 2.0 x\n 2.0 4.0 6.0\n",
    " frequency a b\n 1.0 2.0\n 2.0 4.0 6.0\n",
    " frequency a b\n 1.0 2.0 nan\n 2.0 4.0 6.0\n",
    " frequency a b\n",
])
def test_garbled_table_refused(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path, ("a", "b"))


def test_missing_table_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "none.txt", ("a",))


@pytest.mark.parametrize("text", ["ls1_gain = 0.8\n", "ls1_gain = 0.8\nls2_gain = fast\n",
                                  "ls1_gain = 0.8\nls2_gain = nan\n"])
def test_missing_or_garbled_figure_refused(text):
    with pytest.raises(model.ModelError):
        model.parse_figures(text, ("ls1_gain", "ls2_gain"), "channel")


# ---------------------------------------------------------------- testbench arithmetic
def test_difference_sign_and_size():
    from bamir import agreement
    assert agreement.difference_pct(10.1, 10.0) == pytest.approx(1.0)
    assert agreement.difference_pct(9.9, 10.0) == pytest.approx(-1.0)


def test_phase_trim_removes_band_phase_error():
    from bamir import model_bench
    cal = ideal_point()
    point = ideal_point(freqs=(model.FREQ, 10e6), phase_deg=0.5)
    assert abs(reading(cal, point, 10.0, 10e6) - 10.0) > 1.0
    trimmed = model_bench.phase_trimmed(point)
    assert reading(cal, trimmed, 10.0, 10e6) == pytest.approx(10.0, abs=1e-9)
    assert trimmed.law(model.FREQ).phase == point.law(model.FREQ).phase


def test_supply_read_from_header():
    from bamir import model_bench
    assert model_bench.supply_of("* run\n.temp 85\n.param vdd=3.6\n") == pytest.approx(3.6)
    with pytest.raises(model_bench.BenchError):
        model_bench.supply_of("* run\n.temp 85\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.supply_of(".param vdd=3.0\n.param vdd=3.6\n")


def test_block_decks_run_on_sparse():
    header = ".option seed=1 klu\n.temp 27\n.param vdd=3.3\n"
    assert model.sparse_header(header) == ".option seed=1\n.temp 27\n.param vdd=3.3\n"
    assert model.sparse_header(".option seed=1\n") == ".option seed=1\n"
