# =============================================================================
# noise_attempts.py  noise_sigma attempt records from the attempt runs
# =============================================================================
import csv
import os
import re
import sys

CORNERS = ("tt", "slow_cold", "fast_hot")
COMMAND = "make noise-attempts"
ATTEMPTS = (
    ("multiplier loads as resistors",
     "the PMOS loads XM7 and XM8 of each multiplier and the cmid pull-up XM11 removed, "
     "the 57k load resistors and the 2f capacitors taken to vdd"),
    ("MFB impedance halved",
     "R1 8.4k (the level shifter adds about 1.5k), R2 20k, R3 17.2k, C1 21.6 pF and "
     "C2 2.9 pF in bamir_mfb, so the filter response stays and its resistors' noise halves"),
    ("quad current lowered",
     "bleeds XM9 and XM10 at 1.25 Iu so each quad pair carries 0.75 Iu, loads 66k into a shared "
     "10k to vdd that keeps the output common mode, 2f capacitors 0.37 pF, the LO dummy at 0.75 Iu "
     "a pair, and 8 um rppd in series with the LO crossbar of bamir_s2d to delay the LO by the "
     "extra tail lag of the rf current"),
)
MODEL_FIGURES = ("sigma_ohm", "energy_nj", "sigma2_energy", "noise1_uv", "noise2_uv", "phase_deg")
FIGURE = re.compile(r"(?m)^(\S+) = (\S+)\s*$")
NOT_RUN = ("function_typical", "function_corners", "error_mismatch", "output_cm", "reference_startup",
           "enable_startup", "powerdown_current", "supply", "model_agreement", "band_error")


class RecordError(ValueError):
    pass


def model_figures(log):
    """Figures of one noise_model command.log."""
    found = dict(FIGURE.findall(log))
    figures = {}
    for name in MODEL_FIGURES:
        if name not in found:
            raise RecordError(f"{name} not printed")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise RecordError(f"{name} = {found[name]} is not a number")
    return figures


def row_values(path):
    """{row: [(where, value)]} of a values.csv that signoff sim wrote."""
    rows = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a table of row values")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: row {line['row']} holds {line['value']!r}")
            rows.setdefault(line["row"], []).append((line["where"], value))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def worst(values, limits):
    """The value of a row furthest on the wrong side of its limit, as (where, value)."""
    low, high = limits[:2]
    if high is not None and low is None:
        return max(values, key=lambda item: item[1])
    if low is not None and high is None:
        return min(values, key=lambda item: item[1])
    middle = (low + high) / 2
    return max(values, key=lambda item: abs(item[1] - middle))


def limits_of(text):
    """{row: (min, max, corners)} of the [[spec]] entries in the configuration texts."""
    limits = {}
    for block in re.split(r"(?m)^\[\[spec\]\]\s*$", text)[1:]:
        block = re.split(r"(?m)^\[", block)[0]
        name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', block)
        if not name:
            continue
        low = re.search(r"(?m)^min\s*=\s*([-+0-9.eE]+)", block)
        high = re.search(r"(?m)^max\s*=\s*([-+0-9.eE]+)", block)
        corners = re.search(r"(?m)^corners\s*=\s*\[([^]]*)\]", block)
        limits[name.group(1)] = (float(low.group(1)) if low else None, float(high.group(1)) if high else None,
                                 tuple(re.findall(r'"([^"]+)"', corners.group(1))) if corners else CORNERS)
    return limits


def flatness(log):
    """flatness_pct of one mixer_lin run.log."""
    found = dict(FIGURE.findall(log))
    try:
        return float(found["flatness_pct"])
    except KeyError:
        raise RecordError("flatness_pct not printed")
    except ValueError:
        raise RecordError(f"flatness_pct = {found['flatness_pct']} is not a number")


