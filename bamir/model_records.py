# =============================================================================
# model_records.py  model sweeps at one corner for the datasheet
# =============================================================================
import argparse
import concurrent.futures
import json
import math
import os
import sys

import numpy as np

from bamir import calibration, model
from bamir.model_bench import environment, show
from bamir.readout import BenchError, CAL_TEMP, CAL_VDD, header_at

RESISTANCES_OHM = (5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0)
FREQUENCIES_HZ = tuple(np.arange(10e6, 50.1e6, 5e6))
REACTANCES_OHM = tuple(np.arange(-50.0, 50.1, 10.0))
TEMPERATURES_C = (-20.0, 0.0, 27.0, 50.0, 85.0)
SUPPLIES_V = (3.0, 3.15, 3.3, 3.45, 3.6)
READINGS_OHM = (10.0, 30.0)


def errors_at(cal, point, readings, **where):
    _, outcome = model.read(cal, point, readings, **where)
    return {rtx: outcome[rtx] for rtx in readings}


def sweep_points(work, header, netlist, points, runs, values, move):
    """Block parameters at each value of a temperature or supply sweep."""
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    futures = {}
    for value in values:
        moved = header_at(header, value, vdd) if move == "temp" else header_at(header, temp, value)
        futures[value] = points.submit(model.measure_point, os.path.join(work, f"{move}_{value:g}"),
                                       moved, netlist, READINGS_OHM, (), runs)
    return futures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m bamir.model_records").parse_args(argv)
    try:
        header, netlist, work = environment()
    except (KeyError, OSError) as error:
        print(f"model_records: bench environment incomplete: {error}", file=sys.stderr)
        return 2

    readings = RESISTANCES_OHM
    bands = tuple(f for f in FREQUENCIES_HZ if abs(f - model.FREQ) > 1)
    records = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=model.WORKERS) as runs, \
                concurrent.futures.ThreadPoolExecutor(max_workers=12) as points:
            cal = points.submit(model.measure_point, os.path.join(work, "cal"),
                                header_at(header, CAL_TEMP, CAL_VDD), netlist, (calibration.R_CAL,), (), runs)
            corner = points.submit(model.measure_point, os.path.join(work, "corner"), header, netlist,
                                   readings, bands, runs)
            temps = sweep_points(work, header, netlist, points, runs, TEMPERATURES_C, "temp")
            vdds = sweep_points(work, header, netlist, points, runs, SUPPLIES_V, "vdd")
            cal, corner = cal.result(), corner.result()
            temps = {value: future.result() for value, future in temps.items()}
            vdds = {value: future.result() for value, future in vdds.items()}

        outcome = errors_at(cal, corner, readings)
        records["resistance"] = [{"rtx": r, "reading": outcome[r]["reading"],
                                  "error_pct": outcome[r]["error_pct"],
                                  "sigma_ohm": model.reading_sigma(corner, r)} for r in readings]
        records["frequency"] = []
        for freq in sorted(bands + (model.FREQ,)):
            outcome = errors_at(cal, corner, READINGS_OHM, freq=freq)
            records["frequency"].append({"freq": freq} | {f"error_{r:g}_pct": outcome[r]["error_pct"]
                                                          for r in READINGS_OHM})
        records["reactance"] = []
        for offset in REACTANCES_OHM:
            outcome = errors_at(cal, corner, READINGS_OHM, xtx=model.reactance(model.FREQ) + offset)
            records["reactance"].append({"x": model.reactance(model.FREQ) + offset}
                                        | {f"error_{r:g}_pct": outcome[r]["error_pct"] for r in READINGS_OHM})
        for name, sweep in (("temperature", temps), ("supply", vdds)):
            records[name] = []
            for value, point in sweep.items():
                outcome = errors_at(cal, point, READINGS_OHM)
                records[name].append({"value": value, "phase_deg": model.effective_phase_deg(cal, point)}
                                     | {f"error_{r:g}_pct": outcome[r]["error_pct"] for r in READINGS_OHM})
    except (BenchError, calibration.CalibrationError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(work, "records.json"), "w") as f:
        json.dump(records, f, indent=1)

    def worst(rows, keys):
        return abs(calibration.worst([row[key] for row in rows for key in keys]))

    errors = [f"error_{r:g}_pct" for r in READINGS_OHM]
    show("resistance_error_pct", worst(records["resistance"], ["error_pct"]))
    show("frequency_error_pct", worst(records["frequency"], errors))
    show("reactance_error_pct", worst(records["reactance"], errors))
    show("temperature_error_pct", worst(records["temperature"], errors))
    show("supply_error_pct", worst(records["supply"], errors))
    show("sigma_max_ohm", max(row["sigma_ohm"] for row in records["resistance"]))
    print(f"note: records of {len(readings)} resistances, {len(records['frequency'])} frequencies, "
          f"{len(REACTANCES_OHM)} reactances, {len(TEMPERATURES_C)} temperatures and "
          f"{len(SUPPLIES_V)} supplies in {work}/records.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
