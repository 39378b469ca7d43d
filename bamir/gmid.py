# =============================================================================
# gmid.py  gm/ID tables of the sg13_hv devices from ngspice sweeps
# =============================================================================
"""Build gm/ID tables for sg13_hv_nmos and sg13_hv_pmos.

Each device is swept in gate voltage at a fixed drain-source voltage for
several channel lengths.  The sweep file holds, per gate voltage, the drain
current and the small-signal gm, gds and cgg that the PSP model reports.  The
table adds gm/ID, ID/W, intrinsic gain gm/gds and transit frequency
fT = gm / (2 pi cgg), and can be read at a chosen gm/ID.

    python3 -m bamir.gmid build/gmid
"""

import math
import os
import subprocess
import sys

# ---------------------------------------------------------------- sweep setup
DEVICES = {
    "sg13_hv_nmos": +1,
    "sg13_hv_pmos": -1,
}
LENGTHS_UM = [0.45, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 1.0
VGS_START = 0.2
VGS_STOP = 2.0
VGS_STEP = 0.01
COLUMNS = ["vgs", "id", "gm", "gds", "cgg"]


class SweepError(ValueError):
    pass


def sweep_deck(device, length_um, out_file):
    sign = DEVICES[device]
    inst = f"n.xm.n{device}"
    return "\n".join([
        f"gmid sweep {device} L={length_um}u",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm d g 0 0 {device} w={WIDTH_UM}u l={length_um}u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg]",
        f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
        f"wrdata {out_file} @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg]",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


def run_sweeps(out_dir):
    os.makedirs(out_dir, exist_ok=True)
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                             "ngspice", ".spiceinit")
    with open(spiceinit) as src, open(os.path.join(out_dir, ".spiceinit"), "w") as dst:
        dst.write(src.read())
        dst.write("\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    files = []
    for device in DEVICES:
        for length in LENGTHS_UM:
            name = f"{device}_l{length:g}"
            deck = os.path.join(out_dir, name + ".sp")
            data = name + ".txt"
            with open(deck, "w") as f:
                f.write(sweep_deck(device, length, data))
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=out_dir,
                                    env=env, capture_output=True, text=True)
            if result.returncode != 0:
                raise SweepError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            files.append((device, length, os.path.join(out_dir, data)))
    return files


# ---------------------------------------------------------------- reading
def read_sweep(path):
    """Rows of (vgs, id, gm, gds, cgg) with magnitudes, from a sweep file."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no sweep file")
    rows = []
    with open(path) as f:
        header = f.readline().split()
        if len(header) != len(COLUMNS):
            raise SweepError(f"{path}: header has {len(header)} columns, expected {len(COLUMNS)}")
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise SweepError(f"{path}:{number}: {len(fields)} fields")
            try:
                values = [abs(float(x)) for x in fields]
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(v) for v in values):
                raise SweepError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 10:
        raise SweepError(f"{path}: only {len(rows)} points")
    return rows


# ---------------------------------------------------------------- table
def make_table(rows, width_um):
    """gm/ID, ID/W (A/um), gm/gds and fT (Hz) for each point with current."""
    table = []
    for vgs, drain, gm, gds, cgg in rows:
        if drain <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            continue
        table.append({
            "vgs": vgs,
            "gm_id": gm / drain,
            "id_w": drain / width_um,
            "gm_gds": gm / gds,
            "ft": gm / (2 * math.pi * cgg),
        })
    if not table:
        raise SweepError("no point with current")
    return table


def at_gm_id(table, gm_id):
    """Interpolate the table at a gm/ID, which must lie inside its range."""
    points = sorted(table, key=lambda p: p["gm_id"])
    if not points[0]["gm_id"] <= gm_id <= points[-1]["gm_id"]:
        raise SweepError(f"gm/ID {gm_id} outside {points[0]['gm_id']:.2f} to {points[-1]['gm_id']:.2f}")
    for low, high in zip(points, points[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            span = high["gm_id"] - low["gm_id"]
            t = 0.0 if span == 0 else (gm_id - low["gm_id"]) / span
            return {k: low[k] + t * (high[k] - low[k]) for k in low}
    raise SweepError("interpolation failed")


def write_table(path, device, length_um, table):
    with open(path, "w") as f:
        f.write(f"# {device} L = {length_um} um, Vds = {VDS} V, tt, 27 C; made by bamir/gmid.py\n")
        f.write(f"{'vgs':>8} {'gm_id':>8} {'id_w_a_um':>12} {'gm_gds':>10} {'ft_hz':>12}\n")
        for p in table:
            f.write(f"{p['vgs']:8.3f} {p['gm_id']:8.3f} {p['id_w']:12.4e} {p['gm_gds']:10.2f} {p['ft']:12.4e}\n")


def main(argv):
    out_dir = argv[1] if len(argv) > 1 else "build/gmid"
    for device, length, data in run_sweeps(out_dir):
        table = make_table(read_sweep(data), WIDTH_UM)
        write_table(os.path.join(out_dir, f"{device}_l{length:g}.table"), device, length, table)
        summary = ", ".join(
            f"gm/ID {g}: ID/W {at_gm_id(table, g)['id_w'] * 1e6:.3g} uA/um, fT {at_gm_id(table, g)['ft'] / 1e9:.3g} GHz"
            for g in (8, 15, 20) if g <= max(p["gm_id"] for p in table))
        print(f"{device} L={length:g}u: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
