"""Tests of the noise figure and of the noise shares by contributor group."""

import math

import pytest

from vitrogain.noise import (NoiseFileError, device_path, group_shares, main, noise_figure_db,
                             read_contributions, run_temperature)

CASES = "tests/cases/noise"


def write(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return path


# KNOWN ANSWER
# Total 25e-18 V2/Hz, source 8e-18: F = 3.125, NF = 4.949 dB with the source at 290 K.
# At 85 C the source made 358.15/290 times its standard noise, so the excess
# 2.125 grows by that ratio: F = 3.624, NF = 5.592 dB. At -40 C it shrinks.

def test_noise_figure_known_answer():
    total, devices = read_contributions(f"{CASES}/two_sources.txt")
    assert total == pytest.approx(25e-18)
    shares = group_shares(total, devices)
    assert shares["source"] == pytest.approx(8 / 25)
    assert noise_figure_db(shares, 16.85) == pytest.approx(10 * math.log10(25 / 8), abs=1e-9)


@pytest.mark.parametrize("temperature, factor", [(85.0, 1 + 2.125 * 358.15 / 290),
                                                 (-40.0, 1 + 2.125 * 233.15 / 290)])
def test_noise_figure_refers_the_source_to_290_k(temperature, factor):
    total, devices = read_contributions(f"{CASES}/two_sources.txt")
    assert noise_figure_db(group_shares(total, devices), temperature) == pytest.approx(
        10 * math.log10(factor), abs=1e-9)


def test_run_temperature(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n.temp -40\n.end\n")
    assert run_temperature(tmp_path) == -40.0
    (tmp_path / "run.sp").write_text("deck\n.end\n")
    with pytest.raises(NoiseFileError, match="one .temp"):
        run_temperature(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(NoiseFileError, match="no deck"):
        run_temperature(tmp_path)


def test_command_line_reads_the_deck_temperature(tmp_path, capsys):
    (tmp_path / "noise_contributions.txt").write_text(open(f"{CASES}/two_sources.txt").read())
    (tmp_path / "run.sp").write_text("deck\n.temp 85\n.end\n")
    main([str(tmp_path / "noise_contributions.txt")])
    assert f"nf_400m_db = {10 * math.log10(1 + 2.125 * 358.15 / 290):.4f}" in capsys.readouterr().out


def test_groups_take_device_totals_only():
    total, devices = read_contributions(f"{CASES}/two_sources.txt")
    shares = group_shares(total, devices)
    assert shares["pair"] == pytest.approx(9 / 25)
    assert shares["Rf"] == pytest.approx(1 / 25)
    assert shares["Rg"] == pytest.approx(1 / 25)
    assert shares["stage 2"] == 0
    assert sum(shares.values()) == pytest.approx(19 / 25)


def test_extracted_devices_fall_to_their_stage():
    shares = group_shares(4.0, {"xc.xs1.x9": 1.0, "xc.xs1.xrf1": 1.0, "xc.xs2.x14": 1.0, "xc.xb.xmin": 1.0})
    assert shares["stage 1"] == pytest.approx(0.25)
    assert shares["Rf"] == pytest.approx(0.25)
    assert shares["stage 2"] == pytest.approx(0.25)
    assert shares["bias"] == pytest.approx(0.25)
    assert shares["other"] == 0


def test_device_paths():
    assert device_path("onoise.m.xdut.xs1.xm2.msky130_fd_pr__nfet_01v8") == "xs1.xm2"
    assert device_path("onoise_r.xdut.xs1.xrl1.rsky130_fd_pr__res_generic_po") == "xs1.xrl1"
    assert device_path("onoise_r.xdut.xs2.xl2.xrg.rbody") == "xs2.xl2.xrg"
    assert device_path("onoise_rsn") == "rsn"


# GARBLED INPUT

def test_missing_file(tmp_path):
    with pytest.raises(NoiseFileError, match="no such noise file"):
        read_contributions(tmp_path / "absent.txt")


def test_unparsed_line(tmp_path):
    with pytest.raises(NoiseFileError, match="unparsed line"):
        read_contributions(write(tmp_path, "onoise_spectrum = 1e-9\ngarbage\n"))


def test_unreadable_number(tmp_path):
    with pytest.raises(NoiseFileError, match="unreadable number"):
        read_contributions(write(tmp_path, "onoise_spectrum = 1e-9\nonoise_rsp = x\n"))


def test_missing_total(tmp_path):
    with pytest.raises(NoiseFileError, match="no total"):
        read_contributions(write(tmp_path, "onoise_rsp = 1e-9\n"))


def test_no_source_noise(tmp_path):
    total, devices = read_contributions(write(tmp_path, "onoise_spectrum = 1e-9\nonoise_r.xdut.xs1.xrf1.rsky130 = 1e-9\n"))
    with pytest.raises(NoiseFileError, match="no noise from the source"):
        noise_figure_db(group_shares(total, devices), 27.0)
