# =============================================================================
# test_noise_attempts.py  noise attempt records from made-up runs
# =============================================================================
import pytest

from bamir import noise_attempts

LIMITS = """
[[spec]]
name    = "error_corners"
figure  = "readout.error_pct"
max     = 3
unit    = "%"

[[spec]]
name    = "energy_per_reading"
figure  = "energy.energy_nj"
max     = 65
corners = ["tt"]

[[spec]]
name    = "enable_startup"
figure  = "enable.current_pct"
min     = 95
max     = 105
"""


def model_log(sigma, energy):
    return (f"noise1_uv = 300\nnoise2_uv = 301\nenergy_nj = {energy}\nsigma_ohm = {sigma}\n"
            f"sigma2_energy = {sigma ** 2 * energy}\nphase_deg = -0.5\n")


def write_run(root, sigma, rows):
    for corner, factor in zip(noise_attempts.CORNERS, (1.0, 0.75, 1.5)):
        folder = root / "model" / "spec" / "noise_model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log(sigma * factor, 60.0 * factor))
        folder = root / "lin" / "spec" / "mixer_lin" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gain_62 = 1.5\nflatness_pct = {0.05 * factor}\n")
    table = root / "rows" / "spec"
    table.mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},%,schematic\n"
                                                     for row, where, value in rows)
    (table / "values.csv").write_text(text)


# ---------------------------------------------------------------- figures
def test_limits_read_with_corners():
    limits = noise_attempts.limits_of(LIMITS)
    assert limits["error_corners"] == (None, 3.0, noise_attempts.CORNERS)
    assert limits["energy_per_reading"] == (None, 65.0, ("tt",))
    assert limits["enable_startup"][:2] == (95.0, 105.0)


@pytest.mark.parametrize("values", [[("tt", 0.2), ("fast_hot", -0.9)], [("fast_hot", -0.9), ("tt", 0.2)]])
def test_worst_of_an_upper_limit_in_both_orders(values):
    assert noise_attempts.worst(values, (None, 3.0)) == ("tt", 0.2)


@pytest.mark.parametrize("values", [[("tt", 99.0), ("slow_cold", 103.5)], [("slow_cold", 103.5), ("tt", 99.0)]])
def test_worst_of_a_window_in_both_orders(values):
    assert noise_attempts.worst(values, (95.0, 105.0)) == ("slow_cold", 103.5)
    assert noise_attempts.worst(values, (95.0, None)) == ("tt", 99.0)


def test_model_figures_known_answer():
    figures = noise_attempts.model_figures(model_log(0.1, 64.0))
    assert figures["sigma2_energy"] == pytest.approx(0.64)
    assert figures["sigma_ohm"] == pytest.approx(0.1)


@pytest.mark.parametrize("log", ["sigma_ohm = 0.1\n", model_log(0.1, 64.0).replace("energy_nj = 64.0", "energy_nj = n/a")])
def test_model_figures_missing_or_garbled_fail(log):
    with pytest.raises(noise_attempts.RecordError):
        noise_attempts.model_figures(log)


# ---------------------------------------------------------------- record
def test_record_compares_before_and_after(tmp_path):
    write_run(tmp_path / "0", 0.2, [("error_corners", "tt", 0.1), ("error_corners", "fast_hot", 0.3)])
    write_run(tmp_path / "1", 0.1, [("error_corners", "tt", 0.2), ("error_corners", "fast_hot", 3.5)])
    limits = noise_attempts.limits_of(LIMITS)
    text = noise_attempts.record(1, noise_attempts.load(tmp_path / "0"), noise_attempts.load(tmp_path / "1"), limits)
    lines = text.splitlines()
    tt = next(line for line in lines if line.startswith("tt "))
    # sigma 0.1 after, 0.2 before; sigma^2 E 0.6 after, 2.4 before
    assert tt.split()[1:3] == ["0.1", "0.2"]
    assert tt.split()[5:7] == ["0.6", "2.4"]
    assert tt.split()[9:11] == ["0.05", "0.05"]
    row = next(line for line in lines if line.startswith("error_corners"))
    assert row.split()[1:6] == ["<=", "3", "0.3", "3.5", "fast_hot"]
    assert row.endswith("MISSED")


def test_energy_judged_only_where_its_row_is_set(tmp_path):
    rows = [("energy_per_reading", "tt", 64.0)]
    write_run(tmp_path / "0", 0.2, rows)
    write_run(tmp_path / "1", 0.1, rows)
    limits = noise_attempts.limits_of(LIMITS)
    text = noise_attempts.record(1, noise_attempts.load(tmp_path / "0"), noise_attempts.load(tmp_path / "1"), limits)
    assert next(line for line in text.splitlines() if line.startswith("energy_per_reading")).endswith("met")


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "0", 0.2, [("error_corners", "tt", 0.1)])
    (tmp_path / "0" / "model" / "spec" / "noise_model" / "fast_hot" / "command.log").unlink()
    with pytest.raises(noise_attempts.RecordError):
        noise_attempts.load(tmp_path / "0")


def test_garbled_row_value_fails(tmp_path):
    write_run(tmp_path / "0", 0.2, [("error_corners", "tt", "nan?")])
    with pytest.raises(noise_attempts.RecordError):
        noise_attempts.load(tmp_path / "0")


def test_missing_flatness_fails(tmp_path):
    write_run(tmp_path / "0", 0.2, [("error_corners", "tt", 0.1)])
    (tmp_path / "0" / "lin" / "spec" / "mixer_lin" / "tt" / "run.log").write_text("gain_62 = 1.5\n")
    with pytest.raises(noise_attempts.RecordError):
        noise_attempts.load(tmp_path / "0")
