"""post startup (design review R1): settling against an on-run, dead and stuck cases."""
import numpy as np
import pytest

from conftest import ngspice, post_fails, post_ok
from redbiq import wrdata

I_RUN = 3.1e-6
T = np.linspace(0, 50e-6, 501)  # 100 ns steps, ramp ends at 10 us


def write(folder, ib_ramp, ileg_ramp, ib_on=None, ileg_on=None):
    ib_on = np.full_like(T, I_RUN) if ib_on is None else ib_on
    ileg_on = np.zeros_like(T) if ileg_on is None else ileg_on
    wrdata.write(folder / "startup_ramp.dat", {"time": T, "ib": ib_ramp, "ileg": ileg_ramp})
    wrdata.write(folder / "startup_on.dat", {"time": T, "ib": ib_on, "ileg": ileg_on})


def start(t_on, tau=1e-6):
    """Current that starts at t_on and settles exponentially with time constant tau."""
    return np.where(T < t_on, 1e-12, I_RUN * (1 - np.exp(-(T - t_on) / tau)))


def leg(t_off):
    return np.where(T < t_off, 1e-6, 0.0)


def test_normal_start(work):
    # 1% is reached tau ln(100) = 4.605 us after the start at 10 us
    write(work, start(10e-6), leg(12e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(4.605, abs=0.02)
    assert fig["ib_run_ua"] == pytest.approx(3.1, rel=1e-6)
    assert fig["ileg_end_na"] == pytest.approx(0.0, abs=1e-9)


def test_core_starts_late(work):
    write(work, start(30e-6), leg(32e-6))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(24.605, abs=0.02)


def test_ramp_end_option(work):
    write(work, start(10e-6), leg(12e-6))
    fig = post_ok("startup", work, "--ramp-end-us", "5")
    assert fig["settle_us"] == pytest.approx(9.605, abs=0.02)


def test_core_never_starts(work):
    write(work, np.full_like(T, 2e-12), leg(12e-6))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_leg_never_lets_go_in_ramp_run(work):
    write(work, start(10e-6), np.full_like(T, 1e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    assert fig["ileg_end_na"] == pytest.approx(1000.0)


def test_leg_never_lets_go_in_on_run(work):
    write(work, start(10e-6), leg(12e-6), ileg_on=np.full_like(T, -0.2e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    assert fig["ileg_end_na"] == pytest.approx(200.0)


@pytest.mark.parametrize("ramp_leg, on_leg, worst", [(5e-9, 1e-9, 5.0), (1e-9, 5e-9, 5.0)])
def test_leg_end_worst_of_both_runs(work, ramp_leg, on_leg, worst):
    # below 0.1% of 3.1 uA (3.1 nA)? 5 nA is above: whole run either way
    write(work, start(10e-6), np.full_like(T, ramp_leg), ileg_on=np.full_like(T, on_leg))
    fig = post_ok("startup", work)
    assert fig["ileg_end_na"] == pytest.approx(worst)
    assert fig["settle_us"] == pytest.approx(40.0)


def test_leg_just_below_limit_settles(work):
    write(work, start(10e-6), np.full_like(T, 3.0e-9), ileg_on=np.full_like(T, 1e-9))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(4.605, abs=0.02)
    assert fig["ileg_end_na"] == pytest.approx(3.0)


def test_on_run_dead(work):
    # both runs dead: the ramp run 'matches' the running value, but it is not live
    write(work, np.full_like(T, 1e-12), np.zeros_like(T), ib_on=np.full_like(T, 1e-12))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_on_run_dead_ramp_live(work):
    write(work, start(10e-6), leg(12e-6), ib_on=np.full_like(T, 1e-12))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_wrong_final_value(work):
    # starts, but settles 2% low against the on-run
    write(work, 0.98 * start(10e-6), leg(12e-6))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_ngspice_pwl(work):
    """PWL currents through ammeters in ngspice: known settling 9.07 us."""
    ngspice("startup_pwl.cir", work)
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(9.07, abs=0.01)
    assert fig["ib_run_ua"] == pytest.approx(3.1, rel=1e-6)


def test_missing_on_run(work):
    write(work, start(10e-6), leg(12e-6))
    (work / "startup_on.dat").unlink()
    post_fails("startup", work, match="startup_on.dat: missing")


def test_garbled_ramp_run(work):
    write(work, start(10e-6), leg(12e-6))
    p = work / "startup_ramp.dat"
    p.write_text(p.read_text().replace("e-06", "e-O6", 1))
    post_fails("startup", work, match="not a number")


def test_run_ends_before_ramp(work):
    wrdata.write(work / "startup_ramp.dat",
                 {"time": T / 10, "ib": start(1e-6), "ileg": np.zeros_like(T)})
    wrdata.write(work / "startup_on.dat",
                 {"time": T, "ib": np.full_like(T, I_RUN), "ileg": np.zeros_like(T)})
    post_fails("startup", work, match="before the ramp end")
