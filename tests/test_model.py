"""The model (redbiq/model.py; design review R2): known H, the Q corrections, noise, the block
figures' reading, the gm-against-code law, the trim on the model, and the deck runner.
"""
import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from redbiq import measure, model, trim
from redbiq.model import Biquad, Blocks, ModelError

F0 = 1.0e6
C1 = 10e-12
C2 = C1 / 2
GM = 2 * math.pi * F0 * math.sqrt(C1 * C2)      # equal gm, C2 = C1/2: f0 = 1 MHz, Q = 0.707


def numeric_3db(bq, lo=1e2, hi=1e8, n=200001):
    """-3 dB point of the model's own H read off a dense sweep (measure.f_3db), so the
    closed form is checked against the response and not against itself."""
    f = np.geomspace(lo, hi, n)
    return measure.f_3db(f, bq.h(f))


# --- known H ---------------------------------------------------------------------------------

def test_butterworth_from_equal_gm_and_half_c2():
    bq = Biquad(GM, GM, C1, C2)
    assert bq.f0 == pytest.approx(F0, rel=1e-12)
    assert bq.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert bq.f_3db == pytest.approx(F0, rel=1e-9)       # Q = 0.707: -3 dB at f0 exactly
    assert numeric_3db(bq) == pytest.approx(F0, rel=1e-4)


def test_factor_two_and_swapped_capacitors_are_seen():
    assert Biquad(2 * GM, 2 * GM, C1, C2).f0 == pytest.approx(2 * F0)
    assert Biquad(GM, GM, C2, C1).q == pytest.approx(math.sqrt(2))   # C1, C2 swapped
    # Q = sqrt(2): x = 3/4, f_3db = f0 sqrt(3/4 + 5/4) = sqrt(2) f0
    assert Biquad(GM, GM, C2, C1).f_3db == pytest.approx(math.sqrt(2) * F0, rel=1e-9)


def test_excess_phase_raises_q_and_moves_f3db_the_known_amount():
    q = 1 / math.sqrt(2)
    phi = (1 - q) / (2 * q)                 # Qa = Q / (1 - 2 Q phi) = 1
    bq = Biquad(GM, GM, C1, C2, fp=F0 / phi)
    assert bq.qa == pytest.approx(1.0, rel=1e-12)
    # Q = 1: x = 1/2, f_3db = f0 sqrt(1/2 + sqrt(5/4)) = 1.27202 f0
    assert bq.f_3db == pytest.approx(1.2720196 * F0, rel=1e-6)
    assert numeric_3db(bq) == pytest.approx(1.2720196 * F0, rel=1e-4)


def test_finite_gain_lowers_q_the_known_amount():
    q = 1 / math.sqrt(2)
    a0 = 2 * q / (math.sqrt(2) - 1)         # Qa = Q / (1 + 2Q/A0) = 0.5
    bq = Biquad(GM, GM, C1, C2, a0=a0)
    assert bq.qa == pytest.approx(0.5, rel=1e-12)
    assert bq.f_3db == pytest.approx(math.sqrt(math.sqrt(2) - 1) * F0, rel=1e-9)
    assert numeric_3db(bq) == pytest.approx(0.6435943 * F0, rel=1e-4)


def test_r2_the_3db_point_is_not_the_pole_frequency():
    # design review R2: Qa ~0.72-0.73 puts the -3 dB point 2.1-2.8% above f0
    # (Qa 0.7225: +2.13%; Qa 0.7275: +2.80%, by x = 1 - 1/(2 Qa^2) worked by hand)
    assert model.f_3db(F0, 0.7225) / F0 == pytest.approx(1.021296, abs=2e-6)
    assert model.f_3db(F0, 0.7275) / F0 == pytest.approx(1.028011, abs=2e-6)


def test_no_damping_left_fails():
    with pytest.raises(ModelError):
        Biquad(GM, GM, C1, C2, fp=F0 / 0.8).qa


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan"), None, "44u"])
def test_garbled_parameters_fail(bad):
    with pytest.raises(ModelError):
        Biquad(bad, GM, C1, C2)


# --- noise -----------------------------------------------------------------------------------

