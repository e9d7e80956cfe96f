"""post cmfb (design review R3): loop gain by Tian's method on known loops in ngspice.

The test loop (tests/cases/cmfb_loop.cir) is three ideal VCCS stages with RC loads and a
load (rl, cl) on the driven node:  T = T0 / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3)), where
p3 is set by r3 || rl and c3 + cl (both sides of the probe load the loop).
"""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ngspice, post_fails, post_ok
from redbiq import wrdata


def loop_params(t0, p1, p2, p3, sign=1):
    r1 = r2 = r3 = 100e3
    rl = 300e3
    rp = r3 * rl / (r3 + rl)
    a1 = math.sqrt(t0)  # split T0 between stages 1 and 2, stage 3 gain 1
    ctot = 1 / (2 * math.pi * rp * p3)
    vals = dict(g1=sign * a1 / r1, r1=r1, c1=1 / (2 * math.pi * r1 * p1), g2=a1 / r2, r2=r2,
                c2=1 / (2 * math.pi * r2 * p2), g3=1 / rp, r3=r3, c3=0.4 * ctot, rl=rl,
                cl=0.6 * ctot)
    return "".join(f".param {k}={v!r}\n" for k, v in vals.items())


def by_hand(t0, p1, p2, p3):
    """Unity-gain frequency and phase margin of T0 / prod(1 + jf/pk)."""
    mag = lambda f: t0 / math.prod(math.hypot(1, f / p) for p in (p1, p2, p3))
    ugf = brentq(lambda f: mag(f) - 1, 1.0, 1e10, xtol=1e-3)
    pm = 180 - sum(math.degrees(math.atan(ugf / p)) for p in (p1, p2, p3))
    return pm, ugf


@pytest.mark.parametrize("loop", [(100, 10e3, 3e6, 5e6), (300, 3e3, 2e6, 20e6)])
def test_stable_loop_known_margin(work, loop):
    ngspice("cmfb_loop.cir", work, loop_params(*loop))
    pm, ugf = by_hand(*loop)
    assert 30 < pm < 90
    fig = post_ok("cmfb", work, "--loop", "1")
    assert fig["pm1_deg"] == pytest.approx(pm, abs=0.3)
    assert fig["ugf1_khz"] == pytest.approx(ugf / 1e3, rel=5e-3)


def test_unstable_loop_negative_margin(work):
    loop = (1000, 100e3, 200e3, 400e3)
    ngspice("cmfb_loop.cir", work, loop_params(*loop))
    pm, ugf = by_hand(*loop)
    assert pm < -30
    fig = post_ok("cmfb", work, "--loop", "1")
    assert fig["pm1_deg"] == pytest.approx(pm, abs=0.3)
    assert fig["ugf1_khz"] == pytest.approx(ugf / 1e3, rel=5e-3)


def test_voltage_injection_alone_would_be_wrong(work):
    """The driven side's load makes Tv alone differ from T: the current run matters."""
    loop = (100, 10e3, 3e6, 5e6)
    ngspice("cmfb_loop.cir", work, loop_params(*loop))
    v = wrdata.read(work / "cmfb1_v.dat", ["frequency", "drv_re", "drv_im", "ctl_re", "ctl_im"])
    tv = -(v["drv_re"] + 1j * v["drv_im"]) / (v["ctl_re"] + 1j * v["ctl_im"])
    assert abs(abs(tv[0]) - 100) > 10


def test_loop_2_files(work):
    ngspice("cmfb_loop.cir", work, loop_params(100, 10e3, 3e6, 5e6))
    for s in ("v", "i"):
        (work / f"cmfb1_{s}.dat").rename(work / f"cmfb2_{s}.dat")
    fig = post_ok("cmfb", work, "--loop", "2")
    assert set(fig) == {"pm2_deg", "ugf2_khz"}
    post_fails("cmfb", work, "--loop", "1", match="cmfb1_v.dat: missing")


def test_positive_feedback_fails(work):
    """A loop of the wrong sign (positive feedback) must fail, not read as a margin."""
    ngspice("cmfb_loop.cir", work, loop_params(100, 10e3, 3e6, 5e6, sign=-1))
    post_fails("cmfb", work, "--loop", "1", match="positive feedback")


def test_sweeps_differ(work):
    ngspice("cmfb_loop.cir", work, loop_params(100, 10e3, 3e6, 5e6))
    p = work / "cmfb1_i.dat"
    d = wrdata.read(p, ["frequency", "ip_re", "ip_im"])
    wrdata.write(p, {k: v[:-1] for k, v in d.items()})
    post_fails("cmfb", work, "--loop", "1", match="different sweeps")


def test_no_loop_option(work):
    post_fails("cmfb", work, match="--loop")


def test_missing_current_run(work):
    ngspice("cmfb_loop.cir", work, loop_params(100, 10e3, 3e6, 5e6))
    (work / "cmfb1_i.dat").unlink()
    post_fails("cmfb", work, "--loop", "1", match="cmfb1_i.dat: missing")
