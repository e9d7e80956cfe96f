"""The production trim procedure (design review R6, R8; review of the first cut, F2, F7).

R6: the search on synthetic monotone plants with known answers. R8: a garbled log, a
missing figure and a wrong temperature each fail; the AC back end on real ngspice runs of
a behavioural stand-in `redbiq` (tests/cases/standin_redbiq.spice). F2: the search runs at
1.80 V whatever the row's supply, and the code is then measured at the row's supply. F7:
the procedure runs from a project path with capitals.
"""
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, run_module
from redbiq import DataError, measure, trim
from redbiq.trim import TablePlant, TrimError

TARGET = 1.0e6


def geometric(f_code0=0.70e6, ratio=1.03):
    return [f_code0 * ratio ** c for c in range(32)]


def table_with(c, f_c, f_c1, ratio=1.03):
    """A monotone table with f(c) and f(c+1) as given, geometric elsewhere."""
    t = [0.0] * 32
    t[c], t[c + 1] = f_c, f_c1
    for k in range(c - 1, -1, -1):
        t[k] = t[k + 1] / ratio
    for k in range(c + 2, 32):
        t[k] = t[k - 1] * ratio
    return t


# --- R6: the search --------------------------------------------------------------------

def test_binary_decisions_then_c_and_c1():
    p = TablePlant(table_with(12, 0.99e6, 1.03e6))
    code, f0 = trim.search(p, TARGET)
    assert (code, f0) == (12, 0.99e6)
    # five decisions 16, 8, 12, 14, 13 then c = 12 and c + 1 = 13 measured again
    assert [c for c, *_ in p.calls] == [16, 8, 12, 14, 13, 12, 13]
    assert all(t == 27.0 and v == 1.8 for _, t, v in p.calls)


def test_nearer_is_c_plus_1():
    p = TablePlant(table_with(12, 0.97e6, 1.01e6))
    assert trim.search(p, TARGET) == (13, 1.01e6)


def test_nearer_is_c():
    p = TablePlant(table_with(12, 0.99e6, 1.03e6))
    assert trim.search(p, TARGET) == (12, 0.99e6)


def test_tie_keeps_c():
    p = TablePlant(table_with(12, 0.98e6, 1.02e6))
    assert trim.search(p, TARGET)[0] == 12


def test_target_just_above_a_step():
    t = geometric()
    p = TablePlant(t)
    code, f0 = trim.search(p, t[13] * (1 + 1e-6))
    assert code == 13
    assert [c for c, *_ in p.calls][-2:] == [13, 14]  # c = 13 from the decisions


def test_target_just_below_a_step():
    t = geometric()
    p = TablePlant(t)
    code, f0 = trim.search(p, t[13] * (1 - 1e-6))
    assert code == 13
    assert [c for c, *_ in p.calls][-2:] == [12, 13]  # c = 12, c + 1 nearer


@pytest.mark.parametrize("c", range(0, 31))
def test_every_code_found(c):
    # target a quarter step above code c: c is the answer
    t = geometric()
    assert trim.search(TablePlant(t), t[c] * 1.03 ** 0.25)[0] == c
    # target a quarter step below code c + 1: c + 1 is the answer
    assert trim.search(TablePlant(t), t[c + 1] * 1.03 ** -0.25)[0] == c + 1


def test_top_end_code_31():
    p = TablePlant(geometric(0.5e6, 1.01))  # f(31) = 0.68 MHz, all below target
    assert trim.search(p, TARGET)[0] == 31
    assert [c for c, *_ in p.calls] == [16, 24, 28, 30, 31, 31]  # no code 32


def test_bottom_end_code_0():
    p = TablePlant(geometric(1.2e6, 1.01))  # all above target
    assert trim.search(p, TARGET)[0] == 0
    assert [c for c, *_ in p.calls] == [16, 8, 4, 2, 1, 0, 1]


