# =============================================================================
# readout.py  readout bench, held calibration and readings at a corner
# =============================================================================
"""Readout bench of the whole circuit, run once per corner and mismatch sample.

The calibration point is 27 C and 3.3 V with the corner's process and the
sample's seed: both polarities with the excitation off, then both at 20 ohm.
Readings at 10 and 30 ohm follow at the corner's supply and temperature,
each in both polarities, with the calibration held.  Each output is the
differential filter output 3 us after the excitation starts, or the
operating point with the excitation off.  The same runs also give the error
of each polarity read alone, and each channel's filter output offset, the
mean of its two excitation-off outputs.

With --phase the readings are replaced by 20 ohm at X = +10 and -10 ohm, set
by C_TX, and the bench prints the effective phase between the rf and LO paths.

The sign-off tool sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and
the header carries the corner's supply and temperature.  Figures are printed
as "name = value".
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

from bamir import calibration

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAL_TEMP = 27.0
CAL_VDD = 3.3
READINGS_OHM = (10.0, 30.0)
PHASE_REACTANCE_OHM = 10.0
WORKERS = int(os.environ.get("BAMIR_WORKERS", "4"))
RELTOL = os.environ.get("BAMIR_RELTOL", "1e-4")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# resonator, equal to ltx and freq of bench_top.spice
L_TX = 3e-6
FREQ = 30e6


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- header
def header_at(text, temp, vdd):
    """The corner's header moved to another temperature and supply."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"header holds {temps} .temp and {vdds} vdd lines, expected one each")
    return text


def ctx_for(reactance):
    """C_TX that gives Z_TX the reactance X in ohm at the excitation frequency."""
    omega = 2 * math.pi * FREQ
    return 1 / (omega * (omega * L_TX - reactance))


# ---------------------------------------------------------------- one run
DECK = """BAMIR readout run {name}
.include {header}
.include {netlist}
.include {root}/cells/bamir_top.spice
.include {root}/benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol={reltol} pivtol=1e-18

Vdd  vdd 0 {{vdd}}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx={rtx} excite={excite} polarity={polarity}{resonator}

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) v(x1.xtop.vbn)
{analysis}
echo "result vdc1 = $&d1"
echo "result vdc2 = $&d2"
quit 0
.endc
.end
"""

# The output 3 us after the excitation starts, in a transient from the
# operating point. After a wake-up en rises at 0 and the excitation starts
# at 2 us.
TRANSIENT = """tran 0.5n {stop} 0 0.5n
let last = length(time) - 1
if abs(time[last] - {stop}) > 1n
  echo "run {name} stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p)[last] - v(vdc1n)[last]
let d2 = v(vdc2p)[last] - v(vdc2n)[last]"""

# With the excitation off the output never leaves the operating point, so
# the operating point alone is taken, with no transient fallback to hide a
# failed one and a check that the reference runs.
OPERATING_POINT = """* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
op
if v(x1.xtop.vbn) < 0.5
  echo "run {name}: reference in its zero-current state"
  quit 1
end
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)"""

RESULT = re.compile(r"^result (vdc[12]) = (\S+)\s*$", re.M)


def spiceinit():
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def parse_results(text, name):
    found = dict(RESULT.findall(text))
    if set(found) != {"vdc1", "vdc2"}:
        raise BenchError(f"run {name}: outputs not found in the log")
    try:
        return {channel: float(value) for channel, value in found.items()}
    except ValueError:
        raise BenchError(f"run {name}: garbled output {found}")


def simulate(work, name, header, netlist, rtx, excite, polarity, ctx=None, wake=False):
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    with open(os.path.join(folder, "run.sp"), "w") as f:
        analysis = (TRANSIENT if excite else OPERATING_POINT).format(name=name, stop="5u" if wake else "3u")
        resonator = f" ctx={ctx:.6g}" if ctx else ""
        resonator += " en_start=0 delay=2u" if wake else ""
        f.write(DECK.format(name=name, header=header, netlist=netlist, root=ROOT, reltol=RELTOL,
                            rtx=rtx, excite=excite, polarity=polarity,
                            resonator=resonator, analysis=analysis))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"run {name}: ngspice exit {result.returncode}, see {folder}/run.log")
    return parse_results(result.stdout, name)


