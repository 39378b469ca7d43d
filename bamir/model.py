# =============================================================================
# model.py  readout model from block runs at a corner
# =============================================================================
"""Model of the two-channel readout, built from short block runs.

Resonator.  The source EMF is set as in bench_top.spice, so that Vin would
carry 100 mV peak without the converters, and the network is then solved
with the converters' input admittances Y_in on Vin and Y_out on Vout:

    Z_L' = 1 / (1/R_L + Y_out)        Z_a = Z_TX + Z_L'
    Vin  = E Z_v / (R_src + Z_v)      Z_v = 1 / (1/Z_a + Y_in)
    Vout = Vin Z_L' / Z_a

Converters.  Each multiplier port carries the converter's differential
output, r1 = H_rf1 Vin, r2 = H_rf2 Vout and l = H_lo Vout, where H_lo is
the half-difference of the two polarity states.

Multipliers.  Each channel's DC output, as the half-difference of both
polarities less the offsets, is

    M_k = G_k(|l|) Re(r_k conj(l) exp(-j phi_k))

with G_k the conversion gain at the LO amplitude, which carries the
compression of the quad and, in channel 2, of the rf pair.  phi_1 is the
multiplier's own phase between its rf and LO paths.  Channel 2's rf and LO
come from the same node, so its phase stays in G_2.  The 2f output is
Q_k r_k l.

Level shifter and filter.  The filter output 3 us after the excitation
starts is

    S_k = A_k M_k (1 - s_k) + Re(P_k(2f) Q_k r_k l exp(j 2 w t))

with A_k the DC gain from the multiplier output to the filter output, s_k
the residue of a step at 3 us and P_k(2f) the same path at twice the
excitation frequency.  Each polarity output is its offset plus or minus
S_k, and the reading goes through calibration.py as in the transistor
readout.

Block parameters come from the decks benches/model_frontend.sp,
model_multiplier.sp and model_channel.sp, run at a corner and at the
calibration point.  Noise is an estimate, because ngspice has no periodic
noise analysis: .noise of the channel with the LO held at static levels
that sample its period, averaged, and of the converters at the excitation
frequency, mixed down.  The energy of a reading is the quiescent supply
current times vdd over the 8 us from en rising to the second polarity's
reading, so it leaves out the inrush.
"""

import cmath
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess

import numpy as np

from bamir import calibration, readout
from bamir.readout import header_at, spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORKERS = int(os.environ.get("BAMIR_WORKERS", "4"))

# ---------------------------------------------------------------- bench constants
FREQ = readout.FREQ
VIN_PEAK = 0.1
R_SOURCE = 50.0
R_LOAD = calibration.R_LOAD
L_TX = readout.L_TX
C_TX = 9.4e-12
READ_TIME = 3e-6
POLARITY_GAP = 3e-6
READING_SPAN = 8e-6

# ---------------------------------------------------------------- block run settings
FRONTEND_BAND = (10e6, 50e6, 81)
RIPPLE_BAND = (20e6, 100e6, 81)
MULTIPLIER_STOP = 0.8e-6
MULTIPLIER_WINDOW = 0.4e-6
STEP = 0.02
STEP_TIME = 10e-9
STEP_STOP = 10e-6
# LO levels of the noise runs, as fractions of its amplitude: the sine at the
# midpoints of four equal steps of a quarter period, with both signs.
LO_FRACTIONS = tuple(sign * math.sin((k + 0.5) * math.pi / 8) for k in range(4) for sign in (1, -1))
POLARITIES = {"straight": 1, "reversed": 0}


class ModelError(readout.BenchError):
    pass


# ---------------------------------------------------------------- resonator
def reactance(freq, ctx=C_TX, ltx=L_TX):
    omega = 2 * math.pi * freq
    return omega * ltx - 1 / (omega * ctx)


def emf(freq, rtx, xtx):
    """Source EMF peak that bench_top.spice sets for Vin = 100 mV."""
    z_load = complex(rtx + R_LOAD, xtx)
    return VIN_PEAK * abs(z_load + R_SOURCE) / abs(z_load)


