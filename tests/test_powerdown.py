# =============================================================================
# test_powerdown.py  power-down, wake-up and energy measurements
# =============================================================================
import math

import pytest

from bamir import powerdown
from bamir.readout import BenchError
from test_benches import SLOW_FILTER, SLOW_RESIDUE_PCT, run_deck

TOP = """* small top
.subckt bamir_top vdd vss in out en
Xref  vdd vss bias en en_n bamir_ref
Xamp  vdd vss in out
+     bias en_n bamir_amp
Xload vss out bamir_load
R1    vdd out 1k
.ends bamir_top
"""


# ---------------------------------------------------------------- metered top
def test_metered_top_feeds_each_block_on_vdd():
    text, blocks = powerdown.metered_top(TOP)
    assert blocks == ["xref", "xamp"]
    assert "Vmeter_xref vdd vdd_xref 0" in text
    assert "Xref vdd_xref vss bias en en_n bamir_ref" in text
    assert "Xamp vdd_xamp vss in out bias en_n bamir_amp" in text
    assert "Xload vss out bamir_load" in text
    assert "R1    vdd out 1k" in text


def test_metered_top_without_top_fails():
    with pytest.raises(BenchError):
        powerdown.metered_top(TOP.replace("bamir_top", "other_top"))


def test_metered_top_without_blocks_fails():
    with pytest.raises(BenchError):
        powerdown.metered_top(".subckt bamir_top vdd vss\nR1 vdd vss 1k\n.ends\n")


def test_parse_known_figures():
    figures = powerdown.parse("result idd = 12.5\nresult share_xref = 2.5\n", ["xref"])
    assert figures == {"idd": 12.5, "share_xref": 2.5}


def test_parse_missing_block_fails():
    with pytest.raises(BenchError):
        powerdown.parse("result idd = 12.5\n", ["xref"])


def test_parse_garbled_figure_fails():
    with pytest.raises(BenchError):
        powerdown.parse("result idd = 12.5\nresult share_xref = abc\n", ["xref"])


# ---------------------------------------------------------------- wake
def test_wake_known_release_and_balance(tmp_path):
    # en's 1k pin resistor and the stand-in's 1k into 1 nF make a 2 us RC,
    # which crosses vdd/2 after 2 ln 2 us.
    figures, code = run_deck(tmp_path, "wake", {"standin_tau": "0.1u"})
    assert code == 0
    assert figures["release_us"] == pytest.approx(2 * math.log(2), rel=0.03)
    assert figures["lo_balance_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["error_pct"] < 1e-3


def test_wake_balance_sign_is_dropped(tmp_path):
    figures, code = run_deck(tmp_path, "wake", {"standin_tau": "0.1u", "standin_lo_offset": "-0.7m"})
    assert code == 0
    assert figures["lo_balance_mv"] == pytest.approx(0.7, rel=0.01)
    assert figures["lo_balance_5us_mv"] == pytest.approx(-0.7, rel=0.01)


def test_wake_known_settling(tmp_path):
    # The excitation starts at 2 us, so 5 us sees the settle testbench's
    # residue at 3 us.
    figures, code = run_deck(tmp_path, "wake", SLOW_FILTER)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(SLOW_RESIDUE_PCT, rel=0.03)


def test_wake_final_value_is_taken_late(tmp_path):
    # A 2 us last section leaves C exp(-t / 2 us) of the step, with C from
    # the three 0.1 us sections, 1 / (1 - 0.05) each, and from channel 2's
    # squared resonator envelope (50 ns), as in SLOW_RESIDUE_PCT. Against a
    # final value 20 us after the excitation starts, 5 us reads 27.0%;
    # against one 8 us after it, 25.4%.
    tau, envelope = 2.0, 0.05
    residue = (1 / (1 - 0.1 / tau)) ** 3 * (1 + 2 / (tau / envelope - 1) - 1 / (2 * tau / envelope - 1))

    def response(t):
        return 1 - residue * math.exp(-t / tau)

    expected = 100 * (response(20) - response(3)) / response(20)
    figures, code = run_deck(tmp_path, "wake", {"standin_tau": "2u", "standin_offset1": 0, "standin_offset2": 0})
    assert code == 0
    assert figures["error_pct"] == pytest.approx(expected, rel=0.02)


def test_wake_without_release_fails(tmp_path):
    figures, code = run_deck(tmp_path, "wake", {"standin_release": "100u"})
    assert code != 0
    assert "release_us" not in figures


# ---------------------------------------------------------------- energy
def test_energy_known_answer(tmp_path):
    # 2.0 mA from 3.3 V for 8 us, less the 5 ns before en crosses vdd/2
    figures, code = run_deck(tmp_path, "energy")
    assert code == 0
    assert figures["energy_nj"] == pytest.approx(2e-3 * 3.3 * (8e-6 - 5e-9) * 1e9, rel=1e-3)


def test_energy_follows_supply_current(tmp_path):
    figures, code = run_deck(tmp_path, "energy", {"standin_rsupply": "3.3k"})
    assert code == 0
    assert figures["energy_nj"] == pytest.approx(1e-3 * 3.3 * (8e-6 - 5e-9) * 1e9, rel=1e-3)