def test_procedure_figures():
    gain = {27.0: 1.0, -40.0: 1.035, 85.0: 0.97}
    p = TablePlant(table_with(12, 0.99e6, 1.03e6), temp_gain=lambda t: gain[t])
    fig = dict(trim.procedure(p, 1.8, TARGET))
    assert fig["code"] == 12
    assert fig["f0_error_pct"] == pytest.approx(-1.0)
    assert fig["search_error_pct"] == pytest.approx(-1.0)
    assert fig["cold_error_pct"] == pytest.approx(100 * (0.99 * 1.035 - 1))
    assert fig["hot_error_pct"] == pytest.approx(100 * (0.99 * 0.97 - 1))
    assert p.calls[-2:] == [(12, -40.0, 1.8), (12, 85.0, 1.8)]
    assert len(p.calls) == 9  # the 27 C, 1.80 V figure is the search's own measurement


VGAIN = {1.62: 0.97, 1.8: 1.0, 1.98: 1.04}


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_search_at_1v80_whatever_the_row_supply(vdd):
    # f0 moves with the supply; a re-trim at the row's supply would pick another code
    gain = {27.0: 1.0, -40.0: 1.035, 85.0: 0.97}
    p = TablePlant(table_with(12, 0.99e6, 1.03e6), temp_gain=lambda t: gain[t],
                   vdd_gain=lambda v: VGAIN[v])
    fig = dict(trim.procedure(p, vdd, TARGET))
    assert fig["code"] == 12                      # the 1.80 V answer
    assert all(v == 1.8 for _, _, v in p.calls[:7])
    assert p.calls[7:] == [(12, 27.0, vdd), (12, -40.0, vdd), (12, 85.0, vdd)]
    g = VGAIN[vdd]
    assert fig["search_error_pct"] == pytest.approx(-1.0)
    assert fig["f0_error_pct"] == pytest.approx(100 * (0.99 * g - 1))
    assert fig["cold_error_pct"] == pytest.approx(100 * (0.99 * 1.035 * g - 1))
    assert fig["hot_error_pct"] == pytest.approx(100 * (0.99 * 0.97 * g - 1))
    # a search at the row's own supply would have given another code here
    other = TablePlant(table_with(12, 0.99e6, 1.03e6), vdd_gain=lambda v: VGAIN[v])
    assert trim.search(other, TARGET, 27.0, vdd)[0] != 12


class Drifting(TablePlant):
    """Gives a lower f0 for code c + 1 than for c when they are measured again at the end."""

    def measure(self, code, temp_c, vdd):
        f = super().measure(code, temp_c, vdd)
        return 0.95e6 if len(self.calls) == 7 else f


def test_non_monotone_end_fails():
    p = Drifting(table_with(12, 0.99e6, 1.03e6))
    with pytest.raises(TrimError, match="not monotonic"):
        trim.search(p, TARGET)


class Failing(TablePlant):
    def __init__(self, bad_code, value):
        super().__init__(geometric())
        self.bad_code, self.value = bad_code, value

    def measure(self, code, temp_c, vdd):
        f = super().measure(code, temp_c, vdd)
        if code == self.bad_code:
            if isinstance(self.value, Exception):
                raise self.value
            return self.value
        return f


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e6, None, TrimError("no ac.dat")])
def test_failed_measurement_stops(value):
    with pytest.raises(TrimError):
        trim.procedure(Failing(8, value), 1.8, TARGET)


# --- R8: the log check -----------------------------------------------------------------

def test_log_ok():
    assert trim.check_log((CASES / "trim_log_ok.log").read_text(), 27.0) == 27.0


@pytest.mark.parametrize("case, match", [
    ("trim_log_garbled.log", "garbled"),
    ("trim_log_no_temp.log", "0 'temp_c =' lines"),
    ("trim_log_two_temps.log", "2 'temp_c =' lines"),
    ("trim_log_wrong_temp.log", "ran at -40 C, expected 27 C"),
    ("trim_log_error.log", "no such vector"),
])
def test_bad_logs_fail(case, match):
    with pytest.raises(TrimError, match=match):
        trim.check_log((CASES / case).read_text(), 27.0)


def test_ok_log_wrong_expectation_fails():
    with pytest.raises(TrimError, match="ran at 27 C, expected 85 C"):
        trim.check_log((CASES / "trim_log_ok.log").read_text(), 85.0)