def test_noise_matches_the_noise_bandwidths():
    # flat density Sn: int |H|^2 df = (pi/2) Q f0, int |B|^2 df = (pi/2) f0 / Q (to infinity)
    bq = Biquad(GM, GM, C1, C2)
    vn = 100e-9
    t = 27.0
    s_src = 2 * 4 * model.K_BOLTZMANN * (t + 273.15) * model.R_SOURCE
    q = bq.q
    expect = math.sqrt(math.pi / 2 * F0 * (q * (vn ** 2 + s_src) + vn ** 2 / q))
    got = bq.noise_vrms(lambda f: np.full_like(f, vn), t, band=(1e2, 1e10), points=20000)
    assert got == pytest.approx(expect, rel=2e-3)
    # a 2x density is 2x noise only if the source noise is removed: check the sum's parts
    got2 = bq.noise_vrms(lambda f: np.full_like(f, 2 * vn), t, band=(1e2, 1e10), points=20000)
    assert got2 ** 2 - got ** 2 == pytest.approx(3 * vn ** 2 * math.pi / 2 * F0 * (q + 1 / q),
                                                 rel=5e-3)


# --- block figures ---------------------------------------------------------------------------

# gm (uS) against code, ota block bench at tt, all 32 codes in one scratch run of
# benches/block/ota.sp (extracted core); five typed in here
GM_TABLE_US = {0: 28.833288, 6: 36.005020, 12: 42.734858, 20: 51.131143, 31: 61.789079}


def blocks(**kw):
    args = dict(gm_codes={c: GM_TABLE_US[c] * 1e-6 for c in (0, 12, 31)}, fp=100e6,
                a0=2000.0, c1=9.77e-12, c2=4.74e-12,
                noise_f=(1e3, 1e7), noise_v=(140e-9, 76e-9))
    args.update(kw)
    return Blocks(**args)


def test_gm_between_the_three_codes():
    b = blocks()
    for code in (6, 20):
        assert b.gm(code) == pytest.approx(GM_TABLE_US[code] * 1e-6, rel=5e-4)
    for code in (0, 12, 31):
        assert b.gm(code) == pytest.approx(GM_TABLE_US[code] * 1e-6, rel=1e-9)
    with pytest.raises(ModelError):
        b.gm(32)


def test_gm_codes_missing_or_not_rising_fail():
    with pytest.raises(ModelError):
        blocks(gm_codes={0: 1e-5, 12: 2e-5})
    with pytest.raises(ModelError):
        blocks(gm_codes={0: 3e-5, 12: 2e-5, 31: 4e-5})


OTA_LOG = """gm_us = 4.2734860000e+01
fp_mhz = 1.0260935037e+02
a0_db = 6.5954083403e+01
gm_c31_us = 6.1789100000e+01
gm_c0_us = 2.8833300000e+01
"""
CAPS_LOG = """c1p_pf = 9.7685744342e+00
c1n_pf = 9.768574434e+00
c2p_pf = 4.7447096578e+00
c2n_pf = 4.744709658e+00
"""


def noise_file(tmp_path, rows=((1e3, 1.4e-7), (1e4, 1.2e-7), (1e5, 8.7e-8), (1e6, 7.6e-8),
                               (2e6, 7.6e-8), (3e6, 7.6e-8), (4e6, 7.7e-8), (5e6, 7.8e-8),
                               (7e6, 8e-8), (1e7, 8.2e-8))):
    p = tmp_path / "ota_noise.dat"
    p.write_text(" frequency vn_in\n" + "".join(f" {f:.6e} {v:.6e}\n" for f, v in rows))
    return p


def test_blocks_from_runs_reads_the_figures(tmp_path):
    b = model.blocks_from_runs(OTA_LOG, noise_file(tmp_path), CAPS_LOG)
    assert b.gm(12) == pytest.approx(42.73486e-6)
    assert b.fp == pytest.approx(102.60935e6)
    assert b.a0 == pytest.approx(10 ** (65.954083 / 20))
    assert (b.c1, b.c2) == (pytest.approx(9.7685744e-12), pytest.approx(4.7447097e-12))
    bq = b.biquad(12)
    # the tt figures of the model bench: pole 999.0 kHz, Qa 0.706, -3 dB 997.5 kHz
    assert bq.f0 == pytest.approx(999.04e3, rel=2e-4)
    assert bq.f_3db == pytest.approx(997.49e3, rel=2e-4)


