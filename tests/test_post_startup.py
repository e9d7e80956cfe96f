"""post startup (design review R1, first-cut review F1): the trimmed bias current, vcm and
both integrators' output CM each settled against an on-run; dead, stuck and garbled cases."""
import numpy as np
import pytest

from conftest import ngspice, post_fails, post_ok
from redbiq import wrdata

I_RUN = 3.1e-6
V_RUN = {"vcm": 0.72, "cm1": 0.71, "cm2": 0.70}
T = np.linspace(0, 50e-6, 501)  # 100 ns steps, ramp ends at 10 us
LN100 = np.log(100.0)  # 1% of a first-order step is reached tau ln(100) after its start


def start(t_on, tau=1e-6, final=I_RUN):
    """Signal that starts at t_on and settles exponentially with time constant tau."""
    return np.where(T < t_on, 1e-12, final * (1 - np.exp(-(T - t_on) / tau)))


def leg(t_off):
    return np.where(T < t_off, 1e-6, 0.0)


def volts(**taus):
    """Ramp-run node voltages: each starts at the ramp end with its tau (default 0.5 us)."""
    return {n: start(10e-6, taus.get(n, 0.5e-6), v) for n, v in V_RUN.items()}


def write(folder, ib_ramp, ileg_ramp, ib_on=None, ileg_on=None, v_ramp=None, v_on=None):
    ib_on = np.full_like(T, I_RUN) if ib_on is None else ib_on
    ileg_on = np.zeros_like(T) if ileg_on is None else ileg_on
    v_ramp = volts() if v_ramp is None else v_ramp
    v_on = {n: np.full_like(T, v) for n, v in V_RUN.items()} if v_on is None else v_on
    wrdata.write(folder / "startup_ramp.dat", {"time": T, "ib": ib_ramp, "ileg": ileg_ramp})
    wrdata.write(folder / "startup_on.dat", {"time": T, "ib": ib_on, "ileg": ileg_on})
    wrdata.write(folder / "startup_ramp_cm.dat", {"time": T, **v_ramp})
    wrdata.write(folder / "startup_on_cm.dat", {"time": T, **v_on})


