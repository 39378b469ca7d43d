# =============================================================================
# noise_breakdown.py  channel output noise shares by device group
# =============================================================================
import collections
import fnmatch
import os
import re
import sys

import numpy as np

from bamir import calibration, model
from bamir.model_bench import run_command, show

DECK = "noise_breakdown.sp"
CHANNELS = (1, 2)
SUM_TOLERANCE = 0.01
MODEL_TOLERANCE = 0.01

# ---------------------------------------------------------------- device groups
# A pattern names a schematic instance and takes every device below it. Each
# dotted component is matched on its own, so xm1 does not take xm10.
GROUPS = (
    ("multiplier rf pair", ("xcore.xmix*.xm1", "xcore.xmix*.xm2")),
    ("source resistors",   ("xcore.xmix*.xr1", "xcore.xmix*.xr2", "xcore.xmix*.xr3", "xcore.xmix*.xr4")),
    ("bleeds",             ("xcore.xmix*.xm9", "xcore.xmix*.xm10")),
    ("quads",              ("xcore.xmix*.xm3", "xcore.xmix*.xm4", "xcore.xmix*.xm5", "xcore.xmix*.xm6")),
    ("load devices",       ("xcore.xmix*.xm7", "xcore.xmix*.xm8")),
    ("load resistors",     ("xcore.xmix*.xr5", "xcore.xmix*.xr6")),
    ("level shifter",      ("xcore.xls*",)),
    ("OTA",                ("xcore.xota*",)),
    ("MFB R1",             ("xmfb*.xr1p", "xmfb*.xr1n")),
    ("MFB R2",             ("xmfb*.xr2p", "xmfb*.xr2n")),
    ("MFB R3",             ("xmfb*.xr3p", "xmfb*.xr3n")),
    ("MFB Riso",           ("xmfb*.xrisop", "xmfb*.xrison")),
    ("reference",          ("xref",)),
)
OTHER = "other"
CONVERTERS = "converters, mixed down"

# Magic names the extracted core's devices x0, x1 and so on, which would all
# fall in other, so every core device must sit in one of these blocks.
CORE_BLOCKS = ("xcore.xmix*", "xcore.xls*", "xcore.xota*")

VECTOR = re.compile(r"^onoise_(?:[a-z]\.)?(.+)$")


class BreakdownError(model.ModelError):
    pass


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """Vector names and values (points x vectors) of a real ASCII raw file of one plot."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BreakdownError(f"noise run missing: {error}")
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise BreakdownError(f"{path}: no ASCII values, or not a raw file")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+): (.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise BreakdownError(f"{path}: flags {fields.get('Flags')!r}, a real plot was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BreakdownError(f"{path}: vector or point count missing")

    # Names can hold spaces (body 1/f noise), so the list is split on tabs.
    lines = header.partition("\nVariables:\n")[2].split("\n")
    rows = [line.split("\t") for line in lines if line.strip()]
    if len(rows) != count or any(len(row) < 4 or row[1] != str(index) for index, row in enumerate(rows)):
        raise BreakdownError(f"{path}: {len(rows)} vectors listed, {count} announced")
    names = [row[2] for row in rows]

    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError:
        raise BreakdownError(f"{path}: garbled value")
    if numbers.size != points * (count + 1):
        raise BreakdownError(f"{path}: {numbers.size} numbers for {points} points of {count} vectors")
    table = numbers.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise BreakdownError(f"{path}: point index out of order or value not finite")
    return names, table[:, 1:]


# ---------------------------------------------------------------- device spectra
def device_totals(names):
    """Vector names of the device totals, which carry no generator suffix."""
    known = set(names)
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    return [name for name in devices
            if not any(name[:index] in known for index, char in enumerate(name) if char == "_")]


def device_spectra(names, values, path):
    """Frequencies and each device's output noise power spectrum in V^2/Hz."""
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise BreakdownError(f"{path}: vector {needed} missing")
    totals = device_totals(names)
    repeated = [name for name, number in collections.Counter(totals).items() if number > 1]
    if not totals or repeated:
        raise BreakdownError(f"{path}: no device vectors, or repeated ones {repeated[:3]}")

    spectra = {VECTOR.match(name).group(1): values[:, names.index(name)] ** 2 for name in totals}
    output = values[:, names.index("onoise_spectrum")] ** 2
    error = np.max(np.abs(sum(spectra.values()) / output - 1))
    if not error <= SUM_TOLERANCE:
        raise BreakdownError(f"{path}: device spectra sum to {100 * error:.3g}% off onoise_spectrum")
    return values[:, names.index("frequency")], spectra


def matches(pattern, device):
    pattern_parts, device_parts = pattern.split("."), device.split(".")
    return len(device_parts) >= len(pattern_parts) and \
        all(fnmatch.fnmatchcase(part, wanted) for part, wanted in zip(device_parts, pattern_parts))


def group_of(device):
    found = [name for name, patterns in GROUPS if any(matches(p, device) for p in patterns)]
    if len(found) > 1:
        raise BreakdownError(f"{device} falls in groups {found}")
    if not found and matches("xcore", device) and not any(matches(p, device) for p in CORE_BLOCKS):
        raise BreakdownError(f"{device} is no schematic instance of the core, the netlist must be the schematic")
    return found[0] if found else OTHER


def group_spectra(spectra):
    """Each group's spectrum as the sum of its devices', and the devices in other."""
    groups = collections.defaultdict(float)
    others = []
    for device, spectrum in spectra.items():
        group = group_of(device)
        groups[group] += spectrum
        if group == OTHER:
            others.append(device)
    return dict(groups), others


