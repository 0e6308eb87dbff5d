"""Harmonic content, gain and swing of the front amplifier from a transient tone record."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from vitrogain.wrdata import missing_names, read_table

TONE_HZ = 100e6
COLUMNS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)")
STAGE_COLUMNS = COLUMNS + ("x1p", "x1n")
RECORD_FILE = "tone.txt"
INPUT_OHMS = 100                              # differential reference of the input power
WINDOW_TOLERANCE = 0.1                        # of a time step
STEP_TOLERANCE = 0.02                         # of the mean time step


class RecordError(ValueError):
    pass


# RECORD FILE

def read_record(path, columns=COLUMNS):
    """Time and the named columns of an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    header, data = read_table(path, "record", RecordError)
    if header[0] != "time":
        raise RecordError(f"{path}: first column is {header[0]}, not time")
    missing = missing_names(header, columns)
    if missing:
        raise RecordError(f"{path}: missing column {', '.join(missing)}")

    record = {"time": data[:, 0]}
    for name in columns:
        record[name] = data[:, header.index(name)]
    return record


# HARMONICS

def whole_periods(time, frequency, tolerance=WINDOW_TOLERANCE):
    """Number of samples and of periods in a uniform record spanning a whole number of periods.

    ngspice linearize keeps both ends of the window, so a record whose last sample
    repeats the phase of its first is accepted and that last sample is left out.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise RecordError(f"record of {time.size} samples is too short")
    if not np.all(np.isfinite(time)):
        raise RecordError("time is NaN or infinite")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
        worst = int(np.argmax(np.abs(steps - step)))
        raise RecordError(f"time is not uniform near sample {worst + 1}, "
                          f"step {steps[worst]:.4g} s against {step:.4g} s")

    for count in (len(time) - 1, len(time)):
        periods = count * step * frequency
        if round(periods) >= 1 and abs(periods - round(periods)) <= tolerance * step * frequency:
            return count, round(periods)
    periods = (len(time) - 1) * step * frequency
    if periods < 1:
        raise RecordError(f"record spans {periods:.4g} periods of {frequency:.6g} Hz, "
                          f"less than one")
    raise RecordError(f"record spans {periods:.6g} periods of {frequency:.6g} Hz, "
                      f"not a whole number")


def harmonics(time, values, frequency, orders=(1, 3), tolerance=WINDOW_TOLERANCE):
    """Peak amplitude of each harmonic order, by a single-bin DFT over whole periods."""
    return {order: abs(value) for order, value in
            phasors(time, values, frequency, orders, tolerance).items()}


def phasors(time, values, frequency, orders=(1, 3), tolerance=WINDOW_TOLERANCE):
    """Complex peak amplitude of each harmonic order over whole periods, phase from the first sample."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(time):
        raise RecordError(f"{values.size} values against {np.size(time)} time points")
    if not np.all(np.isfinite(values)):
        raise RecordError("waveform is NaN or infinite")
    count, periods = whole_periods(time, frequency, tolerance)
    if count < 2 * max(orders) * periods + 1:
        raise RecordError(f"{count} samples over {periods} periods cannot resolve "
                          f"harmonic {max(orders)}")

    # Phases come from the sample index, not from the printed time, whose
    # nine digits would otherwise smear the bins.
    index = np.arange(count)
    amplitudes = {}
    for order in orders:
        phase = 2 * np.pi * order * periods * index / count
        amplitudes[order] = 2 * np.dot(values[:count], np.exp(-1j * phase)) / count
    return amplitudes


# FIGURES

def iip3_from_hd3(hd3_dbc, input_peak_v, ohms=INPUT_OHMS):
    """Input IIP3 in dBm of a memoryless cubic, from its HD3 at one input amplitude.

    For y = a1 x + a3 x^3 the third harmonic is a3 A^3/4 and the intercept amplitude
    squared is 4/3 |a1/a3|, so IIP3 = Pin - HD3/2 - 10 log 3, Pin taken into ohms.
    """
    if input_peak_v <= 0:
        raise RecordError(f"input amplitude {input_peak_v:.4g} V is not positive")
    if hd3_dbc >= 0:
        raise RecordError(f"HD3 of {hd3_dbc:.4g} dBc is not below the fundamental")
    input_dbm = 10 * math.log10(input_peak_v ** 2 / (2 * ohms) / 1e-3)
    return input_dbm - hd3_dbc / 2 - 10 * math.log10(3)


def third_order_term(values):
    """HD3 as a complex ratio whose phase is that of the third harmonic against the cube of the first.

    It does not move with the record's start, so the terms of two nodes can be subtracted.
    """
    first, third = values[1], values[3]
    return third / first ** 3 * abs(first) ** 2


def stage_split(record, frequency=TONE_HZ):
    """Each stage's gain, the HD3 at the input, the first-stage output and the output, and each stage's own share.

    A stage's own HD3 is its output's third-order term less its input's. That
    takes the gain as flat up to the third harmonic, so it is an estimate.
    """
    nodes = {"in": ("v(inp)", "v(inn)"), "x1": ("x1p", "x1n"), "out": ("v(outp)", "v(outn)")}
    terms, fundamentals = {}, {}
    for node, (positive, negative) in nodes.items():
        values = phasors(record["time"], record[positive] - record[negative], frequency, (1, 3))
        if abs(values[1]) <= 0:
            raise RecordError(f"no fundamental at {node}")
        terms[node] = third_order_term(values)
        fundamentals[node] = abs(values[1])
    own = {"stage1": terms["x1"] - terms["in"], "stage2": terms["out"] - terms["x1"]}

    figures = {
        "stage1_gain_db": 20 * math.log10(fundamentals["x1"] / fundamentals["in"]),
        "stage2_gain_db": 20 * math.log10(fundamentals["out"] / fundamentals["x1"]),
    }
    for name, term in list(terms.items()) + list(own.items()):
        if abs(term) <= 0:
            raise RecordError(f"third harmonic of {name} is exactly zero")
        figures[f"{name}_hd3_dbc"] = 20 * math.log10(abs(term))
    return figures


def tone_figures(record, frequency=TONE_HZ):
    """hd3_dbc, swing_mvpp and iip3_est_dbm of V(outp)-V(outn), and gain_db against V(inp)-V(inn)."""
    output = record["v(outp)"] - record["v(outn)"]
    source = record["v(inp)"] - record["v(inn)"]
    out = harmonics(record["time"], output, frequency, orders=(1, 3))
    into = harmonics(record["time"], source, frequency, orders=(1,))
    if out[1] <= 0 or into[1] <= 0:
        raise RecordError("no fundamental in the record")
    if out[3] <= 0:
        raise RecordError("third harmonic is exactly zero")
    hd3_dbc = 20 * math.log10(out[3] / out[1])
    return {
        "hd3_dbc": hd3_dbc,
        "gain_db": 20 * math.log10(out[1] / into[1]),
        "swing_mvpp": 2000 * out[1],
        "iip3_est_dbm": iip3_from_hd3(hd3_dbc, into[1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?")
    parser.add_argument("--frequency", type=float, default=TONE_HZ, help="tone in Hz")
    parser.add_argument("--stages", action="store_true",
                        help="also split the HD3 between the stages (needs x1p and x1n)")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD_FILE
    try:
        if args.stages:
            record = read_record(path, STAGE_COLUMNS)
            figures = tone_figures(record, args.frequency) | stage_split(record, args.frequency)
        else:
            figures = tone_figures(read_record(path), args.frequency)
    except RecordError as error:
        sys.exit(f"spectrum: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
