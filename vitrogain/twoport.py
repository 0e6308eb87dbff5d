"""Mixed-mode S-parameters, mu factor and replica loop margin of the front amplifier."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from vitrogain.wrdata import missing_names, read_table

PINS = ("v(inp)", "v(inn)", "v(outp)", "v(outn)")
RUN_FILES = {
    "dm_in": "sdd_in.txt",
    "dm_out": "sdd_out.txt",
    "cm_in": "scc_in.txt",
    "cm_out": "scc_out.txt",
}
VOLTAGE_FILE = "tian_v.txt"
CURRENT_FILE = "tian_i.txt"
MU_BAND = (10e6, 10e9)                        # Hz
MU_WIDE_BAND = (10e6, 100e9)                  # Hz
LOOP_POINT = 1e3                              # Hz


class TwoPortError(ValueError):
    pass


# RUN FILES

def read_run(path, names):
    """Frequency and the named complex vectors of an ngspice wrdata file of an AC run."""
    header, data = read_table(path, "run", TwoPortError, min_rows=2)
    if header[0] != "frequency":
        raise TwoPortError(f"{path}: first column is {header[0]}, not frequency")
    missing = missing_names(header, names)
    if missing:
        raise TwoPortError(f"{path}: missing vector {', '.join(missing)}")

    # A complex vector takes two columns under one name, real then imaginary.
    run = {"frequency": data[:, 0]}
    if np.any(np.diff(run["frequency"]) <= 0):
        raise TwoPortError(f"{path}: frequency is not increasing")
    for name in names:
        column = header.index(name)
        if column + 1 >= len(header) or header[column + 1] != name:
            raise TwoPortError(f"{path}: {name} is not a complex vector")
        run[name] = data[:, column] + 1j * data[:, column + 1]
    return run


def same_frequencies(runs):
    reference = None
    for name, run in runs.items():
        if reference is None:
            reference = run["frequency"]
        elif (len(run["frequency"]) != len(reference)
              or not np.allclose(run["frequency"], reference, rtol=1e-6)):
            raise TwoPortError(f"run {name} is not on the frequencies of the others")
    return reference


# MIXED-MODE S-PARAMETERS

def mixed_mode(runs, emf=1.0):
    """Differential and common-mode S-parameters from the pin voltages of four AC runs.

    Every pin is driven through 50 ohm by an EMF of `emf`, in antiphase for the
    differential runs and in phase for the common-mode runs, with the other port's
    EMFs at zero. The modes are referred to 100 ohm (vd = vp - vn) and 25 ohm
    (vc = (vp + vn)/2). Their EMFs are then 2 emf and emf, the incident wave is half
    of that in volts, and S is v over the incident voltage, less 1 at the driven port.
    """
    def differential(run, pin):
        return run[f"v({pin}p)"] - run[f"v({pin}n)"]

    def common(run, pin):
        return (run[f"v({pin}p)"] + run[f"v({pin}n)"]) / 2

    dm_in, dm_out, cm_in, cm_out = (runs[name] for name in RUN_FILES)
    incident_dm = emf
    incident_cm = emf / 2
    return {
        "dm": {
            "s11": differential(dm_in, "in") / incident_dm - 1,
            "s21": differential(dm_in, "out") / incident_dm,
            "s12": differential(dm_out, "in") / incident_dm,
            "s22": differential(dm_out, "out") / incident_dm - 1,
        },
        "cm": {
            "s11": common(cm_in, "in") / incident_cm - 1,
            "s21": common(cm_in, "out") / incident_cm,
            "s12": common(cm_out, "in") / incident_cm,
            "s22": common(cm_out, "out") / incident_cm - 1,
        },
    }


# MU FACTOR

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu, the distance from the chart centre to the nearest unstable load."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def band_min(frequency, values, band=MU_BAND):
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise TwoPortError(f"no frequency between {low:.4g} and {high:.4g} Hz")
    return float(np.min(values[inside]))


def worst_mu(mu_dm, mu_cm):
    """mu_min, mu_dm_min, mu_cm_min from the band minima of the two modes."""
    return {"mu_min": min(mu_dm, mu_cm), "mu_dm_min": mu_dm, "mu_cm_min": mu_cm}


def wide_mu(frequency, mu_dm, mu_cm, band=MU_WIDE_BAND):
    """mu_min_wide and the frequency where it falls, over a band that the sweep must reach."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise TwoPortError(f"the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"does not reach {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    worst = np.minimum(np.asarray(mu_dm, dtype=float), np.asarray(mu_cm, dtype=float))
    worst = np.where(inside, worst, np.inf)
    index = int(np.argmin(worst))
    return {"mu_min_wide": float(worst[index]), "mu_min_wide_hz": float(frequency[index])}


