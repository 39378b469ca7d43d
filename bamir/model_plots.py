# =============================================================================
# model_plots.py  datasheet curves from the model records
# =============================================================================
import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
STYLE = {"tt": "C0", "slow_cold": "C2", "fast_hot": "C3"}
SIZE = (7.0, 3.2)
READINGS = ("10", "30")


def load(folder):
    records = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model_records", corner, "records.json")
        try:
            records[corner] = json.load(open(path))
        except (OSError, ValueError) as error:
            raise SystemExit(f"model_plots: no records for {corner}: {error}")
        for key in ("resistance", "frequency", "reactance", "temperature", "supply"):
            if not records[corner].get(key):
                raise SystemExit(f"model_plots: {corner} records hold no {key} sweep")
    return records


def column(rows, key):
    return [row[key] for row in rows]


def finish(figure, path, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------- curves
def resistance(records, path, note):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, rec in records.items():
        rows = rec["resistance"]
        left.plot(column(rows, "rtx"), column(rows, "reading"), "o-", color=STYLE[corner], label=corner, ms=3)
        right.plot(column(rows, "rtx"), column(rows, "error_pct"), "o-", color=STYLE[corner], ms=3)
    left.plot([5, 50], [5, 50], ":", color="0.5", lw=1)
    left.set(xlabel="R_TX (ohm)", ylabel="reading (ohm)")
    right.axhline(3, color="0.5", lw=0.8, ls="--")
    right.axhline(-3, color="0.5", lw=0.8, ls="--")
    right.set(xlabel="R_TX (ohm)", ylabel="error (% of reading)", ylim=(-3.5, 3.5))
    left.legend(fontsize=7)
    finish(figure, path, note)


def sweep(records, path, note, key, xkey, xlabel, scale=1.0, limit=3.0):
    figure, axis = plt.subplots(figsize=(SIZE[0] / 2 + 0.5, SIZE[1]))
    for corner, rec in records.items():
        rows = rec[key]
        x = [value * scale for value in column(rows, xkey)]
        for reading, mark in zip(READINGS, ("o-", "s--")):
            axis.plot(x, column(rows, f"error_{reading}_pct"), mark, color=STYLE[corner], ms=3,
                      label=f"{corner}, {reading} ohm")
    axis.axhline(limit, color="0.5", lw=0.8, ls="--")
    axis.axhline(-limit, color="0.5", lw=0.8, ls="--")
    axis.set(xlabel=xlabel, ylabel="error (% of reading)")
    axis.legend(fontsize=6, ncol=2)
    finish(figure, path, note)


def drift(records, path, note):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, key, label in ((left, "temperature", "temperature (C)"), (right, "supply", "supply (V)")):
        for corner, rec in records.items():
            rows = rec[key]
            for reading, mark in zip(READINGS, ("o-", "s--")):
                axis.plot(column(rows, "value"), column(rows, f"error_{reading}_pct"), mark,
                          color=STYLE[corner], ms=3, label=f"{corner}, {reading} ohm")
        axis.axhline(3, color="0.5", lw=0.8, ls="--")
        axis.axhline(-3, color="0.5", lw=0.8, ls="--")
        axis.set(xlabel=label)
    left.set(ylabel="error (% of reading)", ylim=(-3.5, 3.5))
    left.legend(fontsize=6)
    finish(figure, path, note)


def noise(records, path, note):
    figure, axis = plt.subplots(figsize=(SIZE[0] / 2 + 0.5, SIZE[1]))
    for corner, rec in records.items():
        rows = rec["resistance"]
        axis.plot(column(rows, "rtx"), column(rows, "sigma_ohm"), "o-", color=STYLE[corner], ms=3, label=corner)
    axis.axhline(0.1, color="0.5", lw=0.8, ls="--")
    axis.set(xlabel="R_TX (ohm)", ylabel="reading sigma (ohm), estimate", ylim=(0, None))
    axis.legend(fontsize=7)
    finish(figure, path, note)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamir.model_plots")
    parser.add_argument("records", help="output folder of the model_records runs")
    parser.add_argument("doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    records = load(args.records)
    note = "model, make model-records"
    resistance(records, os.path.join(args.doc, "model_resistance.png"), note)
    sweep(records, os.path.join(args.doc, "model_frequency.png"), note, "frequency", "freq",
          "excitation frequency (MHz)", scale=1e-6, limit=5.0)
    sweep(records, os.path.join(args.doc, "model_reactance.png"), note, "reactance", "x",
          "X of Z_TX at 30 MHz (ohm)")
    drift(records, os.path.join(args.doc, "model_drift.png"), note)
    noise(records, os.path.join(args.doc, "model_noise.png"), note + ", static-LO .noise estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
