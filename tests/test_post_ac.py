"""post ac: dc_gain_db, f0_khz (-3 dB point), q (pole pair's own Q, design review L1)."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, ngspice, post_fails, post_ok
from redbiq import DataError, measure, wrdata


def lowpass(f, q, f0=1e6, k=1.0, fp=math.inf):
    s = 2j * np.pi * np.asarray(f, float)
    w0 = 2 * np.pi * f0
    return k / (1 + s / (w0 * q) + (s / w0) ** 2) / (1 + s / (2 * np.pi * fp))


def f3_exact(q, f0=1e6, fp=math.inf):
    return brentq(lambda f: abs(lowpass(f, q, f0, 1.0, fp)) - math.sqrt(0.5), 1e5, 1e7,
                  xtol=1e-6)


def write_ac(folder, f, h):
    wrdata.write(folder / "ac.dat", {"frequency": f, "hre": h.real, "him": h.imag})


F = np.logspace(3, 8, 201)  # dec 40, 1 kHz to 100 MHz, as the ac bench


def test_l1_extra_pole_does_not_read_as_q(work):
    """Pole Q 0.714 with an extra pole at 50 MHz: the gain at -90 deg reads high, the fit
    returns the pair's own Q."""
    h = lowpass(F, 0.714, fp=50e6)
    ff = np.logspace(5.5, 6.5, 20001)
    hh = lowpass(ff, 0.714, fp=50e6)
    k90 = np.argmin(abs(np.degrees(np.unwrap(np.angle(hh))) + 90))
    assert abs(hh[k90]) > 0.72  # the reading the review rejected
    write_ac(work, F, h)
    fig = post_ok("ac", work)
    assert fig["q"] == pytest.approx(0.714, abs=0.002)
    assert fig["f0_khz"] == pytest.approx(f3_exact(0.714, fp=50e6) / 1e3, rel=2e-3)


@pytest.mark.parametrize("q", [0.5, 0.707, 1.0, 1.4])
def test_q_and_f0_known(work, q):
    write_ac(work, F, lowpass(F, q))
    fig = post_ok("ac", work)
    assert fig["q"] == pytest.approx(q, rel=2e-3)
    assert fig["f0_khz"] == pytest.approx(f3_exact(q) / 1e3, rel=2e-3)
    assert fig["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_q1_f3db_relative_to_dc_not_peak(work):
    # Q = 1: -3 dB point at f0 sqrt(1/2 + sqrt(5/4)) = 1.272 f0
    write_ac(work, F, lowpass(F, 1.0))
    assert post_ok("ac", work)["f0_khz"] == pytest.approx(1272.0, rel=2e-3)


def test_gain_half_and_sign_inverted(work):
    write_ac(work, F, lowpass(F, 0.707, f0=2e6, k=-0.5))
    fig = post_ok("ac", work)
    assert fig["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert fig["f0_khz"] == pytest.approx(2000.0, rel=2e-3)
    assert fig["q"] == pytest.approx(0.707, rel=2e-3)


def test_ngspice_biquad(work):
    """Ideal gm-C biquad in ngspice: pole pair 1 MHz, Q 0.70711, extra pole 50 MHz."""
    ngspice("ac_biquad.cir", work)
    fig = post_ok("ac", work)
    assert fig["q"] == pytest.approx(0.70711, abs=0.002)
    assert fig["f0_khz"] == pytest.approx(f3_exact(1 / math.sqrt(2), fp=50e6) / 1e3, rel=2e-3)
    assert fig["dc_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_missing_file(work):
    post_fails("ac", work, match="ac.dat: missing")


def test_garbled_file(work):
    (work / "ac.dat").write_text((CASES / "wrdata_not_number.dat").read_text())
    post_fails("ac", work, match="not a number")


def test_wrong_columns(work):
    wrdata.write(work / "ac.dat", {"frequency": F, "vre": F * 0, "vim": F * 0})
    post_fails("ac", work, match="columns are")


def test_no_3db_point_in_sweep(work):
    write_ac(work, F, lowpass(F, 0.707, f0=500e6))
    post_fails("ac", work, match="never falls 3 dB")


def test_not_a_pole_pair(work):
    # a notch: no pole pair explains it
    s = 2j * np.pi * F
    w = 2 * np.pi * 1e6
    h = (1 + (s / w) ** 2) / (1 + s / w / 0.3 + (s / w) ** 2) / (1 + s / (2 * w))
    with pytest.raises(DataError):
        measure.pole_fit(F, h, measure.f_3db(F, h))


def test_dir_from_signoff_dir(work):
    from conftest import figures, run_module
    write_ac(work, F, lowpass(F, 0.707))
    p = run_module("redbiq.post", ["ac"], cwd=work.parent, env={"SIGNOFF_DIR": str(work)})
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["f0_khz"] == pytest.approx(1000.0, rel=2e-3)


def test_unknown_kind(work):
    from conftest import post
    p = post("noise", work)
    assert p.returncode != 0 and p.stdout == ""
