"""Test-mode gain error of the tester's whole procedure, from the sequence transient."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from vitrogain.readout import READINGS, ReadoutError, gain_error_db, measured_gain_db, read_readings
from vitrogain.spectrum import RecordError, phasors
from vitrogain.wrdata import missing_names, read_table

TONE_HZ = 10e6
WINDOW = ("din_from", "din_to")
COLUMNS = ("vin", "vout")


# TONE GAIN

def tone_gain(time, vin, vout, start, stop, frequency=TONE_HZ):
    """Output over input fundamental, over the whole tone periods that fit in [start, stop]."""
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise ReadoutError(f"tone window {start:.4g} to {stop:.4g} s is empty")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 3:
        raise ReadoutError(f"only {len(inside)} samples in the tone window")
    step = (time[inside[-1]] - time[inside[0]]) / (len(inside) - 1)
    periods = math.floor((len(inside) * step) * frequency + 1e-6)
    count = int(round(periods / (frequency * step)))
    if periods < 1 or count > len(inside):
        raise ReadoutError(f"tone window holds less than one period of {frequency:.4g} Hz")
    chosen = inside[:count]
    try:
        fundamental_in = phasors(time[chosen], np.asarray(vin)[chosen], frequency, orders=(1,))[1]
        fundamental_out = phasors(time[chosen], np.asarray(vout)[chosen], frequency, orders=(1,))[1]
    except RecordError as failure:
        raise ReadoutError(f"tone window: {failure}") from None
    if abs(fundamental_in) == 0:
        raise ReadoutError("no tone at the input in the tone window")
    return abs(fundamental_out) / abs(fundamental_in)


def read_waveforms(path):
    header, data = read_table(path, "sequence waveform", ReadoutError, min_rows=3)
    if header[0] != "time":
        raise ReadoutError(f"{path}: first column is {header[0]}, not time")
    missing = missing_names(header, COLUMNS)
    if missing:
        raise ReadoutError(f"{path}: missing column {', '.join(missing)}")
    return data[:, 0], data[:, header.index("vin")], data[:, header.index("vout")]


def sequence_figures(folder, resolution=None):
    folder = Path(folder)
    values = read_readings(folder / "readings.txt", required=READINGS + WINDOW)
    time, vin, vout = read_waveforms(folder / "sequence.txt")
    values["gain_ac"] = tone_gain(time, vin, vout, values["din_from"], values["din_to"])
    return {
        "gain_tone_db": 20 * math.log10(values["gain_ac"]),
        "gain_det_db": measured_gain_db(values, resolution),
        "gain_err_db": gain_error_db(values, resolution),
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--resolution", type=float, default=None,
                        help="meter resolution in volts, applied to every reading")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = sequence_figures(folder, args.resolution)
    except ReadoutError as failure:
        print(f"sequence: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