def load(run):
    """Model figures and flatness per corner and row values of one attempt's run folder."""
    model = {}
    for corner in CORNERS:
        for path, read in ((os.path.join(run, "model", "spec", "noise_model", corner, "command.log"), model_figures),
                           (os.path.join(run, "lin", "spec", "mixer_lin", corner, "run.log"), flatness)):
            try:
                figures = read(open(path).read())
            except OSError as error:
                raise RecordError(f"{path}: {error}")
            except RecordError as error:
                raise RecordError(f"{path}: {error}")
            if isinstance(figures, dict):
                model[corner] = figures
            else:
                model[corner]["flatness_pct"] = figures
    return model, row_values(os.path.join(run, "rows", "spec", "values.csv"))


def limit_text(limits):
    low, high = limits[:2]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"<= {high:g}" if high is not None else f">= {low:g}"


def record(number, before, after, limits):
    title, change = ATTEMPTS[number - 1]
    model_before, rows_before = before
    model_after, rows_after = after
    lines = [f"noise_sigma attempt {number}: {title}",
             f"Generated by {COMMAND} (bamir/noise_attempts.py) from signoff sim runs on the",
             "schematic of every cell; do not edit by hand.",
             "",
             f"command   {COMMAND}",
             f"patch     doc/attempts/noise_sigma_{number}.patch, after attempts 1 to {number - 1}"
             if number > 1 else f"patch     doc/attempts/noise_sigma_{number}.patch",
             f"change    {change}",
             "before    the design with the attempts before this one",
             "",
             "Model at 20 ohm: reading sigma, energy per reading from the quiescent supply",
             "current over 8 us, their figure of merit sigma^2 E in ohm^2 nJ, and the",
             "effective phase. Multiplier flatness from 62.5 to 100 mV rf (mixer_lin",
             "testbench, target 0.1%).",
             "",
             f"{'corner':<10} {'sigma_ohm':>10} {'before':>10} {'energy_nj':>10} {'before':>10}"
             f" {'sigma2_E':>10} {'before':>10} {'phase_deg':>10} {'before':>10}"
             f" {'flat_pct':>10} {'before':>10}"]
    for corner in CORNERS:
        a, b = model_after[corner], model_before[corner]
        lines.append(f"{corner:<10} {a['sigma_ohm']:>10.4g} {b['sigma_ohm']:>10.4g} {a['energy_nj']:>10.4g}"
                     f" {b['energy_nj']:>10.4g} {a['sigma2_energy']:>10.4g} {b['sigma2_energy']:>10.4g}"
                     f" {a['phase_deg']:>10.3g} {b['phase_deg']:>10.3g}"
                     f" {a['flatness_pct']:>10.3g} {b['flatness_pct']:>10.3g}")
    lines += ["", "Transistor rows, worst over the corners run, before and after.", "",
              f"{'row':<36} {'limit':>10} {'before':>10} {'after':>10}  {'where (after)':<22} status"]
    for row in sorted(rows_after):
        if row not in limits:
            raise RecordError(f"row {row} has no limit in the configuration")
        if row not in rows_before:
            raise RecordError(f"row {row} was not run before the change")
        where, value = worst(rows_after[row], limits[row])
        _, old = worst(rows_before[row], limits[row])
        low, high = limits[row][:2]
        met = (low is None or value >= low) and (high is None or value <= high)
        lines.append(f"{row:<36} {limit_text(limits[row]):>10} {old:>10.4g} {value:>10.4g}  {where:<22}"
                     f" {'met' if met else 'MISSED'}")
    lines += ["", "Not run for the attempts: " + ", ".join(NOT_RUN) + ".",
              "The design that is kept runs every row in CI with its core extracted."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    runs, out = (argv or sys.argv[1:])[:2]
    try:
        text = "".join(open(path).read() for path in ("signoff/bamir.limits.toml", "signoff/bamir.toml"))
        limits = limits_of(text)
        loaded = [load(os.path.join(runs, str(number), "run")) for number in range(len(ATTEMPTS) + 1)]
        texts = [record(number, loaded[number - 1], loaded[number], limits)
                 for number in range(1, len(ATTEMPTS) + 1)]
    except (OSError, RecordError) as error:
        print(f"noise_attempts: {error}", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    for number, text in enumerate(texts, 1):
        with open(os.path.join(out, f"noise_sigma_{number}.txt"), "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
