"""Fits of the model's terms to stage simulations: port admittances, coupling, load, cubics, channel noise."""

import math

import numpy as np

from model.frontamp import BOLTZMANN, ActiveInductor, Coupling, ModelError, Polynomial
from vitrogain.spectrum import phasors

CONDITION_LIMIT = 1e12                        # of the injection runs' voltage matrix
HARMONICS = 5
DEGREE = 7                                    # of the transfer fit


def in_band(frequency, band, least=2):
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < least:
        raise ModelError(f"fewer than {least} frequencies between {low:.4g} and {high:.4g} Hz")
    return inside


def finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is NaN or infinite")


def positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"fitted {name} = {value:.4g} is not positive")


# PORT ADMITTANCE

def port_admittance(voltages, currents, frequency):
    """Admittance matrices, one a frequency, from as many injection runs as ports.

    voltages[run][port] and currents[run][port] are arrays over frequency, with the
    currents flowing into the stage's pins. Y = I V^-1 holds whatever the neighbours
    are, provided the runs excite the ports independently.
    """
    v = np.asarray(voltages, dtype=complex)
    i = np.asarray(currents, dtype=complex)
    if v.ndim != 3 or v.shape[0] != v.shape[1] or v.shape != i.shape:
        raise ModelError(f"{v.shape[0]} runs of {v.shape[1]} ports do not make a square system")
    finite("a port voltage or current", v, i)
    v = np.transpose(v, (2, 1, 0))
    i = np.transpose(i, (2, 1, 0))
    condition = np.linalg.cond(v)
    bad = np.flatnonzero(~np.isfinite(condition) | (condition > CONDITION_LIMIT))
    if len(bad):
        raise ModelError(f"the injection runs give a singular system at {frequency[bad[0]]:.4g} Hz")
    return i @ np.linalg.inv(v)


def half_circuits(y, pairs, singles=()):
    """Differential and common-mode half-circuit admittances from single-ended ones.

    Each pair (positive, negative) of port indices becomes a differential half port,
    v = (v+ - v-)/2 and i = (i+ - i-)/2, and a common-mode half port, v = (v+ + v-)/2
    and i = (i+ + i-)/2. Single ports join the common mode unchanged.
    """
    size = y.shape[-1]
    transform = np.zeros((size, size))
    differential, common = [], []
    column = 0
    for positive_port, negative_port in pairs:
        transform[positive_port, column] = 1
        transform[negative_port, column] = -1
        differential.append(column)
        transform[positive_port, column + 1] = 1
        transform[negative_port, column + 1] = 1
        common.append(column + 1)
        column += 2
    for port in singles:
        transform[port, column] = 1
        common.append(column)
        column += 1
    if column != size or np.linalg.matrix_rank(transform) != size:
        raise ModelError("the pairs and single ports do not cover every port once")
    mixed = np.linalg.inv(transform) @ y @ transform
    return (mixed[..., differential, :][..., :, differential],
            mixed[..., common, :][..., :, common])


def conductance_capacitance(frequency, admittance, band):
    """G and C of G + j w C, by least squares over the band."""
    inside = in_band(frequency, band)
    omega = 2 * np.pi * frequency[inside]
    values = np.asarray(admittance)[inside]
    finite("an admittance", values)
    return float(np.mean(values.real)), float(np.dot(omega, values.imag) / np.dot(omega, omega))


def real_mean(frequency, values, band):
    inside = in_band(frequency, band)
    finite("a transfer", values[inside])
    return float(np.mean(np.asarray(values)[inside].real))


def least_squares(columns, target, name):
    """Real coefficients of complex columns that best give the complex target."""
    matrix = np.vstack([np.column_stack([column.real for column in columns]),
                        np.column_stack([column.imag for column in columns])])
    vector = np.concatenate([target.real, target.imag])
    finite(name, matrix, vector)
    solution, _, rank, _ = np.linalg.lstsq(matrix, vector, rcond=None)
    if rank < len(columns):
        raise ModelError(f"the {name} fit is singular")
    return solution


