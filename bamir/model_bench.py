# =============================================================================
# model_bench.py  model testbench, block parameters and model figures
# =============================================================================
import argparse
import cmath
import concurrent.futures
import dataclasses
import math
import os
import re
import sys

from bamir import calibration, model
from bamir.readout import BenchError, CAL_TEMP, CAL_VDD, READINGS_OHM, header_at

BAND_HZ = (10e6, 50e6)
NOTE = ("note: noise figures are estimates, because the multiplier is time-varying: .noise of the "
        "channel with the LO held at levels over its period, and of the converters at the excitation "
        "frequency. The energy is the quiescent supply current over 8 us, without the inrush")


def run_command(name, body):
    """A command testbench: its environment, then body(header, netlist, work)."""
    try:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist, work = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except (KeyError, OSError) as error:
        print(f"{name}: bench environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        return body(header, netlist, work)
    except (BenchError, calibration.CalibrationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def measure_points(work, netlist, points):
    """Block parameters at each named point {name: (header, readings, band)}."""
    # The points wait on their own threads, so the simulations get every worker.
    with concurrent.futures.ThreadPoolExecutor(max_workers=model.WORKERS) as runs, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as waits:
        futures = {name: waits.submit(model.measure_point, os.path.join(work, name), header, netlist,
                                      readings, band, runs)
                   for name, (header, readings, band) in points.items()}
        return {name: future.result() for name, future in futures.items()}


def measure_pair(work, header, netlist, readings, band=()):
    """Block parameters at the calibration point and at the corner."""
    points = measure_points(work, netlist, {
        "cal": (header_at(header, CAL_TEMP, CAL_VDD), (calibration.R_CAL,), ()),
        "corner": (header, readings, band)})
    return points["cal"], points["corner"]


def show(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- block figures
def print_blocks(cal, corner):
    frontend, channel = corner.frontend, corner.channel
    omega = 2 * math.pi * model.FREQ
    show("converter_rf_vin_gain", abs(frontend.at("h_rf1", model.FREQ)) / 2)
    show("converter_rf_vout_gain", abs(frontend.at("h_rf2", model.FREQ)) / 2)
    show("converter_lo_gain", abs(frontend.lo(model.FREQ)) / 2)
    show("converter_vin_input_pf", frontend.at("y_in", model.FREQ).imag / omega * 1e12)
    show("converter_vout_input_pf", frontend.at("y_out", model.FREQ).imag / omega * 1e12)
    law = corner.law(model.FREQ)
    _, vout = model.resonator(model.FREQ, calibration.R_CAL, model.reactance(model.FREQ),
                              frontend.at("y_in", model.FREQ), frontend.at("y_out", model.FREQ))
    lo = abs(frontend.lo(model.FREQ) * vout)
    show("lo_amplitude_mv", lo * 1e3)
    show("mixer1_gain_per_v", law.gain(0, lo))
    show("mixer2_gain_per_v", law.gain(1, lo))
    show("mixer_phase_deg", math.degrees(law.phase))
    for k in (0, 1):
        show(f"ls{k + 1}_gain", channel.ls_gain[k])
        show(f"filter{k + 1}_gain", channel.filter_gain[k])
        show(f"step{k + 1}_residue_pct", 100 * channel.residue[k])
        show(f"atten{k + 1}_2f_db", -20 * math.log10(abs(channel.path(k, 2 * model.FREQ)
                                                           / channel.dc_gain[k])))
    for k, name in enumerate(calibration.CHANNELS):
        drift = [corner.frontend.offsets[p][name] - cal.frontend.offsets[p][name]
                 for p in calibration.POLARITIES]
        show(f"offset{k + 1}_drift_mv", 1e3 * (drift[0] - drift[1]) / 2)


# ---------------------------------------------------------------- model readings
def print_readings(cal, corner):
    gain, outcome = model.read(cal, corner, READINGS_OHM)
    signal = model.signals(cal, model.FREQ, calibration.R_CAL, model.reactance(model.FREQ))
    show("cal_vdc1_mv", signal["vdc1"] * 1e3)
    show("cal_vdc2_mv", signal["vdc2"] * 1e3)
    show("gain_coefficient", gain)
    for rtx in READINGS_OHM:
        show(f"reading_{rtx:g}_ohm", outcome[rtx]["reading"])
        show(f"error_{rtx:g}_pct", outcome[rtx]["error_pct"])
    show("error_pct", abs(calibration.worst([outcome[r]["error_pct"] for r in READINGS_OHM])))

    phase_cal = model.effective_phase_deg(cal, cal)
    phase = model.effective_phase_deg(cal, corner)
    show("phase_cal_deg", phase_cal)
    show("phase_deg", phase)
    show("phase_drift_deg", phase - phase_cal)


def print_band(cal, corner, prefix="band"):
    errors = []
    for freq in BAND_HZ:
        _, outcome = model.read(cal, corner, READINGS_OHM, freq=freq)
        for rtx in READINGS_OHM:
            show(f"{prefix}_{freq / 1e6:g}mhz_{rtx:g}_ohm_error_pct", outcome[rtx]["error_pct"])
            errors.append(outcome[rtx]["error_pct"])
    show("band_error_pct" if prefix == "band" else f"{prefix}_band_error_pct", abs(calibration.worst(errors)))


def supply_of(header):
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header)
    if len(found) != 1:
        raise BenchError(f"header holds {len(found)} vdd lines, expected one")
    return float(found[0])


def print_noise(corner, vdd):
    print(NOTE)
    noise1, noise2 = model.channel_noise_uv(corner)
    sigma = model.reading_sigma(corner)
    energy = model.energy_nj(corner, vdd)
    show("noise1_uv", noise1)
    show("noise2_uv", noise2)
    show("supply_ma", 1e3 * corner.frontend.supply_current)
    show("energy_nj", energy)
    show("sigma_ohm", sigma)
    show("sigma2_energy", sigma ** 2 * energy)


# ---------------------------------------------------------------- band attempts
def phase_trimmed(point):
    """Each band law's multiplier phase trimmed to the converters' rf-to-LO angle."""
    laws = {}
    for freq, law in point.laws.items():
        trim = cmath.phase(point.frontend.at("h_rf1", freq)) - cmath.phase(point.frontend.lo(freq))
        laws[freq] = law if abs(freq - model.FREQ) < 1 else dataclasses.replace(law, phase=trim)
    return dataclasses.replace(point, laws=laws)


def unloaded(point):
    """The converters' input admittances removed."""
    zero = 0 * point.frontend.y_in
    return dataclasses.replace(point, frontend=dataclasses.replace(point.frontend, y_in=zero, y_out=zero))


def print_band_attempts(cal, corner):
    """band_error as built, with a phase trim, and with the trim and no input load."""
    attempts = (("built", cal, corner),
                ("phase_trim", cal, phase_trimmed(corner)),
                ("phase_trim_no_load", unloaded(cal), unloaded(phase_trimmed(corner))))
    for name, cal_point, point in attempts:
        print_band(cal_point, point, prefix=name)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamir.model_bench")
    parser.add_argument("--band-attempts", action="store_true",
                        help="print band_error as built and with two of its causes removed")
    parser.add_argument("--no-band", action="store_true",
                        help="leave out the runs and figures at 10 and 50 MHz")
    args = parser.parse_args(argv)

    def body(header, netlist, work):
        band = () if args.no_band else BAND_HZ
        cal, corner = measure_pair(work, header, netlist, READINGS_OHM, band)
        if args.band_attempts:
            print_band_attempts(cal, corner)
            return 0
        print_blocks(cal, corner)
        print_readings(cal, corner)
        if band:
            print_band(cal, corner)
        print_noise(corner, supply_of(header))
        return 0

    return run_command("model", body)


if __name__ == "__main__":
    sys.exit(main())
