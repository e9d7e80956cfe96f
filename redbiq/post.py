"""Bench post-processing: python3 -m redbiq.post KIND (docs/python.md)."""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import DataError, measure, trim, wrdata


def _out(name, value):
    print(f"{name} = {value:.6g}")


def post_ac(d, args):
    cols = wrdata.read(d / "ac.dat", ["frequency", "hre", "him"], min_rows=20)
    f = cols["frequency"]
    h = cols["hre"] + 1j * cols["him"]
    f3 = measure.f_3db(f, h)
    fit = measure.pole_fit(f, h, f3)
    return [("dc_gain_db", measure.dc_gain_db(h)), ("f0_khz", f3 / 1e3), ("q", fit["q"])]


def post_hd3(d, args):
    if args.freq is None or args.periods is None:
        raise DataError("hd3 needs --freq and --periods")
    cols = wrdata.read(d / "hd3.dat", ["time", "vod"], min_rows=20)
    a = measure.harmonics(cols["time"], cols["vod"], args.freq, args.periods)
    return [("hd3_dbc", measure.dbc(a[3], a[1])), ("hd2_dbc", measure.dbc(a[2], a[1]))]


STARTUP_V = ["vcm", "cm1", "cm2"]  # vcm, CM of (n1p, n1n), CM of (outp, outn)


