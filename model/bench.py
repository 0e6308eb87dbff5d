"""The model bench: simulates each stage alone, fits the model, and checks its gain on the whole amplifier."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import fit
from model.frontamp import (LOAD_FARADS, LOAD_OHMS, FrontAmp, ModelError, Stage1, Stage2, cascade,
                            iip3_dbm, p1db_dbm, peak_volts, sfdr_db, tone)
from vitrogain.spectrum import RecordError, read_record
from vitrogain.twoport import TwoPortError, read_run, same_frequencies
from vitrogain.wrdata import missing_names, read_named, read_table

GAIN_HZ = 100e6
NOISE_HZ = 400e6
TONE_HZ = 10e6
TONE_LEVELS = (0.05, 0.1, 0.2, 0.4)           # V peak differential at the drive
RAMP_SPAN = 0.1                               # V differential at the input pins
FIT_BAND = (10e6, 1e9)
COUPLING_BAND = (1e5, 1e8)
LOAD_BAND = (10e6, 2e9)
AIL_TABLE = (1e6, 1e10, 20)                   # Hz from, Hz to, points a decade
COMPRESSION_START_DBM = -40
COMPRESSION_PAST_P1DB = 3                     # dB
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")

STAGE1_PORTS = ("inp", "inn", "x1p", "x1n", "pb1")
STAGE1_NODES = ("inp", "inn", "x1p", "x1n", "pb1", "xs1.tail")
STAGE2_PORTS = ("x1p", "x1n", "outp", "outn", "pbl")
# The loads' gate nets, as Magic names them in the drawn stage and as the schematic does
LOAD_GATES = {"extracted": ("xs2.xl1_gate", "xs2.xl2_gate"), "schematic": ("xs2.xl1.gate", "xs2.xl2.gate")}
CELL_FILES = {"vg_stage1": "cells/vg_stage1.spice", "vg_stage2": "cells/vg_stage2.spice",
              "vg_ail": "cells/vg_ail.spice"}

# PARTS AT THE CORNER
# Resistors that no differential port tells apart, from the cells' own geometry.
PASSIVES = (
    ("rl", "vg_stage1", "xrl1"),
    ("rs", "vg_stage2", "xrs"),
    ("rt", "vg_stage2", "xrt1"),
    ("rd_half", "vg_stage2", "xrdp"),
    ("rb", "vg_stage2", "xrb1"),
    ("rg", "vg_ail", "xrg"),
)
# One copy of each device, at the stage's node voltages: drain, gate, source, bulk.
COPIES = (
    ("pair1", "vg_stage1", "xm1", ("x1n", "inp", "xs1.tail", "0")),
    ("bleed1", "vg_stage1", "xmb1", ("x1n", "pb1", "vdd", "vdd")),
    ("pair2", "vg_stage2", "xm3", ("outn", "xs2.g2p", "xs2.sp", "0")),
    ("load", "vg_ail", "xm", ("outp", "load_gate", "vdd", "vdd")),
    ("bleed2", "vg_stage2", "xmb1", ("outp", "pbl", "xs2.bsp", "vdd")),
)


# DECKS

def render(template, values):
    """The template with $NAME replaced; any $NAME left in capitals is an error."""
    text = template
    for name in sorted(values, key=len, reverse=True):
        text = text.replace(f"${name}", str(values[name]))
    left = re.findall(r"\$[A-Z][A-Z_]*\b", text)
    if left:
        raise ModelError(f"deck template leaves {left[0]} unset")
    return text


def run_deck(name, text, directory):
    """Run one deck with ngspice in the run folder; a non-zero exit or an error line fails it."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                    stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise ModelError(f"cannot run ngspice ({error.strerror})") from None
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR_LINE.search(line)]
    if errors:
        raise ModelError(f"{deck.name}: {errors[0]} (see {log})")


def template(root, name):
    return (root / "benches" / f"{name}.sp").read_text()


def device_line(root, cell, instance):
    """Nodes, model and parameters of one instance in a cell's schematic."""
    path = root / CELL_FILES[cell]
    for line in path.read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() == instance:
            models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
            if not models:
                break
            return tokens[1:models[0]], tokens[models[0]], tokens[models[0] + 1:]
    raise ModelError(f"{path}: no device {instance}")


