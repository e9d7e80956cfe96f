"""The trim procedure's stepped-tone back end (redbiq/stepped.py).

Second review of the plan, case 1: the tone is at most 50 mVpp differential, and on
transistors a transient stepped tone at that level reads the AC sweep's -3 dB frequency
within 0.5%. Here: known second-order low-passes (Butterworth: -3 dB at the pole frequency;
Q = 1: at 1.272 times it), bad reads, the tone count, the search on a synthetic plant against
the AC plant, the tester adapter, the tone's single-bin DFT, and real ngspice runs of the
transient reader and the command on the behavioural stand-in (tests/cases/standin_redbiq.spice).
"""
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, run_module
from redbiq import DataError, stepped, trim
from redbiq.stepped import SteppedTone, tone_amplitude
from redbiq.trim import TablePlant, TrimError

RES = stepped.RESOLUTION


def f3db_ratio(q):
    """-3 dB frequency over the pole frequency of K / (1 - x^2 + j x/q)."""
    b = 2.0 - 1.0 / q ** 2
    return math.sqrt((b + math.sqrt(b * b + 4.0)) / 2.0)


class LowPass:
    """Second-order low-pass amplitude for a 50 mVpp differential tone; counts its calls."""

    def __init__(self, f_pole, q=1 / math.sqrt(2), gain=1.0):
        self.f_pole, self.q, self.gain = f_pole, q, gain
        self.calls = []

    def __call__(self, code, f, temp_c, vdd):
        self.calls.append((code, f, temp_c, vdd))
        x = f / self.f_pole
        return self.gain * 0.025 / math.sqrt((1 - x * x) ** 2 + (x / self.q) ** 2)


def test_f3db_ratio_known():
    assert f3db_ratio(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)
    assert f3db_ratio(1.0) == pytest.approx(1.27202, abs=1e-5)  # x^4 - x^2 - 1 = 0


# --- known answers -----------------------------------------------------------------------

def test_butterworth_1mhz():
    amp = LowPass(1.0e6)
    st = SteppedTone(amp)
    f0 = st.measure(12)
    assert f0 == pytest.approx(1.0e6, rel=RES)
    assert f0 == pytest.approx(1.0e6, rel=2e-5)  # the interpolation inside the bracket
    # the level is the reference over sqrt(2), and the gain there is that level
    assert st.level == pytest.approx(st.tones[0][1] / math.sqrt(2), rel=1e-12)
    assert amp(12, f0, 27, 1.8) == pytest.approx(st.level, rel=1e-4)
    # all tones at the tester's conditions, the reference first at 10 kHz
    assert amp.calls[0][1] == 10e3
    assert all(c == (12, c[1], 27.0, 1.8) for c in amp.calls)


@pytest.mark.parametrize("f_pole", [0.8e6, 1.0e6])
def test_q1_lowpass_reads_1272_times_the_pole(f_pole):
    # a swapped ratio (looking for +3 dB) finds nothing here: the peak is +1.25 dB
    f0 = SteppedTone(LowPass(f_pole, q=1.0)).measure(3)
    assert f0 == pytest.approx(1.27202 * f_pole, rel=RES)


@pytest.mark.parametrize("gain", [0.3, 1.0, 3.0])
def test_reference_not_absolute(gain):
    # the level follows the reference read, whatever the passband gain
    assert SteppedTone(LowPass(1.0e6, gain=gain)).measure(0) == pytest.approx(1.0e6, rel=RES)


def test_factor_two_in_the_reference_is_seen():
    # a reference read off by a factor of 2 moves f0 far outside the resolution, so the
    # known-answer tests above catch it: halved, the level is |H| = 1/(2 sqrt 2), x^4 = 7
    base = LowPass(1.0e6)

    def scaled_ref(k):
        def amp(code, f, t, v):
            return base(code, f, t, v) * (k if f == stepped.F_REF_HZ else 1.0)
        return amp

    assert SteppedTone(scaled_ref(0.5)).measure(0) == pytest.approx(1.0e6 * 7 ** 0.25,
                                                                    rel=RES)
    assert SteppedTone(scaled_ref(2.0)).measure(0) < 0.5e6


def test_crossing_below_the_first_step():
    # f0 under f_start: the reference and the first tone bracket it
    st = SteppedTone(LowPass(0.3e6))
    assert st.measure(0) == pytest.approx(0.3e6, rel=RES)
    assert len(st.tones) <= stepped.MAX_TONES


