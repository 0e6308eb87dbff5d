"""Tests of the harmonics, gain and swing taken from a tone record."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vitrogain.spectrum import (COLUMNS, RecordError, harmonics, iip3_from_hd3, read_record,
                                stage_split, tone_figures, whole_periods)

CASES = Path(__file__).parent / "cases" / "spectrum"
ROOT = Path(__file__).parent.parent

# SYNTHETIC TONE
# The output carries a -50 dBc third and a -40 dBc second harmonic, so that a
# swapped order shows, and common-mode content that cancels only in outp - outn.
TONE = 100e6
STEP = 2.5e-12
FUNDAMENTAL = 0.15                            # V peak, 300 mVppd
HD2_DBC = -40.0
HD3_DBC = -50.0
GAIN_DB = 19.3


def tone_record(periods=10, step=STEP, closed=True, start=300e-9):
    count = round(periods / (TONE * step)) + (1 if closed else 0)
    time = start + step * np.arange(count)
    omega = 2 * np.pi * TONE
    output = (FUNDAMENTAL * np.sin(omega * time + 0.3)
              + FUNDAMENTAL * 10 ** (HD2_DBC / 20) * np.sin(2 * omega * time + 1.1)
              + FUNDAMENTAL * 10 ** (HD3_DBC / 20) * np.sin(3 * omega * time - 0.7))
    common = 0.6 + 0.02 * np.sin(2 * omega * time) + 0.01 * np.sin(3 * omega * time)
    source = FUNDAMENTAL * 10 ** (-GAIN_DB / 20) * np.sin(omega * time - 0.2)
    return {
        "time": time,
        "v(outp)": common + output / 2,
        "v(outn)": common - output / 2,
        "v(inp)": 0.45 + source / 2,
        "v(inn)": 0.45 - source / 2,
    }


def write_record(path, record):
    """Write a record in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    rows = np.column_stack([record["time"]] + [record[name] for name in COLUMNS])
    np.savetxt(path, rows, fmt="%.8e", header=" ".join(("time",) + COLUMNS), comments=" ")
    return path


def run_module(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "vitrogain.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


# KNOWN ANSWER

def test_figures_of_synthetic_tone(tmp_path):
    record = read_record(write_record(tmp_path / "tone.txt", tone_record()))
    figures = tone_figures(record)

    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)
    assert figures["swing_mvpp"] == pytest.approx(2000 * FUNDAMENTAL, rel=1e-4)


def test_harmonic_amplitudes_by_order():
    record = tone_record()
    output = record["v(outp)"] - record["v(outn)"]
    amplitudes = harmonics(record["time"], output, TONE, orders=(1, 2, 3, 4))

    assert amplitudes[1] == pytest.approx(FUNDAMENTAL, rel=1e-5)
    assert amplitudes[2] == pytest.approx(FUNDAMENTAL * 10 ** (HD2_DBC / 20), rel=1e-4)
    assert amplitudes[3] == pytest.approx(FUNDAMENTAL * 10 ** (HD3_DBC / 20), rel=1e-4)
    assert amplitudes[4] < 1e-9


def test_swapped_ports_change_the_sign_of_the_gain():
    record = tone_record()
    swapped = dict(record)
    swapped["v(outp)"], swapped["v(inp)"] = record["v(inp)"], record["v(outp)"]
    swapped["v(outn)"], swapped["v(inn)"] = record["v(inn)"], record["v(outn)"]

    assert tone_figures(swapped)["gain_db"] == pytest.approx(-GAIN_DB, abs=0.001)


def test_open_and_closed_windows_agree():
    closed = tone_figures(tone_record(closed=True))
    open_window = tone_figures(tone_record(closed=False))

    for name in closed:
        assert open_window[name] == pytest.approx(closed[name], abs=1e-6)


def test_one_period_is_enough():
    figures = tone_figures(tone_record(periods=1))

    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)


