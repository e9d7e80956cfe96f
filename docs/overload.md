# Input overload recovery (make overload)

Design review L5: "Input overload (pair steers fully near 0.2 V differential at ss_cold) ...
record recovery". A record, not a row. Run: `make overload`, i.e. `signoff sim
benches/extra.toml overload --corner C --out build/tone/overload_C` at tt, ss_cold and ff_hot
(benches/overload.sp, a plain deck through the bench fixture, nominal code 12). Figures: the
design at d57e131 (bias_core with CPP and CNR, 1 pF MIM from pp and nr to vdd; the CMFBs' H1
sense; the en power-down and pin_tie), extracted core (bias_core, trim_array, mirror_tree from
their layout extraction), ota, cmfb and pin_tie schematic. Not in CI.

## The bench

A 50 mVpp differential 100 kHz tone runs throughout. Two overloads are added, each side's
extra EMF entered as a Norton current into the input node so that each side still sees the
fixture's 1 kohm source:

- burst: three periods of 100 kHz at 4x full scale, 800 mVpp differential, 5-35 us, starting
  and ending at a zero crossing;
- step: 1 V differential (+-0.5 V a side), 10 ns edges, 60-70 us (released at 70.01 us).

The deck runs three times on the same circuit: with the overloads, with them at a tenth
(inside full scale: the filter's own linear recovery, scaled back up) and without them (the
undisturbed course); all are linearised to 10 ns. The error is the disturbed run minus the
undisturbed one for the differential output, the output CM (outp + outn)/2, integrator 1's
output CM (n1p + n1n)/2, and the vcm pin. Recovery = the last time after an overload ends at
which the differential output or either CM is off its undisturbed course by more than 1% of
full scale (2 mV).

## Figures

`make overload`, design at d57e131, extracted core, code 12 (build/tone/overload_tt,
overload_ss_cold, overload_ff_hot):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current at the operating point | 63.6 uA | 48.8 uA | 81.9 uA |
| burst: recovery after its end (differential / CM) | 0.74 / 0 us | 0.91 / 0 us | 0.57 / 0 us |
| burst: the same event at a tenth (linear) | 0.74 us | 0.90 us | 0.57 us |
| burst: largest CM error, either integrator | 0.52 mV | 0.43 mV | 0.27 mV |
| burst: largest vcm error | 0.53 mV | 0.13 mV | 0.26 mV |
| burst: peak differential output | 375 mV | 374 mV | 375 mV |
| step: recovery after its release (differential / CM) | 2.11 / 1.29 us | 3.82 / 3.06 us | 1.69 / 0.99 us |
| step: the same event at a tenth (linear) | 1.18 us | 1.40 us | 1.17 us |
| step: largest CM error, either integrator | 25.8 mV | 283.2 mV | 17.2 mV |
| step: largest vcm error | 1.85 mV | 1.23 mV | 0.87 mV |
| step: differential output 63-70 us / peak during the step | 970-1017 / 1022 mV | 903-917 / 917 mV | 974-1023 / 1027 mV |
| step: largest slope of the differential output, rise / fall | 0.67 / 1.01 V/us | 0.48 / 0.95 V/us | 0.93 / 0.93 V/us |
| step: lobes of the differential error beyond 2 mV after the release (peak at; span) | -8.3 mV at +1.78 us; +1.63 to +2.11 us | -117.4 mV at +2.68 us; +2.46 to +3.30 us, then +4.3 mV at +3.55 us; +3.40 to +3.82 us | -11.0 mV at +1.39 us; +1.26 to +1.69 us |
| error left over the last 5 us (what sticks) | 48.0 uV | 35.9 uV | 11.8 uV |

The deck prints the supply current, the recoveries, the largest CM and vcm errors, the peaks
and the error left at the end. The rest is read from the run's overload_dist.dat and
overload_ref.dat (build/tone/overload_C/spec/overload/C/): slope = the largest change of the
differential output between neighbouring 10 ns samples, 60-65 us rising and 70-75 us falling;
output range = least and greatest differential output from 63 us to the release; lobes =
stretches of the differential error beyond 2 mV after it first crosses zero following the
release, times from the release (70.01 us). The same reading of those files gives every
printed figure it can in the printed digits: recoveries, CM and vcm errors, peaks, and the end
error (whose window the deck starts at the sample after 105 us).

The 1 MHz burst near f0 (`--corner ss_cold --at ob_f=1e6`) was not rerun on this design. On
the earlier design (commit 9b737c7, extracted core) it gave: output slewing at 0.41 V/us and
swinging -61 to +150 mV (a linear filter would give ~+-0.23 V), recovery 1.04 us after the
burst (linear: 1.28 us), CM error at most 5.6 mV, vcm 0.5 mV.

## What it shows

- Nothing sticks, but the CM comes back slowly. The 12-48 uV left 35-40 us after the step is
  CM only: integrator 1's CM, the output CM and the vcm pin are off by the same amount (within
  1.1 uV), the differential error is below 0.1 uV. It is still falling at the end of the run,
  with a time constant of about 10 us (9.7 / 9.6 / 9.0 us fitted to the vcm error over
  85-110 us at tt / ss_cold / ff_hot). The earlier design left 2.7-5.0 uV; why vcm now
  returns this way was not traced.
- Nothing rings at tt and ff_hot: after the step's release the differential error has one
  undershoot lobe beyond 2 mV and settles. At ss_cold the undershoot (-117 mV) is followed by
  one small overshoot lobe (+4.3 mV), then nothing beyond 2 mV. After the burst, the recovery
  equals the linear run's (0.01 us apart at ss_cold).
- The 100 kHz burst at 4x full scale does not overload the filter: the error-fed input pairs
  see only the loop error (|1 - H| is 0.14 at 100 kHz), the output follows the linear course
  (375 mV peak, the input's 400 mV minus the 25 mV tone in antiphase), and recovery is the
  filter's own settling from the burst's abrupt end. Its CM errors stay below 0.6 mV and never
  reach 2 mV. The vcm pin moves 0.13-0.53 mV during the burst (0.04-0.07 mV on the earlier
  design) and returns slowly: at tt it stays above 0.05 mV until 56.5 us, 21.5 us after the
  burst. The cause was not traced.
- The 1 V step does overload it. The outputs slew: the rising slope holds within 10% of its
  largest, 0.48-0.93 V/us, for the first 0.6-1.1 us, where a linear Butterworth at 1 MHz would
  reach 2.9 V/us on this step. Recovery takes 1.69-2.11 us at tt and ff_hot against
  1.17-1.18 us for the same event in the linear range, 0.5-0.9 us more. At tt and ff_hot the
  tone rides on top of the held step (disturbed minus undisturbed output within 992-999 mV from
  63 us); the largest CM errors, 26 and 17 mV, come during the rise, 15 mV at most after the
  release; vcm is at most 1.9 mV off.
- At ss_cold, 1.62 V, the step is the worst case and much worse than on the earlier design
  (recovery 3.82 us, was 2.82 us; CM error 283 mV, was 133 mV). Seen in the run: the
  differential output holds at 903-917 mV from 63 us to the release, moving 13 mV where the
  tone is 50 mVpp; the output CM is within -14 to +2.5 mV of its course from 62 us, but
  integrator 1's CM, after a 36 mV dip during the rise, climbs through the rest of the step to
  0.805 V at the release (its course: 0.527 V; +283 mV at 70.09 us). For 1.5 us after the
  release integrator 1's CM stays more than 200 mV high and the differential output falls at
  at most 0.44 V/us, to 0.59 V; then both come back together, the output at up to 0.95 V/us,
  undershooting by 117 mV at +2.7 us, while the output CM dips 64 mV at +1.65 us. The CMs are
  back within 2 mV 3.06 us after the release, the differential output 3.82 us. The same run
  on the design before CPP and CNR (1fa8c1b) reads the same figures to the printed digit
  (rec_step_us 3.82, cmx_step_mv 283.2, err_end_uv 35.9), so the change against the earlier
  design came with the revisions between (the H1 sense, en, pin_tie). Why integrator 1's CM
  walks during the step was not traced (failures 76). Full scale
  (200 mVpp) is a fifth of this step.
