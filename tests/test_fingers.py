# =============================================================================
# test_fingers.py  finger merging of extracted netlists
# =============================================================================
import os

import pytest

from bamir import fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")


def merged_devices(lines):
    devices = {}
    for line in fingers.merge(lines):
        mos = fingers.parse_mos(line, "merged")
        if mos:
            devices[(mos["drain"], mos["gate"], mos["source"])] = mos["parameters"]
    return devices


def read_case():
    return open(CASE).read().splitlines()


# ---------------------------------------------------------------- known answer
def test_three_fingers_become_one_device():
    devices = merged_devices(read_case())
    nmos = devices[("vss", "a", "y")]
    assert fingers.value(nmos["w"], "w") == pytest.approx(15e-6)
    assert nmos["ng"] == "3"
    # y touches the 1.7p side of each finger, vss the 0.95p side
    assert fingers.value(nmos["ad"], "ad") == pytest.approx(3 * 0.95e-12)
    assert fingers.value(nmos["as"], "as") == pytest.approx(3 * 1.7e-12)
    assert fingers.value(nmos["ps"], "ps") == pytest.approx(3 * 10.68e-6)


def test_dummy_dropped_and_other_lines_kept():
    merged = fingers.merge(read_case())
    devices = merged_devices(read_case())
    assert len(devices) == 2
    assert ("vdd", "a", "z") in devices
    assert "X5 y z vss rppd l=58u w=1u b=0" in merged
    assert "C0 y vss 1.5e-15" in merged
    assert merged.index(".ends cell") > max(merged.index(line) for line in merged if line.startswith("XMF"))


def test_other_length_is_not_merged():
    lines = read_case()
    lines[2] = lines[2].replace("l=0.5u", "l=1u")
    merged = [line for line in fingers.merge(lines) if line.startswith("XMF")]
    assert len(merged) == 3


def test_shorted_drain_and_source_split_evenly():
    lines = [".subckt cap a g", "X0 a g a a sg13_hv_nmos ad=2p pd=8u as=2p ps=8u w=4u l=1u", ".ends cap"]
    device = merged_devices(lines)[("a", "g", "a")]
    assert fingers.value(device["ad"], "ad") == pytest.approx(2e-12)
    assert fingers.value(device["as"], "as") == pytest.approx(2e-12)


# ---------------------------------------------------------------- bad input
def test_missing_junction_fails():
    lines = read_case()
    lines[2] = lines[2].replace(" pd=10.68u", "")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(lines)


def test_garbled_width_fails():
    lines = read_case()
    lines[2] = lines[2].replace("w=5u", "w=5uu")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(lines)


def test_unread_mos_fails():
    lines = [".subckt cell a b", "M1 a b a a sg13_hv_nmos w=1u l=1u", ".ends cell"]
    with pytest.raises(fingers.NetlistError):
        fingers.merge(lines)


def test_passive_netlist_is_copied():
    lines = [".subckt cell a b vss", "X0 a b vss rppd l=7.5u w=2u b=0", "X1 a vss cap_cmim l=30u w=30u",
             "Cw0 a vss 1e-15", ".ends cell"]
    assert fingers.merge(lines) == lines


def test_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