def test_crossing_near_the_top():
    st = SteppedTone(LowPass(3.5e6))
    assert st.measure(31) == pytest.approx(3.5e6, rel=RES)
    assert max(f for f, _ in st.tones) <= stepped.F_MAX_HZ


# --- the level rule ----------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0501, 0.1, 0.2, 0.0, -0.05, math.nan])
def test_level_refused(level):
    with pytest.raises(TrimError, match="at most 50 mVpp"):
        SteppedTone(LowPass(1e6), level_vpp=level)


def test_level_50mvpp_and_below_accepted():
    assert SteppedTone(LowPass(1e6), level_vpp=0.05).level_vpp == 0.05
    assert SteppedTone(LowPass(1e6), level_vpp=0.02).measure(0) == pytest.approx(1e6, rel=RES)


def test_tran_reader_level_refused():
    h = (CASES / "header_27.spice").read_text()
    with pytest.raises(TrimError, match="at most 50 mVpp"):
        stepped.TranAmplitude(h, [], "", "/nonexistent", level_vpp=0.2)


# --- bad reads ---------------------------------------------------------------------------

class BadAt:
    """A Butterworth amplitude whose n-th read gives `value` (or raises it)."""

    def __init__(self, n, value):
        self.n, self.value, self.k = n, value, 0
        self.good = LowPass(1e6)

    def __call__(self, code, f, t, v):
        self.k += 1
        if self.k == self.n:
            if isinstance(self.value, Exception):
                raise self.value
            return self.value
        return self.good(code, f, t, v)


@pytest.mark.parametrize("n", [1, 3, 10])  # the reference, a step, a bisection tone
@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -0.01, None, "0.02", True,
                                   DataError("tone.dat: missing")])
def test_bad_amplitude_stops(n, value):
    with pytest.raises(TrimError, match=r"code 12, tone [0-9.e+]+ Hz"):
        SteppedTone(BadAt(n, value)).measure(12)


def test_no_crossing_fails():
    flat = LowPass(1e9)  # flat to 4 MHz
    st = SteppedTone(flat)
    with pytest.raises(TrimError, match="does not fall 3 dB .* up to 4e\\+06 Hz"):
        st.measure(5)
    fs = [f for _, f, _, _ in flat.calls]
    assert fs[-1] == stepped.F_MAX_HZ and max(fs) == stepped.F_MAX_HZ
    assert fs == sorted(fs)  # stepped up only


def test_rising_response_fails():
    def rising(code, f, t, v):
        return 0.025 * (1 + f / 1e6)
    with pytest.raises(TrimError, match="does not fall"):
        SteppedTone(rising).measure(0)


# --- the tone count ----------------------------------------------------------------------

@pytest.mark.parametrize("f_pole, steps", [(0.98e6, 5), (1.05e6, 6)])
def test_tone_count_of_the_default_plan(f_pole, steps):
    # reference, steps of 2^(1/4) from 0.5 MHz until one reads below the level (0.5, 0.59,
    # 0.71, 0.84, 1.00, 1.19 MHz), then halvings of the 2^(1/4) bracket down to 0.1%: 8
    amp = LowPass(f_pole)
    st = SteppedTone(amp)
    st.measure(12)
    halvings = math.ceil(math.log2(math.log(stepped.STEP) / math.log(1 + RES)))
    assert halvings == 8
    assert len(st.tones) == 1 + steps + halvings == len(amp.calls)
    assert [f for f, _ in st.tones[1:1 + steps]] == pytest.approx(
        [0.5e6 * stepped.STEP ** k for k in range(steps)], rel=1e-12)


def test_tone_count_bounded():
    # crossing at 3.9 MHz: 13 steps (the last clamped to 4 MHz) and 8 halvings, 22 tones
    amp = LowPass(3.9e6)
    SteppedTone(amp, max_tones=22).measure(0)
    assert len(amp.calls) == 22
    amp2 = LowPass(3.9e6)
    with pytest.raises(TrimError, match="21 tones used"):
        SteppedTone(amp2, max_tones=21).measure(0)
    assert len(amp2.calls) == 21
    assert len(SteppedTone(LowPass(3.9e6)).tones) == 0


def test_bad_plan_refused():
    with pytest.raises(TrimError):
        SteppedTone(LowPass(1e6), f_ref=1e6, f_start=0.5e6)
    with pytest.raises(TrimError):
        SteppedTone(LowPass(1e6), step=1.0005)
    with pytest.raises(TrimError):
        SteppedTone(LowPass(1e6), max_tones=2)


# --- inside the trim search: same code as the AC plant ----------------------------------

