# f0 against the source's CM (revision 2: input-CM reference)

Both CMFBs compare their integrator's output CM with the source's CM, sensed by gates on
inp/inn (docs/blocks/cmfb.md), not with vcm. Rows: `cm_window` (benches/cm_window.sp, three ac
sweeps in one deck: source CM at vcm, -25 mV, +25 mV; `redbiq.post cm_window`) and
`psrr_low_held` (benches/psrr.sp's held run at 1, 10 and 100 kHz, 10 samples).
All figures: schematic ota and cmfb, extracted core, runs of `signoff sim signoff/redbiq.toml`.

## cm_window row (move of f0 against the centred f0)

| corner | -25 mV | +25 mV | before (revision 1, pending cm_window_f0) |
|---|---|---|---|
| tt | +0.165% | -0.166% | -2.4 / -2.5% |
| ss_cold | +0.258% | -0.283% | -3.8 / -4.2% |
| ff_hot | +0.100% | -0.102% | -1.6 / -1.6% |

## make cm-curve (ac bench, --at cm_err=-0.05..0.05; f0 kHz, output CM minus vcm mV)

| corner | -50 mV | -25 mV | 0 | +25 mV | +50 mV | worst at +-50 mV, before |
|---|---|---|---|---|---|---|
| tt | 1000.1 (-50.6) | 998.5 (-25.6) | 996.9 (-0.6) | 995.2 (24.4) | 993.6 (49.4) | -9.6% |
| ss_cold | 844.8 (-50.9) | 842.7 (-25.9) | 840.6 (-0.9) | 838.2 (24.1) | 835.7 (49.1) | -15.7% |
| ff_hot | 1233.2 (-50.2) | 1232.0 (-25.2) | 1230.7 (-0.2) | 1229.5 (24.8) | 1228.2 (49.8) | -6.4% |

The output CM follows the source CM within 1 mV over +-50 mV; f0 moves by -0.07%/10 mV
(linear, no longer quadratic). Q moves by less than 0.0003.

## Supply rejection with the source CM held (psrr, 10 samples, worst)

| corner | psrr_low_held (1/10/100 kHz) | row psrr (100 kHz) | before |
|---|---|---|---|
| tt | 78.6 dB | 76.8 dB | 40.1 dB at 1 kHz; 55.4 dB |
| ss_cold | 71.1 dB | 70.8 dB | 37.1 dB at 1 kHz; 52.2 dB |
| ff_hot | 82.3 dB | 80.2 dB | 42.2 dB at 1 kHz; 57.0 dB |

psrr_sweep (benches/plots.toml, 10 samples, 1 kHz-100 MHz; docs/img/psrr.png): held case at
least 67.0 / 61.1 / 69.4 dB (tt / ss_cold / ff_hot, near 1 MHz), never below 40 dB.

## The tie

Inputs to vcm through eight pfet_01v8_lvt W = 0.42 L = 20 um in series a side (gate vss, well
vcm): ~35 Mohm a side at tt (17 Mohm to the CM), a few times less at ff_hot, 10^8-10^9 ohm a side
at ss_cold (failures.md 53). With the source on, 25 mV of CM offset draws about a nanoampere:
0.5 uV across a 1 kohm source, so the sensed reference moves by ~2e-5 of the offset; vcm's
238 kohm divider moves by ~1% of it (vcm feeds no block inside). Not run: the source removed or
AC-coupled (the CM's default on the tie alone).