# ---------------------------------------------------------------- run plan
def plan_runs(header, cal_header, readings, phase=False, wake=False):
    """{(point, polarity): (header, rtx, excite, polarity pin, ctx, wake)} of one readout."""
    runs = {}
    for polarity, tag in ((1, "straight"), (0, "reversed")):
        runs[("offset", tag)] = (cal_header, calibration.R_CAL, 0, polarity, None, False)
        runs[("cal", tag)] = (cal_header, calibration.R_CAL, 1, polarity, None, False)
        if phase:
            for reactance in (PHASE_REACTANCE_OHM, -PHASE_REACTANCE_OHM):
                runs[(f"x{reactance:+g}", tag)] = (header, calibration.R_CAL, 1, polarity,
                                                   ctx_for(reactance), False)
            continue
        for rtx in readings:
            runs[(rtx, tag)] = (header, rtx, 1, polarity, None, wake)
    return runs


def simulate_all(work, netlist, runs, workers=WORKERS):
    """Outputs of every planned run, simulated in parallel."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {
            key: pool.submit(simulate, work, f"{key[0]}_{key[1]}".replace(".0", ""),
                             hdr, netlist, rtx, excite, polarity, ctx, wake)
            for key, (hdr, rtx, excite, polarity, ctx, wake) in runs.items()
        }
        for key, future in futures.items():
            results[key] = future.result()
    return results


# ---------------------------------------------------------------- whole bench
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamir.readout")
    parser.add_argument("--phase", action="store_true",
                        help="read 20 ohm at +X and -X and print the effective rf-to-LO phase")
    parser.add_argument("--wake", action="store_true",
                        help="read 10 and 30 ohm after a wake-up, with the calibration of continuous operation")
    args = parser.parse_args(argv)

    try:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
    except (KeyError, OSError) as error:
        print(f"readout: bench environment incomplete: {error}", file=sys.stderr)
        return 2

    cal_header = os.path.join(work, "header_cal.spice")
    with open(cal_header, "w") as f:
        f.write(header_at(header, CAL_TEMP, CAL_VDD))

    runs = plan_runs(os.environ["SIGNOFF_HEADER"], cal_header, READINGS_OHM, args.phase, args.wake)
    try:
        results = simulate_all(work, netlist, runs)
    except BenchError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    def polarities(point):
        return {tag: results[(point, tag)] for tag in calibration.POLARITIES}

    offsets = polarities("offset")
    if args.phase:
        return print_phase(offsets, polarities("cal"), polarities(f"x{PHASE_REACTANCE_OHM:+g}"),
                           polarities(f"x{-PHASE_REACTANCE_OHM:+g}"))

    readings = {rtx: polarities(rtx) for rtx in READINGS_OHM}
    try:
        gain, outcome = calibration.calibrate_and_read(offsets, polarities("cal"), readings)
        worst = calibration.worst([outcome[r]["error_pct"] for r in READINGS_OHM])
        single = {}
        for polarity in calibration.POLARITIES:
            _, alone = calibration.calibrate_and_read(offsets, polarities("cal"), readings,
                                                      polarity=polarity)
            single[polarity] = calibration.worst([alone[r]["error_pct"] for r in READINGS_OHM])
    except calibration.CalibrationError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    signals = calibration.channel_signals(polarities("cal"), offsets)
    for number, channel in enumerate(calibration.CHANNELS, 1):
        offset = (offsets["straight"][channel] + offsets["reversed"][channel]) / 2
        print(f"offset{number}_mv = {offset * 1e3:.6g}")
    print(f"cal_vdc1_mv = {signals['vdc1'] * 1e3:.6g}")
    print(f"cal_vdc2_mv = {signals['vdc2'] * 1e3:.6g}")
    print(f"gain_coefficient = {gain:.6g}")
    for rtx in READINGS_OHM:
        print(f"reading_{rtx:g}_ohm = {outcome[rtx]['reading']:.6g}")
        print(f"error_{rtx:g}_pct = {outcome[rtx]['error_pct']:.6g}")
    for polarity in calibration.POLARITIES:
        print(f"error_{polarity}_pct = {single[polarity]:.6g}")
    print(f"error_pct = {abs(worst):.6g}")
    return 0


def print_phase(offsets, cal_outputs, plus_outputs, minus_outputs):
    try:
        gain = calibration.gain_coefficient(calibration.ratio(cal_outputs, offsets))
        plus = calibration.reading(calibration.ratio(plus_outputs, offsets), gain)
        minus = calibration.reading(calibration.ratio(minus_outputs, offsets), gain)
        phase = calibration.effective_phase_deg(plus, minus, PHASE_REACTANCE_OHM)
    except calibration.CalibrationError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    print(f"gain_coefficient = {gain:.6g}")
    print(f"reactance_ohm = {PHASE_REACTANCE_OHM:g}")
    print(f"reading_plus_x_ohm = {plus:.6g}")
    print(f"reading_minus_x_ohm = {minus:.6g}")
    print(f"phase_deg = {phase:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
