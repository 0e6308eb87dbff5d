"""Tests of the datasheet's curves and of its electrical table."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vitrogain import compression, datasheet, electrical, noise
from vitrogain.datasheet import DatasheetError, bandwidth_3db, read_curves, read_model_ail
from vitrogain.electrical import Row, TableError, read_config, read_values, summarise, worst

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SHEET = CASES / "datasheet"
KNEE = CASES / "compression"
TABLE = CASES / "electrical"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# -3 DB BANDWIDTH
# A single pole at fp, referred to the gain at fr: 3 dB down means
# 1 + (f3/fp)^2 = 10^0.3 (1 + (fr/fp)^2).

@pytest.mark.parametrize("pole", [300e6, 1e9, 4e9])
def test_bandwidth_of_a_single_pole(pole):
    frequency = np.logspace(6, np.log10(20e9), 216)
    gain = 16 - 10 * np.log10(1 + (frequency / pole) ** 2)
    expected = pole * math.sqrt(10 ** 0.3 * (1 + (100e6 / pole) ** 2) - 1)
    assert bandwidth_3db(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_ignores_the_low_corner():
    frequency = np.logspace(6, 10, 201)
    gain = 16 - 10 * np.log10(1 + (2e6 / frequency) ** 2) - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    assert bandwidth_3db(frequency, gain) == pytest.approx(1e9, rel=0.01)


def test_bandwidth_needs_a_fall_of_3_db():
    frequency, gain, _ = read_model_ail(SHEET / "model_ail_flat.txt")
    with pytest.raises(DatasheetError, match="never falls 3 dB"):
        bandwidth_3db(frequency, gain)


def test_bandwidth_needs_the_reference_in_the_curve():
    with pytest.raises(DatasheetError, match="does not hold"):
        bandwidth_3db([1e9, 2e9, 4e9], [16, 14, 10])


# MODEL CURVES OF THE ACTIVE INDUCTOR
# With Rg: 13 dB lies a quarter of the way from 14 dB at 1 GHz to 10 dB at
# 10 GHz, so 10^9.25 Hz. Rg shorted: three quarters of the way from 16 dB
# at 100 MHz to 12 dB at 1 GHz, so 10^8.75 Hz.

def test_model_curves_known_answer():
    frequency, gain, gain_rg0 = read_model_ail(SHEET / "model_ail.txt")
    assert list(frequency) == [1e7, 1e8, 1e9, 1e10]
    assert bandwidth_3db(frequency, gain) == pytest.approx(10 ** 9.25, rel=1e-9)
    assert bandwidth_3db(frequency, gain_rg0) == pytest.approx(10 ** 8.75, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("model_ail_columns.txt", "expected columns"),
    ("model_ail_truncated.txt", "truncated row"),
    ("model_ail_garbled.txt", "unreadable number"),
    ("model_ail_order.txt", "not increasing"),
    ("model_ail_empty.txt", "empty"),
    ("absent.txt", "no such"),
])
def test_model_curves_rejected(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_model_ail(SHEET / name)


def test_ac_curves_read_and_rejected():
    frequency, gain, s11 = read_curves(TABLE / "run" / "spec" / "ac" / "tt" / "ac_curves.txt")
    assert gain[2] == 14.0 and s11[2] == -25.0
    with pytest.raises(DatasheetError, match="expected columns"):
        read_curves(SHEET / "model_ail.txt")


# NOISE CURVE
# The cases sit at 290 K, where the standard figure is total over source noise.
# At 1 GHz the total is sqrt(2) times the two equal sources together: 3.01 dB.
# At 400 MHz, 5 against 2 sqrt(2) gives 10 log(25/8), the figure of the
# contributions file.

def test_noise_curve_known_answer():
    frequency, nf_db = noise.read_curve(SHEET / "noise_agree" / "noise_curve.txt", 16.85)
    assert nf_db[2] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf_db[1] == pytest.approx(10 * math.log10(25 / 8), abs=1e-9)
    assert nf_db[0] > nf_db[1] > nf_db[2]


def test_noise_curve_rescales_the_source_to_290_k():
    # At 85 C the excess factor of 1 at 1 GHz grows by 358.15/290.
    frequency, nf_db = noise.read_curve(SHEET / "noise_agree" / "noise_curve.txt", 85.0)
    assert nf_db[2] == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-9)


def test_noise_curve_agrees_with_the_printed_figure():
    frequency, nf_db = datasheet.noise_curve(SHEET / "noise_agree")
    assert len(frequency) == 3


def test_noise_curve_that_disagrees_fails():
    with pytest.raises(DatasheetError, match="the bench printed 4.949"):
        datasheet.noise_curve(SHEET / "noise_disagree")


@pytest.mark.parametrize("name, message", [
    ("noise_columns.txt", "expected columns"),
    ("noise_no_source.txt", "source noise is zero"),
    ("absent.txt", "no such"),
])
def test_noise_curve_rejected(name, message):
    with pytest.raises(noise.NoiseFileError, match=message):
        noise.read_curve(SHEET / name, 16.85)


# COMPRESSION
# knee.txt: vout_ppd = 10^((pin + 15 - drop)/20), drop = 0.25 (pin + 20) dB
# above -20 dBm, so the gain is 1 dB down at -16 dBm.

def test_p1db_of_the_knee():
    pin, swing, hd3 = compression.read_table_file(KNEE / "knee.txt")
    assert compression.p1db_dbm(pin, swing) == pytest.approx(-16.0, abs=0.01)
    assert hd3[-1] == -29.0


def test_p1db_takes_the_first_crossing():
    pin = np.array([-30, -20, -15, -10, -5.0])
    drop = np.array([0, 0.5, 1.5, 0.5, 3.0])
    assert compression.p1db_dbm(pin, 10 ** ((pin - drop) / 20)) == pytest.approx(-17.5)


def test_gain_expansion_is_no_compression():
    pin = np.array([-30, -20, -10.0])
    with pytest.raises(compression.CompressionError, match="never by 1 dB"):
        compression.p1db_dbm(pin, 10 ** ((pin + 2 * (pin + 30) / 20) / 20))


@pytest.mark.parametrize("name, message", [
    ("linear.txt", None),
    ("order.txt", "do not rise"),
    ("columns.txt", "expected columns"),
    ("nan.txt", "NaN"),
    ("truncated.txt", "truncated row"),
    ("one_level.txt", "only 1 data rows"),
    ("absent.txt", "no such"),
])
def test_compression_table_rejected(name, message):
    with pytest.raises(compression.CompressionError, match=message or "never by 1 dB"):
        compression.p1db_dbm(*compression.read_table_file(KNEE / name)[:2])


def test_available_power():
    assert compression.available_dbm(math.sqrt(0.8e-3)) == pytest.approx(-30.0)
    assert compression.available_dbm(2 * math.sqrt(0.8e-3)) == pytest.approx(-30.0 + 20 * math.log10(2))
    with pytest.raises(compression.CompressionError, match="not positive"):
        compression.available_dbm(0.0)


def level_record(emf, swing, hd3_dbc, periods=4, step=40e-12):
    time = 100e-9 + step * np.arange(round(periods / (100e6 * step)) + 1)
    phase = 2 * np.pi * 100e6 * time
    output = swing / 2 * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.4))
    return np.column_stack([time, 0.6 + output / 2, 0.6 - output / 2, emf * np.sin(phase - 0.1)])


def test_post_writes_the_table_and_prints_p1db(tmp_path):
    # Two levels 10 dB apart, the upper one 2 dB compressed: P1dB halfway.
    for index, (dbm, drop, hd3) in enumerate([(-30, 0, -60), (-20, 2, -40)], start=1):
        emf = math.sqrt(0.8 * 10 ** (dbm / 10))
        rows = level_record(emf, 0.2 * 10 ** ((dbm + 30 - drop) / 20), hd3)
        np.savetxt(tmp_path / f"level_{index}.txt", rows, fmt="%.10e",
                   header="time v(outp) v(outn) v(src)", comments=" ")
    result = run_module("vitrogain.compression", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "p1db_dbm = -25.0000" in result.stdout
    pin, swing, hd3 = compression.read_table_file(tmp_path / "compression.txt")
    assert pin == pytest.approx([-30, -20], abs=1e-4)
    assert swing[0] == pytest.approx(0.2, rel=1e-4)
    assert hd3 == pytest.approx([-60, -40], abs=0.01)


def test_post_fails_without_records(tmp_path):
    result = run_module("vitrogain.compression", tmp_path)
    assert result.returncode != 0
    assert "no level records" in result.stderr


# WORST, LEAST AND GREATEST

@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([16.2, 15.9], 12, None, 1),
    ([15.9, 16.2], 12, None, 0),
    ([-28.3, -30.5], None, -10, 0),
    ([-30.5, -28.3], None, -10, 1),
    ([12.5, 17.0], 12, 18, 0),
    ([17.9, 12.5], 12, 18, 0),
    ([11.0, 12.5], 12, None, 0),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert worst(values, minimum, maximum) == expected


def test_worst_needs_a_limit():
    with pytest.raises(TableError, match="without limits"):
        worst([1.0, 2.0])


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_over_corners(order):
    row = Row("gain", "ac.gain_100m_db", unit="dB", minimum=12)
    entries = [("tt", None, 16.2, "dB"), ("ss_hot", None, 15.7, "dB"),
               ("ss_cold", None, 17.5, "dB"), ("ff_cold", None, 17.0, "dB")][::order]
    line = summarise(row, entries, CORNERS)
    assert (line.least, line.typical, line.greatest) == ("15.7", "16.2", "17.5")
    assert line.over == "4 corners"


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_rows_give_their_worst_sample(order):
    row = Row("s11_mismatch", "ac.s11_max_db", unit="dB", maximum=-10, samples=3)
    entries = [("tt", 1, -30.5, "dB"), ("tt", 2, -33.1, "dB"), ("tt", 3, -28.3, "dB")][::order]
    line = summarise(row, entries, CORNERS)
    assert (line.least, line.typical, line.greatest) == ("-33.1", "", "-28.3")
    assert line.over == "3 samples at tt, worst -28.3 (sample 3)"


def test_missing_corner_is_said():
    row = Row("peaking", "ac.peaking_db", unit="dB", maximum=1.5)
    line = summarise(row, [("tt", None, 0.009, "dB"), ("ss_hot", None, 0.016, "dB")], CORNERS)
    assert line.over == "2 of 4 corners, none at ss_cold, ff_cold"


def test_unit_must_match_the_row():
    row = Row("gain", "ac.gain_100m_db", unit="dB", minimum=12)
    with pytest.raises(TableError, match="values in V"):
        summarise(row, [("tt", None, 16.2, "V")], CORNERS)


# CONFIGURATION AND VALUES

def test_config_reads_the_included_rows_first():
    corners, rows = read_config(TABLE / "frontamp.toml")
    assert corners == CORNERS
    assert [row.name for row in rows][:2] == ["gain", "peaking"]
    assert rows[-1].name == "compression" and rows[-1].stretch
    power = next(row for row in rows if row.name == "power")
    assert power.corners == ["tt"] and power.maximum == 32 and power.minimum is None


def test_values_known_answer():
    values = read_values(TABLE / "run" / "spec" / "values.csv", CORNERS)
    assert values["gain"][1] == ("ss_hot", None, 15.7, "dB")
    assert values["gain_mismatch"][1] == ("tt", 2, 15.9, "dB")
    assert "iip3" not in values


@pytest.mark.parametrize("name, message", [
    ("values_header.csv", "expected columns"),
    ("values_number.csv", "unreadable number"),
    ("values_place.csv", "unknown place"),
    ("values_fields.csv", "4 fields"),
    ("values_nan.csv", "not a finite number"),
    ("values_empty.csv", "no values"),
    ("absent.csv", "no such values file"),
])
def test_values_rejected(name, message):
    with pytest.raises(TableError, match=message):
        read_values(TABLE / name, CORNERS)


def copy_run(tmp_path, values=None):
    run = tmp_path / "run"
    shutil.copytree(TABLE / "run", run)
    if values:
        shutil.copy(TABLE / values, run / "spec" / "values.csv")
    return run


@pytest.mark.parametrize("values, message", [
    ("values_row.csv", "rows that .* has not: bandwidth_gain"),
    ("values_unit.csv", "values in V"),
])
def test_values_that_do_not_fit_the_configuration(tmp_path, values, message):
    with pytest.raises(TableError, match=message):
        electrical.lines_of(copy_run(tmp_path, values), TABLE / "frontamp.toml")


# ELECTRICAL TABLE
# Bandwidths of the case's ac curves: 13 dB between 1 and 10 GHz, from
# 13.5, 14, 14.5 and 15 dB at 1 GHz.

def test_table_of_the_case_run():
    lines = {line.name: line for line in electrical.lines_of(TABLE / "run", TABLE / "frontamp.toml")}
    bandwidth = lines["bandwidth"]
    assert float(bandwidth.least) == pytest.approx(10 ** (9 + 1 / 7) / 1e6, rel=1e-3)
    assert float(bandwidth.typical) == pytest.approx(10 ** 9.25 / 1e6, rel=1e-3)
    assert float(bandwidth.greatest) == pytest.approx(10 ** 9.4 / 1e6, rel=1e-3)
    assert lines["gain"].source == "extracted layout"
    assert lines["compression"].source == "schematic"
    assert lines["compression"].limit == "at least -15 (stretch)"
    assert lines["iip3"].over == "not measured" and lines["iip3"].source == "model"
    assert lines["power"].over == "tt only"
    assert lines["peaking"].over == "3 of 4 corners, none at ff_cold"
    assert lines["testmode"].source == "extracted layout, noiseless transient"
    assert float(lines["testmode"].greatest) == pytest.approx(0.21)


def test_document_says_how_it_was_made(tmp_path):
    out = tmp_path / "electrical.rst"
    result = run_module("vitrogain.electrical", "--run", TABLE / "run",
                        "--config", TABLE / "frontamp.toml", "--out", out)
    assert result.returncode == 0, result.stderr
    head = out.read_text().splitlines()[:6]
    assert head[0].startswith(".. Generated by")
    assert "signoff sim, with no report, values.csv sha256" in head[1]
    assert head[4].strip().startswith("python3 -m vitrogain.electrical --run")


def test_table_fails_without_a_run(tmp_path):
    result = run_module("vitrogain.electrical", "--run", tmp_path, "--config", TABLE / "frontamp.toml",
                        "--out", tmp_path / "electrical.rst")
    assert result.returncode != 0
    assert "no such values file" in result.stderr
    assert not (tmp_path / "electrical.rst").exists()


def test_table_fails_without_the_ac_curves(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "ac" / "ss_cold" / "ac_curves.txt").unlink()
    with pytest.raises(DatasheetError, match="no such ac curves file"):
        electrical.lines_of(run, TABLE / "frontamp.toml")


# FIGURES

def figure_run(tmp_path):
    """A run folder with every bench that the figures read, from the case files."""
    run = tmp_path / "run"
    for corner in CORNERS:
        for bench, files in [("ac", [TABLE / "run" / "spec" / "ac" / corner / "ac_curves.txt"]),
                             ("noise", list((SHEET / "noise_agree").iterdir())),
                             ("compression", [KNEE / "knee.txt"])]:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            for path in files:
                shutil.copy(path, folder / ("compression.txt" if bench == "compression" else path.name))
            shutil.copy(TABLE / "run" / "spec" / "ac" / "tt" / "cells.spice", folder)
    model = run / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    shutil.copy(SHEET / "model_ail.txt", model)
    for corner in datasheet.PSRR_CORNERS:
        folder = run / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        shutil.copy(SHEET / "psrr_curves.txt", folder)
        shutil.copy(TABLE / "run" / "spec" / "ac" / "tt" / "cells.spice", folder)
    return run


def test_every_figure_is_drawn_small(tmp_path):
    out = tmp_path / "figures"
    datasheet.main(["--run", str(figure_run(tmp_path)), "--out", str(out)])
    for name in datasheet.FIGURES:
        path = out / f"{name}.png"
        assert path.is_file()
        assert path.stat().st_size < 60_000


def test_missing_run_folder_fails_loudly(tmp_path):
    run = figure_run(tmp_path)
    shutil.rmtree(run / "spec" / "model")
    out = tmp_path / "figures"
    result = run_module("vitrogain.datasheet", "--run", run, "--out", out)
    assert result.returncode != 0
    assert "active_inductor: " in result.stderr and "no run folder of bench model at tt" in result.stderr
    assert not (out / "active_inductor.png").exists()
    assert (out / "gain_s11.png").is_file()


def test_garbled_table_fails_its_figure(tmp_path):
    run = figure_run(tmp_path)
    shutil.copy(KNEE / "order.txt", run / "spec" / "compression" / "ss_hot" / "compression.txt")
    with pytest.raises(DatasheetError, match="do not rise"):
        datasheet.compression_curves(run, tmp_path / "compression.png")
    assert not (tmp_path / "compression.png").exists()


def test_supply_rejection_curves_known_answer():
    frequency, dm, cm = datasheet.read_psrr(SHEET / "psrr_curves.txt")

    assert len(frequency) == 11
    assert np.interp(8, np.log10(frequency), dm) == pytest.approx(-60 + 10 * math.log10(2), abs=1e-6)
    assert np.interp(6, np.log10(frequency), cm) == pytest.approx(-12 - 10 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("psrr_columns.txt", "expected columns frequency dm cm"),
    ("psrr_garbled.txt", "unreadable number"),
    ("psrr_order.txt", "frequency is not increasing"),
    ("psrr_absent.txt", "no such supply rejection curves file"),
])
def test_supply_rejection_curves_rejected(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_psrr(SHEET / name)


def test_supply_rejection_needs_ss_cold(tmp_path):
    run = figure_run(tmp_path)
    shutil.rmtree(run / "spec" / "psrr" / "ss_cold")
    with pytest.raises(DatasheetError, match="no run folder of bench psrr at ss_cold"):
        datasheet.supply_rejection(run, tmp_path / "supply_rejection.png")


def test_source_comes_from_the_run_netlist(tmp_path):
    assert datasheet.netlist_source(TABLE / "run" / "spec" / "ac" / "tt") == "extracted layout"
    assert datasheet.netlist_source(TABLE / "run" / "spec" / "compression" / "tt") == "schematic"
    with pytest.raises(DatasheetError, match="run's netlist is unknown"):
        datasheet.netlist_source(tmp_path)


def test_mixed_netlists_fail(tmp_path):
    run = figure_run(tmp_path)
    shutil.copy(TABLE / "run" / "spec" / "compression" / "tt" / "cells.spice", run / "spec" / "ac" / "ff_cold")
    with pytest.raises(DatasheetError, match="mix extracted layout and schematic"):
        datasheet.gain_s11(run, tmp_path / "gain_s11.png")