def resonator(freq, rtx, xtx, y_in=0j, y_out=0j):
    """Phasors of Vin and Vout for a source sin(w t) of the bench's EMF."""
    source = -1j * emf(freq, rtx, xtx)
    z_rl = 1 / (1 / R_LOAD + y_out)
    z_branch = complex(rtx, xtx) + z_rl
    z_vin = 1 / (1 / z_branch + y_in)
    vin = source * z_vin / (R_SOURCE + z_vin)
    return vin, vin * z_rl / z_branch


# ---------------------------------------------------------------- deck runs
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def parse_figures(text, names, what):
    found = dict(FIGURE.findall(text))
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{what}: {name} not printed")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{what}: garbled {name} = {found[name]!r}")
        if not math.isfinite(figures[name]):
            raise ModelError(f"{what}: {name} is not finite")
    return figures


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise ModelError(f"block result missing: {error}")
    names = lines[0].split()
    if names[1:] != list(columns):
        raise ModelError(f"{path}: columns {names} where {list(columns)} were expected")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
        table = np.array(rows)
    except ValueError:
        raise ModelError(f"{path}: garbled row")
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(columns) + 1:
        raise ModelError(f"{path}: {len(rows)} rows of the wrong width")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: value not finite")
    return {name: table[:, index] for index, name in enumerate([names[0]] + list(columns))}


def sparse_header(header):
    """The corner's header with KLU taken off its .option lines: ngspice has
    no .noise with KLU, so the block decks all run on Sparse."""
    return re.sub(r"(?mi)^(\.options?\b[^\n]*?)[ \t]+klu\b", r"\1", header)


def run_deck(folder, deck, header, netlist, params, figures=()):
    """Run one block deck from benches/ with its parameters in params.spice."""
    header = sparse_header(header)
    os.makedirs(folder, exist_ok=True)
    for name in ("cells", "benches"):
        link = os.path.join(folder, name)
        if not os.path.islink(link):
            os.symlink(os.path.join(ROOT, name), link)
    files = {
        ".spiceinit": spiceinit(),
        "header.spice": header,
        "netlist.spice": f".include {os.path.abspath(netlist)}\n",
        "params.spice": "".join(f".param {name}={value:.9g}\n.csparam {name}={{{name}}}\n"
                                for name, value in params.items()),
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
    result = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "benches", deck)], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{deck} in {folder}: ngspice exit {result.returncode}")
    return parse_figures(result.stdout, figures, f"{deck} in {folder}")


def solver(folder):
    """KLU breaks .noise, so every noise run must have used Sparse."""
    log = open(os.path.join(folder, "run.log")).read()
    if "KLU" in log or "SPARSE" not in log:
        raise ModelError(f"{folder}: the noise runs must use the Sparse solver")


# ---------------------------------------------------------------- converters
@dataclasses.dataclass
class Frontend:
    freqs: np.ndarray
    h_rf1: np.ndarray
    h_rf2: np.ndarray
    h_lo: dict
    y_in: np.ndarray
    y_out: np.ndarray
    offsets: dict
    mix_offsets: dict
    rf_noise: tuple
    supply_current: float

    def at(self, name, freq, polarity=None):
        values = getattr(self, name)
        if polarity is not None:
            values = values[polarity]
        if not self.freqs[0] - 1 <= freq <= self.freqs[-1] + 1:
            raise ModelError(f"{freq / 1e6:g} MHz is outside the converter run")
        return complex(np.interp(freq, self.freqs, values.real), np.interp(freq, self.freqs, values.imag))

    def lo(self, freq):
        """LO gain as the half-difference of the two polarity states."""
        return (self.at("h_lo", freq, "straight") - self.at("h_lo", freq, "reversed")) / 2


FRONTEND_COLUMNS = ("rf1_re", "rf1_im", "rf2_re", "rf2_im", "lo_re", "lo_im",
                    "yin_re", "yin_im", "yout_re", "yout_im")
FRONTEND_FIGURES = ("offset1", "offset2", "mix1_offset", "mix2_offset", "frontend_points",
                    "rf1_noise_density", "rf2_noise_density", "supply_current")


