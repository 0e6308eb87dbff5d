"""Test-mode gain from the four detector readings of the DC voltmeter."""

import argparse
import math
import os
import sys
from pathlib import Path

from vitrogain.wrdata import read_named

READINGS = ("din0", "din", "dout0", "dout")

# DATASHEET LIMITS
# Shifts outside SHIFT_RANGE_V leave the detector's square-law range or drown in the
# meter's 10 uV steps. GAIN_RANGE_DB is the test-mode gain that the amplifier can have
# at any corner, crossing or mismatch sample, widened by the 1 dB test-mode tolerance.
SHIFT_RANGE_V = (50e-6, 1.4e-3)
GAIN_RANGE_DB = (14.2, 19.0)
ROUNDING_LIMIT_DB = 1.0                       # the test-mode tolerance


class ReadoutError(ValueError):
    pass


# READINGS FILE

def read_readings(path, required=READINGS + ("gain_ac",)):
    """Read 'name = value' lines; every required name must be present once."""
    return read_named(path, "readings", ReadoutError, required)


# GAIN

def quantise(value, resolution):
    if resolution is None or resolution == 0:
        return value
    if resolution < 0:
        raise ReadoutError("meter resolution must be positive")
    return round(value / resolution) * resolution


def detector_gain(din0, din, dout0, dout, resolution=None):
    """Linear gain 4 sqrt(shift_out / shift_in).

    The detector output falls as the mean square of its input rises, so each
    shift is the no-tone reading less the tone reading and must be positive.
    """
    din0, din, dout0, dout = (quantise(value, resolution) for value in (din0, din, dout0, dout))
    shift_in = din0 - din
    shift_out = dout0 - dout
    if shift_in <= 0:
        raise ReadoutError(f"input shift din0 - din = {shift_in:.4g} V is not positive")
    if shift_out <= 0:
        raise ReadoutError(f"output shift dout0 - dout = {shift_out:.4g} V is not positive")
    return 4 * math.sqrt(shift_out / shift_in)


def gain_db(din0, din, dout0, dout, resolution=None):
    return 20 * math.log10(detector_gain(din0, din, dout0, dout, resolution))


# PLAUSIBILITY

def check_shifts(din0, din, dout0, dout, shift_range=SHIFT_RANGE_V, resolution=None):
    """Refuse readings whose shifts lie outside the detector's square-law range."""
    din0, din, dout0, dout = (quantise(value, resolution) for value in (din0, din, dout0, dout))
    low, high = shift_range
    for name, shift in (("input", din0 - din), ("output", dout0 - dout)):
        if not low <= shift <= high:
            raise ReadoutError(f"{name} shift {shift * 1e6:.1f} uV is outside the detector's "
                               f"square-law range of {low * 1e6:.0f} to {high * 1e6:.0f} uV")


def rounding_bound_db(shift_in, shift_out, resolution):
    """Largest gain error that the meter's rounding alone can cause, each shift off by one step."""
    if resolution is None or resolution == 0:
        return 0.0
    if shift_in <= resolution or shift_out <= resolution:
        return math.inf
    span = ((shift_out + resolution) * (shift_in + resolution)
            / ((shift_out - resolution) * (shift_in - resolution)))
    return 10 * math.log10(span) / 2


def check_rounding(din0, din, dout0, dout, resolution, limit_db=ROUNDING_LIMIT_DB):
    """Refuse shifts so small against the meter's step that rounding alone could cost the tolerance."""
    din0, din, dout0, dout = (quantise(value, resolution) for value in (din0, din, dout0, dout))
    bound = rounding_bound_db(din0 - din, dout0 - dout, resolution)
    if bound > limit_db:
        raise ReadoutError(f"with {resolution * 1e6:g} uV steps the rounding alone can move the gain by "
                           f"{bound:.2f} dB, more than {limit_db:g} dB; use a finer meter")


def check_gain(value_db, gain_range=GAIN_RANGE_DB):
    """Refuse a gain that no working amplifier can have, such as one from swapped readings."""
    low, high = gain_range
    if not low <= value_db <= high:
        raise ReadoutError(f"gain {value_db:.2f} dB is outside the {low:g} to {high:g} dB that "
                           "the amplifier can have; check the connections and the reading order")


def measured_gain_db(values, resolution=None, shift_range=SHIFT_RANGE_V, gain_range=GAIN_RANGE_DB):
    """Gain from four readings, after both plausibility checks."""
    readings = [values[name] for name in READINGS]
    check_shifts(*readings, shift_range=shift_range, resolution=resolution)
    check_rounding(*readings, resolution)
    measured = gain_db(*readings, resolution=resolution)
    check_gain(measured, gain_range)
    return measured


def gain_error_db(values, resolution=None, **limits):
    """Absolute difference in dB between the tester's gain and the AC pin gain."""
    if values["gain_ac"] <= 0:
        raise ReadoutError(f"AC gain {values['gain_ac']:.4g} is not positive")
    detected = measured_gain_db(values, resolution, **limits)
    return abs(detected - 20 * math.log10(values["gain_ac"]))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", nargs="?",
                        help="readings file (default: readings.txt in $SIGNOFF_DIR)")
    parser.add_argument("--resolution", type=float, default=None,
                        help="meter resolution in volts, applied to every reading")
    parser.add_argument("--shift-range", type=float, nargs=2, default=SHIFT_RANGE_V,
                        metavar=("LOW", "HIGH"), help="accepted reading shifts in volts")
    parser.add_argument("--gain-range", type=float, nargs=2, default=GAIN_RANGE_DB,
                        metavar=("LOW", "HIGH"), help="accepted gain in dB")
    args = parser.parse_args(argv)
    limits = {"shift_range": tuple(args.shift_range), "gain_range": tuple(args.gain_range)}

    path = args.readings
    if path is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            parser.error("no readings file given and SIGNOFF_DIR is not set")
        path = Path(run_dir) / "readings.txt"

    try:
        values = read_readings(path)
        detected = measured_gain_db(values, args.resolution, **limits)
        error = gain_error_db(values, args.resolution, **limits)
    except ReadoutError as failure:
        print(f"readout: {failure}", file=sys.stderr)
        return 1

    print(f"gain_det_db = {detected:.4f}")
    print(f"gain_err_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
