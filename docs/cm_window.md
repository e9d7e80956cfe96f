# f0 against the source's CM (revision 2: input-CM reference)

Both CMFBs compare their integrator's output CM with the source's CM, sensed by gates on
inp/inn (docs/blocks/cmfb.md), not with vcm. Rows: `cm_window` (benches/cm_window.sp, three ac
sweeps in one deck: source CM at vcm, -25 mV, +25 mV; `redbiq.post cm_window`) and
`psrr_low_held` (benches/psrr.sp's held run at 1, 10 and 100 kHz, 10 samples).
All figures: schematic ota, cmfb and pin_tie, extracted core (bias_core with CPP and CNR): the
CI run at d30168c for the rows, `make cm-curve` (build/cm_curve) for the curve.

## cm_window row (move of f0 against the centred f0)

| corner | -25 mV | +25 mV | before (revision 1, pending cm_window_f0) |
|---|---|---|---|
| tt | +0.164% | -0.166% | -2.4 / -2.5% |
| ss_cold | +0.267% | -0.282% | -3.8 / -4.2% |
| ff_hot | +0.099% | -0.101% | -1.6 / -1.6% |

## make cm-curve (ac bench, --at cm_err=-0.05..0.05; f0 kHz, output CM minus vcm mV)

| corner | -50 mV | -25 mV | 0 | +25 mV | +50 mV | worst at +-50 mV, before |
|---|---|---|---|---|---|---|
| tt | 998.9 (-50.6) | 997.3 (-25.6) | 995.7 (-0.6) | 994.0 (24.4) | 992.3 (49.4) | -9.6% |
| ss_cold | 844.0 (-50.9) | 842.0 (-25.9) | 839.8 (-0.9) | 837.4 (24.1) | 835.0 (49.1) | -15.7% |
| ff_hot | 1231.3 (-50.2) | 1230.1 (-25.2) | 1228.9 (-0.2) | 1227.6 (24.8) | 1226.4 (49.8) | -6.4% |

The output CM follows the source CM within 1 mV over +-50 mV; f0 moves by -0.07%/10 mV
(linear, no longer quadratic). Q moves by less than 0.0003.

## Supply rejection with the source CM held (psrr, 10 samples, worst)

| corner | psrr_low_held (1/10/100 kHz) | row psrr (100 kHz) | before |
|---|---|---|---|
| tt | 81.5 dB | 79.6 dB | 40.1 dB at 1 kHz; 55.4 dB |
| ss_cold | 75.2 dB | 74.7 dB | 37.1 dB at 1 kHz; 52.2 dB |
| ff_hot | 83.6 dB | 82.4 dB | 42.2 dB at 1 kHz; 57.0 dB |

psrr_sweep (benches/plots.toml, 10 samples, 1 kHz-100 MHz; docs/img/psrr.png): held case at
least 72.3 / 65.6 / 75.4 dB (tt / ss_cold / ff_hot, 631-794 kHz), never below 40 dB (make plots,
docs/curves.md).

## The tie

Inputs to vcm through eight pfet_01v8_lvt W = 0.42 L = 20 um in series a side (gate vss, well
vcm): ~35 Mohm a side at tt (17 Mohm to the CM), a few times less at ff_hot, 10^8-10^9 ohm a side
at ss_cold (failures.md 53). With the source on, 25 mV of CM offset draws about a nanoampere:
0.5 uV across a 1 kohm source, so the sensed reference moves by ~2e-5 of the offset; vcm's
238 kohm divider moves by ~1% of it (vcm feeds no block inside). Not run: the source removed or
AC-coupled (the CM's default on the tie alone).
