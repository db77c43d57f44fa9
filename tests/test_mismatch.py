"""Threshold mismatch constants"""

import csv
import math
import re

import numpy as np
import pytest

from grismo.sizing import mismatch
from grismo.sizing.mismatch import DEVICES, PLAN_AVT, read_constants

HEADER = ",".join(mismatch.COLUMNS)
NMOS_ROW = "sg13_hv_nmos,10,1,120,1,2.8439,6.3592,0.4122"
PMOS_ROW = "sg13_hv_pmos,10,1,120,2,2.0047,4.4827,0.2906"


def summary_rows():
    """Return the committed summary rows by device type."""
    with open(mismatch.SUMMARY) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        names = {model: device for device, model in DEVICES.items()}
        return {names[row["device"]]: row for row in rows}


def hand_constant(device):
    """Return A_VT and its sampling error from the committed per-pair file, in mV um."""
    row = summary_rows()[device]
    dvgs = np.loadtxt(mismatch.sample_path(device), delimiter=",", comments="#", skiprows=2, usecols=1)
    assert len(dvgs) == int(row["samples"])
    avt = np.std(dvgs, ddof=1) * math.sqrt(float(row["w_um"]) * float(row["l_um"])) / math.sqrt(2)
    return avt, avt / math.sqrt(2 * (len(dvgs) - 1))


# Committed tables

@pytest.mark.parametrize("device", list(DEVICES))
def test_summary_matches_samples(device):
    avt, error = read_constants()[device]
    hand, hand_error = hand_constant(device)
    assert avt == pytest.approx(hand, rel=1e-3)
    assert error == pytest.approx(hand_error, rel=1e-3)


@pytest.mark.parametrize("device", list(DEVICES))
def test_constant_agrees_with_kit(device):
    hand, error = hand_constant(device)
    print(f"mismatch: {DEVICES[device]}, A_VT {hand:.3f} +/- {error:.3f} mV um, kit {PLAN_AVT[device]:g} mV um")
    assert abs(hand - PLAN_AVT[device]) < 3 * error


# Reader

def test_reader_names_missing_file(tmp_path):
    path = tmp_path / "mismatch.csv"
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} does not exist"):
        read_constants(path)


@pytest.mark.parametrize("row", [
    "sg13_hv_pmos,10,1,120,2,2.0047,four,0.2906",
    "sg13_hv_pmos,10,1,120,2,2.0047",
    "sg13_hv_qmos,10,1,120,2,2.0047,4.4827,0.2906",
])
def test_reader_names_garbled_line(tmp_path, row):
    path = tmp_path / "mismatch.csv"
    path.write_text(f"# generated\n{HEADER}\n{NMOS_ROW}\n{row}\n")
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} has a line that cannot be read"):
        read_constants(path)


def test_reader_names_missing_device(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(f"# generated\n{HEADER}\n{NMOS_ROW}\n")
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} has no row for sg13_hv_pmos"):
        read_constants(path)


def test_reader_returns_both_devices(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(f"# generated\n{HEADER}\n{NMOS_ROW}\n{PMOS_ROW}\n")
    assert read_constants(path) == {"nmos": (6.3592, 0.4122), "pmos": (4.4827, 0.2906)}


# Seed, with ngspice

def test_seed_repeats_draws(tmp_path):
    first = mismatch.measure("nmos", samples=8, seed=1, folder=tmp_path / "first")
    again = mismatch.measure("nmos", samples=8, seed=1, folder=tmp_path / "again")
    other = mismatch.measure("nmos", samples=8, seed=2, folder=tmp_path / "other")
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
