"""post hd3: harmonics over the last N whole periods, any time steps."""
import numpy as np
import pytest

from conftest import ngspice, post_fails, post_ok
from redbiq import wrdata

F0 = 100e3


def tones(t, a1=0.1, a2=1e-4, a3=1e-3, dc=0.02):
    w = 2 * np.pi * F0
    return (dc + a1 * np.sin(w * t + 0.3) + a2 * np.sin(2 * w * t - 1.1)
            + a3 * np.sin(3 * w * t + 2.0))


def uneven_time(n=3000, t_end=60e-6, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)  # steps from 0.2 to 1.8 times the mean
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * t_end / t[-1]


def test_known_hd3_hd2_uneven_steps(work):
    t = uneven_time()
    assert np.std(np.diff(t)) > 0.3 * np.mean(np.diff(t))
    wrdata.write(work / "hd3.dat", {"time": t, "vod": tones(t)})
    fig = post_ok("hd3", work, "--freq", "1e5", "--periods", "4")
    assert fig["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["hd2_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_harmonics_not_swapped(work):
    t = uneven_time()
    wrdata.write(work / "hd3.dat", {"time": t, "vod": tones(t, a2=1e-3, a3=1e-4)})
    fig = post_ok("hd3", work, "--freq", "1e5", "--periods", "4")
    assert fig["hd3_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert fig["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_only_last_periods_count(work):
    # a large third harmonic that dies out before the last 4 periods must not show
    t = uneven_time()
    v = tones(t) + np.where(t < 15e-6, 0.05, 0.0) * np.sin(2 * np.pi * 3 * F0 * t)
    wrdata.write(work / "hd3.dat", {"time": t, "vod": v})
    fig = post_ok("hd3", work, "--freq", "1e5", "--periods", "4")
    assert fig["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_ngspice_tones(work):
    """Sum of sines in ngspice (-40 dBc third, -60 dBc second), uneven tran steps."""
    ngspice("hd3_tones.cir", work)
    t = wrdata.read(work / "hd3.dat", ["time", "vod"])["time"]
    assert np.diff(t).max() > 10 * np.diff(t).min()
    fig = post_ok("hd3", work, "--freq", "1e5", "--periods", "4")
    assert fig["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["hd2_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_record_shorter_than_periods(work):
    t = uneven_time()
    wrdata.write(work / "hd3.dat", {"time": t, "vod": tones(t)})
    post_fails("hd3", work, "--freq", "1e5", "--periods", "7", match="need")


def test_too_few_points(work):
    t = np.linspace(0, 60e-6, 40)
    wrdata.write(work / "hd3.dat", {"time": t, "vod": tones(t)})
    post_fails("hd3", work, "--freq", "1e5", "--periods", "4", match="points")


def test_options_missing(work):
    t = uneven_time()
    wrdata.write(work / "hd3.dat", {"time": t, "vod": tones(t)})
    post_fails("hd3", work, "--periods", "4", match="--freq")


def test_missing_file(work):
    post_fails("hd3", work, "--freq", "1e5", "--periods", "4", match="hd3.dat: missing")


def test_wrong_column(work):
    t = uneven_time()
    wrdata.write(work / "hd3.dat", {"time": t, "v(outp)": tones(t)})
    post_fails("hd3", work, "--freq", "1e5", "--periods", "4", match="columns are")