def frontend_from(results):
    """Frontend from {polarity: (figures, table)} of both polarity runs."""
    tables = {polarity: table for polarity, (_, table) in results.items()}
    straight = tables["straight"]

    def complex_column(table, name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    if not np.array_equal(straight["frequency"], tables["reversed"]["frequency"]):
        raise ModelError("converter runs of the two polarities differ in frequency")
    return Frontend(
        freqs=straight["frequency"],
        h_rf1=complex_column(straight, "rf1"),
        h_rf2=complex_column(straight, "rf2"),
        h_lo={polarity: complex_column(table, "lo") for polarity, table in tables.items()},
        y_in=complex_column(straight, "yin"),
        y_out=complex_column(straight, "yout"),
        offsets={polarity: {"vdc1": figures["offset1"], "vdc2": figures["offset2"]}
                 for polarity, (figures, _) in results.items()},
        mix_offsets={polarity: (figures["mix1_offset"], figures["mix2_offset"])
                     for polarity, (figures, _) in results.items()},
        rf_noise=(results["straight"][0]["rf1_noise_density"], results["straight"][0]["rf2_noise_density"]),
        supply_current=results["straight"][0]["supply_current"],
    )


# ---------------------------------------------------------------- level shifter and filter
@dataclasses.dataclass
class Channel:
    dc_gain: tuple
    ls_gain: tuple
    filter_gain: tuple
    residue: tuple
    ripple_freqs: np.ndarray
    ripple_path: tuple
    baseband_freqs: np.ndarray
    baseband_path: tuple
    noise_freqs: np.ndarray
    noise: dict

    def path(self, channel, freq):
        values = self.ripple_path[channel]
        if not self.ripple_freqs[0] - 1 <= freq <= self.ripple_freqs[-1] + 1:
            raise ModelError(f"{freq / 1e6:g} MHz is outside the 2f run")
        return complex(np.interp(freq, self.ripple_freqs, values.real),
                       np.interp(freq, self.ripple_freqs, values.imag))


CHANNEL_FIGURES = ("lo_split", "ls1_gain", "ls2_gain", "filter1_gain", "filter2_gain",
                   "step1_residue", "step2_residue")
NOISE_OUTPUTS = ("noise1", "noise2", "noisediff")


def channel_from(figures, ripple, baseband, noise):
    spectra = {}
    freqs = None
    for point in range(len(LO_FRACTIONS)):
        for output in NOISE_OUTPUTS:
            table = noise[f"{output}_{point}"]
            if freqs is None:
                freqs = table["frequency"]
            elif not np.array_equal(freqs, table["frequency"]):
                raise ModelError("noise runs differ in frequency")
            spectra[(output, point)] = table["onoise_spectrum"] ** 2
    ls_gain = (figures["ls1_gain"], figures["ls2_gain"])
    filter_gain = (figures["filter1_gain"], figures["filter2_gain"])
    return Channel(
        dc_gain=tuple(a * b for a, b in zip(ls_gain, filter_gain)),
        ls_gain=ls_gain,
        filter_gain=filter_gain,
        residue=(figures["step1_residue"], figures["step2_residue"]),
        ripple_freqs=ripple["frequency"],
        ripple_path=(ripple["path1_re"] + 1j * ripple["path1_im"],
                     ripple["path2_re"] + 1j * ripple["path2_im"]),
        baseband_freqs=baseband["frequency"],
        baseband_path=(baseband["path1_mag"], baseband["path2_mag"]),
        noise_freqs=freqs,
        noise=spectra,
    )


# ---------------------------------------------------------------- multiplier runs
@dataclasses.dataclass
class Drive:
    """Vin and Vout phasors that a multiplier run sets, at one frequency."""
    freq: float
    vin: complex
    vout: complex
    label: str


def drive_params(drive, frontend, polarity):
    """Source EMFs and the Vout delay that give the drive's node phasors."""
    omega = 2 * math.pi * drive.freq
    emf_in = abs(drive.vin * (1 + R_SOURCE * frontend.at("y_in", drive.freq)))
    emf_out = abs(drive.vout * (1 + R_SOURCE * frontend.at("y_out", drive.freq)))
    # Both sines start from zero, so the Vout phase is set as a delay.
    lag = (-cmath.phase(drive.vout / drive.vin)) % (2 * math.pi)
    return {"freq": drive.freq, "emf_in": emf_in, "emf_out": emf_out, "delay_out": lag / omega,
            "polarity": POLARITIES[polarity], "tstop": MULTIPLIER_STOP}


def fourier(table, name, freq, harmonic):
    """DC (harmonic 0) or phasor of one column over the last whole periods."""
    time = table["time"]
    periods = MULTIPLIER_WINDOW * freq
    if abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"{freq / 1e6:g} MHz has no whole number of periods in the window")
    step = time[1] - time[0]
    count = round(MULTIPLIER_WINDOW / step)
    if count < 100 or len(time) < count + 1 or np.ptp(np.diff(time)) > 1e-3 * step:
        raise ModelError("multiplier record is not on a fixed step or is too short")
    samples = table[name][-count - 1:-1]
    times = time[-count - 1:-1]
    if harmonic == 0:
        return float(np.mean(samples))
    return complex(2 * np.mean(samples * np.exp(-1j * 2 * math.pi * harmonic * freq * times)))