@pytest.mark.parametrize("log,caps", [
    (OTA_LOG.replace("fp_mhz = 1.0260935037e+02\n", ""), CAPS_LOG),        # missing
    (OTA_LOG + "fp_mhz = 90\n", CAPS_LOG),                                  # twice
    (OTA_LOG.replace("4.2734860000e+01", "4.27x"), CAPS_LOG),               # garbled
    (OTA_LOG.replace("6.5954083403e+01", "nan"), CAPS_LOG),                 # not finite
    (OTA_LOG, CAPS_LOG.replace("c2n_pf = 4.744709658e+00", "c2n_pf = -4.7")),  # sign
    (OTA_LOG, CAPS_LOG.replace("c1p_pf", "c1x_pf")),                        # renamed
])
def test_garbled_or_missing_block_figures_fail(tmp_path, log, caps):
    from redbiq import DataError
    with pytest.raises(DataError):
        model.blocks_from_runs(log, noise_file(tmp_path), caps)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    from redbiq import DataError
    with pytest.raises(DataError):
        model.blocks_from_runs(OTA_LOG, tmp_path / "none.dat", CAPS_LOG)
    bad = tmp_path / "bad.dat"
    bad.write_text(" frequency vn_in\n 1e3 abc\n")
    with pytest.raises(DataError):
        model.blocks_from_runs(OTA_LOG, bad, CAPS_LOG)
    with pytest.raises(ModelError):
        model.blocks_from_runs(OTA_LOG, noise_file(tmp_path, rows=[(1e3 * 2 ** k, -1e-8)
                                                                    for k in range(12)]),
                               CAPS_LOG)


def test_caps_bench_has_the_products_sizes():
    core = (ROOT / "spice" / "redbiq_core.spice").read_text()
    caps = (ROOT / "benches" / "block" / "caps.sp").read_text()
    inst = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)",
                      re.M)
    want = {m[0]: m[1:] for m in inst.findall(core)}
    have = {m[0]: m[1:] for m in inst.findall(caps)}
    assert set(want) == {"xc1p", "xc1n", "xc2p", "xc2n", "xcnp", "xcnn"}
    for name, (a, b, w, l) in want.items():
        ha, hb, hw, hl = have[name]
        assert (hw, hl) == (w, l), name
        assert (ha, hb.replace("0", "vss")) == (a, b), name
    wires = re.compile(r"^(cw(?:n1p|n1n|op|on))\s+\S+\s+\S+\s+(\S+)", re.M)
    assert dict(wires.findall(caps)) == dict(wires.findall(core))


# --- the trim on the model, and worst -----------------------------------------------------

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert model.worst([-1.5, 1.2]) == -1.5
    assert model.worst([1.2, -1.5]) == -1.5
    assert model.worst([1.6, -1.5]) == 1.6
    assert model.worst([-1.5, 1.6]) == 1.6
    with pytest.raises(ModelError):
        model.worst([])


def test_trim_on_the_model_lands_on_the_nearer_code():
    b = blocks()
    (code, err), = model.trim_on_model(b, [(1.0, 1.0, 1.0)])
    f3 = [b.biquad(c).f_3db for c in range(32)]
    c = max(k for k in range(32) if f3[k] <= 1e6)
    best = min((c, c + 1), key=lambda k: abs(f3[k] - 1e6))
    assert code == best
    assert err == pytest.approx(100 * (f3[best] / 1e6 - 1), abs=1e-9)
    # a part whose R is 10% high has 10% less gm: a higher code, f0 still within a step
    (code_r, err_r), = model.trim_on_model(b, [(1.10, 1.0, 1.0)])
    assert code_r > code and abs(err_r) < 2.0


def test_spread_is_seeded():
    a = model.spread_factors(5, seed=1)
    assert a == model.spread_factors(5, seed=1)
    assert a != model.spread_factors(5, seed=2)
    r = np.array(model.spread_factors(4000, seed=3))
    assert np.std(r[:, 0]) == pytest.approx(model.SIGMA_R, rel=0.1)
    assert np.std(r[:, 1]) == pytest.approx(model.SIGMA_C, rel=0.1)


# --- running decks ------------------------------------------------------------------------------

HEADER = ".temp 27\n.param vdd=1.8\n"


def test_deck_runner_reads_a_deck_and_fails_on_errors(tmp_path):
    net = tmp_path / "net.spice"
    net.write_text(".subckt half a b\nr1 a m 1k\nr2 m b 1k\n.ends\n")
    runner = model.DeckRunner(HEADER, net, tmp_path / "runs", root=CASES)
    _, log = runner.run("model_divider.sp", "ok")
    assert model.figures(log, ["vm"]) == {"vm": pytest.approx(0.9)}
    with pytest.raises(ModelError):
        runner.run("model_broken.sp", "broken")
    with pytest.raises(ModelError):
        runner.run("no_such_deck.sp", "none")
    with pytest.raises(ModelError):
        model.DeckRunner(HEADER, tmp_path / "none.spice", tmp_path / "runs")
