# =============================================================================
# model_records.py  model sweeps at one corner for the datasheet
# =============================================================================
import argparse
import json
import os
import sys

import numpy as np

from bamir import calibration, model
from bamir.model_bench import NOTE, measure_points, run_command, show
from bamir.readout import CAL_TEMP, CAL_VDD, header_at

RESISTANCES_OHM = (5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0)
FREQUENCIES_HZ = tuple(np.arange(10e6, 50.1e6, 5e6))
REACTANCES_OHM = tuple(np.arange(-50.0, 50.1, 10.0))
TEMPERATURES_C = (-20.0, 0.0, 27.0, 50.0, 85.0)
SUPPLIES_V = (3.0, 3.15, 3.3, 3.45, 3.6)
READINGS_OHM = (10.0, 30.0)


def errors_at(cal, point, readings, **where):
    _, outcome = model.read(cal, point, readings, **where)
    return {rtx: outcome[rtx] for rtx in readings}


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m bamir.model_records").parse_args(argv)
    return run_command("model_records", sweep)


def sweep(header, netlist, work):
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    bands = tuple(f for f in FREQUENCIES_HZ if abs(f - model.FREQ) > 1)
    plan = {"cal": (header_at(header, CAL_TEMP, CAL_VDD), (calibration.R_CAL,), ()),
            "corner": (header, RESISTANCES_OHM, bands)}
    plan |= {f"temp_{value:g}": (header_at(header, value, vdd), READINGS_OHM, ()) for value in TEMPERATURES_C}
    plan |= {f"vdd_{value:g}": (header_at(header, temp, value), READINGS_OHM, ()) for value in SUPPLIES_V}
    points = measure_points(work, netlist, plan)
    cal, corner = points["cal"], points["corner"]

    records = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
    outcome = errors_at(cal, corner, RESISTANCES_OHM)
    records["resistance"] = [{"rtx": r, "reading": outcome[r]["reading"], "error_pct": outcome[r]["error_pct"],
                              "sigma_ohm": model.reading_sigma(corner, r)} for r in RESISTANCES_OHM]
    records["frequency"] = []
    for freq in sorted(bands + (model.FREQ,)):
        outcome = errors_at(cal, corner, READINGS_OHM, freq=freq)
        records["frequency"].append({"freq": freq} | {f"error_{r:g}_pct": outcome[r]["error_pct"]
                                                      for r in READINGS_OHM})
    records["reactance"] = []
    for offset in REACTANCES_OHM:
        xtx = model.reactance(model.FREQ) + offset
        outcome = errors_at(cal, corner, READINGS_OHM, xtx=xtx)
        records["reactance"].append({"x": xtx} | {f"error_{r:g}_pct": outcome[r]["error_pct"]
                                                  for r in READINGS_OHM})
    for name, move, values in (("temperature", "temp", TEMPERATURES_C), ("supply", "vdd", SUPPLIES_V)):
        records[name] = []
        for value in values:
            point = points[f"{move}_{value:g}"]
            outcome = errors_at(cal, point, READINGS_OHM)
            records[name].append({"value": value, "phase_deg": model.effective_phase_deg(cal, point)}
                                 | {f"error_{r:g}_pct": outcome[r]["error_pct"] for r in READINGS_OHM})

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
    print(NOTE)
    show("sigma_max_ohm", max(row["sigma_ohm"] for row in records["resistance"]))
    print(f"note: records of {len(RESISTANCES_OHM)} resistances, {len(records['frequency'])} frequencies, "
          f"{len(REACTANCES_OHM)} reactances, {len(TEMPERATURES_C)} temperatures and "
          f"{len(SUPPLIES_V)} supplies in {work}/records.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