def geometric(f_code0=0.70e6, ratio=1.03):
    return [f_code0 * ratio ** c for c in range(32)]


class PlantTone:
    """Stepped-tone amplitude of a TablePlant: a low-pass of pole Q `q` whose -3 dB point
    is the plant's f0 for the code, temperature and supply."""

    def __init__(self, plant, q):
        self.plant, self.q = plant, q

    def __call__(self, code, f, temp_c, vdd):
        f3 = self.plant.measure(code, temp_c, vdd)
        return LowPass(f3 / f3db_ratio(self.q), self.q)(code, f, temp_c, vdd)


@pytest.mark.parametrize("q", [1 / math.sqrt(2), 0.72, 1.0])
@pytest.mark.parametrize("quarter", [0.25, 0.75])
@pytest.mark.parametrize("c", [0, 5, 12, 21, 30])
def test_search_same_code_as_ac_plant(q, quarter, c):
    t = geometric()
    target = t[c] * 1.03 ** quarter  # a quarter step from c or from c + 1
    ac_code, ac_f0 = trim.search(TablePlant(t), target)
    tone_code, tone_f0 = trim.search(SteppedTone(PlantTone(TablePlant(t), q)), target)
    assert tone_code == ac_code == (c if quarter < 0.5 else c + 1)
    assert tone_f0 == pytest.approx(ac_f0, rel=RES)


def test_procedure_on_stepped_tone():
    gain = {27.0: 1.0, -40.0: 1.035, 85.0: 0.97}
    plant = TablePlant(geometric(), temp_gain=lambda t: gain[t])
    fig = dict(trim.procedure(SteppedTone(PlantTone(plant, 0.72)), 1.8))
    ac = dict(trim.procedure(TablePlant(geometric(), temp_gain=lambda t: gain[t]), 1.8))
    assert fig["code"] == ac["code"]
    for k in ("f0_error_pct", "cold_error_pct", "hot_error_pct"):
        assert fig[k] == pytest.approx(ac[k], abs=100 * RES)


# --- the tester ----------------------------------------------------------------------------

class FakeTester(stepped.Tester):
    """A part whose -3 dB point follows its trim code (geometric table, Butterworth)."""

    def __init__(self):
        self.code = None
        self.log = []

    def set_trim(self, code):
        self.log.append(("trim", code))
        self.code = code

    def read_amplitude(self, f_hz, level_vpp):
        assert self.code is not None, "tone read before the trim pins were set"
        self.log.append(("tone", f_hz, level_vpp))
        x = f_hz / geometric()[self.code]
        return level_vpp / 2 / math.sqrt(1 + x ** 4)


def test_tester_trim():
    tester = FakeTester()
    backend = stepped.for_tester(tester)
    code, f0 = trim.search(backend)
    ac_code, _ = trim.search(TablePlant(geometric()))
    assert code == ac_code
    assert f0 == pytest.approx(geometric()[code], rel=RES)
    assert all(e[2] == 0.05 for e in tester.log if e[0] == "tone")
    # the pins are set before a measurement's tones, and again only when the code changes
    trims = [e[1] for e in tester.log if e[0] == "trim"]
    assert tester.log[0] == ("trim", 16) and trims[:2] == [16, 8]
    assert all(a != b for a, b in zip(trims, trims[1:]))
    assert backend.measure(code) == pytest.approx(f0, rel=1e-12)


@pytest.mark.parametrize("temp, vdd", [(-40.0, 1.8), (27.0, 1.62)])
def test_tester_conditions_fixed(temp, vdd):
    with pytest.raises(TrimError, match="tester measures at 27 C and 1.8 V"):
        stepped.for_tester(FakeTester()).measure(12, temp, vdd)


def test_tester_level_rule():
    with pytest.raises(TrimError, match="at most 50 mVpp"):
        stepped.for_tester(FakeTester(), level_vpp=0.2)


# --- the tone's amplitude from a record ---------------------------------------------------

