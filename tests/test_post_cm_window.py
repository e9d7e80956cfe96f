"""post cm_window: f0's move for the source CM 25 mV below and above vcm, and the worst."""
# Tolerances: the -3 dB point is interpolated between sweep points (dec 40, as the bench),
# within 0.05% of the exact one for these responses.
import shutil

import pytest

from conftest import CASES, post_fails, post_ok


def place(work, centre, lo, hi):
    """Butterworth responses from tests/cases (f0 990, 1000, 1004, 1008 kHz) as the deck's
    three files."""
    for name, f in (("cm_0.dat", centre), ("cm_lo.dat", lo), ("cm_hi.dat", hi)):
        shutil.copy(CASES / f"cm_window_{f}k.dat", work / name)


def test_known_moves_lo_worst(work):
    place(work, 1000, 990, 1004)
    fig = post_ok("cm_window", work)
    assert fig["f0_khz"] == pytest.approx(1000.0, rel=6e-4)
    assert fig["f0_lo_khz"] == pytest.approx(990.0, rel=6e-4)
    assert fig["f0_hi_khz"] == pytest.approx(1004.0, rel=6e-4)
    assert fig["move_lo_pct"] == pytest.approx(-1.0, abs=0.06)
    assert fig["move_hi_pct"] == pytest.approx(0.4, abs=0.06)
    assert fig["cm_window_pct"] == pytest.approx(-1.0, abs=0.06)


def test_swapped_order_hi_worst(work):
    place(work, 1000, 1004, 990)
    fig = post_ok("cm_window", work)
    assert fig["move_lo_pct"] == pytest.approx(0.4, abs=0.06)
    assert fig["move_hi_pct"] == pytest.approx(-1.0, abs=0.06)
    assert fig["cm_window_pct"] == pytest.approx(-1.0, abs=0.06)


def test_positive_worst_keeps_its_sign(work):
    place(work, 1000, 1004, 1008)
    assert post_ok("cm_window", work)["cm_window_pct"] == pytest.approx(0.8, abs=0.06)
    place(work, 1000, 1008, 1004)
    assert post_ok("cm_window", work)["cm_window_pct"] == pytest.approx(0.8, abs=0.06)


def test_move_against_the_centred_run(work):
    # centre 1004 kHz: 990 is -1.394%, 1008 is +0.398%
    place(work, 1004, 990, 1008)
    fig = post_ok("cm_window", work)
    assert fig["move_lo_pct"] == pytest.approx(100 * (990 / 1004 - 1), abs=0.06)
    assert fig["cm_window_pct"] == pytest.approx(-1.394, abs=0.06)


@pytest.mark.parametrize("gone", ["cm_0.dat", "cm_lo.dat", "cm_hi.dat"])
def test_missing_file(work, gone):
    place(work, 1000, 990, 1004)
    (work / gone).unlink()
    post_fails("cm_window", work, match=f"{gone}: missing")


def test_garbled_file(work):
    place(work, 1000, 990, 1004)
    shutil.copy(CASES / "wrdata_not_number.dat", work / "cm_hi.dat")
    post_fails("cm_window", work)
