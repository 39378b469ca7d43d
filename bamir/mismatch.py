# =============================================================================
# mismatch.py  readout error and filter offsets over mismatch samples
# =============================================================================
"""Statistics of the readout bench over its mismatch samples, read from the
command.log of each sample in a signoff sim run folder.

    python3 -m bamir.mismatch build/mismatch_record doc/mismatch_error.png --samples 25

Over the N samples x_1 .. x_N of a figure at one corner:

    mean  = sum(x) / N
    sigma = sqrt(sum((x - mean)^2) / (N - 1))
    worst = the x of largest |x|, sign kept
    share = count(|offset| > 50 mV) / 2N, over both channels' outputs

The calibrated error of a sample is error_pct, which the bench prints as a
magnitude, given the sign of the reading it came from (error_10_pct or
error_30_pct).  A sample above the 3 % of error_mismatch stays in the
statistics and is listed as a miss.
"""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

# ---------------------------------------------------------------- runs
BENCH            = "readout"
CORNERS          = ("slow_cold", "fast_hot")
OFFSETS          = ("offset1_mv", "offset2_mv")
ERROR            = "error_pct"
READING_ERROR    = re.compile(r"^error_\d[\d.]*_pct$")
FIGURE           = re.compile(r"^(\w+) = (.*?)\s*$")

# ---------------------------------------------------------------- limits
ERROR_LIMIT_PCT  = 3.0
OFFSET_LIMIT_MV  = 50.0
DDOF             = 1

# ---------------------------------------------------------------- appearance
FIGURE_SIZE_IN   = (6.0, 3.5)
DPI              = 100
FONT_SIZE        = 8
BIN_PCT          = 0.1
COLORS           = {"slow_cold": "tab:green", "fast_hot": "tab:red"}


class MismatchError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def figures(text, where):
    """Every "name = value" line of a log, values as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MismatchError(f"{where}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MismatchError(f"{where}: {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise MismatchError(f"{where}: {name} is not finite: {value!r}")
        found[name] = number
    return found


def calibrated_error(values, where):
    """error_pct with the sign of the reading error it was taken from."""
    if ERROR not in values:
        raise MismatchError(f"{where}: {ERROR} not printed")
    readings = [values[name] for name in sorted(values) if READING_ERROR.match(name)]
    if not readings:
        raise MismatchError(f"{where}: no reading errors printed")
    signed = worst(readings)
    if not math.isclose(abs(signed), values[ERROR], rel_tol=1e-6, abs_tol=1e-12):
        raise MismatchError(f"{where}: {ERROR} = {values[ERROR]:g} is none of the reading errors")
    return signed


def sample(log, where):
    """Calibrated error and channel offsets of one sample's log."""
    values = figures(log, where)
    row = {ERROR: calibrated_error(values, where)}
    for name in OFFSETS:
        if name not in values:
            raise MismatchError(f"{where}: {name} not printed")
        row[name] = values[name]
    return row


def corner_samples(run, corner, count):
    """Rows of samples 1 .. count at a corner, by run name."""
    bench = os.path.join(run, "spec", BENCH)
    if not os.path.isdir(bench):
        raise MismatchError(f"{bench}: no such run folder")
    numbers = sorted(int(match.group(1)) for name in os.listdir(bench)
                     if (match := re.fullmatch(rf"{corner}_sample_(\d+)", name)))
    missing = [number for number in range(1, count + 1) if number not in numbers]
    if missing:
        raise MismatchError(f"{bench}: {count - len(missing)} of {count} samples at {corner}, "
                            f"sample {missing[0]} missing")
    rows = {}
    for number in numbers:
        name = f"{corner}_sample_{number}"
        path = os.path.join(bench, name, "command.log")
        try:
            with open(path) as f:
                rows[name] = sample(f.read(), path)
        except OSError as error:
            raise MismatchError(f"{path}: {error.strerror}")
    return rows


