# The Python package redbiq/: post-processing, reader, summary

What the package's modules do; the trim procedure and its stepped-tone back end are in [trim.md](trim.md), the model in [model.md](model.md).

## The package

```
Redbiq: measurements, bench post-processing and the production trim procedure.

Modules:
    wrdata   strict reader (and writer) of ngspice `wrdata` files
    measure  pure measurement functions (-3 dB point, pole Q fit, harmonics, settling,
             loop gain by Tian's method)
    post     `python3 -m redbiq.post KIND`: bench post-processing, prints `name = number`
    trim     `python3 -m redbiq.trim`: the production trim procedure (command bench)
    stepped  the trim's stepped-tone back end (model and tester); `python3 -m redbiq.stepped`
             its one transient run on transistors (make stepped-tone)
    model    `python3 -m redbiq.model`: the model from block benches (command bench `model`)
    mcsum    summary of mismatch runs (make mc)
```

## Bench post-processing (redbiq/post.py)

```
Bench post-processing: python3 -m redbiq.post KIND [options] [--dir DIR]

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
  rail_noise  rn_ac.dat: frequency hre him (the quiet part's ac response);
           rn_quiet.dat and rn_noisy.dat: time vod ib (a tone through the filter with the
           rail held still and with noise on it); --freq HZ --periods N (the tone)
           prints f0_quiet_khz (the ac run's -3 dB point), f0_khz, f0_shift_pct and
           f0_error_pct (against 1.00 MHz), gain_ratio_db, ib_quiet_ua, ib_shift_pct
           (docs/rail_noise.md): the tone's amplitude over the last N periods of each run;
           their ratio moves the ac run's gain at the tone, relative to its lowest
           frequency, g -> g'; f0 = f0_quiet x f(g') / f(g), where
           f(g) = f_tone / (1/g^2 - 1)^(1/4) inverts the Butterworth magnitude; ib is the
           time-weighted mean of each run over the same window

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
```

## The wrdata reader (redbiq/wrdata.py)

```
Strict reader of ngspice `wrdata` files.

Every deck of the project writes its data after `set wr_singlescale` and `set wr_vecnames`:
the first line holds the vector names (the scale first), then one row per point, whitespace
separated. A complex quantity is written as two real vectors (e.g. `let hre = real(...)`).

read() checks the names (exactly, in order), that every row has the same width, that every
field is a finite number, that there are at least `min_rows` rows and, by default, that the
scale rises strictly. Anything else raises DataError naming the file and the line.
```

## Mismatch-run summary (redbiq/mcsum.py)

```
Mismatch-run summary: python3 -m redbiq.mcsum RUN [RUN ...]

A RUN is the output folder of `signoff sim CONFIG BENCH --corner C --samples N --out RUN`:
RUN/spec/BENCH/<where>_sample_<k>/ holds one fixed-seed sample's run.log (ngspice), or
command.log for a command bench (the trim procedure), and, for a bench with a post script,
post.log. Every `name = number` line of those logs is a figure of
that sample (ngspice's `print` and the post script's output; meas lines with from/to are
not). For each (bench, where, figure) this prints one Markdown table row:

    | bench | where | figure | n | min (sample) | median | max (sample) |

A sample folder with no figure at all, a figure missing from some samples, a value that is
not finite, or a RUN with no sample folder fails (exit 2): a mismatch table is not written
from part of a run.
```