# ---------------------------------------------------------------- reading-weighted powers
def reading_powers(levels, freqs, fine, weight):
    """Power of each group averaged over the LO levels, P_g = mean_j int S_gj(f) w(f) df."""
    powers = collections.defaultdict(float)
    for level in levels:
        for group, spectrum in level.items():
            powers[group] += np.trapezoid(model.on_grid(freqs, spectrum, fine) * weight, fine) / len(levels)
    return dict(powers)


def shares(powers):
    """Share of each entry in % and the total in uV rms."""
    total = sum(powers.values())
    if not total > 0:
        raise BreakdownError("output noise power is not positive")
    return {name: 100 * power / total for name, power in powers.items()}, 1e6 * np.sqrt(total)


# ---------------------------------------------------------------- runs
def lo_static(frontend):
    """LO amplitude at the calibration point, as the model's channel run sets it."""
    _, vout = model.resonator(model.FREQ, calibration.R_CAL, model.reactance(model.FREQ),
                              frontend.at("y_in", model.FREQ), frontend.at("y_out", model.FREQ))
    return abs(frontend.lo(model.FREQ) * vout)


def run_devices(work, header, netlist, point):
    """Per-device noise runs, as {channel: [{device: spectrum} per LO level]}."""
    folder = os.path.join(work, "devices")
    amplitude = lo_static(point.frontend)
    params = {"lo_static": amplitude, "step": model.STEP, "t_step": model.STEP_TIME}
    params |= {f"lo_point{k}": amplitude * fraction for k, fraction in enumerate(model.LO_FRACTIONS)}
    figures = model.run_deck(folder, DECK, header, netlist, params, ("lo_split",))
    model.solver(folder)
    if abs(figures["lo_split"] - amplitude) > 0.01 * amplitude:
        raise BreakdownError(f"{folder}: LO split {figures['lo_split']:g} V, {amplitude:g} V was set")

    runs = {}
    for channel in CHANNELS:
        runs[channel] = []
        for level in range(len(model.LO_FRACTIONS)):
            path = os.path.join(folder, f"devices{channel}_{level}.raw")
            freqs, spectra = device_spectra(*read_raw(path), path)
            if freqs.shape != point.channel.noise_freqs.shape or \
                    not np.allclose(freqs, point.channel.noise_freqs, rtol=1e-9):
                raise BreakdownError(f"{path}: frequencies differ from the model's channel run")
            runs[channel].append(spectra)
    return runs


def breakdown(point, runs, rtx=calibration.R_CAL):
    """Reading-weighted output noise power of each group and of the converters, per channel."""
    freqs = point.channel.noise_freqs
    fine, weight = model.reading_weight(freqs)
    mixed = model.mixed_spectra(point, rtx, fine)
    powers, others = {}, set()
    for index, channel in enumerate(CHANNELS):
        levels = []
        for spectra in runs[channel]:
            groups, level_others = group_spectra(spectra)
            levels.append(groups)
            others.update(level_others)
        powers[channel] = reading_powers(levels, freqs, fine, weight)
        powers[channel][CONVERTERS] = np.trapezoid(mixed[index] * weight, fine)
    return powers, sorted(others)


# ---------------------------------------------------------------- table
def table(corner, powers, model_uv):
    """Printed shares of every group present, with the total against the model's."""
    results = {channel: shares(powers[channel]) for channel in CHANNELS}
    order = [name for name, _ in GROUPS] + [OTHER, CONVERTERS]
    present = [name for name in order if any(name in powers[channel] for channel in CHANNELS)]
    lines = [f"noise breakdown at {corner}, share of the reading-weighted output noise power, "
             f"{calibration.R_CAL:g} ohm, {len(model.LO_FRACTIONS)} LO levels",
             f"{'group':<24} {'channel 1 %':>12} {'channel 2 %':>12}"]
    for name in present:
        values = [results[channel][0].get(name, 0.0) for channel in CHANNELS]
        lines.append(f"{name:<24} {values[0]:>12.2f} {values[1]:>12.2f}")
    lines.append(f"{'total, uV rms':<24} {results[1][1]:>12.2f} {results[2][1]:>12.2f}")
    lines.append(f"{'model, uV rms':<24} {model_uv[0]:>12.2f} {model_uv[1]:>12.2f}")
    return lines, [results[channel][1] for channel in CHANNELS]


# ---------------------------------------------------------------- command
def main():
    def body(header, netlist, work):
        point = model.measure_point(os.path.join(work, "point"), header, netlist, readings=(calibration.R_CAL,))
        runs = run_devices(work, header, netlist, point)
        powers, others = breakdown(point, runs)
        model_uv = model.channel_noise_uv(point)
        lines, totals = table(os.environ.get("SIGNOFF_CORNER", "this corner"), powers, model_uv)
        print("\n".join(lines))
        if others:
            print("other: " + ", ".join(others))
        for channel, total, reference in zip(CHANNELS, totals, model_uv):
            if not abs(total / reference - 1) <= MODEL_TOLERANCE:
                raise BreakdownError(f"channel {channel}: breakdown total {total:.4g} uV, model {reference:.4g} uV")
        for channel, total, reference in zip(CHANNELS, totals, model_uv):
            show(f"breakdown{channel}_uv", total)
            show(f"model_noise{channel}_uv", reference)
        return 0

    return run_command("noise_breakdown", body)


if __name__ == "__main__":
    sys.exit(main())
