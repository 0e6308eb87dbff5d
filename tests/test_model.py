"""Tests of the behavioural model, its fits and its bench's readers."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from model.frontamp import (BOLTZMANN, ActiveInductor, Coupling, FrontAmp, ModelError, Network, Polynomial,
                            Stage1, Stage2, cascade, iip3_dbm, noise_factor, output_noise, p1db_dbm,
                            peak_volts, power_dbm, sfdr_db, tone)
from vitrogain.spectrum import RecordError
from vitrogain.twoport import TwoPortError

CASES = Path(__file__).parent / "cases" / "model"
KT4 = 4 * BOLTZMANN * 300.15

# TYPICAL TERMS
# Close to the tt fit, so that the whole-amplifier checks run on a realistic case.
STAGE1 = Stage1(gm=60.7e-3, gds=1.0e-3, gds_bleed=0.26e-3, rl=156.0, rf=325.0, c_in=0.73e-12,
                c_feedback=0.11e-12, c_x1=0.48e-12, r_stopper=3.0, gm_bleed=13.7e-3,
                gamma_pair=2.3, gamma_bleed=1.0)
COUPLING = Coupling(cc=3.13e-12, rg=60e3, c_gate=0.32e-12, c_input=5e-15)
LOAD = ActiveInductor(gm=3.0e-3, c_gate=0.2e-12, r_gate=570.0)
STAGE2 = Stage2(gm=26e-3, gmb=5e-3, rs=415.0, rt=50.0, load=LOAD, rd=620.0, g_bleed=0.5e-3,
                c_out=0.41e-12, rb=100.0, gm_bleed=20e-3, gamma_pair=2.3, gamma_load=1.4, gamma_bleed=1.0)
AMPLIFIER = FrontAmp(STAGE1, COUPLING, STAGE2, temperature=27.0)


# DISTORTION KNOWN ANSWERS

def test_cascade_worked_by_hand():
    # (2, 0.1, -0.5) then (3, 0.2, -1):
    # c1 = 2 * 3 = 6, c2 = 0.1 * 3 + 0.2 * 4 = 1.1, c3 = -0.5 * 3 + 2 * 2 * 0.1 * 0.2 - 1 * 8 = -9.42
    whole = cascade(Polynomial(2, 0.1, -0.5), Polynomial(3, 0.2, -1))
    assert whole.a1 == pytest.approx(6)
    assert whole.a2 == pytest.approx(1.1)
    assert whole.a3 == pytest.approx(-9.42)


def test_cascade_order_matters():
    first, second = Polynomial(2, 0, -0.5), Polynomial(3, 0, -1)
    assert cascade(first, second).a3 == pytest.approx(-9.5)
    assert cascade(second, first).a3 == pytest.approx(-15.5)


def test_iip3_of_a_known_cubic():
    # A^2 = 4/3 * 10 / 1 V^2 into 100 ohm is 66.67 mW, 18.24 dBm
    assert iip3_dbm(Polynomial(10, 0, -1)) == pytest.approx(10 * math.log10(4 / 3 * 10 / 200 / 1e-3))
    assert iip3_dbm(Polynomial(10, 0, -1)) == pytest.approx(18.239, abs=1e-3)
    assert iip3_dbm(Polynomial(10, 0, -4)) == pytest.approx(18.239 - 10 * math.log10(4), abs=1e-3)


def test_p1db_sits_9_6_db_under_iip3():
    cubic = Polynomial(5, 0, -30)
    assert p1db_dbm(cubic) - iip3_dbm(cubic) == pytest.approx(10 * math.log10(1 - 10 ** -0.05), abs=1e-9)
    fundamental, _ = tone(cubic, peak_volts(p1db_dbm(cubic)))
    assert fundamental / (5 * peak_volts(p1db_dbm(cubic))) == pytest.approx(10 ** -0.05)


def test_expanding_cubic_has_no_p1db():
    with pytest.raises(ModelError, match="expands"):
        p1db_dbm(Polynomial(5, 0, 30))
    with pytest.raises(ModelError, match="no third-order term"):
        iip3_dbm(Polynomial(5, 0, 0))


def test_sfdr_over_one_gigahertz():
    # floor -174 + 90 + 6 = -78 dBm, so 2/3 of 74 dB
    assert sfdr_db(-4, 6) == pytest.approx(2 / 3 * 74)
    assert sfdr_db(-4, 6, bandwidth=1e8) == pytest.approx(2 / 3 * 84)


def test_power_and_peak_volts_invert():
    assert power_dbm(1.0) == pytest.approx(10 * math.log10(1 / 200 / 1e-3))
    assert peak_volts(power_dbm(0.3)) == pytest.approx(0.3)


# POLYNOMIAL FITS

def test_transfer_fit_recovers_a_cubic():
    x = np.linspace(-0.15, 0.15, 301)
    y = 5.4 * x + 0.2 * x ** 2 - 33 * x ** 3
    curve = fit.fit_transfer(x, y, 0.1)
    assert curve.a1 == pytest.approx(5.4, rel=1e-9)
    assert curve.a2 == pytest.approx(0.2, rel=1e-6)
    assert curve.a3 == pytest.approx(-33, rel=1e-9)


def test_transfer_fit_needs_both_sides():
    x = np.linspace(0, 0.15, 301)
    with pytest.raises(ModelError, match="both sides"):
        fit.fit_transfer(x, 5 * x, 0.1)
    with pytest.raises(ModelError, match="NaN"):
        fit.fit_transfer(np.array([0.0, np.nan]), np.array([0.0, 1.0]), 0.1)


def tone_levels(a1, a2, a3, a5=0.0, levels=(0.05, 0.1, 0.2, 0.4), delay=2e-9, phase=0.4):
    frequency = 10e6
    time = 200e-9 + 50e-12 * np.arange(2001)
    result = []
    for level in levels:
        x = level * np.cos(2 * np.pi * frequency * time + phase)
        late = level * np.cos(2 * np.pi * frequency * (time - delay) + phase)
        y = a1 * late + a2 * late ** 2 + a3 * late ** 3 + a5 * late ** 5 + 0.6
        result.append(fit.harmonic_terms(time, x, y, frequency))
    return result


def test_harmonic_fit_recovers_a_cubic():
    curve = fit.fit_harmonics(tone_levels(1.2, 0.01, -0.4))
    assert curve.a1 == pytest.approx(1.2, rel=1e-6)
    assert curve.a2 == pytest.approx(0.01, rel=1e-4)
    assert curve.a3 == pytest.approx(-0.4, rel=1e-6)


def test_harmonic_fit_keeps_a3_apart_from_a5():
    curve = fit.fit_harmonics(tone_levels(1.2, 0.0, -0.4, a5=-1.2))
    assert curve.a3 == pytest.approx(-0.4, rel=1e-6)


def test_harmonic_fit_keeps_the_sign_of_an_inverting_stage():
    curve = fit.fit_harmonics(tone_levels(-1.2, 0.0, 0.4))
    assert curve.a1 == pytest.approx(-1.2, rel=1e-6)
    assert curve.a3 == pytest.approx(0.4, rel=1e-6)


def test_harmonic_fit_needs_two_levels():
    with pytest.raises(ModelError, match="two tone levels"):
        fit.fit_harmonics(tone_levels(1.2, 0, -0.4, levels=(0.1, 0.1)))


# PORT ADMITTANCE

def test_port_admittance_behind_neighbours():
    frequency = np.array([1e7, 1e8])
    stage = np.array([[2e-3, -1e-3], [50e-3, 8e-3]], dtype=complex)
    neighbours = np.diag([20e-3, 2e-3 + 1e-4j])
    voltages, currents = [], []
    for port in range(2):
        injected = np.zeros(2)
        injected[port] = 1
        v = np.linalg.solve(stage + neighbours, injected)
        voltages.append([np.full(2, value) for value in v])
        currents.append([np.full(2, value) for value in stage @ v])
    y = fit.port_admittance(voltages, currents, frequency)
    assert np.allclose(y[0], stage, rtol=1e-9)
    assert np.allclose(y[1], stage, rtol=1e-9)


def test_port_admittance_rejects_runs_that_repeat():
    frequency = np.array([1e7])
    same = [np.array([1.0]), np.array([0.5])]
    with pytest.raises(ModelError, match="singular"):
        fit.port_admittance([same, same], [same, same], frequency)


def test_half_circuits_split_modes():
    differential = np.array([[3e-3, -1e-3], [60e-3, 10e-3]])
    common = np.array([[1e-3, -1e-3, 0], [2e-3, 9e-3, 13e-3], [0, 0, 1e-6]])
    # single-ended ports: inp, inn, x1p, x1n, pb1; x1n is the positive side of the second pair
    transform = np.zeros((5, 5))
    transform[0, 0], transform[1, 0], transform[0, 1], transform[1, 1] = 1, -1, 1, 1
    transform[3, 2], transform[2, 2], transform[3, 3], transform[2, 3] = 1, -1, 1, 1
    transform[4, 4] = 1
    mixed = np.zeros((5, 5))
    mixed[np.ix_([0, 2], [0, 2])] = differential
    mixed[np.ix_([1, 3, 4], [1, 3, 4])] = common
    single = transform @ mixed @ np.linalg.inv(transform)
    found_differential, found_common = fit.half_circuits(single, [(0, 1), (3, 2)], [4])
    assert np.allclose(found_differential, differential)
    assert np.allclose(found_common, common)


def test_conductance_capacitance():
    frequency = np.logspace(7, 9, 11)
    admittance = 3e-3 + 2j * np.pi * frequency * 0.5e-12
    g, c = fit.conductance_capacitance(frequency, admittance, (1e7, 1e9))
    assert g == pytest.approx(3e-3)
    assert c == pytest.approx(0.5e-12)
    with pytest.raises(ModelError, match="fewer than 2"):
        fit.conductance_capacitance(frequency, admittance, (2e9, 3e9))


# COUPLING AND LOAD FITS

def test_coupling_fit_recovers_its_terms():
    frequency = np.logspace(5, 8, 16)
    s = 2j * np.pi * frequency
    found = fit.fit_coupling(frequency, COUPLING.transfer(s), COUPLING.admittance(s), (1e5, 1e8))
    assert found.cc == pytest.approx(COUPLING.cc, rel=1e-6)
    assert found.rg == pytest.approx(COUPLING.rg, rel=1e-6)
    assert found.c_gate == pytest.approx(COUPLING.c_gate, rel=1e-6)
    assert found.c_input == pytest.approx(COUPLING.c_input, rel=1e-4)


def test_load_fit_recovers_its_terms():
    frequency = np.logspace(7, 9.3, 16)
    s = 2j * np.pi * frequency
    admittance = 1e-3 + s * 0.4e-12 + 1 / LOAD.impedance(s)
    ratio = 1 / (1 + s * LOAD.r_gate * LOAD.c_gate)
    load, g_rest, c_out = fit.fit_load(frequency, admittance, ratio, LOAD.r_gate, (1e7, 2e9))
    assert load.gm == pytest.approx(LOAD.gm, rel=1e-6)
    assert load.c_gate == pytest.approx(LOAD.c_gate, rel=1e-6)
    assert g_rest == pytest.approx(1e-3, rel=1e-6)
    assert c_out == pytest.approx(0.4e-12, rel=1e-6)


def test_load_fit_rejects_a_negative_conductance():
    frequency = np.logspace(7, 9.3, 16)
    s = 2j * np.pi * frequency
    admittance = -1e-3 + s * 0.4e-12 + 1 / LOAD.impedance(s)
    ratio = 1 / (1 + s * LOAD.r_gate * LOAD.c_gate)
    with pytest.raises(ModelError, match="output_conductance"):
        fit.fit_load(frequency, admittance, ratio, LOAD.r_gate, (1e7, 2e9))


# ACTIVE INDUCTOR

def test_active_inductor_at_dc_and_high_frequency():
    assert LOAD.impedance(0) == pytest.approx(1 / LOAD.gm)
    assert abs(LOAD.impedance(2j * np.pi * 1e15)) == pytest.approx(LOAD.r_gate, rel=1e-4)
    assert abs(LOAD.shorted().impedance(2j * np.pi * 1e9)) < abs(LOAD.impedance(2j * np.pi * 1e9))


# NOISE

def test_noise_factor_of_a_resistive_divider():
    # 50 ohm source, 50 ohm in series, 100 ohm across the output:
    # F = 1 + R1/Rs + (Rs + R1)^2/(Rs R2) = 1 + 1 + 2 = 4
    network = Network(("in", "out"))
    network.branch("in", None, 1 / 50)
    network.branch("in", "out", 1 / 50)
    network.branch("out", None, 1 / 100)
    sources = {"source": ("in", None, KT4 / 50), "series": ("in", "out", KT4 / 50),
               "shunt": ("out", None, KT4 / 100)}
    assert noise_factor(output_noise(network, sources, "out")) == pytest.approx(4)


def test_noise_factor_needs_source_noise():
    with pytest.raises(ModelError, match="no output noise"):
        noise_factor({"source": 0.0, "other": 1e-18})


def test_amplifier_noise_figure_is_plausible():
    shares = AMPLIFIER.noise_at_output(400e6)
    assert all(value >= 0 for value in shares.values())
    assert 3 < AMPLIFIER.noise_figure_db(400e6) < 8


# WHOLE AMPLIFIER

def test_pin_gain_is_the_chain_of_stage_gains():
    s = 2j * np.pi * 100e6
    chain = (STAGE1.gain(s, COUPLING.admittance(s)) * COUPLING.transfer(s) * STAGE2.gain(s))
    assert AMPLIFIER.pin_gain(100e6) == pytest.approx(chain, rel=1e-9)
    assert chain.real > 0


def test_stage_gains_multiply_to_the_pin_gain():
    first, second = AMPLIFIER.stage_gains(100e6)
    assert first * second == pytest.approx(AMPLIFIER.pin_gain(100e6))
    assert abs(first) > 4 and abs(second) < 2


def test_stage1_input_impedance_by_hand():
    # (Rf + RL)/(1 + gm RL) for a shunt-feedback stage with no device conductance
    stage = Stage1(gm=0.06, gds=0, gds_bleed=0, rl=156, rf=325, c_in=0, c_feedback=0, c_x1=0)
    assert stage.input_impedance(0, 0).real == pytest.approx(481 / (1 + 0.06 * 156))
    assert stage.gain(0, 0).real == pytest.approx(-(0.06 - 1 / 325) / (1 / 325 + 1 / 156))


def test_stage1_pole_by_hand():
    # Rf open, so x1 sees RL alone: 100 ohm and 1 pF put the pole at 1.59 GHz
    stage = Stage1(gm=0.06, gds=0, gds_bleed=0, rl=100, rf=1e12, c_in=0, c_feedback=0, c_x1=1e-12)
    assert stage.pole_hz(0) == pytest.approx(1 / (2 * math.pi * 100e-12), rel=1e-6)


def test_input_match_is_near_100_ohm():
    assert abs(AMPLIFIER.input_impedance(100e6) - 100) < 20


def test_gate_resistor_lifts_the_top_of_the_band():
    assert abs(AMPLIFIER.pin_gain(1.5e9)) > abs(AMPLIFIER.without_gate_resistor().pin_gain(1.5e9))


# NOISE AND TRANSCONDUCTANCE TERMS

def test_channel_gamma():
    assert fit.channel_gamma(KT4 * 2.0 * 0.05, 0.05, 27.0) == pytest.approx(2.0)
    with pytest.raises(ModelError, match="gm"):
        fit.channel_gamma(1e-21, -0.05, 27.0)


def test_body_gm_from_the_port_transconductance():
    transconductance = 26e-3 / (1 + 31e-3 * 40)
    assert fit.body_gm(transconductance, 26e-3, 40) == pytest.approx(5e-3)
    with pytest.raises(ModelError, match="exceeds"):
        fit.body_gm(26e-3, 20e-3, 40)


def test_bleed_gm_behind_its_source_resistor():
    assert fit.bleed_gm(20e-3 / (1 + 20e-3 * 100), 100) == pytest.approx(20e-3)
    with pytest.raises(ModelError, match="exceeds"):
        fit.bleed_gm(0.02, 100)


# SIMULATION OUTPUTS

def test_operating_point_read():
    nodes = bench.node_voltages(CASES / "op_clean.txt", bench.STAGE1_NODES)
    assert nodes["xs1.tail"] == pytest.approx(0.42039102457)
    assert nodes["pb1"] == pytest.approx(0.56949765775)


@pytest.mark.parametrize("case, message", [
    ("op_missing.txt", "missing v\\(xs1.tail\\)"),
    ("op_garbled.txt", "not a number"),
    ("op_nan.txt", "NaN"),
    ("op_empty.txt", "missing"),
    ("op_no_equals.txt", "expected 'name = number'"),
    ("absent.txt", "no such values file"),
])
def test_bad_operating_point_fails(case, message):
    with pytest.raises(ModelError, match=message):
        bench.node_voltages(CASES / case, bench.STAGE1_NODES)


def test_ramp_read_about_the_operating_point():
    operating_point = {"inp": 1.30, "inn": 1.31, "x1p": 1.35, "x1n": 1.26}
    x, y = bench.ramp_transfer(CASES / "ramp_clean.txt", operating_point)
    assert np.allclose(x, 0) and np.allclose(y, 0)


@pytest.mark.parametrize("case, message", [
    ("ramp_missing_column.txt", "missing column v\\(x1n\\)"),
    ("ramp_short.txt", "only 5 data rows"),
    ("ramp_truncated.txt", "truncated row"),
    ("absent.txt", "no such ramp file"),
])
def test_bad_ramp_fails(case, message):
    with pytest.raises(ModelError, match=message):
        bench.read_ramp(CASES / case)


def test_transistor_gain_read_at_100_mhz():
    gain = bench.transistor_gain(CASES / "amp_clean.txt")
    assert gain == pytest.approx(6 + 1.2j)


def test_transistor_gain_needs_100_mhz():
    with pytest.raises(ModelError, match="no point at 1e\\+08 Hz"):
        bench.transistor_gain(CASES / "amp_no_100m.txt")


@pytest.mark.parametrize("case, message", [
    ("port_run_garbled.txt", "unreadable number"),
    ("port_run_real.txt", "not a complex vector"),
])
def test_bad_port_run_fails(case, message):
    with pytest.raises(TwoPortError, match=message):
        bench.read_run(CASES / case, ("v(x1p)", "v(x1n)"))


def test_bad_tone_record_fails():
    with pytest.raises(RecordError, match="NaN"):
        bench.read_record(CASES / "tone_garbled.txt", ("v(x1p)", "v(x1n)", "v(outp)", "v(outn)"))


def test_missing_port_run_fails(tmp_path):
    with pytest.raises(TwoPortError, match="no such run file"):
        bench.read_ports(tmp_path, "stage1_y", bench.STAGE1_PORTS)


# DECKS

def test_render_fills_every_name():
    text = bench.render(".include $SIGNOFF_HEADER\n.param r=$DRIVE_OHMS\nalter i$port", {
        "SIGNOFF_HEADER": "/run/header.spice", "DRIVE_OHMS": 54.2})
    assert text == ".include /run/header.spice\n.param r=54.2\nalter i$port"
    with pytest.raises(ModelError, match="\\$DRIVE_OHMS unset"):
        bench.render(".param r=$DRIVE_OHMS", {})


def test_every_template_is_filled():
    root = Path(__file__).parent.parent
    values = {name: "x" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "ROOT", "DRIVE_OHMS",
                                      "DRIVE_VOLTS", "DRIVE_PHASE", "DRIVE_START", "TONE_LEVELS",
                                      "LOAD_GATE_P", "LOAD_GATE_N")}
    for name in ("model_stage1", "model_stage2", "model_tone", "model_amp"):
        bench.render(bench.template(root, name), values)


def test_parts_deck_copies_the_cells():
    root = Path(__file__).parent.parent
    nodes = {"x1n": 1.3, "x1p": 1.3, "inp": 1.3, "xs1.tail": 0.42, "pb1": 0.57, "outp": 0.6,
             "outn": 0.6, "xs2.g2p": 0.99, "xs2.sp": 0.13, "load_gate": 0.6, "pbl": 0.56, "xs2.bsp": 1.62}
    deck = bench.parts_deck(root, nodes, 1.8)
    assert "x_pair1 d_pair1 g_pair1 s_pair1 b_pair1 sky130_fd_pr__nfet_01v8 w=408 l=0.25" in deck
    assert "vs_pair1 s_pair1 0 dc 0.420000" in deck
    assert "xp_rg p_rg 0 0 sky130_fd_pr__res_high_po w=1.41 l=1.27" in deck


def test_load_gates_in_either_view(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt vg_stage2 x1p x1n outp outn vg2 pbl vrep vdd vss\n"
                         "X29 xl1_gate outp vss sky130_fd_pr__res_high_po_1p41 l=1.27\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vg_stage2 x1p x1n outp outn vg2 pbl vrep vdd vss\n"
                         "xl1 outp vdd vss vg_ail\n.ends\n")
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt vg_stage1 inp inn x1p x1n nb1ref pb1 vdd vss\n.ends\n")
    assert bench.load_gates(extracted) == ("xs2.xl1_gate", "xs2.xl2_gate")
    assert bench.load_gates(schematic) == ("xs2.xl1.gate", "xs2.xl2.gate")
    with pytest.raises(ModelError, match="no vg_stage2"):
        bench.load_gates(neither)


def test_missing_device_fails():
    with pytest.raises(ModelError, match="no device xm9"):
        bench.device_line(Path(__file__).parent.parent, "vg_stage1", "xm9")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main([])
    assert "SIGNOFF_DIR" in str(stop.value) and str(stop.value).startswith("model:")
