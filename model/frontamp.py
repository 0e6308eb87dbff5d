"""Behavioural model of the front amplifier: a half circuit for gain and noise, cubics for distortion."""

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0                            # each half of the 100 ohm source
LOAD_OHMS = 500.0                             # each half of the 1 kohm load
LOAD_FARADS = 150e-15                         # each side
INPUT_OHMS = 100.0                            # differential reference of the input power
NOISE_FLOOR_DBM_HZ = -174.0                   # kT at 290 K
REFERENCE_K = 290.0                           # the source's temperature in the noise figure
NODES = ("in", "x1", "g2", "out")


class ModelError(ValueError):
    pass


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


# HALF-CIRCUIT NETWORK

class Network:
    """Nodal admittance matrix of a half circuit, with ground as reference."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def branch(self, first, second, admittance):
        """An admittance from first to second, or to ground when second is None."""
        i = self.index[first]
        self.matrix[i, i] += admittance
        if second is not None:
            j = self.index[second]
            self.matrix[j, j] += admittance
            self.matrix[i, j] -= admittance
            self.matrix[j, i] -= admittance

    def transconductance(self, output, control, gm):
        """A current gm v(control) drawn from output to ground."""
        self.matrix[self.index[output], self.index[control]] += gm

    def solve(self, injected):
        """Node voltages for currents injected into nodes, given as {node: current}."""
        currents = np.zeros(len(self.index), dtype=complex)
        for node, current in injected.items():
            currents[self.index[node]] += current
        try:
            voltages = np.linalg.solve(self.matrix, currents)
        except np.linalg.LinAlgError:
            raise ModelError("the half circuit is singular") from None
        if not np.all(np.isfinite(voltages)):
            raise ModelError("the half circuit gives a NaN or infinite voltage")
        return {name: voltages[number] for name, number in self.index.items()}


# STAGE 1

@dataclass(frozen=True)
class Stage1:
    """Shunt-feedback NMOS pair, one half, from the input pin to x1."""
    gm: float                                 # pair
    gds: float                                # pair
    gds_bleed: float
    rl: float
    rf: float
    c_in: float                               # input to ground
    c_feedback: float                         # input to x1, beside Rf
    c_x1: float                               # x1 to ground, the stage's own
    r_stopper: float = 0.0
    gm_bleed: float = 0.0
    gamma_pair: float = 1.0
    gamma_bleed: float = 1.0

    def conductance(self):
        return 1 / self.rl + self.gds + self.gds_bleed

    def admittance(self, s):
        feedback = 1 / self.rf + s * self.c_feedback
        return np.array([[feedback + s * self.c_in, -feedback],
                         [self.gm - feedback, feedback + self.conductance() + s * self.c_x1]])

    def gain(self, s, load):
        """v(x1)/v(in) with the admittance load on x1."""
        y = self.admittance(s)
        return -y[1, 0] / (y[1, 1] + load)

    def input_impedance(self, s, load):
        y = self.admittance(s)
        return 1 / (y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + load))

    def output_impedance(self, s, source_ohms=SOURCE_OHMS):
        y = self.admittance(s)
        return 1 / (y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + 1 / source_ohms))

    def pole_hz(self, load_farads, source_ohms=SOURCE_OHMS):
        """The x1 pole: x1's resistance with the source in place, against its capacitance."""
        resistance = self.output_impedance(0, source_ohms).real
        return 1 / (2 * math.pi * resistance * (self.c_x1 + self.c_feedback + load_farads))


# COUPLING

@dataclass(frozen=True)
class Coupling:
    """Cc into RG, with stage 2's gate capacitance behind it and the plates' own capacitance on x1."""
    cc: float
    rg: float
    c_gate: float
    c_input: float = 0.0

    def transfer(self, s):
        """v(g2)/v(x1)."""
        return s * self.cc * self.rg / (1 + s * self.rg * (self.cc + self.c_gate))

    def admittance(self, s):
        return s * self.c_input + s * self.cc * (1 - self.transfer(s))

    def corner_hz(self):
        return 1 / (2 * math.pi * self.rg * (self.cc + self.c_gate))


# STAGE 2

@dataclass(frozen=True)
class ActiveInductor:
    """Diode-connected PMOS whose gate is reached through Rg, with Cgg from gate to supply."""
    gm: float
    c_gate: float
    r_gate: float

    def impedance(self, s):
        return (1 + s * self.r_gate * self.c_gate) / (self.gm + s * self.c_gate)

    def shorted(self):
        return replace(self, r_gate=0.0)


