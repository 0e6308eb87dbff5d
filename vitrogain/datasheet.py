"""The datasheet's curves, drawn from the run folders of a sign-off run or of signoff sim."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from vitrogain import compression, noise
from vitrogain.wrdata import read_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
REFERENCE_HZ = 100e6                          # the gain rows' own reference
NOISE_POINT_HZ = 400e6
NOISE_AGREEMENT_DB = 0.01
MODEL_AIL_COLUMNS = ["frequency", "gain_db", "gain_rg0_db"]
PSRR_COLUMNS = ["frequency", "dm", "cm"]
PSRR_CORNERS = ("tt", "ss_cold")
DPI = 80
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")


class DatasheetError(ValueError):
    pass


# RUN FOLDERS

def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def extracted_cells(folder):
    """Cells that signoff took from their extracted layouts in this run, from the comments of its netlist."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's netlist is unknown")
    lines = path.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise DatasheetError(f"{path}: holds no cell")
    return [match[1] for line in lines if (match := EXTRACTED.match(line))]


def netlist_source(folder):
    return "extracted layout" if extracted_cells(folder) else "schematic"


def one_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) > 1:
        raise DatasheetError(f"the corners mix {' and '.join(sorted(sources))} netlists")
    return sources.pop()


# READERS

def read_curves(path):
    """Frequency, gain and S11 in dB from the ac bench's ac_curves.txt."""
    header, data = read_table(path, "ac curves", DatasheetError, min_rows=2)
    if header != ["frequency", "gain", "s11"]:
        raise DatasheetError(f"{path}: expected columns frequency gain s11, found {' '.join(header)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequency is not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def read_model_ail(path):
    """Frequency and the model's pin gain in dB with the active inductor's Rg in place and shorted."""
    header, data = read_table(path, "model curves", DatasheetError, min_rows=2)
    if header != MODEL_AIL_COLUMNS:
        raise DatasheetError(f"{path}: expected columns {' '.join(MODEL_AIL_COLUMNS)}, "
                             f"found {' '.join(header)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequency is not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def read_psrr(path):
    """Frequency and the differential and common-mode output per volt of supply in dB."""
    header, data = read_table(path, "supply rejection curves", DatasheetError, min_rows=2)
    if header != PSRR_COLUMNS:
        raise DatasheetError(f"{path}: expected columns {' '.join(PSRR_COLUMNS)}, found {' '.join(header)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequency is not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def bandwidth_3db(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the gain is 3 dB below its value there.

    Both the reference gain and the crossing are interpolated linearly in dB
    against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise DatasheetError(f"the curve, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                             f"does not hold {reference_hz:.3g} Hz")
    log_frequency = np.log10(frequency)
    target = np.interp(np.log10(reference_hz), log_frequency, gain_db) - 3
    above = np.nonzero((frequency > reference_hz) & (gain_db < target))[0]
    if not len(above):
        raise DatasheetError(f"the gain never falls 3 dB below its {reference_hz:.3g} Hz value "
                             f"up to {frequency[-1]:.3g} Hz")
    upper = above[0]
    lower = upper - 1
    share = (gain_db[lower] - target) / (gain_db[lower] - gain_db[upper])
    return 10 ** (log_frequency[lower] + share * (log_frequency[upper] - log_frequency[lower]))


def noise_curve(folder):
    """The noise bench's curve, checked against the figure that the bench printed at 400 MHz."""
    try:
        temperature = noise.run_temperature(folder)
        frequency, nf_db = noise.read_curve(Path(folder) / "noise_curve.txt", temperature)
        total, devices = noise.read_contributions(Path(folder) / "noise_contributions.txt")
        printed = noise.noise_figure_db(noise.group_shares(total, devices), temperature)
    except noise.NoiseFileError as error:
        raise DatasheetError(str(error)) from None
    at_point = np.interp(np.log10(NOISE_POINT_HZ), np.log10(frequency), nf_db)
    if abs(at_point - printed) > NOISE_AGREEMENT_DB:
        raise DatasheetError(f"{folder}: the curve gives {at_point:.3f} dB at 400 MHz, "
                             f"the bench printed {printed:.3f} dB")
    return frequency, nf_db


def compression_table(folder):
    try:
        return compression.read_table_file(Path(folder) / compression.TABLE_FILE)
    except compression.CompressionError as error:
        raise DatasheetError(str(error)) from None


# FIGURES

def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(1, columns, figsize=(3.9 * columns, 3.0), squeeze=False)
    return plt, figure, axes[0]


def finish(plt, figure, axes, path):
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def gain_s11(run, path):
    folders = [run_folder(run, "ac", corner) for corner in CORNERS]
    source = one_source(folders)
    curves = {corner: read_curves(folder / "ac_curves.txt") for corner, folder in zip(CORNERS, folders)}

    plt, figure, (gain_axis, match_axis) = new_figure(2)
    for corner, (frequency, gain, s11) in curves.items():
        gain_axis.semilogx(frequency, gain, label=corner)
        keep = frequency <= 3e9
        match_axis.semilogx(frequency[keep], s11[keep], label=corner)
    gain_axis.axhline(12, color="grey", linestyle=":")
    gain_axis.axvline(800e6, color="grey", linestyle=":")
    gain_axis.set_ylabel("V(outp,outn)/V(inp,inn) (dB)")
    gain_axis.set_title(f"Pin gain, {source}")
    match_axis.axhline(-10, color="grey", linestyle=":")
    match_axis.axvline(600e6, color="grey", linestyle=":")
    match_axis.set_ylabel("differential S11 (dB)")
    match_axis.set_title(f"Input match, {source}")
    for axis in (gain_axis, match_axis):
        axis.set_xlabel("frequency (Hz)")
    gain_axis.legend()
    finish(plt, figure, (gain_axis, match_axis), path)


def noise_figure(run, path):
    folders = [run_folder(run, "noise", corner) for corner in CORNERS]
    source = one_source(folders)
    curves = {corner: noise_curve(folder) for corner, folder in zip(CORNERS, folders)}

    plt, figure, (axis,) = new_figure()
    for corner, (frequency, nf_db) in curves.items():
        axis.semilogx(frequency, nf_db, label=corner)
    axis.axhline(6.5, color="grey", linestyle=":")
    axis.axvline(NOISE_POINT_HZ, color="grey", linestyle=":")
    axis.set_ylim(top=min(15, axis.get_ylim()[1]))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise figure, 100 ohm source (dB)")
    axis.set_title(f"Noise figure, {source}")
    axis.legend()
    finish(plt, figure, (axis,), path)


def compression_curves(run, path):
    folders = [run_folder(run, "compression", corner) for corner in CORNERS]
    source = one_source(folders)
    tables = {corner: compression_table(folder) for corner, folder in zip(CORNERS, folders)}
    points = {}
    for corner, (pin, swing, hd3) in tables.items():
        try:
            points[corner] = compression.p1db_dbm(pin, swing)
        except compression.CompressionError as error:
            raise DatasheetError(f"{corner}: {error}") from None

    plt, figure, (swing_axis, hd3_axis) = new_figure(2)
    for corner, (pin, swing, hd3) in tables.items():
        line, = swing_axis.plot(pin, 1000 * swing, marker=".", label=corner)
        swing_axis.plot(points[corner], 1000 * np.interp(points[corner], pin, swing), "o",
                        color=line.get_color(), fillstyle="none")
        hd3_axis.plot(pin, hd3, marker=".", label=corner)
    hd3_axis.axhline(-40, color="grey", linestyle=":")
    swing_axis.set_ylabel("output swing at 100 MHz (mVppd)")
    swing_axis.set_title(f"Output swing, {source}, circles at P1dB")
    hd3_axis.set_ylabel("HD3 (dBc)")
    hd3_axis.set_title(f"Third harmonic, {source}")
    for axis in (swing_axis, hd3_axis):
        axis.set_xlabel("power available from the 100 ohm source (dBm)")
    swing_axis.legend()
    finish(plt, figure, (swing_axis, hd3_axis), path)


def active_inductor(run, path):
    model_folder = run_folder(run, "model", "tt")
    ac_folder = run_folder(run, "ac", "tt")
    source = netlist_source(ac_folder)
    frequency, model_gain, model_gain_rg0 = read_model_ail(model_folder / "model_ail.txt")
    ac_frequency, ac_gain, _ = read_curves(ac_folder / "ac_curves.txt")
    curves = [
        (f"{source}", ac_frequency, ac_gain),
        ("model", frequency, model_gain),
        ("model, Rg shorted", frequency, model_gain_rg0),
    ]
    bandwidths = [bandwidth_3db(f, g) for _, f, g in curves]

    plt, figure, (axis,) = new_figure()
    for (label, f, g), bandwidth in zip(curves, bandwidths):
        line, = axis.semilogx(f, g, label=f"{label}, {bandwidth / 1e9:.2f} GHz")
        axis.axvline(bandwidth, color=line.get_color(), linestyle="--", linewidth=0.8)
    axis.set_ylim(bottom=max(g.max() for _, _, g in curves) - 20)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("V(outp,outn)/V(inp,inn) (dB)")
    axis.set_title("Active inductor, tt")
    axis.legend(title="-3 dB bandwidth")
    finish(plt, figure, (axis,), path)


def supply_rejection(run, path):
    folders = [run_folder(run, "psrr", corner) for corner in PSRR_CORNERS]
    source = one_source(folders)
    curves = {corner: read_psrr(folder / "psrr_curves.txt") for corner, folder in zip(PSRR_CORNERS, folders)}

    plt, figure, (axis,) = new_figure()
    for corner, (frequency, dm, cm) in curves.items():
        line, = axis.semilogx(frequency, cm, label=f"common mode, {corner}")
        axis.semilogx(frequency, dm, color=line.get_color(), linestyle="--", label=f"differential, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output per volt on vdd (dB)")
    axis.set_title(f"Supply rejection, {source}")
    axis.legend()
    finish(plt, figure, (axis,), path)


FIGURES = {
    "gain_s11": gain_s11,
    "noise_figure": noise_figure,
    "compression": compression_curves,
    "active_inductor": active_inductor,
    "supply_rejection": supply_rejection,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/frontamp", help="folder that holds spec/BENCH/CORNER")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"some of {', '.join(FIGURES)} (default every one)")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.figures if name not in FIGURES]:
        parser.error(f"no figure {', '.join(unknown)}; there are {', '.join(FIGURES)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # A figure that fails leaves the others to be drawn, and the exit status says so.
    failed = 0
    for name in args.figures or FIGURES:
        try:
            FIGURES[name](args.run, out / f"{name}.png")
        except (DatasheetError, OSError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"datasheet: {out / name}.png")
    if failed:
        sys.exit(f"datasheet: {failed} of {len(args.figures or FIGURES)} figures not drawn")


if __name__ == "__main__":
    main()