def multiplier_outcome(drive, tables, frontend):
    """Polarity half-differences of the multiplier outputs for one drive."""
    nodes = {"vin": 0j, "vout": 0j}
    dc = [0.0, 0.0]
    second = [0j, 0j]
    for polarity, table in tables.items():
        sign = 1 if polarity == "straight" else -1
        for node in nodes:
            nodes[node] += fourier(table, node, drive.freq, 1) / 2
        for channel in (0, 1):
            name = f"mix{channel + 1}"
            offset = frontend.mix_offsets[polarity][channel]
            dc[channel] += sign * (fourier(table, name, drive.freq, 0) - offset) / 2
            second[channel] += sign * fourier(table, name, drive.freq, 2) / 2
    return {"drive": drive, "vin": nodes["vin"], "vout": nodes["vout"], "dc": dc, "second": second}


# ---------------------------------------------------------------- conversion law
@dataclasses.dataclass
class Law:
    """Conversion of both multipliers at one excitation frequency."""
    freq: float
    phase: float
    gain1: np.ndarray
    gain2: np.ndarray
    second: tuple

    def gain(self, channel, lo_amplitude):
        coefficients = self.gain1 if channel == 0 else self.gain2
        return float(np.polyval(coefficients, lo_amplitude ** 2))


def port_phasors(frontend, freq, vin, vout):
    return (frontend.at("h_rf1", freq) * vin, frontend.at("h_rf2", freq) * vout,
            frontend.lo(freq) * vout)


def law_from(outcomes, frontend, freq):
    """Gains, phase and 2f coefficients from the in-phase and quadrature runs."""
    inphase = [o for o in outcomes if o["drive"].label.startswith("i")]
    quadrature = [o for o in outcomes if o["drive"].label.startswith("q")]
    if len(quadrature) != 1 or not inphase:
        raise ModelError(f"{freq / 1e6:g} MHz needs one quadrature run and an in-phase run")
    quad = quadrature[0]
    pair = min(inphase, key=lambda o: abs(abs(o["vout"]) - abs(quad["vout"])))

    # phi_1 from M = G Re(z exp(-j phi)) at two phases of the same amplitude
    def z1(outcome):
        rf1, _, lo = port_phasors(frontend, freq, outcome["vin"], outcome["vout"])
        return rf1 * lo.conjugate()

    zi, zq = z1(pair), z1(quad)
    mi, mq = pair["dc"][0], quad["dc"][0]
    phase = math.atan(math.tan(math.atan2(mq * zi.real - mi * zq.real, mi * zq.imag - mq * zi.imag)))

    amplitudes, gains1, gains2 = [], [], []
    for outcome in inphase:
        rf1, rf2, lo = port_phasors(frontend, freq, outcome["vin"], outcome["vout"])
        amplitudes.append(abs(lo))
        gains1.append(outcome["dc"][0] / (rf1 * lo.conjugate() * cmath.exp(-1j * phase)).real)
        gains2.append(outcome["dc"][1] / (rf2 * lo.conjugate()).real)
    degree = min(2, len(amplitudes) - 1)
    squares = np.array(amplitudes) ** 2
    rf1, rf2, lo = port_phasors(frontend, freq, pair["vin"], pair["vout"])
    return Law(freq=freq, phase=phase,
               gain1=np.polyfit(squares, gains1, degree),
               gain2=np.polyfit(squares, gains2, degree),
               second=(pair["second"][0] / (rf1 * lo), pair["second"][1] / (rf2 * lo)))


