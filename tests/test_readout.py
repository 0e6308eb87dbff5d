"""Tests of the test-mode gain readout from the voltmeter's four readings."""

import math
from pathlib import Path

import pytest

from vitrogain.readout import (GAIN_RANGE_DB, SHIFT_RANGE_V, ReadoutError, check_gain, check_rounding,
                               check_shifts, detector_gain, gain_db, gain_error_db, main,
                               measured_gain_db, quantise, read_readings, rounding_bound_db)

CASES = Path(__file__).parent / "cases" / "readout"

# KNOWN ANSWER
# nominal.txt holds shifts of 0.2 mV in and 0.45 mV out, a ratio of 2.25, so the
# detector gain is 4 x 1.5 = 6 against an AC gain of 6 (15.56 dB).


def test_known_gain():
    assert detector_gain(1.2e-3, 1.0e-3, 1.2e-3, -0.05e-3) == pytest.approx(10.0, rel=1e-12)
    assert gain_db(1.2e-3, 1.0e-3, 1.2e-3, -0.05e-3) == pytest.approx(20.0, abs=1e-9)


def test_factor_of_two_in_output_shift():
    # Twice the output shift reads sqrt(2) more gain, 3.01 dB.
    assert gain_db(0.0, -0.2e-3, 0.0, -2.5e-3) - gain_db(0.0, -0.2e-3, 0.0, -1.25e-3) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


def test_file_known_answer():
    values = read_readings(CASES / "nominal.txt")
    assert measured_gain_db(values) == pytest.approx(20 * math.log10(6), abs=1e-9)
    assert gain_error_db(values) == pytest.approx(0.0, abs=1e-9)
    values["gain_ac"] = 3.0
    assert gain_error_db(values) == pytest.approx(20 * math.log10(2), abs=1e-9)
    values["gain_ac"] = 12.0
    assert gain_error_db(values) == pytest.approx(20 * math.log10(2), abs=1e-9)


# SIGN AND ORDER

def test_swapped_input_readings_rejected():
    with pytest.raises(ReadoutError, match="input shift"):
        detector_gain(1.0e-3, 1.2e-3, 1.2e-3, -0.05e-3)


def test_swapped_output_readings_rejected():
    with pytest.raises(ReadoutError, match="output shift"):
        detector_gain(1.2e-3, 1.0e-3, -0.05e-3, 1.2e-3)


def test_input_and_output_swapped_reads_inverse_gain():
    assert detector_gain(1.2e-3, -0.05e-3, 1.2e-3, 1.0e-3) == pytest.approx(1.6, rel=1e-12)


def test_zero_shift_rejected():
    with pytest.raises(ReadoutError):
        detector_gain(1.0e-3, 1.0e-3, 1.2e-3, -0.05e-3)


# METER RESOLUTION

def test_quantise():
    assert quantise(12.4e-6, 10e-6) == pytest.approx(10e-6)
    assert quantise(-15.1e-6, 10e-6) == pytest.approx(-20e-6)
    assert quantise(3.3e-6, None) == 3.3e-6
    with pytest.raises(ReadoutError):
        quantise(1e-3, -1e-5)


def test_resolution_changes_gain():
    # 0.204 mV and 1.246 mV of shift read 0.2 mV and 1.25 mV on a 10 uV meter.
    exact = detector_gain(0.0, -0.204e-3, 0.0, -1.246e-3)
    assert exact != pytest.approx(10.0, rel=1e-3)
    assert detector_gain(0.0, -0.204e-3, 0.0, -1.246e-3, resolution=10e-6) == pytest.approx(10.0, rel=1e-9)


def test_shift_lost_in_resolution_rejected():
    with pytest.raises(ReadoutError):
        detector_gain(0.0, -3e-6, 0.0, -1.25e-3, resolution=10e-6)


# BAD FILES

@pytest.mark.parametrize("name", ["missing_dout.txt", "garbled.txt", "no_equals.txt", "nan.txt",
                                  "empty.txt", "absent.txt"])
def test_bad_file_rejected(name):
    with pytest.raises(ReadoutError):
        read_readings(CASES / name)


def test_non_positive_ac_gain_rejected():
    values = read_readings(CASES / "nominal.txt")
    values["gain_ac"] = 0.0
    with pytest.raises(ReadoutError):
        gain_error_db(values)


# SQUARE-LAW RANGE

def test_shifts_inside_range_pass():
    check_shifts(0.0, -60e-6, 0.0, -1.35e-3)
    check_shifts(0.0, -1.35e-3, 0.0, -60e-6)