def test_log_supply_checked():
    log = (CASES / "trim_log_ok.log").read_text()
    assert trim.check_log(log, 27.0, 1.8) == 27.0
    with pytest.raises(TrimError, match="ran at 1.8 V, expected 1.62 V"):
        trim.check_log(log, 27.0, 1.62)
    with pytest.raises(TrimError, match="0 'vdd_v =' lines"):
        trim.check_log(log.replace("vdd_v = 1.800000e+00\n", ""), 27.0, 1.8)
    with pytest.raises(TrimError, match="garbled supply"):
        trim.check_log(log.replace("vdd_v = 1.800000e+00", "vdd_v = 1.8x"), 27.0, 1.8)


def test_header_supply_set():
    h = (CASES / "header_27.spice").read_text()
    h162 = trim.set_vdd(h, 1.62)
    assert trim.header_vdd(h162) == 1.62 and trim.header_temp(h162) == 27.0
    with pytest.raises(TrimError, match="2 '.param vdd=' lines"):
        trim.set_vdd(h + ".param vdd=1.9\n", 1.8)


def test_header_temperature_set_and_checked():
    h = (CASES / "header_27.spice").read_text()
    assert trim.header_temp(h) == 27.0
    assert trim.header_temp(trim.set_temp(h, -40)) == -40.0
    assert trim.header_vdd(h) == 1.8
    with pytest.raises(TrimError, match="2 .temp lines"):
        trim.header_temp(h + ".temp 85\n")
    with pytest.raises(TrimError, match="trim runs at 27"):
        trim.AcBackend(trim.set_temp(h, 85), [], "", "/nonexistent")


def test_fill_body_code():
    body = (ROOT / "benches" / "trim_ac.tmpl").read_text()
    b = trim.fill_body(body, 0b10110)  # code 22: trim1, trim2, trim4 high in the fixture
    assert ".param code=22 " in b and "{CODE}" not in b
    assert ".param code=5 " in trim.fill_body(body, 5)
    with pytest.raises(TrimError):
        trim.fill_body(body, 32)
    with pytest.raises(TrimError):
        trim.fill_body(body, -1)
    with pytest.raises(TrimError, match="CODE"):
        trim.fill_body(body.replace("{CODE}", "12"), 1)
    with pytest.raises(TrimError, match="CODE"):
        trim.fill_body(body + "{CODE}", 1)


# --- the trim pins, the bench body, the band ------------------------------------------

def pins_log(levels):
    return "".join(f"pin{k}_v = {v:.10e}\n" for k, v in enumerate(levels))


def test_pins_known_code():
    assert trim.check_pins(pins_log([1.8, 0, 1.8, 0, 1.8]), 21, 1.8) == 21
    assert trim.check_pins(pins_log([0, 1.62, 0, 1.62, 0]), 10, 1.62) == 10
    with pytest.raises(TrimError, match="read code 21, expected 10"):
        trim.check_pins(pins_log([1.8, 0, 1.8, 0, 1.8]), 10, 1.8)
    with pytest.raises(TrimError, match="read code 10, expected 21"):
        trim.check_pins(pins_log([0, 1.8, 0, 1.8, 0]), 21, 1.8)


def test_pins_bad_levels_fail():
    with pytest.raises(TrimError, match="pin 2 at 0.9 V is neither"):
        trim.check_pins(pins_log([0, 0, 0.9, 0, 0]), 0, 1.8)
    with pytest.raises(TrimError, match="0 'pin4_v =' lines"):
        trim.check_pins(pins_log([0, 0, 0, 0]), 0, 1.8)
    with pytest.raises(TrimError, match="garbled"):
        trim.check_pins(pins_log([0, 0, 0, 0, 0]).replace("pin3_v = 0", "pin3_v = x0"), 0, 1.8)


