"""Tests of the gm/ID table builder."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from vitrogain.gmid import (COLUMNS, SweepError, build_table, lookup, peak_ft_gmid,
                            read_sweep, run_sweep)

CASES = Path(__file__).parent / "cases" / "gmid"

# SYNTHETIC DEVICE
# With v = VGS - VT, ID = K v^3, cgg = C0 exp(v / VC) and gds = ID / VA, the product
# fT gm/ID = 9 K v exp(-v / VC) / (2 pi C0) peaks at v = VC, where gm/ID = 3 / VC,
# fT = 3 K VC^2 / (2 pi e C0) and gm/gds = 3 VA / VC.
VT = 0.4
VC = 0.25
K = 3.2e-3                                    # A/V^3
C0 = 2e-15
VA = 10.0
WIDTH = 5.0


def synthetic_sweep():
    vgs = np.round(np.arange(0.0, 1.8001, 0.005), 6)
    overdrive = np.clip(vgs - VT, 0.0, None)
    current = K * overdrive**3
    return {
        "vgs": vgs,
        "id": current,
        "gm": 3 * K * overdrive**2,
        "gds": current / VA,
        "cgg": C0 * np.exp((vgs - VT) / VC),
        "vdsat": 0.05 + 0.8 * overdrive,
    }


def write_sweep(path, sweep):
    """Write a sweep in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    rows = np.column_stack([sweep["vgs"]] + [sweep[name] for name in COLUMNS])
    np.savetxt(path, rows, fmt="%.8e", header=" ".join(("v-sweep",) + COLUMNS), comments=" ")
    return path


# KNOWN ANSWER

def test_peak_of_synthetic_device(tmp_path):
    sweep = read_sweep(write_sweep(tmp_path / "nfet.txt", synthetic_sweep()))
    peak = peak_ft_gmid(build_table(sweep, width=WIDTH))

    assert peak["vgs"] == pytest.approx(VT + VC, abs=0.003)
    assert peak["gm_id"] == pytest.approx(3 / VC, rel=0.01)
    assert peak["ft"] == pytest.approx(3 * K * VC**2 / (2 * math.pi * math.e * C0), rel=0.01)
    assert peak["gm_gds"] == pytest.approx(3 * VA / VC, rel=0.01)
    assert peak["id_w"] == pytest.approx(K * VC**3 / WIDTH, rel=0.01)
    assert peak["vdsat"] == pytest.approx(0.05 + 0.8 * VC, rel=0.01)


def test_columns_against_closed_form():
    table = build_table(synthetic_sweep(), width=2.0)
    overdrive = table["vgs"] - VT

    assert overdrive.min() > 0
    np.testing.assert_allclose(table["gm_id"], 3 / overdrive, rtol=1e-9)
    np.testing.assert_allclose(table["id_w"], K * overdrive**3 / 2.0, rtol=1e-9)
    np.testing.assert_allclose(table["gm_gds"], 3 * VA / overdrive, rtol=1e-9)


def test_width_must_be_positive():
    with pytest.raises(ValueError, match="width"):
        build_table(synthetic_sweep(), width=0.0)


def test_pmos_sweep_matches_its_mirror(tmp_path):
    nmos = synthetic_sweep()
    pmos = dict(nmos, id=-nmos["id"], vdsat=-nmos["vdsat"])
    nmos_table = build_table(read_sweep(write_sweep(tmp_path / "nfet.txt", nmos)))
    pmos_table = build_table(read_sweep(write_sweep(tmp_path / "pfet.txt", pmos)))

    assert pmos_table.keys() == nmos_table.keys()
    for name in nmos_table:
        np.testing.assert_array_equal(pmos_table[name], nmos_table[name], err_msg=name)


# GARBLED SWEEP FILES

def test_clean_excerpt_reads():
    sweep = read_sweep(CASES / "clean.txt")

    assert len(sweep["vgs"]) == 6
    assert sweep["vgs"][0] == pytest.approx(0.795)
    assert sweep["gds"][0] == pytest.approx(5.22696910e-05)
    assert sweep["vdsat"][-1] == pytest.approx(1.10182326e-01)


@pytest.mark.parametrize("name, message", [
    ("missing_column.txt", "missing column gds"),
    ("nan.txt", "NaN or infinite gm in data row 4"),
    ("truncated_row.txt", "truncated row, data row 6"),
    ("non_monotonic.txt", "VGS is not strictly increasing at data row 4"),
    ("empty.txt", "empty sweep file"),
    ("header_only.txt", "only 0 data rows"),
    ("no_such_sweep.txt", "no such sweep file"),
])
def test_garbled_sweep_is_rejected(name, message):
    with pytest.raises(SweepError, match=message):
        read_sweep(CASES / name)


# LOOKUP

# gm/ID dips and rises again below threshold, as it does in the pfet at L = 0.15 um
DIPPED = {
    "vgs": np.array([0.0, 0.2, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0]),
    "gm_id": np.array([25.0, 17.0, 14.2, 15.2, 14.6, 11.4, 8.2, 6.0]),
}


def test_lookup_reads_strong_inversion_side():
    assert lookup(DIPPED, "vgs", 13.0) == pytest.approx(0.75)
    assert lookup(DIPPED, "vgs", 15.2) == pytest.approx(0.6)


@pytest.mark.parametrize("gm_id", [5.0, 20.0])
def test_lookup_outside_strong_inversion_side(gm_id):
    with pytest.raises(ValueError, match="strong-inversion side"):
        lookup(DIPPED, "vgs", gm_id)


def test_lookup_against_closed_form():
    table = build_table(synthetic_sweep(), width=WIDTH)
    overdrive = lookup(table, "vgs", 6.0) - VT

    assert overdrive == pytest.approx(0.5, abs=0.001)
    assert lookup(table, "id_w", 6.0) == pytest.approx(K * 0.5**3 / WIDTH, rel=0.01)


# NGSPICE

@pytest.mark.slow
def test_ngspice_nfet_peak(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must point at the SKY130 kit"
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    peak = peak_ft_gmid(build_table(run_sweep("nfet", 0.15, tmp_path, lib, corner="tt")))

    assert 7 < peak["gm_id"] < 14
    assert peak["ft"] > 10e9
