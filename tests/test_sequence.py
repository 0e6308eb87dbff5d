"""Tests of the sequence transient's gain error and of the detector's settling."""

import math
from pathlib import Path

import numpy as np
import pytest

from vitrogain.readout import ReadoutError
from vitrogain.sequence import (main, read_waveforms, sequence_figures, settling_figures, settling_time,
                                tone_gain, window_averages)

CASES = Path(__file__).parent / "cases" / "sequence"
STEP = 10e-9


def record(gain=6.0, start=0.0, stop=6e-6, offset=0.0):
    time = np.arange(0, stop, STEP)
    vin = 0.02 * np.sin(2 * np.pi * 10e6 * time + 0.3) + offset
    vout = gain * 0.02 * np.sin(2 * np.pi * 10e6 * time + 0.3 + 2.0) + 0.05 * np.sin(2 * np.pi * 30e6 * time)
    return time, vin, vout


def write_run(folder, gain=6.0, shifts=(0.2e-3, 0.45e-3)):
    time, vin, vout = record(gain)
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vin, vout))
    (folder / "sequence.txt").write_text("time vin vout\n" + rows + "\n")
    (folder / "readings.txt").write_text(
        f"din0 = 0\ndin = {-shifts[0]}\ndout0 = 0\ndout = {-shifts[1]}\n"
        "din_from = 2.003e-6\ndin_to = 4.003e-6\n")


# TONE GAIN

def test_tone_gain_known_answer():
    time, vin, vout = record(gain=6.0)
    assert tone_gain(time, vin, vout, 2.003e-6, 4.003e-6) == pytest.approx(6.0, rel=1e-6)


def test_tone_gain_ignores_offset_and_third_harmonic():
    time, vin, vout = record(gain=3.0)
    vin = vin + 0.4
    assert tone_gain(time, vin, vout, 1.0e-6, 3.5e-6) == pytest.approx(3.0, rel=1e-6)


def test_tone_gain_is_output_over_input():
    time, vin, vout = record(gain=4.0)
    assert tone_gain(time, vout, vin, 1e-6, 3e-6) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(3e-6, 2e-6), (1e-6, 1.05e-6)])
def test_short_or_reversed_window_rejected(start, stop):
    time, vin, vout = record()
    with pytest.raises(ReadoutError):
        tone_gain(time, vin, vout, start, stop)


def test_silent_input_rejected():
    time, _, vout = record()
    with pytest.raises(ReadoutError, match="no tone"):
        tone_gain(time, np.zeros_like(time), vout, 1e-6, 3e-6)


# RUN FOLDER

def test_run_folder_known_answer(tmp_path):
    write_run(tmp_path, gain=6.0)
    figures = sequence_figures(tmp_path)
    assert figures["gain_tone_db"] == pytest.approx(20 * math.log10(6), abs=1e-5)
    assert figures["gain_det_db"] == pytest.approx(20 * math.log10(6), abs=1e-9)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=1e-5)


def test_run_folder_gain_error(tmp_path):
    write_run(tmp_path, gain=7.5)
    assert sequence_figures(tmp_path)["gain_err_db"] == pytest.approx(20 * math.log10(7.5 / 6), abs=1e-5)


def test_run_folder_refuses_shift_out_of_range(tmp_path):
    write_run(tmp_path, shifts=(0.2e-3, 1.6e-3))
    with pytest.raises(ReadoutError, match="square-law"):
        sequence_figures(tmp_path)


def test_missing_window_rejected(tmp_path):
    write_run(tmp_path)
    (tmp_path / "readings.txt").write_text((CASES / "no_window_end.txt").read_text())
    with pytest.raises(ReadoutError, match="din_to"):
        sequence_figures(tmp_path)


@pytest.mark.parametrize("name", ["garbled.txt", "no_vout.txt", "absent.txt"])
def test_bad_waveform_rejected(name):
    with pytest.raises(ReadoutError):
        read_waveforms(CASES / name)


def test_command_line(tmp_path, capsys):
    write_run(tmp_path, gain=6.0)
    assert main([str(tmp_path), "--resolution", "10e-6"]) == 0
    assert "gain_err_db = 0.0000" in capsys.readouterr().out
    (tmp_path / "sequence.txt").write_text("time vin vout\n")
    assert main([str(tmp_path)]) == 1
    assert "sequence:" in capsys.readouterr().err


# SETTLING
# A reading that starts t after a step of 100 uV decaying with tau = 1 us averages
# 100 uV e^(-t/tau) (tau/2 us)(1 - e^(-2)) over its 2 us, which falls to 10 uV at
# t = tau ln(10 (1 - e^(-2)) / 2) = 1.4619 us.

def step_record(tau=1e-6, step=2e-9, length=20e-6, change_at=5e-6, amplitude=100e-6):
    time = np.arange(0, length, step)
    meter = np.where(time < change_at, 0.0, 250e-6 + amplitude * np.exp(-(time - change_at) / tau))
    return time, meter


def test_settling_known_answer():
    time, meter = step_record()
    starts, averages = window_averages(time, meter)
    settle = settling_time(starts, averages, 5e-6, 15e-6, 250e-6)
    assert settle == pytest.approx(1e-6 * math.log(10 * (1 - math.exp(-2)) / 2), abs=4e-9)


def test_settling_scales_with_tau():
    short = settling_time(*window_averages(*step_record(tau=0.5e-6)), 5e-6, 15e-6, 250e-6)
    long = settling_time(*window_averages(*step_record(tau=1e-6)), 5e-6, 15e-6, 250e-6)
    assert long > short > 0


def test_unsettled_reading_rejected():
    time, meter = step_record(tau=5e-6)
    starts, averages = window_averages(time, meter)
    with pytest.raises(ReadoutError, match="not settled"):
        settling_time(starts, averages, 5e-6, 9e-6, 250e-6)


def test_reading_before_change_rejected():
    starts, averages = window_averages(*step_record())
    with pytest.raises(ReadoutError, match="before its change"):
        settling_time(starts, averages, 5e-6, 4e-6, 250e-6)


def test_non_uniform_waveform_rejected():
    time, meter = step_record()
    time[10] += 1e-9
    with pytest.raises(ReadoutError, match="uniform"):
        window_averages(time, meter)


def test_settling_needs_every_event(tmp_path):
    write_run(tmp_path)
    (tmp_path / "events.txt").write_text("entry = 1e-6\ntone_on = 3e-6\n")
    with pytest.raises(ReadoutError, match="missing din0_at, din_at, select"):
        settling_figures(tmp_path)