def test_normal_start(work):
    # ib tau 1 us: 4.605 us after the 10 us ramp end; the voltages (0.5 us) are earlier
    write(work, start(10e-6), leg(12e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(4.605, abs=0.02)
    assert fig["settle_ib_us"] == pytest.approx(4.605, abs=0.02)
    for n in V_RUN:
        assert fig[f"settle_{n}_us"] == pytest.approx(0.5 * LN100, abs=0.02)
    assert fig["ib_run_ua"] == pytest.approx(3.1, rel=1e-6)
    assert fig["vcm_run_v"] == pytest.approx(0.72, rel=1e-6)
    assert fig["ileg_end_na"] == pytest.approx(0.0, abs=1e-9)


def test_slow_vcm_known_answer(work):
    # vcm tau 2 us: 9.21 us; a factor of 2 in tau would read 4.6 or 18.4 us
    write(work, start(10e-6), leg(12e-6), v_ramp=volts(vcm=2e-6))
    fig = post_ok("startup", work)
    assert fig["settle_vcm_us"] == pytest.approx(2 * LN100, abs=0.03)
    assert fig["settle_us"] == pytest.approx(2 * LN100, abs=0.03)
    assert fig["settle_ib_us"] == pytest.approx(LN100, abs=0.02)


@pytest.mark.parametrize("slow, fast", [("vcm", "cm2"), ("cm2", "vcm"), ("cm1", "vcm")])
def test_latest_of_unequal_voltages(work, slow, fast):
    write(work, start(10e-6, 0.2e-6), leg(12e-6), v_ramp=volts(**{slow: 3e-6, fast: 1.5e-6}))
    fig = post_ok("startup", work)
    assert fig[f"settle_{slow}_us"] == pytest.approx(3 * LN100, abs=0.03)
    assert fig[f"settle_{fast}_us"] == pytest.approx(1.5 * LN100, abs=0.03)
    assert fig["settle_us"] == pytest.approx(3 * LN100, abs=0.03)


@pytest.mark.parametrize("tau_ib, tau_v", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_latest_of_current_and_voltage(work, tau_ib, tau_v):
    write(work, start(10e-6, tau_ib), leg(12e-6), v_ramp=volts(cm1=tau_v))
    fig = post_ok("startup", work)
    assert fig["settle_ib_us"] == pytest.approx(tau_ib * 1e6 * LN100, abs=0.03)
    assert fig["settle_cm1_us"] == pytest.approx(tau_v * 1e6 * LN100, abs=0.03)
    assert fig["settle_us"] == pytest.approx(2 * LN100, abs=0.03)


def test_core_starts_late(work):
    write(work, start(30e-6), leg(32e-6))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(24.605, abs=0.02)


def test_ramp_end_option(work):
    write(work, start(10e-6), leg(12e-6))
    fig = post_ok("startup", work, "--ramp-end-us", "5")
    assert fig["settle_us"] == pytest.approx(9.605, abs=0.02)


def test_core_never_starts(work):
    write(work, np.full_like(T, 2e-12), leg(12e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    assert fig["settle_ib_us"] == pytest.approx(40.0)


def test_dead_core_in_both_runs(work):
    # both runs dead: the ramp run 'matches' the running value, but it is not live
    dead = {n: np.full_like(T, 1e-6) for n in V_RUN}
    write(work, np.full_like(T, 1e-12), np.zeros_like(T), ib_on=np.full_like(T, 1e-12),
          v_ramp=dead, v_on=dead)
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    for n in ["ib"] + list(V_RUN):
        assert fig[f"settle_{n}_us"] == pytest.approx(40.0)


def test_on_run_dead_ramp_live(work):
    write(work, start(10e-6), leg(12e-6), ib_on=np.full_like(T, 1e-12))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_leg_never_lets_go_in_ramp_run(work):
    write(work, start(10e-6), np.full_like(T, 1e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    assert fig["settle_ib_us"] == pytest.approx(4.605, abs=0.02)
    assert fig["ileg_end_na"] == pytest.approx(1000.0)


def test_leg_never_lets_go_in_on_run(work):
    write(work, start(10e-6), leg(12e-6), ileg_on=np.full_like(T, -0.2e-6))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(40.0)
    assert fig["ileg_end_na"] == pytest.approx(200.0)


@pytest.mark.parametrize("ramp_leg, on_leg, worst", [(5e-9, 1e-9, 5.0), (1e-9, 5e-9, 5.0)])
def test_leg_end_worst_of_both_runs(work, ramp_leg, on_leg, worst):
    # 5 nA is above 0.1% of 3.1 uA (3.1 nA): whole run either way
    write(work, start(10e-6), np.full_like(T, ramp_leg), ileg_on=np.full_like(T, on_leg))
    fig = post_ok("startup", work)
    assert fig["ileg_end_na"] == pytest.approx(worst)
    assert fig["settle_us"] == pytest.approx(40.0)


def test_leg_just_below_limit_settles(work):
    write(work, start(10e-6), np.full_like(T, 3.0e-9), ileg_on=np.full_like(T, 1e-9))
    fig = post_ok("startup", work)
    assert fig["settle_us"] == pytest.approx(4.605, abs=0.02)
    assert fig["ileg_end_na"] == pytest.approx(3.0)


def test_wrong_final_current(work):
    # starts, but settles 2% low against the on-run
    write(work, 0.98 * start(10e-6), leg(12e-6))
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


@pytest.mark.parametrize("node", list(V_RUN))
def test_voltage_still_moving_at_the_end(work, node):
    # 2% low at the end of the run (tau 10 us): own time and settle_us are the whole run
    write(work, start(10e-6), leg(12e-6), v_ramp=volts(**{node: 10e-6}))
    fig = post_ok("startup", work)
    assert fig[f"settle_{node}_us"] == pytest.approx(40.0)
    assert fig["settle_us"] == pytest.approx(40.0)


def test_voltage_final_off_high(work):
    v = volts()
    v["cm2"] = v["cm2"] * 1.015
    write(work, start(10e-6), leg(12e-6), v_ramp=v)
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_voltage_not_live_in_on_run(work):
    v_on = {n: np.full_like(T, v) for n, v in V_RUN.items()}
    v_on["vcm"] = np.full_like(T, 1e-3)
    write(work, start(10e-6), leg(12e-6), v_ramp={**volts(), "vcm": np.full_like(T, 1e-3)},
          v_on=v_on)
    assert post_ok("startup", work)["settle_us"] == pytest.approx(40.0)


def test_ngspice_pwl(work):
    """PWL currents through ammeters and PWL node voltages in ngspice: ib settles at
    9.07 us, vcm at 9.9 us (the latest), cm1 at 4.95 us, cm2 at 0."""
    ngspice("startup_pwl.cir", work)
    fig = post_ok("startup", work)
    assert fig["settle_ib_us"] == pytest.approx(9.07, abs=0.01)
    assert fig["settle_vcm_us"] == pytest.approx(9.9, abs=0.01)
    assert fig["settle_cm1_us"] == pytest.approx(4.95, abs=0.01)
    assert fig["settle_cm2_us"] == pytest.approx(0.0, abs=1e-9)
    assert fig["settle_us"] == pytest.approx(9.9, abs=0.01)
    assert fig["ib_run_ua"] == pytest.approx(3.1, rel=1e-6)
    assert fig["vcm_run_v"] == pytest.approx(0.8, rel=1e-6)


def test_missing_on_run(work):
    write(work, start(10e-6), leg(12e-6))
    (work / "startup_on.dat").unlink()
    post_fails("startup", work, match="startup_on.dat: missing")


@pytest.mark.parametrize("name", ["startup_ramp_cm.dat", "startup_on_cm.dat"])
def test_missing_voltage_file(work, name):
    write(work, start(10e-6), leg(12e-6))
    (work / name).unlink()
    post_fails("startup", work, match=f"{name}: missing")


def test_missing_voltage_column(work):
    write(work, start(10e-6), leg(12e-6))
    v = volts()
    del v["cm2"]
    wrdata.write(work / "startup_ramp_cm.dat", {"time": T, **v})
    post_fails("startup", work, match="columns are")


def test_swapped_voltage_columns(work):
    write(work, start(10e-6), leg(12e-6))
    v = volts()
    wrdata.write(work / "startup_on_cm.dat", {"time": T, "cm1": v["cm1"], "vcm": v["vcm"],
                                               "cm2": v["cm2"]})
    post_fails("startup", work, match="columns are")


def test_garbled_ramp_run(work):
    write(work, start(10e-6), leg(12e-6))
    p = work / "startup_ramp.dat"
    p.write_text(p.read_text().replace("e-06", "e-O6", 1))
    post_fails("startup", work, match="not a number")


def test_garbled_voltage_file(work):
    write(work, start(10e-6), leg(12e-6))
    p = work / "startup_ramp_cm.dat"
    p.write_text(p.read_text().replace("e-01", "e-0l", 1))
    post_fails("startup", work, match="not a number")


def test_voltage_file_on_other_time_points(work):
    write(work, start(10e-6), leg(12e-6))
    wrdata.write(work / "startup_ramp_cm.dat", {"time": T * 1.01, **volts()})
    post_fails("startup", work, match="different time points")


def test_run_ends_before_ramp(work):
    wrdata.write(work / "startup_ramp.dat",
                 {"time": T / 10, "ib": start(1e-6), "ileg": np.zeros_like(T)})
    wrdata.write(work / "startup_on.dat",
                 {"time": T, "ib": np.full_like(T, I_RUN), "ileg": np.zeros_like(T)})
    wrdata.write(work / "startup_ramp_cm.dat", {"time": T / 10, **volts()})
    wrdata.write(work / "startup_on_cm.dat",
                 {"time": T, **{n: np.full_like(T, v) for n, v in V_RUN.items()}})
    post_fails("startup", work, match="before the ramp end")


# --- the restart bench's event file (benches/restart.sp writes t_event alone, in s) -------

def test_event_file_known_answer(work):
    # same run as test_ramp_end_option, the event at 5 us read from the file
    write(work, start(10e-6), leg(12e-6))
    (work / "event.txt").write_text("5E-06\n")
    fig = post_ok("startup", work, "--event-file", "event.txt")
    assert fig["settle_us"] == pytest.approx(9.605, abs=0.02)


def test_event_file_overrides_ramp_end(work):
    # a later event leaves less to settle: 12 us -> 2.605 us (the ramp end's 4.605 ignored)
    write(work, start(10e-6), leg(12e-6))
    (work / "event.txt").write_text("1.2e-05\n")
    fig = post_ok("startup", work, "--ramp-end-us", "10", "--event-file", "event.txt")
    assert fig["settle_us"] == pytest.approx(2.605, abs=0.02)


def test_event_file_missing(work):
    write(work, start(10e-6), leg(12e-6))
    post_fails("startup", work, "--event-file", "event.txt", match="no event time")


@pytest.mark.parametrize("text", ["", "abc\n", "5e-6\n6e-6\n", "-5e-6\n", "nan\n"])
def test_event_file_garbled(work, text):
    write(work, start(10e-6), leg(12e-6))
    (work / "event.txt").write_text(text)
    post_fails("startup", work, "--event-file", "event.txt")