def test_split_body():
    body = (ROOT / "benches" / "trim_ac.tmpl").read_text()
    netlist, commands = trim.split_body(body)
    assert "\n.control" not in netlist and "{CODE}" in netlist and "xdut" in netlist
    assert commands[0] == "set wr_singlescale" and commands[-1] == "destroy all"
    assert sum(c.startswith("ac ") for c in commands) == 1
    assert not any(c.startswith("*") for c in commands)
    with pytest.raises(TrimError, match="0 .control blocks"):
        trim.split_body(netlist)
    with pytest.raises(TrimError, match="2 .control blocks"):
        trim.split_body(body + body[body.index(".control"):])


def lowpass(freq, f_pole, q=1 / math.sqrt(2)):
    x = np.asarray(freq) / f_pole
    return 1 / (1 - x * x + 1j * x / q)


GRID = 1e3 * 10 ** (np.arange(134) / 40)          # the bench's grid, 1 kHz to 2.11 MHz


def test_band_known_answers():
    assert measure.f_3db_band(GRID, lowpass(GRID, 1e6), *trim.BAND_HZ) == pytest.approx(
        1e6, rel=1e-3)
    # Q = 1 peaks +1.25 dB near 0.7 MHz: the level is 3 dB below the 1 kHz gain, not below
    # the gain at the band's bottom (which would read 1.16 MHz here, not 1.272 x 0.7 MHz)
    assert measure.f_3db_band(GRID, lowpass(GRID, 0.7e6, q=1.0), *trim.BAND_HZ) == \
        pytest.approx(1.27202 * 0.7e6, rel=2e-3)


@pytest.mark.parametrize("f_pole, match", [(0.4e6, "lies below the band"),
                                           (2.5e6, "above the band"),
                                           (2.05e6, "lies above the band")])
def test_band_outside_fails(f_pole, match):
    with pytest.raises(DataError, match=match):
        measure.f_3db_band(GRID, lowpass(GRID, f_pole), *trim.BAND_HZ)


def test_band_sweep_checked():
    narrow = GRID[GRID >= 0.5e6]
    with pytest.raises(DataError, match="no low-frequency reference"):
        measure.f_3db_band(narrow, lowpass(narrow, 1e6), *trim.BAND_HZ)
    short = GRID[GRID <= 1.5e6]
    with pytest.raises(DataError, match="below the band's top"):
        measure.f_3db_band(short, lowpass(short, 1e6), *trim.BAND_HZ)


# --- R8: real ngspice runs of the AC back end on the stand-in --------------------------

def standin_f0(code, temp, vdd=1.8):
    """The stand-in's f0: 1.02 MHz ((15 + code)/27)^0.65 / (1 + 514e-6 (T - 27))
    (1 + 0.25 (vdd - 1.8))."""
    return (1.02e6 * ((15 + code) / 27) ** 0.65 / (1 + 514e-6 * (temp - 27))
            * (1 + 0.25 * (vdd - 1.8)))


def project_copy(tmp_path, template=None, name="root"):
    """A project root with the stand-in as spice/redbiq.spice and the real bench body."""
    root = tmp_path / name
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "spice" / "redbiq_core.spice").write_text("* redbiq_core: not used by the stand-in\n")
    shutil.copy(CASES / "standin_redbiq.spice", root / "spice" / "redbiq.spice")
    body = (ROOT / "benches" / "trim_ac.tmpl").read_text()
    (root / "benches" / "trim_ac.tmpl").write_text(template(body) if template else body)
    for f in ("fixture.inc", "fixture_io.inc"):
        shutil.copy(ROOT / "benches" / f, root / "benches" / f)
    work = tmp_path / "work"
    work.mkdir()
    return root, work