# ---------------------------------------------------------------- one point
@dataclasses.dataclass
class Point:
    """Block parameters at one process, supply and temperature."""
    frontend: Frontend
    channel: Channel
    laws: dict

    def law(self, freq):
        for known, law in self.laws.items():
            if abs(known - freq) < 1:
                return law
        raise ModelError(f"no multiplier run at {freq / 1e6:g} MHz")


def plan_drives(frontend, readings, band=()):
    """In-phase drives at each reading's Vout, a quadrature one at 20 ohm."""
    drives = []
    for freq, rtx_values in [(FREQ, readings)] + [(f, (calibration.R_CAL,)) for f in band]:
        xtx = reactance(freq)
        y_in, y_out = frontend.at("y_in", freq), frontend.at("y_out", freq)
        for rtx in rtx_values:
            vin, vout = resonator(freq, rtx, xtx, y_in, y_out)
            drives.append(Drive(freq, vin, vout, f"i{rtx:g}"))
        vin, vout = resonator(freq, calibration.R_CAL, xtx, y_in, y_out)
        drives.append(Drive(freq, vin, vout * -1j, "q"))
    return drives


def measure_point(work, header, netlist, readings=(10.0, 20.0, 30.0), band=(), pool=None):
    """Run every block deck at one point and return its parameters."""
    own_pool = pool is None
    pool = pool or concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        return _measure(work, header, netlist, sorted(set(readings) | {calibration.R_CAL}), band, pool)
    finally:
        if own_pool:
            pool.shutdown()


def _measure(work, header, netlist, readings, band, pool):
    start, stop, points = FRONTEND_BAND

    def frontend_run(polarity):
        folder = os.path.join(work, f"frontend_{polarity}")
        figures = run_deck(folder, "model_frontend.sp", header, netlist,
                           {"rtx": calibration.R_CAL, "polarity": POLARITIES[polarity], "freq": FREQ, "freq_stop": FREQ + 1e5,
                            "points": points, "fstart": start, "fstop": stop}, FRONTEND_FIGURES)
        solver(folder)
        if int(figures["frontend_points"]) != points:
            raise ModelError(f"{folder}: {figures['frontend_points']:g} of {points} frequencies")
        return figures, read_table(os.path.join(folder, "frontend.txt"), FRONTEND_COLUMNS)

    futures = {polarity: pool.submit(frontend_run, polarity) for polarity in POLARITIES}
    frontend = frontend_from({polarity: future.result() for polarity, future in futures.items()})

    # static LO at the calibration amplitude
    vin, vout = resonator(FREQ, calibration.R_CAL, reactance(FREQ),
                          frontend.at("y_in", FREQ), frontend.at("y_out", FREQ))
    lo_static = abs(frontend.lo(FREQ) * vout)

    def channel_run():
        folder = os.path.join(work, "channel")
        start, stop, points = RIPPLE_BAND
        lo_points = {f"lo_point{k}": lo_static * fraction for k, fraction in enumerate(LO_FRACTIONS)}
        figures = run_deck(folder, "model_channel.sp", header, netlist,
                           {"lo_static": lo_static, "step": STEP, "t_step": STEP_TIME,
                            "t_stop": STEP_STOP, "points": points, "fstart": start, "fstop": stop}
                           | lo_points, CHANNEL_FIGURES)
        if abs(figures["lo_split"] - lo_static) > 0.01 * lo_static:
            raise ModelError(f"{folder}: LO split {figures['lo_split']:g} V, {lo_static:g} V was set")
        ripple = read_table(os.path.join(folder, "ripple_path.txt"),
                            ("path1_re", "path1_im", "path2_re", "path2_im"))
        baseband = read_table(os.path.join(folder, "baseband_path.txt"), ("path1_mag", "path2_mag"))
        noise = {f"{output}_{point}": read_table(os.path.join(folder, f"{output}_{point}.txt"),
                                                 ("onoise_spectrum",))
                 for output in NOISE_OUTPUTS for point in range(len(LO_FRACTIONS))}
        solver(folder)
        return channel_from(figures, ripple, baseband, noise)

    def multiplier_run(drive, polarity):
        folder = os.path.join(work, f"multiplier_{drive.freq / 1e6:g}mhz_{drive.label}_{polarity}")
        figures = run_deck(folder, "model_multiplier.sp", header, netlist,
                           drive_params(drive, frontend, polarity), ("multiplier_points",))
        if figures["multiplier_points"] < 100:
            raise ModelError(f"{folder}: multiplier run too short")
        return read_table(os.path.join(folder, "multiplier.txt"), ("vin", "vout", "mix1", "mix2"))

    channel_future = pool.submit(channel_run)
    drives = plan_drives(frontend, readings, band)
    runs = {(index, polarity): pool.submit(multiplier_run, drive, polarity)
            for index, drive in enumerate(drives) for polarity in POLARITIES}
    outcomes = [multiplier_outcome(drive, {polarity: runs[(index, polarity)].result()
                                           for polarity in POLARITIES}, frontend)
                for index, drive in enumerate(drives)]
    laws = {}
    for freq in sorted({drive.freq for drive in drives}):
        laws[freq] = law_from([o for o in outcomes if abs(o["drive"].freq - freq) < 1], frontend, freq)
    return Point(frontend=frontend, channel=channel_future.result(), laws=laws)