def read_event(path):
    """The event time (s) that a deck wrote as the only line of `path`."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise DataError(f"no event time: {exc}") from None
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if len(lines) != 1:
        raise DataError(f"{path}: {len(lines)} lines, one event time expected")
    try:
        t = float(lines[0])
    except ValueError:
        raise DataError(f"{path}: '{lines[0]}' is not a time") from None
    if not math.isfinite(t) or t <= 0:
        raise DataError(f"{path}: event time {t} is not a positive time")
    return t


def post_startup(d, args):
    names = ["time", "ib", "ileg"]
    vnames = ["time"] + STARTUP_V
    ramp = wrdata.read(d / "startup_ramp.dat", names, min_rows=10)
    on = wrdata.read(d / "startup_on.dat", names, min_rows=2)
    ramp_v = wrdata.read(d / "startup_ramp_cm.dat", vnames, min_rows=10)
    on_v = wrdata.read(d / "startup_on_cm.dat", vnames, min_rows=2)
    for run, cur, volt in (("startup_ramp", ramp, ramp_v), ("startup_on", on, on_v)):
        if cur["time"].shape != volt["time"].shape or not np.allclose(
                cur["time"], volt["time"], rtol=1e-9, atol=0):
            raise DataError(f"{run}.dat and {run}_cm.dat have different time points")
    event = args.ramp_end_us * 1e-6
    if args.event_file is not None:
        event = read_event(d / args.event_file)
    r = measure.startup_settle(
        ramp["time"], ramp["ib"], ramp["ileg"], on["ib"], on["ileg"],
        event,
        v_ramp={n: ramp_v[n] for n in STARTUP_V}, v_on={n: on_v[n] for n in STARTUP_V})
    print(f"# startup: {r['reason']}", file=sys.stderr)
    return ([("settle_us", r["settle"] * 1e6)]
            + [(f"settle_{n}_us", r["own"][n] * 1e6) for n in ["ib"] + STARTUP_V]
            + [("ib_run_ua", r["ib_run"] * 1e6), ("vcm_run_v", r["v_run"]["vcm"]),
               ("ileg_end_na", r["ileg_end"] * 1e9)])


def post_cmfb(d, args):
    k = args.loop
    if k not in (1, 2):
        raise DataError("cmfb needs --loop 1 or --loop 2")
    v = wrdata.read(d / f"cmfb{k}_v.dat",
                    ["frequency", "drv_re", "drv_im", "ctl_re", "ctl_im"], min_rows=20)
    i = wrdata.read(d / f"cmfb{k}_i.dat", ["frequency", "ip_re", "ip_im"], min_rows=20)
    f = v["frequency"]
    if f.shape != i["frequency"].shape or not np.allclose(f, i["frequency"], rtol=1e-9):
        raise DataError(f"cmfb{k}_v.dat and cmfb{k}_i.dat have different sweeps")
    t = measure.tian_loop_gain(v["drv_re"] + 1j * v["drv_im"],
                               v["ctl_re"] + 1j * v["ctl_im"],
                               i["ip_re"] + 1j * i["ip_im"])
    pm, ugf = measure.phase_margin(f, t)
    return [(f"pm{k}_deg", pm), (f"ugf{k}_khz", ugf / 1e3)]


CM_RUNS = [("", "cm_0.dat"), ("_lo", "cm_lo.dat"), ("_hi", "cm_hi.dat")]


def post_cm_window(d, args):
    f0 = {}
    for tag, name in CM_RUNS:
        cols = wrdata.read(d / name, ["frequency", "hre", "him"], min_rows=20)
        f0[tag] = measure.f_3db(cols["frequency"], cols["hre"] + 1j * cols["him"])
    moves = [(tag, 100.0 * (f0[tag] / f0[""] - 1.0)) for tag in ("_lo", "_hi")]
    worst = max(moves, key=lambda m: abs(m[1]))[1]
    return ([(f"f0{tag}_khz", f0[tag] / 1e3) for tag, _ in CM_RUNS]
            + [(f"move{tag}_pct", m) for tag, m in moves]
            + [("cm_window_pct", worst)])


RAIL_RUNS = ("rn_quiet.dat", "rn_noisy.dat")


def post_rail_noise(d, args):
    """f0 with noise on the rail (benches/rail_noise.sp, docs/rail_noise.md): the tone's gain
    with the noise against the same run without it, through the Butterworth magnitude, on the
    quiet run's -3 dB frequency from ac."""
    if args.freq is None or args.periods is None:
        raise DataError("rail_noise needs --freq and --periods")
    ac = wrdata.read(d / "rn_ac.dat", ["frequency", "hre", "him"], min_rows=20)
    h = ac["hre"] + 1j * ac["him"]
    f3 = measure.f_3db(ac["frequency"], h)
    g_quiet = measure.gain_at(ac["frequency"], h, args.freq)
    amp, ib = {}, {}
    for name in RAIL_RUNS:
        cols = wrdata.read(d / name, ["time", "vod", "ib"], min_rows=20)
        amp[name] = measure.harmonics(cols["time"], cols["vod"], args.freq, args.periods,
                                      nharm=1, per_period=1024)[1]
        ib[name] = measure.time_mean(cols["time"], cols["ib"],
                                     cols["time"][-1] - args.periods / args.freq)
    quiet, noisy = RAIL_RUNS
    if ib[quiet] <= 0:
        raise DataError(f"bias current {ib[quiet]:.4g} A in the quiet run: the core is off")
    ratio = amp[noisy] / amp[quiet]
    f0 = f3 * (measure.butterworth_f0(args.freq, g_quiet * ratio)
               / measure.butterworth_f0(args.freq, g_quiet))
    return [("f0_quiet_khz", f3 / 1e3), ("f0_khz", f0 / 1e3),
            ("f0_shift_pct", 100.0 * (f0 / f3 - 1.0)),
            ("f0_error_pct", 100.0 * (f0 / trim.TARGET_HZ - 1.0)),
            ("gain_ratio_db", 20.0 * math.log10(ratio)),
            ("ib_quiet_ua", ib[quiet] * 1e6),
            ("ib_shift_pct", 100.0 * (ib[noisy] / ib[quiet] - 1.0))]


KINDS = {"ac": post_ac, "cm_window": post_cm_window, "hd3": post_hd3, "startup": post_startup,
         "cmfb": post_cmfb, "rail_noise": post_rail_noise}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m redbiq.post",
                                 description="Redbiq bench post-processing")
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("--dir", default=None, help="data folder (default $SIGNOFF_DIR, else .)")
    ap.add_argument("--freq", type=float, help="hd3, rail_noise: tone frequency, Hz")
    ap.add_argument("--periods", type=int, help="hd3, rail_noise: whole periods analysed at the end")
    ap.add_argument("--ramp-end-us", type=float, default=10.0, help="startup: ramp end, us")
    ap.add_argument("--event-file", default=None,
                    help="startup: read the event time (s) from this file in the data folder "
                         "instead of --ramp-end-us")
    ap.add_argument("--loop", type=int, help="cmfb: loop 1 or 2")
    args = ap.parse_args(argv)
    d = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = KINDS[args.kind](d, args)
        for name, value in figures:
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite ({value})")
    except DataError as exc:
        print(f"redbiq.post {args.kind}: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures:
        _out(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