# ---------------------------------------------------------------- statistics
def mean(values):
    return sum(values) / len(values)


def sigma(values, ddof=DDOF):
    if len(values) <= ddof:
        raise MismatchError(f"sigma of {len(values)} values with ddof {ddof}")
    centre = mean(values)
    return math.sqrt(sum((x - centre) ** 2 for x in values) / (len(values) - ddof))


def worst(values):
    return max(values, key=abs)


def share_above(values, limit):
    return sum(1 for x in values if abs(x) > limit) / len(values)


# ---------------------------------------------------------------- tables
def corner_table(corner, rows):
    names = sorted(rows, key=lambda name: int(name.rsplit("_", 1)[1]))
    lines = [f"{corner}: {len(names)} mismatch samples, calibration at 27 C and 3.3 V",
             "",
             f"{'run':<22} {'error_pct':>10} {'offset1_mv':>11} {'offset2_mv':>11}"]
    for name in names:
        row = rows[name]
        mark = "  miss" if abs(row[ERROR]) > ERROR_LIMIT_PCT else ""
        lines.append(f"{name:<22} {row[ERROR]:>10.4g} {row['offset1_mv']:>11.4g} "
                     f"{row['offset2_mv']:>11.4g}{mark}")

    lines += ["", f"{'figure':<12} {'mean':>10} {'sigma':>10} {'worst':>10}"]
    for figure in (ERROR,) + OFFSETS:
        values = [rows[name][figure] for name in names]
        lines.append(f"{figure:<12} {mean(values):>10.4g} {sigma(values):>10.4g} {worst(values):>10.4g}")

    outputs = [rows[name][figure] for name in names for figure in OFFSETS]
    above = sum(1 for x in outputs if abs(x) > OFFSET_LIMIT_MV)
    misses = [name for name in names if abs(rows[name][ERROR]) > ERROR_LIMIT_PCT]
    lines += ["",
              f"offset above {OFFSET_LIMIT_MV:g} mV: {above} of {len(outputs)} channel outputs "
              f"({100 * share_above(outputs, OFFSET_LIMIT_MV):.1f} %)",
              f"error above {ERROR_LIMIT_PCT:g} %: {len(misses)} of {len(names)} samples"
              + (f" ({', '.join(misses)})" if misses else "")]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- histogram
def plot_errors(errors, path):
    """One histogram of the calibrated error, a colour a corner."""
    span = max([ERROR_LIMIT_PCT] + [abs(x) for values in errors.values() for x in values])
    span = BIN_PCT * math.ceil(span / BIN_PCT)
    edges = np.linspace(-span, span, round(2 * span / BIN_PCT) + 1)
    plt.rcParams.update({"font.size": FONT_SIZE})
    figure, axes = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    for corner, values in errors.items():
        axes.hist(values, bins=edges, histtype="stepfilled", alpha=0.4, edgecolor=COLORS.get(corner),
                  color=COLORS.get(corner), label=f"{corner}, {len(values)} samples")
    for limit in (-ERROR_LIMIT_PCT, ERROR_LIMIT_PCT):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("calibrated Re(Z_TX) error at 10 and 30 ohm, worst of the two (%)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_title("Readout error over mismatch samples, calibration held from 27 C and 3.3 V")
    axes.legend(loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamir.mismatch")
    parser.add_argument("run", help="signoff sim --out folder of the readout bench")
    parser.add_argument("plot", help="histogram PNG of the calibrated error")
    parser.add_argument("--samples", type=int, required=True, help="samples each corner must have")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more for a sigma")

    try:
        corners = {corner: corner_samples(args.run, corner, args.samples)
                   for corner in args.corners.split(",")}
        tables = [corner_table(corner, rows) for corner, rows in corners.items()]
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print("\n".join(tables), end="")
    plot_errors({corner: [row[ERROR] for row in rows.values()] for corner, rows in corners.items()},
                args.plot)
    print(f"\nhistogram: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