@pytest.mark.parametrize("readings, side", [
    ((0.0, -40e-6, 0.0, -0.5e-3), "input"),
    ((0.0, -0.5e-3, 0.0, -40e-6), "output"),
    ((0.0, -1.5e-3, 0.0, -0.5e-3), "input"),
    ((0.0, -0.5e-3, 0.0, -1.5e-3), "output"),
])
def test_shift_outside_range_rejected(readings, side):
    with pytest.raises(ReadoutError, match=f"{side} shift .* square-law range"):
        check_shifts(*readings)


def test_shift_range_applies_after_rounding():
    # 54 uV reads 50 uV on a 10 uV meter and stays in; 44 uV reads 40 uV and is refused.
    check_shifts(0.0, -54e-6, 0.0, -0.5e-3, resolution=10e-6)
    with pytest.raises(ReadoutError, match="input shift"):
        check_shifts(0.0, -44e-6, 0.0, -0.5e-3, resolution=10e-6)


def test_shift_range_is_the_datasheet_one():
    low, high = SHIFT_RANGE_V
    assert low == pytest.approx(50e-6) and high == pytest.approx(1.4e-3)


# GAIN RANGE

def test_gain_inside_range_passes():
    check_gain(GAIN_RANGE_DB[0])
    check_gain(GAIN_RANGE_DB[1])
    check_gain(16.0)


@pytest.mark.parametrize("value_db", [GAIN_RANGE_DB[0] - 0.01, GAIN_RANGE_DB[1] + 0.01, 0.0, 30.0])
def test_gain_outside_range_rejected(value_db):
    with pytest.raises(ReadoutError, match="outside"):
        check_gain(value_db)


def test_readings_in_wrong_order_rejected():
    # Input and output readings swapped read 4 / 1.5 = 16/6 (8.5 dB).
    values = {"din0": 1.2e-3, "din": 0.75e-3, "dout0": 1.2e-3, "dout": 1.0e-3, "gain_ac": 6.0}
    assert gain_db(*(values[name] for name in ("din0", "din", "dout0", "dout"))) == pytest.approx(
        20 * math.log10(16 / 6), abs=1e-9)
    with pytest.raises(ReadoutError, match="outside"):
        measured_gain_db(values)


def test_gain_far_above_range_rejected():
    # 0.2 mV in and 1.25 mV out read a gain of 10 (20 dB), above any corner.
    values = {"din0": 1.2e-3, "din": 1.0e-3, "dout0": 1.2e-3, "dout": -0.05e-3, "gain_ac": 10.0}
    with pytest.raises(ReadoutError, match="gain 20.00 dB is outside"):
        measured_gain_db(values)


# COMMAND LINE

def test_command_line_prints_error(capsys):
    assert main([str(CASES / "nominal.txt")]) == 0
    out = capsys.readouterr().out
    assert "gain_err_db = 0.0000" in out
    assert "gain_det_db = 15.5630" in out


def test_command_line_rejects_out_of_range(tmp_path, capsys):
    path = tmp_path / "readings.txt"
    path.write_text((CASES / "nominal.txt").read_text().replace("din = 1.0e-3", "din = 1.17e-3"))
    assert main([str(path)]) == 1
    out = capsys.readouterr()
    assert "gain_err_db" not in out.out
    assert "square-law range" in out.err


def test_command_line_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "readings.txt").write_text((CASES / "nominal.txt").read_text().replace("gain_ac = 6", "gain_ac = 3"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "gain_err_db = 6.0206" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled.txt", "absent.txt"])
def test_command_line_fails_on_bad_file(name, capsys):
    assert main([str(CASES / name)]) == 1
    out = capsys.readouterr()
    assert "gain_err_db" not in out.out
    assert "readout:" in out.err


# METER ROUNDING
# 100 uV in and 250 uV out on a 10 uV meter: the gain can move by
# 10 log((260 x 110)/(240 x 90))/2 = 0.61 dB. 50 uV and 125 uV give 1.23 dB.

def test_rounding_bound_known_answer():
    assert rounding_bound_db(100e-6, 250e-6, 10e-6) == pytest.approx(
        10 * math.log10(260 * 110 / (240 * 90)) / 2, abs=1e-9)
    assert rounding_bound_db(250e-6, 100e-6, 10e-6) == pytest.approx(
        rounding_bound_db(100e-6, 250e-6, 10e-6), abs=1e-12)
    assert rounding_bound_db(100e-6, 250e-6, None) == 0.0
    assert rounding_bound_db(10e-6, 250e-6, 10e-6) == math.inf


def test_rounding_inside_tolerance_passes():
    check_rounding(0.0, -100e-6, 0.0, -250e-6, 10e-6)


@pytest.mark.parametrize("readings", [(0.0, -50e-6, 0.0, -125e-6), (0.0, -125e-6, 0.0, -50e-6)])
def test_rounding_beyond_tolerance_rejected(readings):
    with pytest.raises(ReadoutError, match="finer meter"):
        check_rounding(*readings, 10e-6)
    check_rounding(*readings, 1e-6)
