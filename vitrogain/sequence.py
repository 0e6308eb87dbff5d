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


# SETTLING
# Each change is followed by the reading that it leads to: entry by the
# no-tone input reading, and so on.
CHANGES = (("entry", "din0"), ("tone_on", "din"), ("select", "dout"), ("tone_off", "dout0"))
READ_TIME = 2e-6
TOLERANCE_V = 10e-6


def window_averages(time, meter, width=READ_TIME):
    """Average of the meter over [t, t + width] for every sample t that has a whole window."""
    time = np.asarray(time, dtype=float)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 0.02 * step):
        raise ReadoutError("the waveform is not on a uniform time grid")
    samples = int(round(width / step))
    if samples < 1 or samples >= len(time):
        raise ReadoutError(f"a {width:.3g} s reading does not fit the waveform")
    sums = np.concatenate([[0.0], np.cumsum(meter)])
    return time[: len(time) - samples], (sums[samples:-1] - sums[: len(time) - samples]) / samples


def settling_time(time, averages, change_at, reading_at, settled, tolerance=TOLERANCE_V):
    """First moment after a change from which every reading up to reading_at lies within tolerance."""
    if reading_at <= change_at:
        raise ReadoutError(f"reading at {reading_at:.4g} s comes before its change at {change_at:.4g} s")
    span = (time >= change_at) & (time <= reading_at)
    if not np.any(span):
        raise ReadoutError(f"no reading starts between {change_at:.4g} and {reading_at:.4g} s")
    outside = np.flatnonzero(np.abs(averages[span] - settled) > tolerance)
    if len(outside) and outside[-1] == np.count_nonzero(span) - 1:
        raise ReadoutError(f"the reading at {reading_at:.4g} s is not settled within {tolerance:.3g} V")
    first = time[span][outside[-1] + 1] if len(outside) else time[span][0]
    return first - change_at


def settling_figures(folder):
    folder = Path(folder)
    events = read_readings(folder / "events.txt",
                           required=tuple(name for pair in CHANGES for name in (pair[0], pair[1] + "_at")))
    values = read_readings(folder / "readings.txt", required=READINGS)
    header, data = read_table(folder / "sequence.txt", "sequence waveform", ReadoutError, min_rows=3)
    if header[:2] != ["time", "meter"]:
        raise ReadoutError(f"{folder / 'sequence.txt'}: expected time and meter first, found {header[:2]}")
    starts, averages = window_averages(data[:, 0], data[:, 1])
    return {f"settle_{change}_us": 1e6 * settling_time(starts, averages, events[change],
                                                       events[reading + "_at"], values[reading])
            for change, reading in CHANGES}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--resolution", type=float, default=None,
                        help="meter resolution in volts, applied to every reading")
    parser.add_argument("--settling", nargs="+", metavar="FOLDER",
                        help="print the settling after each change in these run folders instead")
    args = parser.parse_args(argv)

    if args.settling:
        try:
            for folder in args.settling:
                for name, value in settling_figures(folder).items():
                    print(f"{Path(folder).name}: {name} = {value:.3f}")
        except ReadoutError as failure:
            print(f"sequence: {failure}", file=sys.stderr)
            return 1
        return 0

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