def trim_env(work, netlist="leaf_none.spice", header="header_27.spice", **extra):
    env = {"SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / netlist),
           "SIGNOFF_DIR": str(work), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_CORNER": "tt"}
    env.update(extra)
    return env


def test_ac_backend_standin_known_answer(tmp_path):
    root, work = project_copy(tmp_path)
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    # f(12) = 1.02 MHz, f(11) = 0.9953 MHz: code 11 is nearer
    assert fig["code"] == 11
    assert fig["f0_error_pct"] == pytest.approx(100 * (standin_f0(11, 27) / 1e6 - 1), abs=0.15)
    assert fig["cold_error_pct"] == pytest.approx(100 * (standin_f0(11, -40) / 1e6 - 1), abs=0.15)
    assert fig["hot_error_pct"] == pytest.approx(100 * (standin_f0(11, 85) / 1e6 - 1), abs=0.15)
    # one ngspice session per temperature, each measurement with its own log and data
    assert sorted(d.name for d in work.iterdir()) == [
        "trim_T-40_V1.8", "trim_T27_V1.8", "trim_T85_V1.8"]
    assert (work / "trim_T-40_V1.8" / "m01_c11.log").is_file()
    assert (work / "trim_T85_V1.8" / "m01_c11.dat").is_file()
    # the search's seven measurements in one session, in the order of the procedure
    kept = sorted(f.name for f in (work / "trim_T27_V1.8").glob("m*.dat"))
    assert kept == ["m01_c16.dat", "m02_c08.dat", "m03_c12.dat", "m04_c10.dat",
                    "m05_c11.dat", "m06_c11.dat", "m07_c12.dat"]
    assert "9 measurements in 3 ngspice sessions" in p.stderr


def test_ac_backend_row_at_1v62_keeps_the_1v80_code(tmp_path):
    # the stand-in's f0 falls 4.5% at 1.62 V: a re-trim there would pick code 13
    root, work = project_copy(tmp_path)
    p = run_module("redbiq.trim", [], cwd=root,
                   env=trim_env(work, header="header_27_162.spice", SIGNOFF_VDD="1.62"))
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert fig["code"] == 11
    assert fig["search_error_pct"] == pytest.approx(100 * (standin_f0(11, 27) / 1e6 - 1),
                                                    abs=0.15)
    for name, t in (("f0_error_pct", 27), ("cold_error_pct", -40), ("hot_error_pct", 85)):
        assert fig[name] == pytest.approx(100 * (standin_f0(11, t, 1.62) / 1e6 - 1), abs=0.15)
    # decisions 16, 8, 12, 10, 11, then 11 and 12 again: all at 1.80 V; only code 11 at 1.62 V
    searched = sorted(f.name for f in (work / "trim_T27_V1.8").glob("m*.dat"))
    assert [f[-6:-4] for f in searched] == ["16", "08", "12", "10", "11", "11", "12"]
    assert sorted(d.name for d in work.iterdir()) == [
        "trim_T-40_V1.62", "trim_T27_V1.62", "trim_T27_V1.8", "trim_T85_V1.62"]
    for d in ("trim_T-40_V1.62", "trim_T27_V1.62", "trim_T85_V1.62"):
        assert [f.name for f in (work / d).glob("m*.dat")] == ["m01_c11.dat"]
    assert ".param vdd=1.62" in (work / "trim_T85_V1.62" / "deck.cir").read_text()
    assert "10 measurements in 4 ngspice sessions" in p.stderr


def test_session_equals_single_runs(tmp_path):
    # every figure of the sessions (one ngspice process per temperature and supply, codes
    # changed by alterparam and reset) against one batch run per measurement: within 0.05%
    runs = {}
    for args in ([], ["--batch"]):
        root, work = project_copy(tmp_path / (args[0][2:] if args else "session"))
        p = run_module("redbiq.trim", args, cwd=root,
                       env=trim_env(work, header="header_27_162.spice", SIGNOFF_VDD="1.62"))
        assert p.returncode == 0, p.stderr
        runs[bool(args)] = (figures(p.stdout), sorted(d.name for d in work.iterdir()))
    (session, s_dirs), (batch, b_dirs) = runs[False], runs[True]
    assert len(s_dirs) == 4 and len(b_dirs) == 8   # c and c + 1 rerun in their folders
    assert session["code"] == batch["code"] == 11
    for name in ("f0_error_pct", "cold_error_pct", "hot_error_pct", "search_error_pct"):
        f_s, f_b = 1 + session[name] / 100, 1 + batch[name] / 100
        assert f_s == pytest.approx(f_b, rel=5e-4), name


def test_pins_follow_the_code_in_a_session(tmp_path):
    # a fixture whose trim0 driver ignores the code: the pins read back give it away
    root, work = project_copy(tmp_path)
    fx = root / "benches" / "fixture_io.inc"
    fx.write_text(fx.read_text().replace("v(vsup)*({floor(code/1)-2*floor(code/2)})",
                                         "v(vsup)*(0)"))
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode != 0 and p.stdout.strip() == ""
    # code 16 has trim0 low and passes; code 8 too; code 12 too; code 10 too; 11 does not
    assert "the trim pins read code 10, expected 11" in p.stderr


def test_narrow_sweep_without_reference_fails(tmp_path):
    root, work = project_copy(tmp_path, template=lambda b: b.replace(
        "ac dec 40 1k 2.1135Meg", "ac dec 40 500k 2.1135Meg"))
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode != 0 and p.stdout.strip() == ""
    assert "no low-frequency reference" in p.stderr


def test_session_that_stops_fails(tmp_path):
    # ngspice quits in the middle of a measurement: the session reports it, no figure
    root, work = project_copy(tmp_path, template=lambda b: b.replace("destroy all", "quit"))
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode != 0 and p.stdout.strip() == ""
    assert "ngspice stopped" in p.stderr


def test_ac_backend_path_with_capitals(tmp_path):
    # review of the first cut, F7: ngspice's `set` lowercases a sourcepath
    root, work = project_copy(tmp_path, name="Redbiq_Project")
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["code"] == 11


def test_ac_backend_wrong_temperature_fails(tmp_path):
    # a leaf netlist that sets its own .temp: ngspice's log shows 50 C, not the asked one
    root, work = project_copy(tmp_path)
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work, netlist="leaf_temp50.spice"))
    assert p.returncode != 0
    assert "ngspice ran at 50 C, expected 27 C" in p.stderr
    assert p.stdout.strip() == ""


