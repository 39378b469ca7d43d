# =============================================================================
# test_noise_breakdown.py  device noise shares against known answers
# =============================================================================
import math
import types

import numpy as np
import pytest

from bamir import model, noise_breakdown

FREQS = np.logspace(2, 8, 121)
GAP = model.POLARITY_GAP
# int sin^2(pi f gap) df from 100 Hz to 100 MHz
WEIGHTED_BAND = (1e8 - 1e2) / 2 - (math.sin(2 * math.pi * 1e8 * GAP) - math.sin(2 * math.pi * 1e2 * GAP)) \
    / (4 * math.pi * GAP)

QUAD = "onoise_n.xcore.xmix1.xm3.nsg13_hv_nmos"
RESISTOR = "onoise_n.xmfb1.xr3p.nr1"
CAPACITOR = "onoise_r.xcore.xmix1.xc1.r1"
DENSITIES = {QUAD: 3e-8, RESISTOR: 4e-8, CAPACITOR: 0.0}


# ---------------------------------------------------------------- raw file
def raw_text(vectors, points=3):
    """ASCII raw file as ngspice writes a noise plot, from {name: density}."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [10.0 ** (2 + point)] + list(vectors.values())
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def noise_plot(order=1):
    """Device totals and generators in either order, with onoise_spectrum as their sum."""
    vectors = {"inoise_spectrum": 1.0, "onoise_spectrum": 5e-8}
    for name, density in list(DENSITIES.items())[::order]:
        family = {name: density, f"{name}_flicker": density / 2, f"{name}_body thermal noise": density / 3}
        vectors |= dict(list(family.items())[::order])
    return vectors


@pytest.mark.parametrize("order", [1, -1])
def test_raw_file_read(tmp_path, order):
    path = tmp_path / "devices1_0.raw"
    path.write_text(raw_text(noise_plot(order)))
    names, values = noise_breakdown.read_raw(path)
    assert f"{RESISTOR}_body thermal noise" in names
    assert values.shape == (3, len(names))
    freqs, spectra = noise_breakdown.device_spectra(names, values, path)
    assert list(freqs) == [1e2, 1e3, 1e4]
    assert sorted(spectra) == ["xcore.xmix1.xc1.r1", "xcore.xmix1.xm3.nsg13_hv_nmos", "xmfb1.xr3p.nr1"]
    assert spectra["xcore.xmix1.xm3.nsg13_hv_nmos"] == pytest.approx(np.full(3, 9e-16), rel=1e-12)
    assert spectra["xmfb1.xr3p.nr1"] == pytest.approx(np.full(3, 16e-16), rel=1e-12)


def broken_sum(text):
    return text.replace("5.000000000000000e-08", "7.000000000000000e-08")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("4.000000000000000e-08", "4.0000000000000x0e-08", 1),
    lambda text: text.replace("4.000000000000000e-08", "nan", 1),
    lambda text: text.rsplit("\t", 1)[0] + "\n",
    lambda text: text.replace("Values:", "Binary:"),
    lambda text: text.replace("\tonoise_spectrum\t", "\tonoise_total\t"),
    broken_sum,
])
def test_garbled_raw_file_fails(tmp_path, damage):
    path = tmp_path / "devices1_0.raw"
    path.write_text(damage(raw_text(noise_plot())))
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.device_spectra(*noise_breakdown.read_raw(path), path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.read_raw(tmp_path / "devices2_7.raw")


# ---------------------------------------------------------------- groups
GROUPED = {
    "xcore.xmix1.xm1.nsg13_hv_nmos":  "multiplier rf pair",
    "xcore.xmix2.xm10.nsg13_hv_pmos": "bleeds",
    "xcore.xmix2.xm4.nsg13_hv_nmos":  "quads",
    "xcore.xmix1.xr4.nr1":            "source resistors",
    "xcore.xmix2.xr5.nr1":            "load resistors",
    "xcore.xmix1.xm8.nsg13_hv_pmos":  "load devices",
    "xcore.xls2.xm3.nsg13_hv_nmos":   "level shifter",
    "xcore.xota1.xrz1.nr1":           "OTA",
    "xmfb2.xr1n.nr1":                 "MFB R1",
    "xmfb1.xrisop.nr1":               "MFB Riso",
    "xref.xm1.nsg13_hv_nmos":         "reference",
    "xcore.xmix1.xc1.r1":             "other",
    "xmfb1.xc2p.r1":                  "other",
}


@pytest.mark.parametrize("order", [1, -1])
def test_devices_grouped_by_role(order):
    spectra = {device: np.full(2, float(index + 1)) for index, device in enumerate(GROUPED)}
    spectra = dict(list(spectra.items())[::order])
    groups, others = noise_breakdown.group_spectra(spectra)
    expected = {}
    for device, group in GROUPED.items():
        expected[group] = expected.get(group, 0.0) + spectra[device][0]
    assert {group: spectrum[0] for group, spectrum in groups.items()} == expected
    assert sorted(others) == ["xcore.xmix1.xc1.r1", "xmfb1.xc2p.r1"]


def test_extracted_core_names_fail():
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.group_of("xcore.x0.nr1")


# ---------------------------------------------------------------- shares
def test_shares_known_answer():
    # Levels average as power: quads (1 + 3)/2, the rf pair 1 and the
    # converters 1, in 1e-16 V^2/Hz over the weighted band
    fine, weight = model.reading_weight(FREQS)
    levels = [{"quads": np.full(121, 1e-16), "multiplier rf pair": np.full(121, 1e-16)},
              {"quads": np.full(121, 3e-16), "multiplier rf pair": np.full(121, 1e-16)}]
    powers = noise_breakdown.reading_powers(levels, FREQS, fine, weight)
    powers[noise_breakdown.CONVERTERS] = np.trapezoid(np.full(fine.size, 1e-16) * weight, fine)
    shares, total_uv = noise_breakdown.shares(powers)
    assert shares == pytest.approx({"quads": 50.0, "multiplier rf pair": 25.0, noise_breakdown.CONVERTERS: 25.0},
                                   abs=1e-3)
    assert total_uv == pytest.approx(1e6 * math.sqrt(4e-16 * WEIGHTED_BAND), rel=1e-4)


def test_breakdown_keeps_channels_apart(monkeypatch):
    # channel 1: quads 2, rf pair 1, converters 1; channel 2: rf pair 1, R1 1, converters 3
    def mixed(point, rtx, fine):
        return [np.full(fine.size, 1e-16), np.full(fine.size, 3e-16)]

    monkeypatch.setattr(model, "mixed_spectra", mixed)
    point = types.SimpleNamespace(channel=types.SimpleNamespace(noise_freqs=FREQS))
    flat = np.full(121, 1e-16)
    runs = {1: [{"xcore.xmix1.xm3.nsg13_hv_nmos": flat, "xcore.xmix1.xm1.nsg13_hv_nmos": flat},
                {"xcore.xmix1.xm3.nsg13_hv_nmos": 3 * flat, "xcore.xmix1.xm1.nsg13_hv_nmos": flat}],
            2: [{"xcore.xmix2.xm2.nsg13_hv_nmos": flat, "xmfb2.xr1p.nr1": flat}] * 2}
    powers, others = noise_breakdown.breakdown(point, runs)
    first, _ = noise_breakdown.shares(powers[1])
    second, _ = noise_breakdown.shares(powers[2])
    assert first == pytest.approx({"quads": 50.0, "multiplier rf pair": 25.0,
                                   noise_breakdown.CONVERTERS: 25.0}, abs=1e-3)
    assert second == pytest.approx({"multiplier rf pair": 20.0, "MFB R1": 20.0,
                                    noise_breakdown.CONVERTERS: 60.0}, abs=1e-3)
    assert others == []