# COUPLING

def fit_coupling(frequency, transfer, admittance, band):
    """Cc, RG, the gate capacitance and the plates' own from v(g2)/v(x1) and stage 2's input admittance.

    The input admittance is s Cp + s Cc (1 - H). H (1 + s RG (Cc + Cg)) = s Cc RG is
    then linear in RG and RG (Cc + Cg); each frequency is weighted by 1/|H|.
    """
    inside = in_band(frequency, band, least=3)
    s = 2j * np.pi * frequency[inside]
    h = np.asarray(transfer)[inside]
    y = np.asarray(admittance)[inside]
    c_input, cc = least_squares([s, s * (1 - h)], y, "coupling capacitance")
    weight = 1 / np.abs(h)
    rg, time_constant = least_squares([s * cc * weight, -s * h * weight], h * weight, "coupling corner")
    positive(Cc=cc, RG=rg, RG_Cc_Cg=time_constant)
    c_gate = time_constant / rg - cc
    positive(gate_capacitance=c_gate)
    return Coupling(cc=cc, rg=rg, c_gate=c_gate, c_input=max(c_input, 0.0))


# ACTIVE-INDUCTOR LOAD

def fit_load(frequency, admittance, gate_ratio, r_gate, band):
    """The load, the rest of the output conductance and the output capacitance of stage 2.

    The load's gate follows the output through Rg into Cgg, so v(gate)/v(out) is
    1/(1 + s tau) with tau = Rg Cgg. The output admittance is then
    Ghf + s Co + D/(1 + s tau), linear in Ghf = G0 + 1/Rg, Co and D = gm_p - 1/Rg.
    Those three cannot tell G0 from gm_p, so Rg is given.
    """
    positive(Rg=r_gate)
    inside = in_band(frequency, band, least=3)
    s = 2j * np.pi * frequency[inside]
    ratio = np.asarray(gate_ratio)[inside]
    y = np.asarray(admittance)[inside]
    finite("the load gate ratio", ratio)
    if np.any(ratio == 0):
        raise ModelError("the load gate does not follow the output")
    (tau,) = least_squares([s], 1 / ratio - 1, "load time constant")
    positive(load_time_constant=tau)
    g_high, c_out, difference = least_squares([np.ones_like(s), s, 1 / (1 + s * tau)], y, "load admittance")
    load = ActiveInductor(gm=difference + 1 / r_gate, c_gate=tau / r_gate, r_gate=r_gate)
    g_rest = g_high - 1 / r_gate
    positive(load_gm=load.gm, output_conductance=g_rest, output_capacitance=c_out)
    return load, g_rest, c_out


# POLYNOMIALS