@dataclass(frozen=True)
class Stage2:
    """Degenerated NMOS pair into active-inductor loads, one half, from g2 to the output."""
    gm: float                                 # pair
    gmb: float                                # pair, body
    rs: float                                 # between the sources
    rt: float                                 # each source to vss
    load: ActiveInductor
    rd: float                                 # across the outputs
    g_bleed: float                            # bleed and pair output conductance
    c_out: float
    rb: float = 0.0
    gm_bleed: float = 0.0
    gamma_pair: float = 1.0
    gamma_load: float = 1.0
    gamma_bleed: float = 1.0

    def degeneration(self):
        return parallel(self.rt, self.rs / 2)

    def transconductance(self):
        return self.gm / (1 + (self.gm + self.gmb) * self.degeneration())

    def bleed_transconductance(self):
        return self.gm_bleed / (1 + self.gm_bleed * self.rb)

    def output_admittance(self, s):
        """The stage's own: load, RD's half, bleed and output capacitance."""
        return 1 / self.load.impedance(s) + 2 / self.rd + self.g_bleed + s * self.c_out

    def gain(self, s):
        """v(out)/v(g2) into the real load."""
        return -self.transconductance() / (self.output_admittance(s) + 1 / LOAD_OHMS + s * LOAD_FARADS)


# WHOLE AMPLIFIER

@dataclass(frozen=True)
class FrontAmp:
    stage1: Stage1
    coupling: Coupling
    stage2: Stage2
    temperature: float                        # C

    def network(self, frequency):
        s = 2j * math.pi * frequency
        first, coupling, second = self.stage1, self.coupling, self.stage2
        feedback = 1 / first.rf + s * first.c_feedback
        net = Network(NODES)
        net.branch("in", None, 1 / SOURCE_OHMS + s * first.c_in)
        net.branch("in", "x1", feedback)
        net.transconductance("x1", "in", first.gm)
        net.branch("x1", None, first.conductance() + s * (first.c_x1 + coupling.c_input))
        net.branch("x1", "g2", s * coupling.cc)
        net.branch("g2", None, 1 / coupling.rg + s * coupling.c_gate)
        net.transconductance("out", "g2", second.transconductance())
        net.branch("out", None, second.output_admittance(s) + 1 / LOAD_OHMS + s * LOAD_FARADS)
        return net

    def voltages(self, frequency):
        """Node voltages for a 1 V EMF behind the 50 ohm half source."""
        return self.network(frequency).solve({"in": 1 / SOURCE_OHMS})

    def pin_gain(self, frequency):
        """V(outp, outn)/V(inp, inn), equal to the half circuit's v(out)/v(in)."""
        nodes = self.voltages(frequency)
        return nodes["out"] / nodes["in"]

    def stage_gains(self, frequency):
        """v(x1)/v(in) and v(out)/v(x1)."""
        nodes = self.voltages(frequency)
        return nodes["x1"] / nodes["in"], nodes["out"] / nodes["x1"]

    def input_impedance(self, frequency):
        """Differential, so twice the half circuit's."""
        nodes = self.voltages(frequency)
        return 2 * nodes["in"] / (1 / SOURCE_OHMS - nodes["in"] / SOURCE_OHMS)

    def x1_pole_hz(self):
        """Stage 1's x1 pole, with stage 2's input as the series Cc and Cg2 beside the plates' own."""
        coupling = self.coupling
        series = coupling.cc * coupling.c_gate / (coupling.cc + coupling.c_gate)
        return self.stage1.pole_hz(coupling.c_input + series)

    def without_gate_resistor(self):
        return replace(self, stage2=replace(self.stage2, load=self.stage2.load.shorted()))

    # NOISE

    def noise_sources(self, frequency):
        """Thermal noise currents in A2/Hz, each with the nodes it flows between."""
        s = 2j * math.pi * frequency
        first, coupling, second = self.stage1, self.coupling, self.stage2
        four_kt = 4 * BOLTZMANN * (self.temperature + 273.15)
        four_kt_source = 4 * BOLTZMANN * REFERENCE_K
        degeneration = second.degeneration()
        source_follower = (second.gm + second.gmb) * degeneration
        bleed = second.bleed_transconductance()
        load = second.load
        return {
            "source": ("in", None, four_kt_source / SOURCE_OHMS),
            "Rf": ("in", "x1", four_kt / first.rf),
            "gate stopper": ("x1", None, four_kt * first.r_stopper * first.gm ** 2),
            "pair 1": ("x1", None, four_kt * first.gamma_pair * first.gm),
            "RL": ("x1", None, four_kt / first.rl),
            "bleed 1": ("x1", None, four_kt * first.gamma_bleed * first.gm_bleed),
            "RG": ("g2", None, four_kt / coupling.rg),
            "pair 2": ("out", None, four_kt * second.gamma_pair * second.gm / (1 + source_follower) ** 2),
            "RS, RT": ("out", None, four_kt / degeneration * (source_follower / (1 + source_follower)) ** 2),
            "load": ("out", None, four_kt * second.gamma_load * load.gm),
            "Rg": ("out", None, four_kt * load.r_gate * abs(1 / load.impedance(s)) ** 2),
            "RD": ("out", None, four_kt * 2 / second.rd),
            "bleed 2": ("out", None, four_kt * bleed * (second.gamma_bleed * (1 - bleed * second.rb)
                                                        + bleed * second.rb)),
        }

    def noise_at_output(self, frequency):
        return output_noise(self.network(frequency), self.noise_sources(frequency), "out")

    def noise_factor(self, frequency):
        return noise_factor(self.noise_at_output(frequency))

    def noise_figure_db(self, frequency):
        return 10 * math.log10(self.noise_factor(frequency))


