"""Tests of the mixed-mode S-parameters, mu and the replica loop's margin."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vitrogain.twoport import (CURRENT_FILE, PINS, RUN_FILES, VOLTAGE_FILE, TwoPortError,
                               band_min, loop_at, mixed_mode, mu_factor, read_run,
                               stability_figures, tian_loop, unity_gain, wide_mu, worst_mu)

CASES = Path(__file__).parent / "cases" / "twoport"
ROOT = Path(__file__).parent.parent
PORT_FREQUENCIES = np.logspace(7, 11, 81)
LOOP_FREQUENCIES = np.logspace(3, 9, 301)

# PIN-LEVEL BENCH
# Each pin is driven through 50 ohm, as in the stability testbench, and the pin
# voltages come from a nodal solution of the network, independent of the module.
DRIVES = {
    "dm_in": {"inp": 1, "inn": -1},
    "dm_out": {"outp": 1, "outn": -1},
    "cm_in": {"inp": 1, "inn": 1},
    "cm_out": {"outp": 1, "outn": 1},
}


def pin_voltages(elements, drive):
    """Solve a resistive network with VCCSs; ("r", a, b, ohm), ("gm", out, control, siemens)."""
    nodes = ["inp", "inn", "outp", "outn"]
    for element in elements:
        nodes += [node for node in element[1:3] if node != "0" and node not in nodes]
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))

    for pin in ("inp", "inn", "outp", "outn"):
        conductance[index[pin], index[pin]] += 1 / 50
        current[index[pin]] += drive.get(pin, 0) / 50
    for kind, first, second, value in elements:
        if kind == "r":
            for node, other in ((first, second), (second, first)):
                if node != "0":
                    conductance[index[node], index[node]] += 1 / value
                    if other != "0":
                        conductance[index[node], index[other]] -= 1 / value
        else:
            conductance[index[first], index[second]] += value

    voltages = np.linalg.solve(conductance, current)
    return {f"v({pin})": voltages[index[pin]] for pin in ("inp", "inn", "outp", "outn")}


def port_runs(elements, frequency=PORT_FREQUENCIES):
    runs = {}
    for name, drive in DRIVES.items():
        voltages = pin_voltages(elements, drive)
        runs[name] = {"frequency": frequency}
        for pin, value in voltages.items():
            runs[name][pin] = np.full(len(frequency), value, dtype=complex)
    return runs


def halves(template):
    """The same single-ended network on the p and the n side."""
    elements = []
    for side in "pn":
        for kind, first, second, value in template:
            elements.append((kind, first.format(side), second.format(side), value))
    return elements


# Single-ended 6 dB pi attenuator for 50 ohm: shunt 150, series 37.5
ATTENUATOR = halves([("r", "in{}", "0", 150.0), ("r", "in{}", "out{}", 37.5),
                     ("r", "out{}", "0", 150.0)])

# Unilateral stage, 25 ohm shunt in and 37.5 ohm shunt out per pin, so S11 = -1/3
# and S22 = -1/7 per half, and mu = 1/|S22| = 7 (3 with the ports swapped). A
# 150 ohm resistor across the outputs lowers the differential S22 to -1/3 and mu_dm to 3.
STAGE = halves([("r", "in{}", "0", 25.0), ("r", "out{}", "0", 37.5),
                ("gm", "out{}", "in{}", 0.04)])
STAGE_DM_WORSE = STAGE + [("r", "outp", "outn", 150.0)]

# A centre tap at the input, 100 ohm from each pin to a node with -60 ohm to ground,
# gives each pin 20 ohm for DM and -100 ohm for CM. Then S11d = -3/7 and mu_dm = 7,
# while S11c = 3 and mu_cm = -7.
STAGE_CM_WORSE = STAGE + [("r", "inp", "tap", 100.0), ("r", "inn", "tap", 100.0),
                          ("r", "tap", "0", -60.0)]


def write_run(path, run, names):
    """Write a run in the layout of ngspice wrdata: a complex vector takes two columns under one name."""
    columns = [run["frequency"]]
    header = ["frequency"]
    for name in names:
        columns += [run[name].real, run[name].imag]
        header += [name, name]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(header), comments=" ")
    return path


# LOOP MODEL
# An amplifier of gain -G behind Z_A drives the return side of the probe, and the
# injected side is loaded by Z_B. Its loop gain is G Z_B/(Z_A + Z_B), while the
# voltage ratio alone is G + Z_A/Z_B and the current ratio alone (1 + G) Z_B/Z_A.
LOOP_DC = 1000.0
LOOP_POLE = 1e3
Z_RETURN = 1e3
Z_INJECTED = 9e3


def one_pole(frequency, dc, pole):
    return dc / (1 + 1j * frequency / pole)


def probe_runs(gain, z_return=Z_RETURN, z_injected=Z_INJECTED):
    """Nodal solution of the probe runs: unknowns V(return), V(injected), probe current."""
    v_return, v_injected, i_probe = [], [], []
    for g in gain:
        matrix = np.array([
            [1 / z_return, g / z_return, -1],
            [0, 1 / z_injected, 1],
            [-1, 1, 0],
        ], dtype=complex)
        voltage_run = np.linalg.solve(matrix, [0, 0, 1])
        current_run = np.linalg.solve(matrix, [1, 0, 0])
        v_return.append(voltage_run[0])
        v_injected.append(voltage_run[1])
        i_probe.append(current_run[2])
    return np.array(v_return), np.array(v_injected), np.array(i_probe)


def write_folder(folder, elements, gain):
    for name, run in port_runs(elements).items():
        write_run(folder / RUN_FILES[name], run, PINS)
    v_return, v_injected, i_probe = probe_runs(gain)
    write_run(folder / VOLTAGE_FILE,
              {"frequency": LOOP_FREQUENCIES, "v(vrep)": v_return, "v(vsns)": v_injected},
              ("v(vrep)", "v(vsns)"))
    write_run(folder / CURRENT_FILE, {"frequency": LOOP_FREQUENCIES, "vprobe#branch": i_probe},
              ("vprobe#branch",))
    return folder


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "vitrogain.twoport", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))


# MIXED-MODE S-PARAMETERS

def test_matched_attenuator():
    modes = mixed_mode(port_runs(ATTENUATOR))

    for mode in ("dm", "cm"):
        s = modes[mode]
        assert np.allclose(s["s11"], 0, atol=1e-12)
        assert np.allclose(s["s22"], 0, atol=1e-12)
        assert np.allclose(s["s21"], 0.5, atol=1e-12)
        assert np.allclose(s["s12"], 0.5, atol=1e-12)
        assert np.allclose(mu_factor(**s), 4)


def test_mode_references_are_100_and_25_ohm():
    across = mixed_mode(port_runs([("r", "inp", "inn", 100.0)]))
    shunt = mixed_mode(port_runs([("r", "inp", "0", 50.0), ("r", "inn", "0", 50.0)]))

    assert np.allclose(across["dm"]["s11"], 0, atol=1e-12)
    assert np.allclose(across["cm"]["s11"], 1, atol=1e-12)
    assert np.allclose(shunt["dm"]["s11"], 0, atol=1e-12)
    assert np.allclose(shunt["cm"]["s11"], 0, atol=1e-12)


def test_ports_of_a_unilateral_stage():
    modes = mixed_mode(port_runs(STAGE_DM_WORSE))

    assert np.allclose(modes["dm"]["s11"], -1 / 3)
    assert np.allclose(modes["cm"]["s11"], -1 / 3)
    assert np.allclose(modes["dm"]["s22"], -1 / 3)
    assert np.allclose(modes["cm"]["s22"], -1 / 7)
    assert np.allclose(modes["dm"]["s12"], 0, atol=1e-12)
    assert np.allclose(modes["cm"]["s21"], -2 * 0.04 / 3 * (37.5 * 50 / 87.5))
    assert np.allclose(modes["dm"]["s21"], -2 * 0.04 / 3 * (25 * 50 / 75))


# MU FACTOR

def test_mu_of_a_lossy_line_is_above_one():
    assert mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4)


def test_mu_below_one():
    assert mu_factor(0, 0.6, 2, 0) == pytest.approx(1 / 1.2)
    assert mu_factor(0.2, 0.6, 2, -0.1) < 1


def test_mu_sees_which_port_is_the_input():
    assert mu_factor(-1 / 3, 0, 2, -1 / 7) == pytest.approx(7)
    assert mu_factor(-1 / 7, 2, 0, -1 / 3) == pytest.approx(3)


def test_differential_mode_worse():
    modes = mixed_mode(port_runs(STAGE_DM_WORSE))
    mu_dm = band_min(PORT_FREQUENCIES, mu_factor(**modes["dm"]))
    mu_cm = band_min(PORT_FREQUENCIES, mu_factor(**modes["cm"]))

    assert mu_dm == pytest.approx(3)
    assert mu_cm == pytest.approx(7)
    assert worst_mu(mu_dm, mu_cm) == pytest.approx({"mu_min": 3, "mu_dm_min": 3, "mu_cm_min": 7})


def test_common_mode_worse():
    modes = mixed_mode(port_runs(STAGE_CM_WORSE))
    mu_dm = band_min(PORT_FREQUENCIES, mu_factor(**modes["dm"]))
    mu_cm = band_min(PORT_FREQUENCIES, mu_factor(**modes["cm"]))

    assert np.allclose(modes["dm"]["s11"], -3 / 7)
    assert np.allclose(modes["cm"]["s11"], 3)
    assert mu_dm == pytest.approx(7)
    assert mu_cm == pytest.approx(-7)
    assert worst_mu(mu_dm, mu_cm) == pytest.approx({"mu_min": -7, "mu_dm_min": 7, "mu_cm_min": -7})


@pytest.mark.parametrize("mu_dm, mu_cm, worst", [(1.2, 1.5, 1.2), (1.5, 1.2, 1.2)])
def test_worst_mu_in_either_order(mu_dm, mu_cm, worst):
    figures = worst_mu(mu_dm, mu_cm)

    assert figures == {"mu_min": worst, "mu_dm_min": mu_dm, "mu_cm_min": mu_cm}


@pytest.mark.parametrize("mu_dm, mu_cm", [([2.0, 1.5, 0.9, 1.2], [3.0, 3.0, 3.0, 3.0]),
                                          ([3.0, 3.0, 3.0, 3.0], [2.0, 1.5, 0.9, 1.2])])
def test_wide_mu_in_either_mode(mu_dm, mu_cm):
    frequency = np.array([10e6, 1e9, 30e9, 100e9])

    assert wide_mu(frequency, mu_dm, mu_cm) == {"mu_min_wide": 0.9, "mu_min_wide_hz": 30e9}


def test_wide_mu_sees_what_the_locked_band_leaves_out():
    frequency = np.array([5e6, 10e6, 1e9, 10e9, 40e9, 100e9])
    mu = np.array([0.5, 1.4, 1.3, 1.1, 1.05, 1.6])

    assert band_min(frequency, mu) == pytest.approx(1.1)
    assert wide_mu(frequency, mu, mu) == {"mu_min_wide": pytest.approx(1.05), "mu_min_wide_hz": 40e9}


def test_sweep_short_of_100_ghz_fails():
    with pytest.raises(TwoPortError, match="does not reach"):
        wide_mu(np.logspace(7, 10, 61), np.ones(61), np.ones(61))


def test_band_leaves_out_frequencies_outside():
    frequency = np.array([5e6, 10e6, 1e9, 10e9, 20e9])
    values = np.array([0.5, 1.4, 1.3, 1.6, 0.2])

    assert band_min(frequency, values) == pytest.approx(1.3)


# LOOP GAIN

def test_tian_against_set_forward_and_reverse_parts():
    gain = one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE)
    v_return, v_injected, i_probe = probe_runs(gain)
    loop = tian_loop(v_return, v_injected, i_probe)
    expected = gain * Z_INJECTED / (Z_RETURN + Z_INJECTED)

    assert np.allclose(loop, expected, rtol=1e-9)
    assert not np.allclose(-v_return / v_injected, expected, rtol=0.05)
    assert not np.allclose(-(1 + i_probe) / i_probe, expected, rtol=0.05)


def test_one_pole_loop():
    dc = 900.0
    loop = one_pole(LOOP_FREQUENCIES, dc, LOOP_POLE)
    ugf, margin = unity_gain(LOOP_FREQUENCIES, loop)

    assert ugf == pytest.approx(LOOP_POLE * math.sqrt(dc**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(dc**2 - 1))), abs=0.05)
    assert loop_at(LOOP_FREQUENCIES, loop, 1e3) == pytest.approx(dc / math.sqrt(2), rel=1e-6)


def test_two_pole_loop():
    # Poles at 10 kHz and 10 MHz, with the DC gain that puts |T| = 1 at 10 MHz:
    # |T| = T0 / (sqrt(1 + 1000^2) sqrt(2)), and the margin is 180 - atan(1000) - 45 deg.
    dc = math.sqrt(2 * (1 + 1000**2))
    loop = dc / ((1 + 1j * LOOP_FREQUENCIES / 1e4) * (1 + 1j * LOOP_FREQUENCIES / 1e7))
    ugf, margin = unity_gain(LOOP_FREQUENCIES, loop)

    assert ugf == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.05)


def test_first_fall_through_one():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    loop = np.array([10, 0.1, 10, 0.1], dtype=complex)
    ugf, margin = unity_gain(frequency, loop)

    assert ugf == pytest.approx(math.sqrt(1e3 * 1e4))
    assert margin == pytest.approx(180)


@pytest.mark.parametrize("dc, pole", [(0.5, LOOP_POLE), (1e9, LOOP_POLE)])
def test_loop_without_crossing_fails(dc, pole):
    with pytest.raises(TwoPortError, match="never falls through 1"):
        unity_gain(LOOP_FREQUENCIES, one_pole(LOOP_FREQUENCIES, dc, pole))


# COMMAND LINE

def test_command_line_prints_the_figures(tmp_path):
    write_folder(tmp_path, STAGE_DM_WORSE, one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE))
    result = run_module(tmp_path)

    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    dc = LOOP_DC * 0.9
    assert printed["mu_min"] == pytest.approx(3, rel=1e-6)
    assert printed["mu_dm_min"] == pytest.approx(3, rel=1e-6)
    assert printed["mu_cm_min"] == pytest.approx(7, rel=1e-6)
    assert printed["mu_min_wide"] == pytest.approx(3, rel=1e-6)
    assert printed["mu_min_wide_hz"] == pytest.approx(10e6, rel=1e-6)
    assert printed["cm_loop_1k"] == pytest.approx(dc / math.sqrt(2), rel=1e-5)
    assert printed["cm_ugf_hz"] == pytest.approx(LOOP_POLE * math.sqrt(dc**2 - 1), rel=1e-3)
    assert printed["cm_pm_deg"] == pytest.approx(
        180 - math.degrees(math.atan(math.sqrt(dc**2 - 1))), abs=0.05)


def test_command_line_fails_without_crossing(tmp_path):
    write_folder(tmp_path, ATTENUATOR, one_pole(LOOP_FREQUENCIES, 0.5, LOOP_POLE))
    result = run_module(tmp_path)

    assert result.returncode != 0
    assert "never falls through 1" in result.stderr
    assert result.stdout == ""


def test_command_line_fails_without_the_probe_current(tmp_path):
    write_folder(tmp_path, ATTENUATOR, one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE))
    text = (tmp_path / CURRENT_FILE).read_text().replace("vprobe#branch", "i(vprobe)")
    (tmp_path / CURRENT_FILE).write_text(text)
    result = run_module(tmp_path)

    assert result.returncode != 0
    assert r"missing vector vprobe#branch" in result.stderr
    assert result.stdout == ""


def test_command_line_fails_without_a_run(tmp_path):
    write_folder(tmp_path, ATTENUATOR, one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE))
    (tmp_path / RUN_FILES["cm_out"]).unlink()
    result = run_module(tmp_path)

    assert result.returncode != 0
    assert "no such run file" in result.stderr
    assert result.stdout == ""


def test_command_line_fails_on_a_short_sweep(tmp_path):
    write_folder(tmp_path, ATTENUATOR, one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE))
    for name, run in port_runs(ATTENUATOR, frequency=np.logspace(7, 10, 61)).items():
        write_run(tmp_path / RUN_FILES[name], run, PINS)
    result = run_module(tmp_path)

    assert result.returncode != 0
    assert "does not reach" in result.stderr
    assert result.stdout == ""


def test_runs_on_other_frequencies_fail(tmp_path):
    write_folder(tmp_path, ATTENUATOR, one_pole(LOOP_FREQUENCIES, LOOP_DC, LOOP_POLE))
    run = port_runs(ATTENUATOR, frequency=np.logspace(7, 10, 31))["dm_out"]
    write_run(tmp_path / RUN_FILES["dm_out"], run, PINS)

    with pytest.raises(TwoPortError, match="not on the frequencies"):
        stability_figures(tmp_path)


# MALFORMED FILES

def test_clean_case_reads():
    run = read_run(CASES / "clean.txt", PINS)

    assert run["v(outp)"][1] == pytest.approx(1.2 - 0.3j)
    assert run["v(inn)"][2] == pytest.approx(-0.5 - 0.01j)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty run file"),
    ("header_only.txt", "only 0 data rows"),
    ("missing_vector.txt", r"missing vector v\(outn\)"),
    ("real_vector.txt", r"v\(inp\) is not a complex vector"),
    ("nan.txt", r"NaN or infinite v\(outp\) in data row 2"),
    ("garbled.txt", "unreadable number"),
    ("frequency_order.txt", "frequency is not increasing"),
    ("absent.txt", "no such run file"),
])
def test_malformed_file_fails(name, message):
    with pytest.raises(TwoPortError, match=message):
        read_run(CASES / name, PINS)