def uneven_time(t_end, n=4000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * t_end / t[-1]


@pytest.mark.parametrize("f", [10e3, 1.0e6])
def test_tone_amplitude_known(f):
    periods = 3
    t = uneven_time(4e-6 + periods / f)
    w = 2 * np.pi * f
    v = (0.9 + 0.0125 * np.sin(w * t + 0.4) + 0.00375 * np.sin(3 * w * t - 1.0)
         + 0.02 * np.exp(-t / 0.3e-6))           # DC, a 3rd harmonic, a start transient
    assert tone_amplitude(t, v, f, periods) == pytest.approx(0.0125, rel=1e-5)
    # the third harmonic alone reads as its own amplitude at 3 f
    assert tone_amplitude(t, v, 3 * f, 3 * periods) == pytest.approx(0.00375, rel=1e-4)


def test_tone_amplitude_only_the_window():
    f = 1e6
    t = uneven_time(6e-6)
    v = 0.01 * np.sin(2 * np.pi * f * t) * np.where(t < 3e-6, 3.0, 1.0)
    assert tone_amplitude(t, v, f, 2) == pytest.approx(0.01, rel=1e-4)


def test_tone_amplitude_bad_records():
    f = 1e6
    t = uneven_time(4e-6, n=800)
    v = 0.01 * np.sin(2 * np.pi * f * t)
    with pytest.raises(DataError, match="need"):
        tone_amplitude(t, v, f, 5)                  # 5 periods in a 4 us record
    with pytest.raises(DataError, match="a period needed"):
        tone_amplitude(t[::80], v[::80], f, 2)      # ~12 points a period
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(DataError, match="non-finite"):
        tone_amplitude(t, bad, f, 2)
    tb = t.copy()
    tb[50] = tb[49]
    with pytest.raises(DataError, match="does not rise"):
        tone_amplitude(tb, v, f, 2)
    with pytest.raises(DataError, match="points"):
        tone_amplitude(t[:-1], v, f, 2)
    with pytest.raises(DataError, match="period count"):
        tone_amplitude(t, v, f, 1.5)
    with pytest.raises(DataError, match="period count"):
        tone_amplitude(t, v, f, 0)


# --- the transistor reader's deck --------------------------------------------------------

BODY = (ROOT / "benches" / "stepped_tone.tmpl").read_text()


def test_fill_tone():
    b = stepped.fill_tone(BODY, 22, 0.0125, 1.0e6, 6e-6, 5e-9)
    assert ".param code=22 " in b and "in_amp=0.0125 " in b and "in_f=1000000 " in b
    assert "tran 5e-09 6e-06 0 5e-09" in b
    assert "{" + "CODE}" not in b and "{AMP}" not in b and "{TMAX}" not in b
    with pytest.raises(TrimError, match="AMP"):
        stepped.fill_tone(BODY.replace("{AMP}", "0.0125"), 1, 0.0125, 1e6, 6e-6, 5e-9)
    with pytest.raises(TrimError, match="FREQ"):
        stepped.fill_tone(BODY + "{FREQ}", 1, 0.0125, 1e6, 6e-6, 5e-9)
    with pytest.raises(TrimError):
        stepped.fill_tone(BODY, 32, 0.0125, 1e6, 6e-6, 5e-9)


def test_tone_plan():
    h = (CASES / "header_27.spice").read_text()
    r = stepped.TranAmplitude(h, [], BODY, "/nonexistent")
    for f in (10e3, 0.5e6, 1.0e6, 1.27e6):
        periods, tstop, tmax = r.plan(f)
        assert periods == max(1, math.ceil(2e-6 * f - 1e-9)) and periods / f >= 2e-6 - 1e-15
        assert tstop == pytest.approx(4e-6 + periods / f)
        assert tmax == pytest.approx(1 / (200 * f))
    d = r.deck(12, 1e6, -40.0, 1.62)
    assert ".temp -40" in d and ".param vdd=1.62" in d and "in_amp=0.0125 " in d


# --- real ngspice runs on the stand-in ----------------------------------------------------

def standin_f0(code, temp=27.0, vdd=1.8):
    """The stand-in's -3 dB frequency (Q = 0.707): see tests/cases/standin_redbiq.spice."""
    return (1.02e6 * ((15 + code) / 27) ** 0.65 / (1 + 514e-6 * (temp - 27))
            * (1 + 0.25 * (vdd - 1.8)))


def project_copy(tmp_path, name="root"):
    root = tmp_path / name
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "spice" / "redbiq_core.spice").write_text("* redbiq_core: not used by the stand-in\n")
    shutil.copy(CASES / "standin_redbiq.spice", root / "spice" / "redbiq.spice")
    for f in ("stepped_tone.tmpl", "trim_ac.tmpl", "fixture.inc", "fixture_io.inc"):
        shutil.copy(ROOT / "benches" / f, root / "benches" / f)
    work = tmp_path / "work"
    work.mkdir()
    return root, work


def env(work, netlist="leaf_none.spice", header="header_27.spice", **extra):
    e = {"SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / netlist),
         "SIGNOFF_DIR": str(work), "SIGNOFF_CORNER": "tt"}
    e.update(extra)
    return e