def output_noise(network, sources, output):
    """Each source's share of the noise at the output node, in V2/Hz."""
    shares = {}
    for name, (first, second, density) in sources.items():
        if density < 0:
            raise ModelError(f"negative noise density for {name}")
        injected = {first: 1.0} if second is None else {first: 1.0, second: -1.0}
        shares[name] = abs(network.solve(injected)[output]) ** 2 * density
    return shares


def noise_factor(shares, source="source"):
    """Total output noise over the source's own."""
    if shares.get(source, 0) <= 0:
        raise ModelError("the source makes no output noise")
    return sum(shares.values()) / shares[source]


# DISTORTION

@dataclass(frozen=True)
class Polynomial:
    """y = a1 x + a2 x^2 + a3 x^3 about the operating point, in differential volts."""
    a1: float
    a2: float = 0.0
    a3: float = 0.0

    def at_gain(self, gain):
        """The same curvature scaled to another small-signal gain."""
        return Polynomial(gain, self.a2 * gain / self.a1, self.a3 * gain / self.a1)


def cascade(first, second):
    """Terms of second(first(x)) up to the third order."""
    return Polynomial(
        first.a1 * second.a1,
        first.a2 * second.a1 + second.a2 * first.a1 ** 2,
        first.a3 * second.a1 + 2 * first.a1 * first.a2 * second.a2 + second.a3 * first.a1 ** 3)


def power_dbm(peak_volts, ohms=INPUT_OHMS):
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def peak_volts(dbm, ohms=INPUT_OHMS):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def iip3_dbm(polynomial, ohms=INPUT_OHMS):
    """The input tone at which the third-order products would equal the fundamental."""
    if polynomial.a3 == 0:
        raise ModelError("no third-order term, so no intercept")
    return power_dbm(math.sqrt(4 / 3 * abs(polynomial.a1 / polynomial.a3)), ohms)


def p1db_dbm(polynomial, ohms=INPUT_OHMS):
    """The input tone at which a1 A + 3/4 a3 A^3 falls 1 dB below a1 A."""
    if polynomial.a1 * polynomial.a3 >= 0:
        raise ModelError("the cubic expands, so it has no 1 dB compression point")
    squared = 4 / 3 * (1 - 10 ** (-1 / 20)) * abs(polynomial.a1 / polynomial.a3)
    return power_dbm(math.sqrt(squared), ohms)


def tone(polynomial, amplitude):
    """Fundamental and third harmonic, in peak volts, for an input tone of that peak amplitude."""
    fundamental = polynomial.a1 * amplitude + 0.75 * polynomial.a3 * amplitude ** 3
    third = 0.25 * polynomial.a3 * amplitude ** 3
    return fundamental, third


def sfdr_db(iip3, noise_figure_db, bandwidth=1e9):
    floor = NOISE_FLOOR_DBM_HZ + 10 * math.log10(bandwidth) + noise_figure_db
    return 2 / 3 * (iip3 - floor)