# ---------------------------------------------------------------- channel outputs
def signals(point, freq, rtx, xtx, time=READ_TIME):
    """Half-difference signal S_k of both channels at the filter outputs."""
    frontend, channel, law = point.frontend, point.channel, point.law(freq)
    vin, vout = resonator(freq, rtx, xtx, frontend.at("y_in", freq), frontend.at("y_out", freq))
    rf1, rf2, lo = port_phasors(frontend, freq, vin, vout)
    products = (rf1 * lo.conjugate() * cmath.exp(-1j * law.phase), rf2 * lo.conjugate())
    rotation = cmath.exp(2j * 2 * math.pi * freq * time)
    values = []
    for k, rf in enumerate((rf1, rf2)):
        dc = law.gain(k, abs(lo)) * products[k].real
        ripple = (channel.path(k, 2 * freq) * law.second[k] * rf * lo * rotation).real
        values.append(channel.dc_gain[k] * dc * (1 - channel.residue[k]) + ripple)
    return {"vdc1": values[0], "vdc2": values[1]}


def outputs(point, freq, rtx, xtx):
    """Filter outputs of each polarity: offset plus or minus the signal."""
    signal = signals(point, freq, rtx, xtx)
    offsets = point.frontend.offsets
    return {polarity: {ch: offsets[polarity][ch] + sign * signal[ch] for ch in calibration.CHANNELS}
            for polarity, sign in (("straight", 1), ("reversed", -1))}


def read(cal_point, point, readings, freq=FREQ, xtx=None):
    """Held calibration at 20 ohm on cal_point, then readings on point."""
    xtx_cal = reactance(FREQ)
    xtx = reactance(freq) if xtx is None else xtx
    calibrated = outputs(cal_point, FREQ, calibration.R_CAL, xtx_cal)
    excited = {rtx: outputs(point, freq, rtx, xtx) for rtx in readings}
    return calibration.calibrate_and_read(cal_point.frontend.offsets, calibrated, excited)


def effective_phase_deg(cal_point, point, offset=10.0):
    """Phase between the rf and LO paths from 20 ohm read at X0 + and - offset."""
    x0 = reactance(FREQ)
    plus = read(cal_point, point, [calibration.R_CAL], xtx=x0 + offset)[1][calibration.R_CAL]
    minus = read(cal_point, point, [calibration.R_CAL], xtx=x0 - offset)[1][calibration.R_CAL]
    return calibration.effective_phase_deg(plus["reading"], minus["reading"], offset)


