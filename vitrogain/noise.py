"""Noise figure of the front amplifier and the shares of its output noise, by contributor group."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from vitrogain.wrdata import read_table

# GROUPS
# Each pattern is matched against the instance path of a noise source, and the
# first match wins. A drawn stage's extracted devices are renumbered, so they
# fall through to the stage's own catch-all group.
GROUPS = (
    ("source", r"^r[sn]$|^rs[pn]$"),
    ("Rf", r"xs1\.xrf"),
    ("pair", r"xs1\.xm[12]\b"),
    ("RL", r"xs1\.xrl"),
    ("bleed", r"xs1\.xmb"),
    ("tail", r"xs1\.xmt"),
    ("stage 1", r"xs1\."),
    ("Rg", r"xs2\.xl[12]\.xrg"),
    ("stage 2", r"xs2\."),
    ("bias", r"xb\."),
    ("test mode", r"xt\."),
)
CURVE_COLUMNS = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsp", "onoise_rsn"]
REFERENCE_K = 290.0                           # source temperature of the standard noise figure
SUFFIXES = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


class NoiseFileError(ValueError):
    pass


def run_temperature(folder):
    """Circuit temperature in C from the .temp line of the run's deck."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise NoiseFileError(f"{path}: no deck, so the run's temperature is unknown")
    found = re.findall(r"(?im)^\.temp\s+(\S+)", path.read_text())
    if len(found) != 1:
        raise NoiseFileError(f"{path}: expected one .temp line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseFileError(f"{path}: unreadable temperature {found[0]!r}") from None


def read_contributions(path):
    """Device totals from an ngspice `print all` of the noise1 plot, as squared densities."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"{path}: no such noise file")
    total = None
    devices = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise NoiseFileError(f"{path}:{number}: unparsed line")
        name = name.strip()
        try:
            density = float(value)
        except ValueError:
            raise NoiseFileError(f"{path}:{number}: unreadable number") from None
        if name == "onoise_spectrum":
            total = density ** 2
        elif name.startswith("onoise") and not SUFFIXES.search(name):
            devices[device_path(name)] = devices.get(device_path(name), 0.0) + density ** 2
    if total is None or total <= 0:
        raise NoiseFileError(f"{path}: no total output noise")
    if not devices:
        raise NoiseFileError(f"{path}: no device contributions")
    return total, devices


def device_path(name):
    """onoise.m.xdut.xs1.xm1.msky130... and onoise_r.xdut.xs1.xrf1.rsky130... both give xs1.xm1."""
    body = re.sub(r"^onoise[._]", "", name)
    body = re.sub(r"^[mr]\.", "", body)
    parts = body.split(".")
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and re.match(r"[mr]sky130|rbody|rhead", parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def group_shares(total, devices):
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for path, power in devices.items():
        for name, pattern in GROUPS:
            if re.search(pattern, path):
                shares[name] += power / total
                break
        else:
            shares["other"] += power / total
    return shares


def standard_factor(total_over_source, temperature_c):
    """Noise factor with the source at 290 K, from a run whose source sat at the circuit's temperature.

    The amplifier's own noise is what it is at the corner, but the source resistors
    made 4kT R at the corner's T, so their share is rescaled to 290 K.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise NoiseFileError(f"temperature {temperature_c} C is below absolute zero")
    return 1 + (total_over_source - 1) * kelvin / REFERENCE_K


def noise_figure_db(shares, temperature_c):
    """Standard noise figure from the source's share of the output noise at the run's temperature."""
    if shares["source"] <= 0:
        raise NoiseFileError("no noise from the source resistors")
    return 10 * math.log10(standard_factor(1 / shares["source"], temperature_c))


# CURVE OVER FREQUENCY

def read_curve(path, temperature_c):
    """Frequency and standard noise figure in dB from the bench's sweep, on the same terms as nf_400m_db."""
    header, data = read_table(path, "noise curve", NoiseFileError, min_rows=2)
    if header != CURVE_COLUMNS:
        raise NoiseFileError(f"{path}: expected columns {' '.join(CURVE_COLUMNS)}, found {' '.join(header)}")
    frequency, total, source = data[:, 0], data[:, 1], np.hypot(data[:, 3], data[:, 4])
    if np.any(np.diff(frequency) <= 0):
        raise NoiseFileError(f"{path}: frequency is not increasing")
    if np.any(source <= 0) or np.any(total < source):
        raise NoiseFileError(f"{path}: source noise is zero or above the total")
    return frequency, 10 * np.log10(standard_factor((total / source) ** 2, temperature_c))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?")
    parser.add_argument("--temp", type=float, default=None,
                        help="circuit temperature in C (default: the .temp of run.sp beside the file)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_contributions.txt")
    try:
        total, devices = read_contributions(path)
        temperature = run_temperature(path.parent) if args.temp is None else args.temp
    except NoiseFileError as error:
        sys.exit(f"noise: {error}")
    shares = group_shares(total, devices)
    try:
        figure = noise_figure_db(shares, temperature)
    except NoiseFileError as error:
        sys.exit(f"noise: {error}")
    print(f"nf_400m_db = {figure:.4f}")
    print("Output noise shares at 400 MHz")
    for name, share in shares.items():
        print(f"  {name:10s} {100 * share:6.1f} %")


if __name__ == "__main__":
    main()
