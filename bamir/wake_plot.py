# =============================================================================
# wake_plot.py  datasheet plot of a reading after wake-up
# =============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from bamir.curves import DPI, FONT_SIZE, CurveError, read_curve, run_folder

COLUMNS   = ["time", "vdc1", "vdc2", "idd_ma"]
SPAN_S    = (0.0, 8e-6)
EVENTS_US = ((0.0, "en rises"), (2.0, "excitation"), (5.0, "read, pol swaps"), (8.0, "read"))


def plot(curve, path):
    figure, (outputs, supply) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.5))
    time_us = curve["time"] * 1e6
    outputs.plot(time_us, curve["vdc1"], color="tab:blue", linewidth=1, label="vdc1p - vdc1n")
    outputs.plot(time_us, curve["vdc2"], color="tab:red", linewidth=1, label="vdc2p - vdc2n")
    outputs.set_ylabel("filter output (V)")
    outputs.legend(loc="lower left")
    supply.plot(time_us, curve["idd_ma"], color="black", linewidth=1)
    supply.set_ylabel("supply current (mA)")
    supply.set_xlabel("time after en rises (us)")
    for axes in (outputs, supply):
        axes.grid(True, linewidth=0.3)
        for when, _ in EVENTS_US:
            axes.axvline(when, color="gray", linewidth=0.5, linestyle=":")
    for when, label in EVENTS_US:
        outputs.annotate(label, (when, 1.0), xycoords=("data", "axes fraction"), fontsize=FONT_SIZE - 1,
                         ha="left", va="bottom")
    figure.suptitle("Wake-up and both polarities at 20 ohm, tt, energy testbench")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m bamir.wake_plot RUNS_DIR OUT_DIR", file=sys.stderr)
        return 2
    plt.rcParams.update({"font.size": FONT_SIZE})
    try:
        curve = read_curve(os.path.join(run_folder(argv[1], "energy", "tt"), "energy.txt"), COLUMNS, SPAN_S)
    except CurveError as problem:
        print(f"wake_plot: {problem}", file=sys.stderr)
        return 1
    os.makedirs(argv[2], exist_ok=True)
    path = os.path.join(argv[2], "wake_readout.png")
    plot(curve, path)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