# ---------------------------------------------------------------- noise
def reading_weight(freqs):
    """Fine grid and the weight sin^2(pi f gap) of a polarity half-difference."""
    fine = np.unique(np.concatenate([np.logspace(np.log10(freqs[0]), 5, 300),
                                     np.arange(1e5, freqs[-1], 1 / (100 * POLARITY_GAP)),
                                     [freqs[-1]]]))
    return fine, np.sin(math.pi * fine * POLARITY_GAP) ** 2


def on_grid(freqs, spectrum, fine):
    """A spectrum interpolated log-log onto the fine grid."""
    return np.exp(np.interp(np.log(fine), np.log(freqs), np.log(np.maximum(spectrum, 1e-300))))


def mixed_spectra(point, rtx, fine):
    """Converter noise at each channel's output, mixed down, on the fine grid.

    Converter noise near the excitation frequency is mixed down by the LO,
    so it reaches the output as 2 (G |l|)^2 S_rf through the filter's
    baseband response.
    """
    channel, frontend = point.channel, point.frontend
    _, vout = resonator(FREQ, rtx, reactance(FREQ), frontend.at("y_in", FREQ), frontend.at("y_out", FREQ))
    lo = abs(frontend.lo(FREQ) * vout)
    law = point.law(FREQ)
    mixed = []
    for k in (0, 1):
        response = on_grid(channel.baseband_freqs, channel.baseband_path[k] ** 2, fine)
        mixed.append(2 * (law.gain(k, lo) * lo) ** 2 * frontend.rf_noise[k] ** 2 * response)
    return mixed


def output_spectra(point, rtx, fine):
    """Output noise spectra of both channels and their cross-spectrum, per static LO level.

    The channel deck gives the noise of the multipliers, level shifters,
    filters and reference with the LO held static, and the converters' noise
    is added mixed down.  The two converters' noise is taken as independent.
    """
    channel = point.channel
    mixed = mixed_spectra(point, rtx, fine)
    spectra = {}
    for level in sorted({key[1] for key in channel.noise}):
        s1, s2, sd = (on_grid(channel.noise_freqs, channel.noise[(output, level)], fine)
                      for output in NOISE_OUTPUTS)
        spectra[level] = (s1 + mixed[0], s2 + mixed[1], (s1 + s2 - sd) / 2)
    return spectra


def reading_sigma(point, rtx=calibration.R_CAL):
    """Noise-limited reading sigma in ohm, an estimate from .noise.

    Each reading is half the difference of two polarity outputs taken
    POLARITY_GAP apart, which weights the output noise by sin^2(pi f gap).
    The weight swings faster than the .noise grid, so the spectra are
    interpolated onto a fine grid first.  The spectra of the two LO extremes
    are averaged.  The offsets held from calibration are taken as averaged
    there, so they add no noise.
    """
    signal = signals(point, FREQ, rtx, reactance(FREQ))
    v1, v2 = signal["vdc1"], signal["vdc2"]
    fine, weight = reading_weight(point.channel.noise_freqs)
    levels = output_spectra(point, rtx, fine).values()
    variance = 0.0
    for s1, s2, cross in levels:
        relative = s1 / v1 ** 2 + s2 / v2 ** 2 - 2 * cross / (v1 * v2)
        variance += np.trapezoid(relative * weight, fine) / len(levels)
    if not variance > 0:
        raise ModelError("ratio noise is not positive, a device model made negative noise")
    return (1 + rtx / R_LOAD) * R_LOAD * math.sqrt(variance)


def channel_noise_uv(point, rtx=calibration.R_CAL):
    """Output noise of each channel in uV rms, reading-weighted, averaged over the LO levels."""
    fine, weight = reading_weight(point.channel.noise_freqs)
    spectra = list(output_spectra(point, rtx, fine).values())
    return [1e6 * math.sqrt(sum(np.trapezoid(level[k] * weight, fine) for level in spectra) / len(spectra))
            for k in (0, 1)]


def energy_nj(point, vdd):
    """Energy of one reading in nJ from the quiescent supply current, inrush left out."""
    return 1e9 * vdd * point.frontend.supply_current * READING_SPAN
