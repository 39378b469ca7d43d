# =============================================================================
# agreement.py  model readings against the transistor readout
# =============================================================================
import argparse
import concurrent.futures
import os
import sys

from bamir import calibration, model, readout
from bamir.model_bench import READINGS_OHM, measure_pair, run_command, show


def transistor_readings(work, header, netlist):
    """Held calibration and readings of the whole transistor circuit."""
    header_path = os.path.join(work, "header.spice")
    cal_path = os.path.join(work, "header_cal.spice")
    with open(header_path, "w") as f:
        f.write(header)
    with open(cal_path, "w") as f:
        f.write(readout.header_at(header, readout.CAL_TEMP, readout.CAL_VDD))
    runs = readout.plan_runs(header_path, cal_path, READINGS_OHM)
    results = readout.simulate_all(os.path.join(work, "transistor"), netlist, runs)

    def polarities(point):
        return {tag: results[(point, tag)] for tag in calibration.POLARITIES}

    readings = {rtx: polarities(rtx) for rtx in READINGS_OHM}
    return calibration.calibrate_and_read(polarities("offset"), polarities("cal"), readings)


def difference_pct(model_reading, transistor_reading):
    return 100 * (model_reading - transistor_reading) / transistor_reading


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m bamir.agreement").parse_args(argv)
    return run_command("agreement", compare)


def compare(header, netlist, work):
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_readings, work, header, netlist)
        cal, corner = measure_pair(os.path.join(work, "model"), header, netlist, READINGS_OHM)
        transistor_gain, transistor_outcome = transistor.result()
    model_gain, model_outcome = model.read(cal, corner, READINGS_OHM)

    show("transistor_gain_coefficient", transistor_gain)
    show("model_gain_coefficient", model_gain)
    differences = []
    for rtx in READINGS_OHM:
        measured = transistor_outcome[rtx]["reading"]
        modelled = model_outcome[rtx]["reading"]
        differences.append(difference_pct(modelled, measured))
        show(f"transistor_{rtx:g}_ohm", measured)
        show(f"model_{rtx:g}_ohm", modelled)
        show(f"difference_{rtx:g}_pct", differences[-1])
    show("difference_pct", abs(calibration.worst(differences)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
