"""Output swing, third harmonic and 1 dB compression point of the front amplifier against input level."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from vitrogain.spectrum import TONE_HZ, RecordError, harmonics, read_record
from vitrogain.wrdata import read_table

RECORD_COLUMNS = ("v(outp)", "v(outn)", "v(src)")
RECORD_PATTERN = "level_*.txt"
TABLE_FILE = "compression.txt"
TABLE_COLUMNS = ["pin_dbm", "vout_ppd", "hd3_dbc"]
SOURCE_OHMS = 100                             # differential, so the EMF sees 2 x 50 ohm
COMPRESSION_DB = 1.0


class CompressionError(ValueError):
    pass


# LEVELS

def available_dbm(emf_peak, ohms=SOURCE_OHMS):
    """Power that a source of this peak EMF and resistance gives a matched load, in dBm."""
    if emf_peak <= 0:
        raise CompressionError(f"source EMF of {emf_peak:.4g} V is not positive")
    return 10 * math.log10(emf_peak ** 2 / (8 * ohms) / 1e-3)


def level_figures(record, frequency=TONE_HZ):
    """(pin_dbm, vout_ppd, hd3_dbc) of one tone record."""
    output = harmonics(record["time"], record["v(outp)"] - record["v(outn)"], frequency, (1, 3))
    source = harmonics(record["time"], record["v(src)"], frequency, (1,))
    if output[1] <= 0:
        raise CompressionError("no fundamental at the output")
    if output[3] <= 0:
        raise CompressionError("third harmonic is exactly zero")
    return available_dbm(source[1]), 2 * output[1], 20 * math.log10(output[3] / output[1])


def read_levels(folder, frequency=TONE_HZ):
    """Rows of (pin_dbm, vout_ppd, hd3_dbc) from every level record in a run folder, by rising level."""
    paths = sorted(Path(folder).glob(RECORD_PATTERN))
    if not paths:
        raise CompressionError(f"{folder}: no level records ({RECORD_PATTERN})")
    rows = []
    for path in paths:
        try:
            rows.append(level_figures(read_record(path, RECORD_COLUMNS), frequency))
        except (RecordError, CompressionError) as error:
            raise CompressionError(f"{path}: {error}") from None
    return np.array(sorted(rows))


# TABLE

def write_table(path, rows):
    np.savetxt(path, rows, fmt="%.6f", header=" ".join(TABLE_COLUMNS), comments="")


def read_table_file(path):
    """pin_dbm, vout_ppd and hd3_dbc columns of a compression table."""
    header, data = read_table(path, "compression table", CompressionError, min_rows=2)
    if header != TABLE_COLUMNS:
        raise CompressionError(f"{path}: expected columns {' '.join(TABLE_COLUMNS)}, found {' '.join(header)}")
    check_levels(data[:, 0], data[:, 1], path)
    return data[:, 0], data[:, 1], data[:, 2]


def check_levels(pin_dbm, vout_ppd, where="table"):
    if len(pin_dbm) < 2:
        raise CompressionError(f"{where}: {len(pin_dbm)} levels, at least two are needed")
    if np.any(np.diff(pin_dbm) <= 0):
        raise CompressionError(f"{where}: input levels do not rise")
    if np.any(vout_ppd <= 0):
        raise CompressionError(f"{where}: output swing is not positive")


# COMPRESSION POINT

def p1db_dbm(pin_dbm, vout_ppd, compression_db=COMPRESSION_DB):
    """Input level at which the gain has fallen by compression_db below its value at the lowest level.

    The lowest level stands for the small-signal gain, so it must lie well below
    compression. The crossing is interpolated linearly in dB between the two
    levels around it, and the first crossing is taken if the gain dips more than once.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    vout_ppd = np.asarray(vout_ppd, dtype=float)
    check_levels(pin_dbm, vout_ppd)
    gain = 20 * np.log10(vout_ppd) - pin_dbm
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= compression_db)[0]
    if not len(beyond):
        raise CompressionError(f"gain falls by at most {drop.max():.3g} dB up to {pin_dbm[-1]:.3g} dBm, "
                               f"never by {compression_db:g} dB")
    upper = beyond[0]
    lower = upper - 1
    share = (compression_db - drop[lower]) / (drop[upper] - drop[lower])
    return pin_dbm[lower] + share * (pin_dbm[upper] - pin_dbm[lower])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, default=TONE_HZ, help="tone in Hz")
    args = parser.parse_args(argv)
    try:
        rows = read_levels(args.folder, args.frequency)
        write_table(Path(args.folder) / TABLE_FILE, rows)
        figure = p1db_dbm(rows[:, 0], rows[:, 1])
    except CompressionError as error:
        sys.exit(f"compression: {error}")
    print(f"p1db_dbm = {figure:.4f}")
    print("Input level, output swing and HD3")
    for pin, swing, hd3 in rows:
        print(f"  {pin:7.2f} dBm  {1000 * swing:7.1f} mVppd  {hd3:7.2f} dBc")


if __name__ == "__main__":
    main()
