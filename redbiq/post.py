"""Bench post-processing: python3 -m redbiq.post KIND [options] [--dir DIR]

Reads the files a bench deck wrote (with `set wr_singlescale` and `set wr_vecnames`, see
wrdata.py) in DIR (default $SIGNOFF_DIR, else the current folder) and prints figures as
`name = number`. Any missing or garbled input exits non-zero with a message on stderr.

KINDs, files and columns:

  ac       ac.dat: frequency hre him   (H = differential output / differential source EMF)
           prints dc_gain_db (lowest frequency), f0_khz (-3 dB point against that gain,
           interpolated in log f), q (pole pair's Q, fitted over 0.3-3 f0 with one extra
           real pole, so excess phase does not read as Q)
  hd3      hd3.dat: time vod   (vod = v(outp) - v(outn));  --freq HZ --periods N
           prints hd3_dbc, hd2_dbc (DFT of the last N whole periods, resampled uniformly)
  startup  startup_ramp.dat and startup_on.dat: time ib ileg;
           startup_ramp_cm.dat and startup_on_cm.dat: time vcm cm1 cm2 (same time points);
           --ramp-end-us US (10)
           ib through an ammeter `vib ib_out ib_in dc 0` (let ib = i(vib)), ileg through
           `vleg su_out su_in dc 0` (let ileg = i(vleg)); vcm = v(vcm), cm1 and cm2 the
           output CM of integrators 1 and 2 ((v(n1p) + v(n1n))/2, (v(outp) + v(outn))/2);
           the on-run is started in the on state. Each signal settles within 1% of its
           on-run final value; prints settle_us (the latest of the four, or the whole run
           on a dead core, a leg still on or a final value off by > 1%), settle_ib_us,
           settle_vcm_us, settle_cm1_us, settle_cm2_us, ib_run_ua, vcm_run_v, ileg_end_na.
  cm_window  cm_0.dat, cm_lo.dat, cm_hi.dat: frequency hre him (the ac response with the
           source CM at the vcm pin, 25 mV below and 25 mV above it, one deck)
           prints f0_khz, f0_lo_khz, f0_hi_khz (-3 dB points), move_lo_pct and move_hi_pct
           (each offset run's f0 against the centred one) and cm_window_pct, the move of
           larger magnitude, with its sign
  cmfb     cmfbK_v.dat: frequency drv_re drv_im ctl_re ctl_im
           cmfbK_i.dat: frequency ip_re ip_im;  --loop K (1 or 2)
           prints pmK_deg, ugfK_khz (loop gain by Tian's method)

The cmfb deck breaks loop K at the port pair cmK_drv (drv, the CMFB output) / cmK_ctl
(ctl, the OTA node it steers) of redbiq_core with this probe, and runs two AC sweeps over
the same frequencies (both sources are DC 0, so the operating point is the closed loop's):

    * Tian probe, loop K: series voltage source drv -> ctl, shunt current source into ctl
    vtianK drv ctl dc 0 ac 0
    itianK 0 ctl dc 0 ac 0
    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    * run 1: voltage injection
    alter @vtianK[acmag] = 1
    alter @itianK[acmag] = 0
    ac dec 40 1k 1G
    let drv_re = real(v(drv))
    let drv_im = imag(v(drv))
    let ctl_re = real(v(ctl))
    let ctl_im = imag(v(ctl))
    wrdata cmfbK_v.dat drv_re drv_im ctl_re ctl_im
    * run 2: current injection
    alter @vtianK[acmag] = 0
    alter @itianK[acmag] = 1
    ac dec 40 1k 1G
    let ip_re = real(i(vtianK))
    let ip_im = imag(i(vtianK))
    wrdata cmfbK_i.dat ip_re ip_im
    .endc

(K written out as 1 or 2, drv/ctl as the bench's nodes on cmK_drv/cmK_ctl.) One deck may
carry both loops' probes: the probe of the loop not being measured has both AC magnitudes
0, a 0 V source and an open, so that loop is closed. The sweep must reach past the
unity-gain frequency (1 GHz covers any CMFB loop here).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import DataError, measure, wrdata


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
    r = measure.startup_settle(
        ramp["time"], ramp["ib"], ramp["ileg"], on["ib"], on["ileg"],
        args.ramp_end_us * 1e-6,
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


KINDS = {"ac": post_ac, "cm_window": post_cm_window, "hd3": post_hd3, "startup": post_startup,
         "cmfb": post_cmfb}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m redbiq.post",
                                 description="Redbiq bench post-processing")
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("--dir", default=None, help="data folder (default $SIGNOFF_DIR, else .)")
    ap.add_argument("--freq", type=float, help="hd3: tone frequency, Hz")
    ap.add_argument("--periods", type=int, help="hd3: whole periods analysed at the end")
    ap.add_argument("--ramp-end-us", type=float, default=10.0, help="startup: ramp end, us")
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