# LOOP GAIN

def tian_loop(v_return, v_injected, i_probe):
    """Loop gain by Middlebrook's general feedback theorem, positive at DC for negative feedback.

    v_return and v_injected are the probe's two sides under voltage injection,
    the injected side being the one the signal enters. i_probe is the current in
    the probe's voltage source, from the injected side to the return side, under a
    unit current injected into the return side.
    """
    v_return, v_injected, i_probe = (np.asarray(value, dtype=complex)
                                     for value in (v_return, v_injected, i_probe))
    if np.any(v_injected == 0) or np.any(i_probe == 0):
        raise TwoPortError("probe run has a zero response, so the injection did not reach the loop")
    voltage_ratio = -v_return / v_injected
    current_ratio = -(1 + i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_at(frequency, loop, point):
    """|T| at one frequency, interpolated in log frequency and dB."""
    if not frequency[0] <= point <= frequency[-1]:
        raise TwoPortError(f"{point:.4g} Hz is outside the loop run")
    log_magnitude = np.interp(np.log10(point), np.log10(frequency), np.log10(abs(loop)))
    return float(10 ** log_magnitude)


def unity_gain(frequency, loop):
    """Unity-gain frequency at the first fall of |T| through 1, and the phase margin there."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = abs(loop)
    if np.any(magnitude == 0):
        raise TwoPortError("loop gain is exactly zero")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise TwoPortError(f"|T| never falls through 1 between {frequency[0]:.4g} and "
                           f"{frequency[-1]:.4g} Hz ({magnitude[0]:.4g} to {magnitude[-1]:.4g})")
    index = falls[0]

    # Unwrap from the first point, which is taken as the low-frequency phase in (-180, 180].
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency[index:index + 2])
    log_magnitude = np.log10(magnitude[index:index + 2])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    ugf = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    phase_ugf = phase[index] + share * (phase[index + 1] - phase[index])
    return float(ugf), float(180 + phase_ugf)


# FIGURES

def stability_figures(folder):
    folder = Path(folder)
    runs = {name: read_run(folder / file, PINS) for name, file in RUN_FILES.items()}
    frequency = same_frequencies(runs)
    modes = mixed_mode(runs)
    mu_dm_curve = mu_factor(**modes["dm"])
    mu_cm_curve = mu_factor(**modes["cm"])
    figures = worst_mu(band_min(frequency, mu_dm_curve), band_min(frequency, mu_cm_curve))
    figures |= wide_mu(frequency, mu_dm_curve, mu_cm_curve)

    voltage_run = read_run(folder / VOLTAGE_FILE, ("v(vrep)", "v(vsns)"))
    current_run = read_run(folder / CURRENT_FILE, ("vprobe#branch",))
    frequency = same_frequencies({"voltage": voltage_run, "current": current_run})
    loop = tian_loop(voltage_run["v(vrep)"], voltage_run["v(vsns)"], current_run["vprobe#branch"])
    ugf, margin = unity_gain(frequency, loop)
    figures["cm_loop_1k"] = loop_at(frequency, loop, LOOP_POINT)
    figures["cm_ugf_hz"] = ugf
    figures["cm_pm_deg"] = margin
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = stability_figures(folder)
    except TwoPortError as error:
        sys.exit(f"twoport: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