def test_tran_reader_standin(tmp_path):
    root, work = project_copy(tmp_path)
    h = (CASES / "header_27.spice").read_text()
    r = stepped.TranAmplitude(h, [CASES / "leaf_none.spice", root / "spice" / "redbiq.spice"],
                              BODY, work, root=root)
    f0 = standin_f0(12)
    a_ref = r(12, 10e3, 27.0, 1.8)
    a_f0 = r(12, f0, 27.0, 1.8)
    # 50 mVpp differential through a unity-gain low-pass: 25 mV peak, and 1/sqrt(2) at f0
    assert a_ref == pytest.approx(0.025, rel=1e-3)
    assert a_f0 / a_ref == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert r.runs == 2 and (work / "tone_T27_V1.8_c12_n02" / "tone.dat").is_file()


def test_command_standin(tmp_path):
    root, work = project_copy(tmp_path, name="Redbiq_Root")  # capitals in the path (F7)
    p = run_module("redbiq.stepped", [], cwd=root, env=env(work))
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert fig["code"] == 12 and fig["tones"] == 15 and fig["level_mvpp"] == 50
    deck = (work / "tone" / "tone_T27_V1.8_c12_n01" / "deck.cir").read_text()
    assert "in_amp=0.0125 " in deck and "in_f=10000 " in deck  # 12.5 mV per side
    assert fig["stepped_f0_khz"] == pytest.approx(standin_f0(12) / 1e3, rel=RES)
    assert fig["ac_f0_khz"] == pytest.approx(standin_f0(12) / 1e3, rel=2e-3)
    assert fig["diff_pct"] == pytest.approx(
        100 * (fig["stepped_f0_khz"] / fig["ac_f0_khz"] - 1), abs=1e-3)
    assert abs(fig["diff_pct"]) < 0.2


def test_command_header_conditions_and_code(tmp_path):
    # the header's own temperature (85 C), the code from $SIGNOFF_CODE, a smaller tone
    root, work = project_copy(tmp_path)
    p = run_module("redbiq.stepped", [], cwd=root,
                   env=env(work, header="header_85.spice", SIGNOFF_CODE="5.0",
                           SIGNOFF_LEVEL="0.025"))
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert fig["code"] == 5 and fig["level_mvpp"] == 25
    assert "in_amp=0.00625 " in (work / "tone" / "tone_T85_V1.8_c05_n01" / "deck.cir").read_text()
    assert fig["stepped_f0_khz"] == pytest.approx(standin_f0(5, 85.0) / 1e3, rel=RES)
    assert fig["ac_f0_khz"] == pytest.approx(standin_f0(5, 85.0) / 1e3, rel=2e-3)
    assert ".temp 85" in (work / "tone" / "tone_T85_V1.8_c05_n01" / "deck.cir").read_text()


@pytest.mark.parametrize("extra, match", [
    ({"netlist": "leaf_temp50.spice"}, "ngspice ran at 50 C, expected 27 C"),
    ({"SIGNOFF_CODE": "32"}, "not one of 0..31"),
    ({"SIGNOFF_CODE": "12.5"}, "not one of 0..31"),
    ({"SIGNOFF_LEVEL": "0.1"}, "at most 50 mVpp"),
    ({"SIGNOFF_LEVEL": "fifty"}, "SIGNOFF_LEVEL 'fifty' is not a number"),
    ({"SIGNOFF_TEMP": "-40"}, "SIGNOFF_TEMP -40 and the header's 27 differ"),
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER is not set"),
    ({"netlist": "no_such_file.spice"}, "missing"),
])
def test_command_failures(tmp_path, extra, match):
    root, work = project_copy(tmp_path)
    extra = dict(extra)
    netlist = extra.pop("netlist", "leaf_none.spice")
    p = run_module("redbiq.stepped", [], cwd=root, env=env(work, netlist=netlist, **extra))
    assert p.returncode != 0
    assert match in p.stderr
    assert p.stdout.strip() == ""


def test_command_missing_data_fails(tmp_path):
    root, work = project_copy(tmp_path)
    tmpl = root / "benches" / "stepped_tone.tmpl"
    tmpl.write_text(tmpl.read_text().replace("wrdata tone.dat vod\n", ""))
    p = run_module("redbiq.stepped", [], cwd=root, env=env(work))
    assert p.returncode != 0
    assert "tone.dat: missing" in p.stderr and p.stdout.strip() == ""
