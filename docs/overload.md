# Input overload recovery (make overload)

Design review L5: "Input overload (pair steers fully near 0.2 V differential at ss_cold) ...
record recovery". A record, not a row. Run: `make overload`, i.e. `signoff sim
benches/extra.toml overload --corner C --out build/tone/overload_C` at tt, ss_cold and ff_hot
(benches/overload.sp, a plain deck through the bench fixture, nominal code 12). Figures:
schematic ota and cmfb, extracted core (bias_core, trim_array, mirror_tree), project at commit
9b737c7 (ota and cmfb schematics being redrawn; the netlists used are equal to the committed
ones line for line, in another order). Not in CI.

## The bench

A 50 mVpp differential 100 kHz tone runs throughout. Two overloads are added, each side's
extra EMF entered as a Norton current into the input node so that each side still sees the
fixture's 1 kohm source:

- burst: three periods of 100 kHz at 4x full scale, 800 mVpp differential, 5-35 us, starting
  and ending at a zero crossing;
- step: 1 V differential (+-0.5 V a side), 10 ns edges, 60-70 us.

The deck runs three times on the same circuit: with the overloads, with them at a tenth
(inside full scale: the filter's own linear recovery, scaled back up) and without them (the
undisturbed course); all are linearised to 10 ns. The error is the disturbed run minus the
undisturbed one for the differential output, the output CM (outp + outn)/2, integrator 1's
output CM (n1p + n1n)/2, and the vcm pin. Recovery = the last time after an overload ends at
which the differential output or either CM is off its undisturbed course by more than 1% of
full scale (2 mV).

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current at the operating point | 63.3 uA | 48.7 uA | 81.5 uA |
| burst: recovery after its end (differential / CM) | 0.74 / 0 us | 0.91 / 0 us | 0.58 / 0 us |
| burst: the same event at a tenth (linear) | 0.74 us | 0.90 us | 0.58 us |
| burst: largest CM error, either integrator | 0.41 mV | 3.45 mV | 0.40 mV |
| burst: largest vcm error | 0.05 mV | 0.07 mV | 0.04 mV |
| burst: peak differential output | 375 mV | 374 mV | 375 mV |
| step: recovery after its release (differential / CM) | 2.15 / 1.49 us | 2.82 / 2.36 us | 1.71 / 1.08 us |
| step: the same event at a tenth (linear) | 1.18 us | 1.40 us | 1.15 us |
| step: largest CM error, either integrator | 56.3 mV | 132.8 mV | 29.7 mV |
| step: largest vcm error | 1.14 mV | 1.24 mV | 1.14 mV |
| step: differential output during the step | 961-1017 mV | 820-862 mV | 973-1023 mV |
| step: largest slope of the differential output, rise / fall | 0.64 / 1.13 V/us | 0.46 / 0.78 V/us | 0.92 / 0.93 V/us |
| step: undershoot after release beyond 2 mV (one lobe: peak, from) | -7.2 mV, +1.7 us | -51.4 mV, +2.1 us | -10.4 mV, +1.3 us |
| error left over the last 5 us (what sticks) | 5.0 uV | 4.8 uV | 2.7 uV |

Slopes, lobes and output ranges are read from the run's overload_dist.dat and
overload_ref.dat (build/tone/overload_C/spec/overload/C/); the rest is printed by the deck.

One more run at ss_cold with the burst at 1 MHz, near f0, where each OTA1 pair sees 1.22 times
the input (`--corner ss_cold --at ob_f=1e6`, build/tone/overload_ss_cold_1mhz): the output
slews at 0.41 V/us and swings -61 to +150 mV (a linear filter would give ~+-0.23 V); recovery
1.04 us after the burst (linear: 1.28 us), CM error at most 5.6 mV, vcm 0.5 mV; the step's
figures as above.

## What it shows

- Nothing sticks: 3-5 uV of error is left at every corner 35-40 us after the step; both CMFB
  loops' output CMs and vcm (at most 1.2 mV off during the step) come back.
- Nothing rings: after the step's release the differential error has one undershoot lobe
  beyond 2 mV and settles; after the burst, the recovery equals the linear run's.
- The 100 kHz burst at 4x full scale does not overload the filter: the error-fed input pairs
  see only the loop error (|1 - H|, 0.14 of the input at 100 kHz: about +-30 mV a pair), the
  output follows the linear course (375 mV peak, as the input's 400 mV minus the 25 mV tone in
  antiphase), and recovery is the filter's own ringing-free settling from the burst's abrupt
  end.
- The 1 V step does: the pairs steer fully at the edge and the outputs slew (0.46-0.93 V/us
  rising). Recovery takes 1.71-2.82 us against 1.15-1.40 us for the same event in the linear
  range; the excess, 0.6-1.4 us, is slewing.
- At ss_cold, 1.62 V, the outputs cannot hold 1 V differential: the differential output stops
  at 820-862 mV and the output CM sits 40 mV low during the step (65 mV just after the
  release); integrator 1's CM moves up to 133 mV just after the release. The release gives
  the one -51 mV undershoot (-7 and -10 mV at tt and ff_hot) and the longest recovery,
  2.82 us. Full scale (200 mVpp) is a fifth of this step.