def fit_transfer(x, y, span, degree=DEGREE):
    """a1, a2 and a3 of y(x) about x = 0, from a polynomial of that degree within |x| <= span.

    The orders above three soak up the curve's flattening, so that a3 is not biased by them.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    finite("the transfer", x, y)
    inside = np.abs(x) <= span
    if np.count_nonzero(inside) < degree + 3:
        raise ModelError(f"only {np.count_nonzero(inside)} transfer points within {span:.4g} V")
    if x[inside].min() > -span / 2 or x[inside].max() < span / 2:
        raise ModelError(f"the transfer does not reach +-{span / 2:.4g} V on both sides")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], degree)
    finite("the transfer fit", coefficients)
    return Polynomial(*(float(value) for value in coefficients[1:4]))


def harmonic_terms(time, x, y, frequency, orders=HARMONICS):
    """Peak input amplitude and the output's cosine coefficients c1...c5, aligned to the input.

    Each harmonic is turned back by k times the input's phase and the stage's delay
    at the fundamental, so that a memoryless stage gives real coefficients.
    """
    inputs = phasors(time, x, frequency, (1,))
    outputs = phasors(time, y, frequency, tuple(range(1, orders + 1)))
    amplitude = abs(inputs[1])
    if amplitude <= 0 or outputs[1] == 0:
        raise ModelError("no fundamental in the tone record")
    ratio = outputs[1] / inputs[1]
    sign = 1 if ratio.real >= 0 else -1
    reference = np.angle(inputs[1]) + np.angle(sign * ratio)
    return amplitude, {order: float((value * np.exp(-1j * order * reference)).real)
                       for order, value in outputs.items()}


def fit_harmonics(levels):
    """a1, a2 and a3 from (amplitude, coefficients) at several tone levels.

    For x = A cos t and y up to a5 x^5:
        c1 = a1 A + 3/4 a3 A^3 + 5/8 a5 A^5    c2 = 1/2 a2 A^2 + 1/2 a4 A^4
        c3 = 1/4 a3 A^3 + 5/16 a5 A^5          c4 = 1/8 a4 A^4
        c5 = 1/16 a5 A^5
    a4 and a5 keep a3 unbiased at the larger levels. Every equation is divided by
    its level's fundamental, so that each level weighs alike.
    """
    amplitudes = [amplitude for amplitude, _ in levels]
    if len(set(amplitudes)) < 2:
        raise ModelError("the harmonic fit needs at least two tone levels")
    odd_rows, odd_values, even_rows, even_values = [], [], [], []
    for a, terms in levels:
        missing = [order for order in range(1, HARMONICS + 1) if order not in terms]
        if missing:
            raise ModelError(f"harmonic {missing[0]} is missing at {a:.4g} V")
        weight = 1 / abs(terms[1])
        for row, order in (([a, 3 / 4 * a ** 3, 5 / 8 * a ** 5], 1),
                           ([0, a ** 3 / 4, 5 / 16 * a ** 5], 3),
                           ([0, 0, a ** 5 / 16], 5)):
            odd_rows.append([weight * value for value in row])
            odd_values.append(weight * terms[order])
        for row, order in (([a ** 2 / 2, a ** 4 / 2], 2), ([0, a ** 4 / 8], 4)):
            even_rows.append([weight * value for value in row])
            even_values.append(weight * terms[order])
    odd = np.linalg.lstsq(np.array(odd_rows), np.array(odd_values), rcond=None)
    even = np.linalg.lstsq(np.array(even_rows), np.array(even_values), rcond=None)
    if odd[2] < 3 or even[2] < 2:
        raise ModelError("the harmonic fit is singular")
    a1, a3, _ = odd[0]
    a2, _ = even[0]
    finite("the harmonic fit", a1, a2, a3)
    return Polynomial(float(a1), float(a2), float(a3))


# CHANNEL NOISE

def channel_gamma(density, gm, temperature):
    """Drain noise current density, in A2/Hz, over 4 k T gm."""
    positive(gm=gm, drain_noise=density)
    return density / (4 * BOLTZMANN * (temperature + 273.15) * gm)


def bleed_gm(transconductance, rb):
    """The device gm behind a source resistor rb, from the transconductance at its gate."""
    positive(bleed_transconductance=transconductance)
    if transconductance * rb >= 1:
        raise ModelError(f"bleed transconductance {transconductance:.4g} S exceeds 1/RB")
    return transconductance / (1 - transconductance * rb)


def body_gm(transconductance, gm, degeneration):
    """gmb that takes the device's gm to the transconductance gm/(1 + (gm + gmb) Rdeg) seen at the port."""
    positive(transconductance=transconductance, gm=gm, degeneration=degeneration)
    gmb = (gm / transconductance - 1) / degeneration - gm
    if gmb < 0:
        raise ModelError(f"the pair's port transconductance {transconductance:.4g} S exceeds that of "
                         f"its copy, {gm:.4g} S, behind {degeneration:.4g} ohm")
    return gmb


def decibels(value):
    if not value or not math.isfinite(abs(value)):
        raise ModelError(f"cannot take the level of {value}")
    return 20 * math.log10(abs(value))
