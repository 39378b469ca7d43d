# =============================================================================
# curves.py  datasheet plots of the OTA loops and filter settling
# =============================================================================
"""Typical-performance plots from the curve runs of benches/ota.sp and
benches/settle.sp, each run folder as signoff sim leaves it.

    python3 -m bamir.curves build/curves doc
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.lines
import matplotlib.pyplot as plt
import numpy as np

from bamir import model

# ---------------------------------------------------------------- runs
CORNERS            = ["tt", "slow_cold", "fast_hot"]
LOADS              = ["1p", "20p"]
LOOPS              = [("diff", "differential loop"), ("cm", "CMFB loop")]
OUTPUTS            = ["vdc1", "vdc2"]

OTA_COLUMNS        = ["frequency", "loopmag", "loopph"]
OTA_SPAN_HZ        = (10.0, 1e9)
SETTLE_COLUMNS     = ["time", "vdc1", "vdc2"]
SETTLE_SPAN_S      = (0.0, 8e-6)

FINAL_FROM_S       = 7.5e-6
FINAL_TO_S         = 8e-6
READING_S          = 3e-6
SETTLING_LIMIT_PCT = 0.1
ERROR_FLOOR_PCT    = 1e-4

# ---------------------------------------------------------------- appearance
FIGURE_SIZE_IN     = (7.0, 4.5)
DPI                = 100
FONT_SIZE          = 7
COLORS             = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LOAD_STYLES        = {"1p": "-", "20p": "--"}
OUTPUT_STYLES      = {"vdc1": "-", "vdc2": "--"}


class CurveError(ValueError):
    pass


# ---------------------------------------------------------------- reading

def legend_handles(styles):
    """One colour a corner, then one black line style a curve."""
    handles = [matplotlib.lines.Line2D([], [], color=COLORS[corner], linewidth=1, label=corner)
               for corner in CORNERS]
    return handles + [matplotlib.lines.Line2D([], [], color="black", linestyle=style, linewidth=1, label=label)
                      for label, style in styles.items()]

def run_folder(root, bench, run):
    path = os.path.join(root, bench, "spec", bench, run)
    if not os.path.isdir(path):
        raise CurveError(f"{path}: no run folder")
    return path


def read_curve(path, columns, span):
    """Columns of a wrdata file, checked for its header and its scale span."""
    try:
        table = model.read_table(path, columns[1:])
    except model.ModelError as error:
        raise CurveError(str(error))
    if list(table)[0] != columns[0]:
        raise CurveError(f"{path}: scale {list(table)[0]}, expected {columns[0]}")
    if table[columns[0]].size < 10:
        raise CurveError(f"{path}: only {table[columns[0]].size} points")
    data = np.column_stack([table[name] for name in columns])
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path}: {columns[0]} does not rise")
    first, last = span
    if not (np.isclose(scale[0], first, rtol=1e-3, atol=1e-12)
            and np.isclose(scale[-1], last, rtol=1e-3, atol=1e-12)):
        raise CurveError(f"{path}: {columns[0]} runs from {scale[0]:g} to {scale[-1]:g}, "
                         f"expected {first:g} to {last:g}")
    return {name: data[:, index] for index, name in enumerate(columns)}


# ---------------------------------------------------------------- loop margins
def phase_margin(curve, where):
    """Last 0 dB crossing and the margin there, interpolated as meas does."""
    frequency, magnitude, phase = curve["frequency"], curve["loopmag"], curve["loopph"]
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise CurveError(f"{where}: loop gain never crosses 0 dB")
    i = falls[-1]
    t = (magnitude[i] - 1) / (magnitude[i] - magnitude[i + 1])
    crossing = frequency[i] + t * (frequency[i + 1] - frequency[i])
    phase_there = phase[i] + t * (phase[i + 1] - phase[i])
    return crossing, phase_there, 180 + phase_there


def read_loops(root):
    loops = {}
    for corner in CORNERS:
        for load in LOADS:
            folder = run_folder(root, "ota", f"{corner}_cload_{load}")
            for key, _ in LOOPS:
                path = os.path.join(folder, f"ota_{key}.txt")
                curve = read_curve(path, OTA_COLUMNS, OTA_SPAN_HZ)
                crossing, phase_there, margin = phase_margin(curve, path)
                curve.update(crossing=crossing, phase_there=phase_there, margin=margin)
                loops[corner, load, key] = curve
    return loops


def plot_loops(loops, path):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=FIGURE_SIZE_IN, dpi=DPI)

    for column, (key, title) in enumerate(LOOPS):
        magnitude_axis, phase_axis = axes[0, column], axes[1, column]
        for corner in CORNERS:
            for load in LOADS:
                curve = loops[corner, load, key]
                style = dict(color=COLORS[corner], linestyle=LOAD_STYLES[load], linewidth=1)
                gain_db = 20 * np.log10(curve["loopmag"])
                magnitude_axis.semilogx(curve["frequency"], gain_db, **style)
                phase_axis.semilogx(curve["frequency"], curve["loopph"], **style)
                phase_axis.vlines(curve["crossing"], -180, curve["phase_there"],
                                  color=COLORS[corner], linewidth=0.8)
                phase_axis.plot(curve["crossing"], curve["phase_there"], "o",
                                color=COLORS[corner], markersize=3)

        magnitude_axis.axhline(0, color="black", linewidth=0.6)
        phase_axis.axhline(-180, color="black", linewidth=0.6)
        magnitude_axis.set_title(title)
        magnitude_axis.set_ylabel("loop gain (dB)")
        phase_axis.set_ylabel("phase (deg)")
        phase_axis.set_xlabel("frequency (Hz)")
        phase_axis.set_ylim(-240, 20)
        phase_axis.set_yticks(range(-225, 1, 45))
        for axis in (magnitude_axis, phase_axis):
            axis.grid(True, which="major", linewidth=0.3)

        # margin table
        lines = ["phase margin (deg)", f"{'':10}{'1 pF':>6}{'20 pF':>7}"]
        for corner in CORNERS:
            margins = [loops[corner, load, key]["margin"] for load in LOADS]
            lines.append(f"{corner:10}{margins[0]:6.1f}{margins[1]:7.1f}")
        phase_axis.text(0.03, 0.7, "\n".join(lines), transform=phase_axis.transAxes,
                        family="monospace", fontsize=FONT_SIZE - 1, va="top")

    # legend
    handles = legend_handles({f"{load[:-1]} pF": LOAD_STYLES[load] for load in LOADS})
    axes[0, 1].legend(handles=handles, loc="upper right", fontsize=FONT_SIZE - 1)

    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------- settling
def settling_error_pct(time, value):
    """Error against the mean over the final window, and that final value."""
    window = (time >= FINAL_FROM_S - 1e-12) & (time <= FINAL_TO_S + 1e-12)
    final = np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])
    if abs(final) < 1e-3:
        raise CurveError(f"final value {final:g} V carries no signal")
    return np.abs(value - final) / abs(final) * 100, final


def read_settling(root):
    runs = {}
    for corner in CORNERS:
        path = os.path.join(run_folder(root, "settle", corner), "settle.txt")
        curve = read_curve(path, SETTLE_COLUMNS, SETTLE_SPAN_S)
        for key in OUTPUTS:
            try:
                error, final = settling_error_pct(curve["time"], curve[key])
            except CurveError as problem:
                raise CurveError(f"{path}: {key}: {problem}")
            curve[key + "_error"] = error
            curve[key + "_final"] = final
            curve[key + "_reading"] = np.interp(READING_S, curve["time"], error)
        runs[corner] = curve
    return runs


def plot_settling(runs, path):
    figure, (value_axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE_IN,
                                                    dpi=DPI)

    # Antialiasing is off for the error traces, because the dense 2f ripple
    # would otherwise push the PNG past 100 kB.
    for corner in CORNERS:
        curve = runs[corner]
        time_us = curve["time"] * 1e6
        for key in OUTPUTS:
            style = dict(color=COLORS[corner], linestyle=OUTPUT_STYLES[key])
            value_axis.plot(time_us, curve[key], linewidth=1, **style)
            error_axis.semilogy(time_us, np.maximum(curve[key + "_error"], ERROR_FLOOR_PCT),
                                linewidth=0.8, antialiased=False, **style)

    value_axis.set_ylabel("filter output (V)")
    error_axis.set_ylabel("settling error (%)")
    error_axis.set_xlabel("time after excitation start (us)")
    error_axis.set_xlim(0, SETTLE_SPAN_S[1] * 1e6)
    error_axis.set_ylim(ERROR_FLOOR_PCT, 200)
    for axis in (value_axis, error_axis):
        axis.axvline(READING_S * 1e6, color="black", linewidth=0.8, linestyle=":")
        axis.grid(True, which="major", linewidth=0.3)
    error_axis.axhline(SETTLING_LIMIT_PCT, color="black", linewidth=0.8)
    error_axis.text(0.99, SETTLING_LIMIT_PCT * 1.3, f"limit {SETTLING_LIMIT_PCT:g} %",
                    transform=error_axis.get_yaxis_transform(), fontsize=FONT_SIZE,
                    ha="right", va="bottom")
    value_axis.text(READING_S * 1e6 + 0.08, 0.03, f"reading at {READING_S * 1e6:g} us",
                    transform=value_axis.get_xaxis_transform(), fontsize=FONT_SIZE, va="bottom")

    # error table
    lines = [f"error at {READING_S * 1e6:g} us (%)", f"{'':10}{'vdc1':>9}{'vdc2':>9}"]
    for corner in CORNERS:
        curve = runs[corner]
        lines.append(f"{corner:10}{curve['vdc1_reading']:9.2g}{curve['vdc2_reading']:9.2g}")
    value_axis.text(0.45, 0.42, "\n".join(lines), transform=value_axis.transAxes,
                    family="monospace", fontsize=FONT_SIZE - 1, va="top")

    # legend
    handles = legend_handles({key: OUTPUT_STYLES[key] for key in OUTPUTS})
    value_axis.legend(handles=handles, loc="lower right", fontsize=FONT_SIZE - 1, ncol=2)

    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m bamir.curves RUNS_DIR OUT_DIR", file=sys.stderr)
        return 2
    root, out_dir = argv[1], argv[2]
    plt.rcParams.update({"font.size": FONT_SIZE})

    try:
        loops = read_loops(root)
        runs = read_settling(root)
    except CurveError as problem:
        print(f"curves: {problem}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for load in LOADS:
            diff, cm = loops[corner, load, "diff"], loops[corner, load, "cm"]
            print(f"ota {corner} cload={load}: differential {diff['margin']:.2f} deg at "
                  f"{diff['crossing'] / 1e6:.2f} MHz, CMFB {cm['margin']:.2f} deg at "
                  f"{cm['crossing'] / 1e6:.2f} MHz")
    for corner in CORNERS:
        curve = runs[corner]
        print(f"settle {corner}: at {READING_S * 1e6:g} us vdc1 {curve['vdc1_reading']:.3g} %, "
              f"vdc2 {curve['vdc2_reading']:.3g} %, final {curve['vdc1_final']:.5f} V and "
              f"{curve['vdc2_final']:.5f} V")

    os.makedirs(out_dir, exist_ok=True)
    for name, plot, data in (("ota_loop.png", plot_loops, loops),
                             ("filter_settling.png", plot_settling, runs)):
        path = os.path.join(out_dir, name)
        plot(data, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