@pytest.mark.parametrize("args, folder", [([], "trim_T27_V1.8"),
                                          (["--batch"], "trim_T27_V1.8_c16")])
def test_ac_backend_missing_figure_not_reused(tmp_path, args, folder):
    # the deck writes no ac.dat; a stale one from an earlier run must not be read
    root, work = project_copy(tmp_path, template=lambda b: b.replace("wrdata ac.dat hre him\n", ""))
    stale = work / folder
    stale.mkdir()
    shutil.copy(CASES / "wrdata_few_rows.dat", stale / "ac.dat")
    shutil.copy(CASES / "wrdata_few_rows.dat", stale / "m01_c16.dat")
    p = run_module("redbiq.trim", args, cwd=root, env=trim_env(work))
    assert p.returncode != 0
    assert f"{folder}, code 16: " in p.stderr and ".dat: missing" in p.stderr
    assert p.stdout.strip() == ""


def test_ac_backend_broken_netlist_fails(tmp_path):
    root, work = project_copy(tmp_path)
    (root / "spice" / "redbiq.spice").write_text("* no redbiq here\n")
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode != 0
    assert "error" in p.stderr and p.stdout.strip() == ""


@pytest.mark.parametrize("env, match", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_TEMP": "85"}, "SIGNOFF_TEMP is 85"),
    ({"SIGNOFF_VDD": "1.62"}, "differ"),
    ({"SIGNOFF_HEADER": str(CASES / "header_85.spice")}, "trim runs at 27"),
    ({"SIGNOFF_NETLIST": str(CASES / "no_such_file.spice")}, "missing"),
])
def test_environment_checked(tmp_path, env, match):
    root, work = project_copy(tmp_path)
    p = run_module("redbiq.trim", [], cwd=root, env={**trim_env(work), **env})
    assert p.returncode != 0
    assert match in p.stderr


def test_project_files_missing(tmp_path):
    root, work = project_copy(tmp_path)
    (root / "spice" / "redbiq.spice").unlink()
    p = run_module("redbiq.trim", [], cwd=root, env=trim_env(work))
    assert p.returncode != 0
    assert "redbiq.spice: missing" in p.stderr