def test_command_line_prints_the_figures(tmp_path):
    write_record(tmp_path / "tone.txt", tone_record())
    result = run_module(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))

    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"hd3_dbc", "gain_db", "swing_mvpp", "iip3_est_dbm"}
    assert float(printed["hd3_dbc"]) == pytest.approx(HD3_DBC, abs=0.01)
    assert float(printed["gain_db"]) == pytest.approx(GAIN_DB, abs=0.001)
    assert float(printed["swing_mvpp"]) == pytest.approx(300, rel=1e-4)


# IIP3 FROM HD3

def cubic_record(input_peak, iip3_dbm, periods=10):
    """A memoryless cubic y = x - (4/3) x^3 / A_ip3^2, whose input intercept is iip3_dbm into 100 ohm."""
    ip3_peak = np.sqrt(2 * 100 * 1e-3 * 10 ** (iip3_dbm / 10))
    count = round(periods / (TONE * STEP))
    time = STEP * np.arange(count)
    source = input_peak * np.sin(2 * np.pi * TONE * time + 0.4)
    output = 5 * (source - 4 / 3 * source ** 3 / ip3_peak ** 2)
    return {"time": time, "v(inp)": 1.3 + source / 2, "v(inn)": 1.3 - source / 2,
            "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}


@pytest.mark.parametrize("input_peak", [0.005, 0.01, 0.02])
def test_iip3_of_a_known_cubic(input_peak):
    # The fundamental's own compression, (A/A_ip3)^2, moves the estimate by 0.03 dB at 20 mV.
    figures = tone_figures(cubic_record(input_peak, -5.0))

    assert figures["iip3_est_dbm"] == pytest.approx(-5.0, abs=0.05)


def test_iip3_worked_case():
    # 20.3 mV peak across 100 ohm is -26.86 dBm; -56.9 dBc then gives -3.2 dBm.
    assert iip3_from_hd3(-56.9, 0.0203) == pytest.approx(-26.86 + 28.45 - 4.771, abs=0.01)


def test_iip3_rises_with_lower_distortion_and_larger_input():
    assert iip3_from_hd3(-60, 0.02) - iip3_from_hd3(-50, 0.02) == pytest.approx(5, abs=1e-9)
    assert iip3_from_hd3(-50, 0.04) - iip3_from_hd3(-50, 0.02) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("hd3, peak", [(-50, 0.0), (-50, -0.01), (0.0, 0.02), (3.0, 0.02)])
def test_iip3_rejects_impossible_inputs(hd3, peak):
    with pytest.raises(RecordError):
        iip3_from_hd3(hd3, peak)


# DISTORTION OF EACH STAGE

def cascade_record(first, second, input_hd3=1e-4, periods=10):
    """Input with a small third harmonic, then two cubic stages whose own HD3 at their input level is given."""
    count = round(periods / (TONE * STEP))
    time = STEP * np.arange(count)
    omega = 2 * np.pi * TONE * time
    peak = 0.02
    source = peak * (np.sin(omega) + input_hd3 * np.sin(3 * omega))
    # y = g (x + c x^3) has HD3 = |c| A^2 / 4 at amplitude A, to first order in c.
    middle = 4 * (source - 4 * first / peak ** 2 * source ** 3)
    level = 4 * peak * (1 - 3 * first)        # fundamental of middle after its own compression
    output = 1.5 * (middle - 4 * second / level ** 2 * middle ** 3)
    return {"time": time,
            "v(inp)": 1.3 + source / 2, "v(inn)": 1.3 - source / 2,
            "x1p": 0.9 + middle / 2, "x1n": 0.9 - middle / 2,
            "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}


@pytest.mark.parametrize("first, second", [(10 ** (-60 / 20), 10 ** (-48 / 20)),
                                           (10 ** (-48 / 20), 10 ** (-60 / 20))])
def test_stage_split_names_the_stage_that_distorts(first, second):
    figures = stage_split(cascade_record(first, second))

    assert figures["in_hd3_dbc"] == pytest.approx(-80, abs=0.05)
    assert figures["stage1_gain_db"] == pytest.approx(20 * np.log10(4 * (1 - 3 * first)), abs=0.01)
    assert figures["stage2_gain_db"] == pytest.approx(20 * np.log10(1.5 * (1 - 3 * second)), abs=0.01)
    assert figures["stage1_hd3_dbc"] == pytest.approx(20 * np.log10(first), abs=0.15)
    assert figures["stage2_hd3_dbc"] == pytest.approx(20 * np.log10(second), abs=0.15)


def test_stage_split_adds_in_phase_terms():
    first = second = 10 ** (-60 / 20)
    figures = stage_split(cascade_record(first, second, input_hd3=1e-6))

    assert figures["out_hd3_dbc"] == pytest.approx(-60 + 20 * np.log10(2), abs=0.1)


def test_stage_split_needs_the_middle_node():
    record = cascade_record(1e-3, 1e-3)
    record["x1n"] = record["x1p"]
    with pytest.raises(RecordError, match="no fundamental at x1"):
        stage_split(record)


# RECORD LENGTH AND SAMPLING

def test_window_of_whole_periods():
    time = STEP * np.arange(40001)

    assert whole_periods(time, TONE) == (40000, 10)
    assert whole_periods(time[:-1], TONE) == (40000, 10)


@pytest.mark.parametrize("count", [40002, 39999, 38001, 21001])
def test_rejects_a_fraction_of_a_period(count):
    time = STEP * np.arange(count)
    with pytest.raises(RecordError, match="not a whole number"):
        whole_periods(time, TONE)


def test_rejects_a_record_shorter_than_a_period():
    time = STEP * np.arange(200)
    with pytest.raises(RecordError, match="less than one"):
        whole_periods(time, TONE)


def test_rejects_too_few_samples():
    with pytest.raises(RecordError, match="too short"):
        whole_periods(np.array([0.0, 5e-9]), TONE)


def test_rejects_sampling_below_the_third_harmonic():
    time = 2e-9 * np.arange(51)
    with pytest.raises(RecordError, match="cannot resolve harmonic 3"):
        harmonics(time, np.sin(2 * np.pi * TONE * time), TONE, orders=(1, 3))


def test_rejects_non_uniform_time():
    record = tone_record()
    record["time"][1000] += 0.3 * STEP
    with pytest.raises(RecordError, match="not uniform near sample 100[01]"):
        tone_figures(record)


def test_rejects_decreasing_time():
    record = tone_record()
    record["time"] = record["time"][::-1].copy()
    with pytest.raises(RecordError, match="not uniform"):
        tone_figures(record)


def test_rejects_nan_in_the_waveform():
    record = tone_record()
    record["v(outn)"][17] = np.nan
    with pytest.raises(RecordError, match="NaN"):
        tone_figures(record)


def test_rejects_a_silent_source():
    record = tone_record()
    record["v(inp)"] = np.zeros_like(record["time"])
    record["v(inn)"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError, match="no fundamental"):
        tone_figures(record)


# MALFORMED FILES

def test_clean_case_reads():
    record = read_record(CASES / "clean.txt")

    assert len(record["time"]) == 9
    assert record["v(outp)"][2] == pytest.approx(0.1)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty record file"),
    ("header_only.txt", "only 0 data rows"),
    ("missing_column.txt", r"missing column v\(inn\)"),
    ("nan.txt", r"NaN or infinite v\(outn\) in data row 4"),
    ("truncated_row.txt", "data row 6 has 3 values"),
    ("garbled.txt", "unreadable number"),
    ("absent.txt", "no such record file"),
])
def test_malformed_file_fails(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "absent.txt"])
def test_command_line_fails_without_figures(name):
    result = run_module(CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "spectrum:" in result.stderr


def test_record_not_a_whole_number_of_periods_fails_at_the_command_line(tmp_path):
    record = tone_record()
    for name in record:
        record[name] = record[name][:-37]
    result = run_module(write_record(tmp_path / "tone.txt", record))

    assert result.returncode != 0
    assert "not a whole number" in result.stderr
    assert "hd3_dbc" not in result.stdout
