"""The strict wrdata reader: a real ngspice file reads; every malformed one fails."""
import shutil

import numpy as np
import pytest

from conftest import CASES, ngspice
from redbiq import DataError, wrdata

NAMES = ["frequency", "hre", "him"]


def test_reads_real_ngspice_file(work):
    ngspice("ac_biquad.cir", work)
    d = wrdata.read(work / "ac.dat", NAMES, min_rows=20)
    assert list(d) == NAMES
    assert len(d["frequency"]) == 201  # dec 40, 1 kHz to 100 MHz
    assert d["frequency"][0] == pytest.approx(1e3)
    assert d["frequency"][-1] == pytest.approx(1e8)
    assert d["hre"][0] == pytest.approx(1.0, abs=1e-4)


def test_writer_round_trip(work):
    cols = {"time": np.array([0.0, 1e-6, 3e-6]), "vod": np.array([0.1, -0.2, 3e-9])}
    wrdata.write(work / "x.dat", cols)
    d = wrdata.read(work / "x.dat", ["time", "vod"], min_rows=3)
    assert np.allclose(d["vod"], cols["vod"], rtol=1e-8)


@pytest.mark.parametrize("case, match", [
    ("wrdata_wrong_names.dat", "columns are"),
    ("wrdata_ragged.dat", "fields, expected 3"),
    ("wrdata_not_number.dat", "not a number"),
    ("wrdata_nan.dat", "non-finite"),
    ("wrdata_few_rows.dat", "rows, at least"),
    ("wrdata_not_rising.dat", "does not rise"),
    ("wrdata_empty.dat", "empty"),
])
def test_garbled_files_fail(case, match):
    with pytest.raises(DataError, match=match):
        wrdata.read(CASES / case, NAMES, min_rows=3)


def test_missing_file_fails(work):
    with pytest.raises(DataError, match="missing"):
        wrdata.read(work / "ac.dat", NAMES)
