# Crossings (make crossings)

Specification, "The acceptance check": before the corners count as closed, each block's
shortest bench once at the crossings that the ranges allow. Run: `make crossings`
(benches/crossings.toml: the sign-off configuration plus four corners), on the repaired design
with the drawn core extracted (bias_core, trim_array, mirror_tree; ota and cmfb schematic).
Benches: ac (the whole filter's function), cmfb (both CM loops, codes 0, 12, 31), startup (bias
core, vcm, both output CMs), hd3 (nominal and code 31), trim (the procedure, and its 10-sample
rows). Figures from build/crossings/CORNER.BENCH.txt. Not in CI.

| crossing | corner | ac f0 / q (code 12, untrimmed) | cmfb pm1 / pm2 worst of codes 0, 12, 31 (deg) | startup settle_us | hd3 code 12 / 31 (dBc) | trim: code, f0 after trim at 1.62 / 1.80 / 1.98 V; 10-sample codes and worst error |
|---|---|---|---|---|---|---|
| slow and cold, high supply | ss_cold_hv: ss, 1.98 V, -40 C, R C high | 864.2 kHz / 0.691 | 76.2 / 64.4 | 13.3 | -84.1 / -96.4 | 21; -1.72 / -0.89 / -0.27%; codes 18-23, -1.55 to +1.46% |
| fast and hot, low supply | ff_hot_lv: ff, 1.62 V, 85 C, R C low | 1217.5 kHz / 0.716 | 73.0 / 60.9 | 6.8 | -105.1 / -107.3 | 4; -0.11 / +0.50 / +1.00%; codes 2-5, -1.16 to +1.63% |
| passives against transistors | ss_rc_low: ss, 1.62 V, -40 C, R C low | 1382.2 kHz / 0.713 | 72.2 / 59.8 | 10.3 | -101.4 / -98.9 | 3; +0.28 / +1.23 / +1.84%; codes 1-4, -2.88 to +1.96% |
| passives against transistors | ff_rc_high: ff, 1.98 V, 85 C, R C high | 756.6 kHz / 0.694 | 76.7 / 65.2 | 11.4 | -86.8 / -99.4 | 24; -0.82 / -0.18 / +0.33%; codes 21-26, -1.45 to +1.36% |

Every row the benches feed is met at every crossing: f0_trimmed, f0_cold (worst +9.59%,
ss_cold_hv, 1.98 V, 10 samples), f0_hot (worst -4.86%, ss_rc_low), function_q (0.680-0.732 with
the 0.8-1.2 pF ADC load), cmfb1_pm and cmfb2_pm with their code-end rows, startup, hd3 and
hd3_top_code. function_tt is printed at these corners as the untrimmed nominal code's f0 (a
typical-corner row) and is no finding.

Findings (no miss; listed for the margins they show):
- Passives against transistors (ss devices with R and C low) needs the lowest codes: code 3
  nominal and code 1 in one of ten mismatch samples, one code from the end of the range
  (design review F3 asked for two codes at each end at +-3 sigma).
- The supply current at code 31 at fast and hot reaches 123.5 uA (ff_hot_lv; the idd row is at
  tt only and reads ~63 uA at code 12).
