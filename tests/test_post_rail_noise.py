"""post rail_noise: f0 from a tone's gain with and without noise on the rail."""
import numpy as np
import pytest

from conftest import post_fails, post_ok
from redbiq import measure, wrdata

FT = 1e6
ARGS = ("--freq", "1e6", "--periods", "8")


def butter(f, f0, g0=0.98):
    s = 1j * f / f0
    return g0 / (s * s + np.sqrt(2) * s + 1)


def write_ac(work, f0=1.0e6):
    f = np.logspace(3, 7, 161)
    h = butter(f, f0)
    wrdata.write(work / "rn_ac.dat", {"frequency": f, "hre": h.real, "him": h.imag})


def write_tone(work, name, f0, ib, t_end=12e-6, seed=3, scale=1.0):
    """The tone (0.1 V differential EMF) through a Butterworth of f0, with a 48 MHz residue,
    an offset and a dying start-up term, on uneven time steps."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.7, 14000))])
    t *= t_end / t[-1]
    h = butter(FT, f0)
    v = (0.05 * scale * abs(h) * np.sin(2 * np.pi * FT * t + np.angle(h)) + 2e-3
         + 1e-4 * np.sign(np.sin(2 * np.pi * 48e6 * t)) + 0.02 * np.exp(-t / 0.5e-6))
    wrdata.write(work / name, {"time": t, "vod": v, "ib": np.full_like(t, ib)})


def case(work, f0_quiet=1.0e6, f0_noisy=0.95e6, ib_q=3.0e-6, ib_n=2.85e-6):
    write_ac(work, f0_quiet)
    write_tone(work, "rn_quiet.dat", f0_quiet, ib_q)
    write_tone(work, "rn_noisy.dat", f0_noisy, ib_n, seed=4)


def test_f0_falls_5_percent(work):
    case(work)
    fig = post_ok("rail_noise", work, *ARGS)
    assert fig["f0_quiet_khz"] == pytest.approx(1000.0, abs=1.0)
    assert fig["f0_khz"] == pytest.approx(950.0, abs=1.5)
    assert fig["f0_shift_pct"] == pytest.approx(-5.0, abs=0.05)
    assert fig["f0_error_pct"] == pytest.approx(-5.0, abs=0.15)
    assert fig["ib_quiet_ua"] == pytest.approx(3.0, rel=1e-6)
    assert fig["ib_shift_pct"] == pytest.approx(-5.0, abs=1e-4)


def test_runs_swapped_rise(work):
    # the other way round: a 0.95 MHz part whose noisy run reads 1 MHz rises by 1/0.95
    case(work, f0_quiet=0.95e6, f0_noisy=1.0e6, ib_q=2.85e-6, ib_n=3.0e-6)
    fig = post_ok("rail_noise", work, *ARGS)
    assert fig["f0_shift_pct"] == pytest.approx(100 * (1 / 0.95 - 1), abs=0.05)
    assert fig["ib_shift_pct"] == pytest.approx(100 * (3.0 / 2.85 - 1), abs=1e-4)


def test_scaled_to_quiet_ac(work):
    # quiet part at 1.03 MHz in ac: the noisy read keeps its -5 % on that frequency
    case(work, f0_quiet=1.03e6, f0_noisy=1.03e6 * 0.95)
    fig = post_ok("rail_noise", work, *ARGS)
    assert fig["f0_quiet_khz"] == pytest.approx(1030.0, abs=1.0)
    assert fig["f0_error_pct"] == pytest.approx(100 * (1.03 * 0.95 - 1), abs=0.15)


def test_butterworth_f0_known():
    assert measure.butterworth_f0(1e6, np.sqrt(0.5)) == pytest.approx(1e6)
    g = abs(butter(1e6, 0.9e6, g0=1.0))
    assert measure.butterworth_f0(1e6, g) == pytest.approx(0.9e6, rel=1e-9)
    for bad in (0.0, 1.0, 1.2, -0.3):
        with pytest.raises(Exception, match="no Butterworth f0"):
            measure.butterworth_f0(1e6, bad)


def test_ib_mean_weighted_by_time(work):
    # dense steps at the 48 MHz edges, where the probe current spikes (a 1 uA half-sine for
    # 1 ns each period): a plain mean of the points reads the spikes many times over; the
    # time-weighted mean reads 3 uA + 1 uA x (2/pi) x 1 ns x 48 MHz
    case(work)
    f, w = 48e6, 1e-9
    edges = (np.arange(576) / f)[:, None] + np.linspace(0, w, 21)[None, :]
    t = np.unique(np.round(np.concatenate([np.linspace(0, 12e-6, 6001), edges.ravel()]), 14))
    t = t[t <= 12e-6]
    ph = t % (1 / f)
    ib = 3e-6 + np.where(ph < w, 1e-6 * np.sin(np.pi * np.minimum(ph, w) / w), 0.0)
    h = butter(FT, 0.95e6)
    v = 0.05 * abs(h) * np.sin(2 * np.pi * FT * t + np.angle(h))
    wrdata.write(work / "rn_noisy.dat", {"time": t, "vod": v, "ib": ib})
    fig = post_ok("rail_noise", work, *ARGS)
    assert fig["ib_shift_pct"] == pytest.approx(100 * (2 / np.pi) * w * f / 3.0, abs=0.03)
    assert np.mean(ib[t >= 4e-6]) / 3e-6 - 1 > 0.05      # what a plain mean would read


def test_time_mean_known():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    y = np.array([0.0, 2.0, 2.0, 2.0, 2.0])
    assert measure.time_mean(t, y, 0.0) == pytest.approx((1.0 + 2.0 * 3.0) / 4.0)
    assert measure.time_mean(t, y, 0.5) == pytest.approx((0.5 * 1.5 + 2.0 * 3.0) / 3.5)
    with pytest.raises(Exception, match="outside the record"):
        measure.time_mean(t, y, 4.0)


def test_gain_outside_sweep(work):
    case(work)
    post_fails("rail_noise", work, "--freq", "2e7", "--periods", "8", match="outside the sweep")


def test_options_missing(work):
    case(work)
    post_fails("rail_noise", work, "--freq", "1e6", match="--freq and --periods")


@pytest.mark.parametrize("name", ["rn_ac.dat", "rn_quiet.dat", "rn_noisy.dat"])
def test_missing_file(work, name):
    case(work)
    (work / name).unlink()
    post_fails("rail_noise", work, *ARGS, match=f"{name}: missing")


def test_garbled_run(work):
    case(work)
    text = (work / "rn_noisy.dat").read_text().splitlines()
    text[500] = " 1.0e-6 nan-ish 3e-6"
    (work / "rn_noisy.dat").write_text("\n".join(text) + "\n")
    post_fails("rail_noise", work, *ARGS)


def test_wrong_columns(work):
    case(work)
    t = np.linspace(0, 12e-6, 20000)
    wrdata.write(work / "rn_quiet.dat", {"time": t, "vod": np.sin(2 * np.pi * FT * t)})
    post_fails("rail_noise", work, *ARGS, match="columns are")


def test_dead_core(work):
    case(work, ib_q=0.0)
    post_fails("rail_noise", work, *ARGS, match="core is off")


def test_noisy_gain_above_dc(work):
    # a noisy tone twice the quiet one at f0 reads a gain of 1.41 against DC: no f0
    case(work)
    write_tone(work, "rn_noisy.dat", 1.0e6, 3e-6, scale=2.0)
    post_fails("rail_noise", work, *ARGS, match="no Butterworth f0")