def parts_deck(root, nodes, vdd):
    """Passives between a 1 V AC source and ground, and biased device copies with a drain current sense."""
    lines = ["Resistors and device copies of the front amplifier at the corner, for the model",
             ".include $SIGNOFF_HEADER", ".option sparse", "", "* PASSIVES"]
    for name, cell, instance in PASSIVES:
        terminals, model, parameters = device_line(root, cell, instance)
        pins = " ".join([f"p_{name}"] + ["0"] * (len(terminals) - 1))
        lines += [f"vp_{name} p_{name} 0 dc 0 ac 1", f"xp_{name} {pins} {model} {' '.join(parameters)}"]

    lines += ["", "* DEVICE COPIES",
              "* The drain source holds the drain and carries its current, which h_ turns into volts."]
    for name, cell, instance, terminals in COPIES:
        _, model, parameters = device_line(root, cell, instance)
        levels = [vdd if node == "vdd" else 0.0 if node == "0" else nodes[node] for node in terminals]
        lines += [f"vd_{name} d_{name} 0 dc {levels[0]:.6f} ac 0",
                  f"vg_{name} g_{name} 0 dc {levels[1]:.6f} ac 0",
                  f"vs_{name} s_{name} 0 dc {levels[2]:.6f}",
                  f"vb_{name} b_{name} 0 dc {levels[3]:.6f}",
                  f"x_{name} d_{name} g_{name} s_{name} b_{name} {model} {' '.join(parameters)}",
                  f"h_{name} n_{name} 0 vd_{name} 1"]

    names = [name for name, *_ in COPIES]
    lines += ["", ".control", "set num_threads=1", "", "* RESISTANCES AND TRANSCONDUCTANCES"]
    lines += [f"alter vg_{name} acmag=1" for name in names]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"let r_{name} = 1/real(-i(vp_{name}))" for name, *_ in PASSIVES]
    lines += [f"let gm_{name} = abs(i(vd_{name}))" for name in names]
    lines += ["print " + " ".join([f"r_{name}" for name, *_ in PASSIVES] + [f"gm_{name}" for name in names])
              + " > parts_ac.txt", "", "* OUTPUT CONDUCTANCES"]
    lines += [f"alter vg_{name} acmag=0" for name in names]
    lines += [f"alter vd_{name} acmag=1" for name in names]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"let gds_{name} = abs(i(vd_{name}))" for name in names]
    lines += ["print " + " ".join(f"gds_{name}" for name in names) + " > parts_gds.txt", "",
              "* DRAIN NOISE"]
    for name in names:
        lines += [f"noise v(n_{name}) vg_{name} lin 1 {NOISE_HZ:.6g} {NOISE_HZ:.6g} 1",
                  f"let noise_{name} = onoise_spectrum^2",
                  f"print noise_{name} > parts_noise_{name}.txt"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# SIMULATION OUTPUTS

def read_values(path, names):
    """'name = number' lines as ngspice's print writes them; every name must be there once."""
    values = read_named(path, "values", ModelError, names)
    return {name: values[name] for name in names}


def read_ports(directory, prefix, ports, inner=()):
    """Frequency, then port voltages and pin currents by run, and the runs with any inner voltages."""
    columns = ([f"v({port})" for port in ports] + [f"i(vs{port})" for port in ports]
               + [f"v({node})" for node in inner])
    runs = {port: read_run(directory / f"{prefix}_{port}.txt", columns) for port in ports}
    frequency = same_frequencies(runs)
    voltages = [[runs[run][f"v({port})"] for port in ports] for run in ports]
    currents = [[runs[run][f"i(vs{port})"] for port in ports] for run in ports]
    return frequency, voltages, currents, runs


def node_voltages(path, nodes):
    values = read_values(path, [f"v({node})" for node in nodes])
    return {node: values[f"v({node})"] for node in nodes}


def load_gates(netlist):
    """The loads' gate nets in whichever view of stage 2 the netlist holds."""
    text = Path(netlist).read_text().lower()
    start = text.find(".subckt vg_stage2 ")
    if start < 0:
        raise ModelError(f"{netlist}: no vg_stage2")
    body = text[start:text.find(".ends", start)]
    if re.search(r"\bxl1_gate\b", body):
        return LOAD_GATES["extracted"]
    if re.search(r"^xl1 ", body, re.MULTILINE):
        return LOAD_GATES["schematic"]
    raise ModelError(f"{netlist}: vg_stage2 has neither load gate net")


# STAGE FITS

def fit_stage1(frequency, voltages, currents):
    """Pair, feedback and load terms of the half stage, and the bleed's transconductance."""
    y = fit.port_admittance(voltages, currents, frequency)
    differential, common = fit.half_circuits(y, pairs=[(0, 1), (3, 2)], singles=[4])
    y11, y12 = differential[:, 0, 0], differential[:, 0, 1]
    y21, y22 = differential[:, 1, 0], differential[:, 1, 1]
    gm, _ = fit.conductance_capacitance(frequency, y21 - y12, FIT_BAND)
    feedback, c_feedback = fit.conductance_capacitance(frequency, -y12, FIT_BAND)
    _, c_in = fit.conductance_capacitance(frequency, y11 + y12, FIT_BAND)
    conductance, c_x1 = fit.conductance_capacitance(frequency, y22 + y12, FIT_BAND)
    gm_bleed = fit.real_mean(frequency, common[:, 1, 2], FIT_BAND)
    fit.positive(gm1=gm, feedback_conductance=feedback, x1_conductance=conductance,
                 x1_capacitance=c_x1, bleed1_gm=gm_bleed)
    return {"gm": gm, "rf": 1 / feedback, "c_feedback": c_feedback, "c_in": c_in,
            "conductance": conductance, "c_x1": c_x1, "gm_bleed": gm_bleed}


def fit_stage2(frequency, voltages, currents, runs, gates, r_gate):
    """Coupling, transconductance and load of the half stage, and the bleed's transconductance."""
    y = fit.port_admittance(voltages, currents, frequency)
    differential, common = fit.half_circuits(y, pairs=[(1, 0), (2, 3)], singles=[4])

    # FORWARD: x1 driven in antiphase through the drive resistors
    forward = {name: runs["x1n"][name] - runs["x1p"][name] for name in runs["x1n"] if name != "frequency"}
    v_x1 = (forward["v(x1n)"] - forward["v(x1p)"]) / 2
    i_x1 = (forward["i(vsx1n)"] - forward["i(vsx1p)"]) / 2
    v_gate = (forward["v(xs2.g2n)"] - forward["v(xs2.g2p)"]) / 2
    v_out = (forward["v(outp)"] - forward["v(outn)"]) / 2
    fit.finite("the forward run", v_x1, v_gate, v_out)
    if np.any(v_x1 == 0) or np.any(v_gate == 0):
        raise ModelError("the forward run does not reach stage 2's gates")
    coupling = fit.fit_coupling(frequency, v_gate / v_x1, i_x1 / v_x1, COUPLING_BAND)

    s = 2j * np.pi * frequency
    real_load = 1 / LOAD_OHMS + s * LOAD_FARADS
    transconductance = fit.real_mean(frequency, -v_out * (differential[:, 1, 1] + real_load) / v_gate,
                                     FIT_BAND)

    # BACKWARD: the outputs driven in antiphase
    backward = {name: runs["outp"][name] - runs["outn"][name] for name in runs["outp"] if name != "frequency"}
    v_out = (backward["v(outp)"] - backward["v(outn)"]) / 2
    v_load_gate = (backward[f"v({gates[0]})"] - backward[f"v({gates[1]})"]) / 2
    fit.finite("the backward run", v_out)
    if np.any(v_out == 0):
        raise ModelError("the backward run does not reach the outputs")
    load, g_rest, c_out = fit.fit_load(frequency, differential[:, 1, 1], v_load_gate / v_out, r_gate,
                                       LOAD_BAND)

    bleed_transconductance = fit.real_mean(frequency, common[:, 1, 2], FIT_BAND)
    return {"coupling": coupling, "transconductance": transconductance, "load": load,
            "g_rest": g_rest, "c_out": c_out, "bleed_transconductance": bleed_transconductance}


def ramp_transfer(path, operating_point):
    """Differential input and x1 voltages of the slow ramp, about the operating point."""
    record = read_ramp(path)
    x = record["v(inp)"] - record["v(inn)"] - (operating_point["inp"] - operating_point["inn"])
    y = record["v(x1p)"] - record["v(x1n)"] - (operating_point["x1p"] - operating_point["x1n"])
    return x, y


def read_ramp(path):
    header, data = read_table(path, "ramp", ModelError, min_rows=10)
    names = ("v(inp)", "v(inn)", "v(x1p)", "v(x1n)")
    missing = missing_names(header, names)
    if missing:
        raise ModelError(f"{path}: missing column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in names}


def tone_levels(directory):
    levels = []
    for level in TONE_LEVELS:
        record = read_record(directory / f"stage2_tone_{level:g}.txt",
                             ("v(x1p)", "v(x1n)", "v(outp)", "v(outn)"))
        levels.append(fit.harmonic_terms(record["time"], record["v(x1p)"] - record["v(x1n)"],
                                         record["v(outp)"] - record["v(outn)"], TONE_HZ))
    return levels


def transistor_gain(path):
    run = read_run(path, ("v(inp)", "v(inn)", "v(outp)", "v(outn)"))
    match = np.flatnonzero(np.isclose(run["frequency"], GAIN_HZ, rtol=1e-6))
    if not len(match):
        raise ModelError(f"{path}: no point at {GAIN_HZ:.4g} Hz")
    index = match[0]
    return ((run["v(outp)"][index] - run["v(outn)"][index])
            / (run["v(inp)"][index] - run["v(inn)"][index]))


# TABLES

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ail_rows(amplifier):
    low, high, per_decade = AIL_TABLE
    count = round(per_decade * math.log10(high / low)) + 1
    shorted = amplifier.without_gate_resistor()
    return [(frequency, fit.decibels(amplifier.pin_gain(frequency)),
             fit.decibels(shorted.pin_gain(frequency)))
            for frequency in np.logspace(math.log10(low), math.log10(high), count)]


def compression_rows(polynomial, p1db):
    rows = []
    last = math.ceil(p1db + COMPRESSION_PAST_P1DB)
    for dbm in range(COMPRESSION_START_DBM, last + 1):
        fundamental, third = tone(polynomial, peak_volts(dbm))
        rows.append((dbm, 2 * abs(fundamental), fit.decibels(third / fundamental)))
    return rows


# MODEL

def assemble(first, second, parts, temperature):
    """The model from the stage fits and the parts at the corner."""
    gds_pair1 = first["conductance"] - 1 / parts["r_rl"] - parts["gds_bleed1"]
    fit.positive(gds1=gds_pair1)
    stage1 = Stage1(gm=first["gm"], gds=gds_pair1, gds_bleed=parts["gds_bleed1"], rl=parts["r_rl"],
                    rf=first["rf"], c_in=first["c_in"], c_feedback=first["c_feedback"], c_x1=first["c_x1"],
                    gm_bleed=first["gm_bleed"],
                    gamma_pair=parts["gamma_pair1"], gamma_bleed=parts["gamma_bleed1"])

    rd = 2 * parts["r_rd_half"]
    g_bleed = second["g_rest"] - 2 / rd
    fit.positive(bleed2_conductance=g_bleed)
    degeneration = 1 / (1 / parts["r_rt"] + 2 / parts["r_rs"])
    stage2 = Stage2(gm=parts["gm_pair2"],
                    gmb=fit.body_gm(second["transconductance"], parts["gm_pair2"], degeneration),
                    rs=parts["r_rs"], rt=parts["r_rt"], load=second["load"], rd=rd, g_bleed=g_bleed,
                    c_out=second["c_out"], rb=parts["r_rb"],
                    gm_bleed=fit.bleed_gm(second["bleed_transconductance"], parts["r_rb"]),
                    gamma_pair=parts["gamma_pair2"], gamma_load=parts["gamma_load"],
                    gamma_bleed=parts["gamma_bleed2"])
    return FrontAmp(stage1, second["coupling"], stage2, temperature)


# BENCH

def signoff_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model runs under signoff")
    return {name: os.environ[name] for name in ENVIRONMENT}


def run(environment, root):
    directory = Path(environment["SIGNOFF_DIR"])
    temperature = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    gates = load_gates(environment["SIGNOFF_NETLIST"])
    values = {name: environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    values |= {"ROOT": root, "LOAD_GATE_P": gates[0], "LOAD_GATE_N": gates[1]}

    # STAGE 1
    run_deck("model_stage1", render(template(root, "model_stage1"), values), directory)
    stage1_nodes = node_voltages(directory / "stage1_op.txt", STAGE1_NODES)
    frequency, voltages, currents, _ = read_ports(directory, "stage1_y", STAGE1_PORTS)
    first = fit_stage1(frequency, voltages, currents)
    x, y = ramp_transfer(directory / "stage1_ramp.txt", stage1_nodes)
    curve1 = fit.fit_transfer(x, y, RAMP_SPAN)

    # DRIVE FOR STAGE 2
    # Stage 1's output resistance at 100 MHz with the source in place. How the x1
    # conductance splits between RL and the devices does not bear on it.
    provisional = Stage1(gm=first["gm"], gds=0.0, gds_bleed=0.0, rl=1 / first["conductance"],
                         rf=first["rf"], c_in=first["c_in"], c_feedback=first["c_feedback"],
                         c_x1=first["c_x1"])
    drive_ohms = provisional.output_impedance(2j * math.pi * GAIN_HZ).real
    fit.positive(stage1_output_resistance=drive_ohms)
    values |= {"DRIVE_OHMS": f"{drive_ohms:.4f}", "DRIVE_VOLTS": f"{stage1_nodes['x1p']:.6f}"}

    # STAGE 2
    run_deck("model_stage2", render(template(root, "model_stage2"), values), directory)
    stage2_nodes = node_voltages(directory / "stage2_op.txt",
                                 ("outp", "outn", "pbl", "xs2.g2p", "xs2.sp", gates[0], "xs2.bsp"))

    # PARTS
    nodes = stage1_nodes | stage2_nodes | {"load_gate": stage2_nodes[gates[0]]}
    run_deck("model_parts", render(parts_deck(root, nodes, vdd), values), directory)
    names = [f"r_{name}" for name, *_ in PASSIVES] + [f"gm_{name}" for name, *_ in COPIES]
    parts = read_values(directory / "parts_ac.txt", names)
    parts |= read_values(directory / "parts_gds.txt", [f"gds_{name}" for name, *_ in COPIES])
    for name, *_ in COPIES:
        density = read_values(directory / f"parts_noise_{name}.txt", [f"noise_{name}"])[f"noise_{name}"]
        parts[f"gamma_{name}"] = fit.channel_gamma(density, parts[f"gm_{name}"], temperature)
    for name, *_ in PASSIVES:
        fit.positive(**{name: parts[f"r_{name}"]})

    frequency, voltages, currents, runs = read_ports(directory, "stage2_y", STAGE2_PORTS,
                                                     ("xs2.g2p", "xs2.g2n") + gates)
    second = fit_stage2(frequency, voltages, currents, runs, gates, parts["r_rg"])

    # TONES INTO STAGE 2
    # started where the coupling is at rest, from the fitted coupling and drive
    s = 2j * math.pi * TONE_HZ
    coupling = second["coupling"]
    to_gate = coupling.transfer(s) / (1 + drive_ohms * coupling.admittance(s))
    phase = 90 - math.degrees(np.angle(to_gate))
    values |= {"DRIVE_PHASE": f"{phase:.4f}", "DRIVE_START": f"{math.sin(math.radians(phase)):.6f}",
               "TONE_LEVELS": " ".join(f"{level:g}" for level in TONE_LEVELS)}
    run_deck("model_tone", render(template(root, "model_tone"), values), directory)
    curve2 = fit.fit_harmonics(tone_levels(directory))

    amplifier = assemble(first, second, parts, temperature)

    # WHOLE AMPLIFIER
    run_deck("model_amp", render(template(root, "model_amp"), values), directory)
    measured = transistor_gain(directory / "amp_ac.txt")

    # FIGURES
    gain_db = fit.decibels(amplifier.pin_gain(GAIN_HZ))
    gain1, gain2 = amplifier.stage_gains(GAIN_HZ)
    whole = cascade(curve1.at_gain(abs(gain1)), curve2.at_gain(abs(gain2)))
    nf_db = amplifier.noise_figure_db(NOISE_HZ)
    iip3 = iip3_dbm(whole)
    p1db = p1db_dbm(whole)
    figures = {
        "gain_db": gain_db,
        "gain_transistor_db": fit.decibels(measured),
        "gain_err_db": abs(gain_db - fit.decibels(measured)),
        "stage1_gain_db": fit.decibels(gain1),
        "stage2_gain_db": fit.decibels(gain2),
        "nf_db": nf_db,
        "iip3_dbm": iip3,
        "p1db_dbm": p1db,
        "sfdr_db": sfdr_db(iip3, nf_db),
    }

    write_table(directory / "model_ail.txt", ("frequency", "gain_db", "gain_rg0_db"), ail_rows(amplifier))
    write_table(directory / "model_compression.txt", ("pin_dbm", "vout_ppd", "hd3_dbc"),
                compression_rows(whole, p1db))
    return figures, amplifier, (curve1, curve2), drive_ohms


def report(amplifier, curves, drive_ohms):
    """Fitted terms and noise shares, as lines without '=' so that signoff reads no figure from them."""
    first, coupling, second = amplifier.stage1, amplifier.coupling, amplifier.stage2
    load = second.load
    lines = [
        "Fitted terms, one half",
        f"  stage 1   gm1 {first.gm * 1e3:.2f} mS, gds1 {first.gds * 1e3:.3f} mS, bleed gds "
        f"{first.gds_bleed * 1e3:.3f} mS, RL {first.rl:.1f} ohm, Rf {first.rf:.1f} ohm",
        f"            Cin {first.c_in * 1e15:.0f} fF, Cf {first.c_feedback * 1e15:.0f} fF, Cx1 "
        f"{first.c_x1 * 1e15:.0f} fF, output {drive_ohms:.1f} ohm, x1 pole "
        f"{amplifier.x1_pole_hz() / 1e9:.2f} GHz",
        f"  coupling  Cc {coupling.cc * 1e12:.3f} pF, RG {coupling.rg / 1e3:.1f} kohm, Cg2 "
        f"{coupling.c_gate * 1e15:.0f} fF, corner {coupling.corner_hz() / 1e6:.2f} MHz",
        f"  stage 2   gm2 {second.gm * 1e3:.2f} mS, gmb2 {second.gmb * 1e3:.2f} mS, Rdeg "
        f"{second.degeneration():.1f} ohm, Gm2 {second.transconductance() * 1e3:.2f} mS",
        f"            RD {second.rd:.0f} ohm, bleed and pair {second.g_bleed * 1e3:.3f} mS, Cout "
        f"{second.c_out * 1e15:.0f} fF",
        f"  load      gm_p {load.gm * 1e3:.2f} mS, Cgg {load.c_gate * 1e15:.0f} fF, Rg {load.r_gate:.0f} ohm",
        f"  gamma     pair 1 {first.gamma_pair:.2f}, bleed 1 {first.gamma_bleed:.2f}, pair 2 "
        f"{second.gamma_pair:.2f}, load {second.gamma_load:.2f}, bleed 2 {second.gamma_bleed:.2f}",
        f"  cubics    stage 1 a1 {curves[0].a1:.3f}, a2 {curves[0].a2:.3g}, a3 {curves[0].a3:.3g}; "
        f"stage 2 a1 {curves[1].a1:.3f}, a2 {curves[1].a2:.3g}, a3 {curves[1].a3:.3g}",
        f"Output noise shares at {NOISE_HZ / 1e6:.0f} MHz",
    ]
    output = amplifier.noise_at_output(NOISE_HZ)
    total = sum(output.values())
    lines += [f"  {name:13s} {100 * value / total:6.1f} %" for name, value in output.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        figures, amplifier, curves, drive_ohms = run(signoff_environment(), Path.cwd())
        details = report(amplifier, curves, drive_ohms)
    except (ModelError, RecordError, TwoPortError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(details)


if __name__ == "__main__":
    main()
