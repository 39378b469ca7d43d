# =============================================================================
# test_benches.py  testbench measurements against an ideal readout
# =============================================================================
import math
import os
import re
import subprocess

import pytest

from bamir import readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "standin_top.spice")
RESONATOR = os.path.join(ROOT, "tests", "cases", "resonator.sp")
CELL_INCLUDE = re.compile(r"(?m)^\.include cells/\S+\s*$")


# ---------------------------------------------------------------- runner
def run_deck(tmp_path, bench, params=None, extra=""):
    """Run a testbench, or a deck path, on the ideal readout; returns the printed figures and exit code."""
    text = open(bench if os.path.isabs(bench) else os.path.join(ROOT, "benches", bench + ".sp")).read()
    title, body = text.split("\n", 1)
    body = CELL_INCLUDE.sub("", body)
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    lines = [title, ".param vdd=3.3", f".include {STANDIN}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = "\n".join(lines) + "\n" + extra + body
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout):
        figures[name] = float(value)
    return figures, result.returncode


# ---------------------------------------------------------------- function
def test_function_equal_channels_read_20_ohm(tmp_path):
    figures, code = run_deck(tmp_path, "function")
    assert code == 0
    assert figures["raw_reading_ohm"] == pytest.approx(20.0, abs=0.05)
    assert figures["raw_error_pct"] < 0.5


def test_function_channel_gain_known_answer(tmp_path):
    # (1.05 * 1.4 - 1) * 50 = 23.5 ohm, 17.5% of 20 ohm
    figures, code = run_deck(tmp_path, "function", {"standin_gain1": 1.05})
    assert code == 0
    assert figures["raw_reading_ohm"] == pytest.approx(23.5, abs=0.15)
    assert figures["raw_error_pct"] == pytest.approx(17.5, abs=0.75)


def test_function_low_reading_is_positive_error(tmp_path):
    # (0.95 * 1.4 - 1) * 50 = 16.5 ohm, 17.5% below 20 ohm, printed as a magnitude
    figures, code = run_deck(tmp_path, "function", {"standin_gain1": 0.95})
    assert code == 0
    assert figures["raw_reading_ohm"] == pytest.approx(16.5, abs=0.15)
    assert figures["raw_error_pct"] == pytest.approx(17.5, abs=0.75)


def test_function_dead_channel_fails(tmp_path):
    figures, code = run_deck(tmp_path, "function", {"standin_gain2": 0})
    assert code != 0
    assert "raw_error_pct" not in figures


# ---------------------------------------------------------------- settle
# A 0.5 us pole behind three 0.1 us poles leaves a residue of
# 1.25^3 exp(-3 us / 0.5 us) = 0.484% 3 us after a step. Channel 2 squares a
# resonator envelope (1 - exp(-t / 50 ns)), which scales that residue by
# 1 + 2/9 - 1/19, so the worst output is 0.566% short.
SLOW_FILTER = {"standin_tau": "0.5u", "standin_offset1": 0, "standin_offset2": 0}
SLOW_RESIDUE_PCT = 100 * 1.25 ** 3 * math.exp(-6) * (1 + 2 / 9 - 1 / 19)


def test_settle_known_time_constant(tmp_path):
    figures, code = run_deck(tmp_path, "settle", SLOW_FILTER)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(SLOW_RESIDUE_PCT, rel=0.02)


def test_settle_fast_filter_is_settled(tmp_path):
    figures, code = run_deck(tmp_path, "settle", {"standin_tau": "0.1u"})
    assert code == 0
    assert figures["error_pct"] < 1e-3


# ---------------------------------------------------------------- common mode and supply
def test_cm_known_offset(tmp_path):
    figures, code = run_deck(tmp_path, "cm", {"freq": 30e6, "standin_cm": -0.012})
    assert code == 0
    assert figures["deviation_mv"] == pytest.approx(12.0, rel=0.02)


def test_supply_known_current(tmp_path):
    # 3.3 V across 1.65 kohm is 2.0 mA
    figures, code = run_deck(tmp_path, "supply")
    assert code == 0
    assert figures["idd_ma"] == pytest.approx(2.0, rel=1e-3)


# ---------------------------------------------------------------- resonator reactance
def test_ctx_at_resonance_known_answer():
    # 1 / ((2 pi 30 MHz)^2 3 uH) = 9.3815 pF
    assert readout.ctx_for(0.0) == pytest.approx(9.3815e-12, rel=1e-4)
    assert readout.ctx_for(10.0) > readout.ctx_for(0.0) > readout.ctx_for(-10.0)


@pytest.mark.parametrize("reactance", [10.0, -10.0])
def test_resonator_reactance_follows_ctx(tmp_path, reactance):
    # Vin / Vout = (R_TX + R_L + jX) / R_L = 1.4 +- 0.2j, with Vin held at 100 mV
    figures, code = run_deck(tmp_path, RESONATOR, {"ctx": f"{readout.ctx_for(reactance):.6g}"})
    assert code == 0
    assert figures["ratio_real"] == pytest.approx(1.4, abs=1e-4)
    assert figures["ratio_imag"] == pytest.approx(reactance / 50, abs=1e-4)
    assert figures["vin_peak"] == pytest.approx(0.1, rel=0.005)


def test_resonator_default_ctx_unchanged(tmp_path):
    # The default 9.4 pF leaves X = 2 pi 30 MHz 3 uH - 1 / (2 pi 30 MHz 9.4 pF) = +1.107 ohm
    figures, code = run_deck(tmp_path, RESONATOR, {"ctx": "9.4p"})
    assert code == 0
    assert figures["ratio_imag"] == pytest.approx(1.107 / 50, abs=1e-4)
    assert figures["default_imag"] == pytest.approx(1.107 / 50, abs=1e-4)


# ---------------------------------------------------------------- readout parsing
HEADER = "* tt\n.lib models mos_tt\n.option seed=1\n.temp -20\n.param vdd=3.0\n"


def test_header_moved_to_calibration_point():
    moved = readout.header_at(HEADER, 27.0, 3.3)
    assert ".temp 27\n" in moved and ".param vdd=3.3\n" in moved
    assert "-20" not in moved and "3.0" not in moved


def test_header_without_temperature_fails():
    with pytest.raises(readout.BenchError):
        readout.header_at(HEADER.replace(".temp -20\n", ""), 27.0, 3.3)


def test_results_parsed():
    text = "noise\nresult vdc1 = 0.1234\nresult vdc2 = -5.6e-02\n"
    assert readout.parse_results(text, "x") == {"vdc1": 0.1234, "vdc2": -0.056}


def test_missing_result_fails():
    with pytest.raises(readout.BenchError):
        readout.parse_results("result vdc1 = 0.1\n", "x")


def test_garbled_result_fails():
    with pytest.raises(readout.BenchError):
        readout.parse_results("result vdc1 = 0.1\nresult vdc2 = nan-ish\n", "x")
