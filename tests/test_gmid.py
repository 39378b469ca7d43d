# =============================================================================
# test_gmid.py  gm/ID table builder
# =============================================================================
import math

import pytest

from bamir import gmid

K = 200e-6
VTH = 0.6
LAMBDA = 0.05
CGG = 20e-15
WIDTH = 10.0


# ---------------------------------------------------------------- square-law sweep
def write_square_law(path, step=0.005):
    with open(path, "w") as f:
        f.write(" ".join(gmid.COLUMNS) + "\n")
        vgs = 0.2
        while vgs < 2.0:
            overdrive = max(vgs - VTH, 0.0)
            drain = 0.5 * K * overdrive ** 2
            gm = K * overdrive
            f.write(f"{vgs:.4f} {drain:.6e} {gm:.6e} {LAMBDA * drain:.6e} {CGG:.6e}\n")
            vgs += step
    return path


def test_square_law_known_answer(tmp_path):
    table = gmid.make_table(gmid.read_sweep(write_square_law(tmp_path / "sq.txt")), WIDTH)
    point = gmid.at_gm_id(table, 10.0)
    # gm/ID = 2 / Vov, so gm/ID 10 sits at Vov = 0.2 V
    assert point["vgs"] == pytest.approx(VTH + 0.2, abs=2e-3)
    assert point["id_w"] == pytest.approx(0.5 * K * 0.04 / WIDTH, rel=0.02)
    assert point["ft"] == pytest.approx(K * 0.2 / (2 * math.pi * CGG), rel=0.02)


def test_intrinsic_gain(tmp_path):
    table = gmid.make_table(gmid.read_sweep(write_square_law(tmp_path / "sq.txt")), WIDTH)
    point = gmid.at_gm_id(table, 5.0)
    # gm/gds = (2 Id / Vov) / (lambda Id) = 2 / (lambda Vov), Vov = 0.4 V
    assert point["gm_gds"] == pytest.approx(2 / (LAMBDA * 0.4), rel=0.02)


def test_pmos_signs_are_magnitudes(tmp_path):
    path = tmp_path / "p.txt"
    write_square_law(path)
    lines = path.read_text().splitlines()
    flipped = [lines[0]] + [" ".join("-" + x for x in line.split()) for line in lines[1:]]
    path.write_text("\n".join(flipped) + "\n")
    table = gmid.make_table(gmid.read_sweep(path), WIDTH)
    assert gmid.at_gm_id(table, 10.0)["vgs"] == pytest.approx(VTH + 0.2, abs=2e-3)


# ---------------------------------------------------------------- bad input
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(tmp_path / "none.txt")


def test_garbled_sweep_fails(tmp_path):
    path = write_square_law(tmp_path / "bad.txt")
    text = path.read_text().splitlines()
    text[20] = "0.3 0.1 nonsense 0.1 0.1"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_short_row_fails(tmp_path):
    path = write_square_law(tmp_path / "short.txt")
    with open(path, "a") as f:
        f.write("1.0 1e-6\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_out_of_range_gm_id_fails(tmp_path):
    table = gmid.make_table(gmid.read_sweep(write_square_law(tmp_path / "sq.txt")), WIDTH)
    with pytest.raises(gmid.SweepError):
        gmid.at_gm_id(table, 1.0)


# ---------------------------------------------------------------- kit sweep
def test_kit_sweep_in_range(tmp_path):
    files = gmid.run_sweeps(str(tmp_path))
    assert len(files) == len(gmid.DEVICES) * len(gmid.LENGTHS_UM)
    for device, length, data in files:
        table = gmid.make_table(gmid.read_sweep(data), gmid.WIDTH_UM)
        peak = max(p["gm_id"] for p in table)
        assert 20 < peak < 40, (device, length, peak)
