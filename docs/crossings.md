# Crossings (make crossings)

Specification, "The acceptance check": before the corners count as closed, each block's
shortest bench once at the crossings that the ranges allow. Run: `make crossings`
(benches/crossings.toml: the sign-off configuration plus four corners), on the design at
d57e131 with the drawn core extracted (bias_core with CPP and CNR, trim_array, mirror_tree; ota,
cmfb and pin_tie schematic); 37 min 48 s on 4 cores.
Benches: ac (the whole filter's function), cmfb (both CM loops, codes 0, 12, 31), startup (bias
core, vcm, both output CMs), hd3 (nominal and code 31), trim (the procedure, and its 10-sample
rows). Figures from build/crossings/CORNER.BENCH.txt. Not in CI.

| crossing | corner | ac f0 / q (code 12, untrimmed) | cmfb pm1 / pm2 worst of codes 0, 12, 31 (deg) | startup settle_us | hd3 code 12 / 31 (dBc) | trim: code, f0 after trim at 1.62 / 1.80 / 1.98 V; 10-sample codes and worst error |
|---|---|---|---|---|---|---|
| slow and cold, high supply | ss_cold_hv: ss, 1.98 V, -40 C, R C high | 863.3 kHz / 0.693 | 76.4 / 64.7 | 17.5 | -84.4 / -97.4 | 22; +0.15 / +0.93 / +1.51%; codes 21-25, -1.71 to +1.52% |
| fast and hot, low supply | ff_hot_lv: ff, 1.62 V, 85 C, R C low | 1215.4 kHz / 0.719 | 73.1 / 61.0 | 4.6 | -105.7 / -109.1 | 4; -0.27 / +0.35 / +0.85%; codes 4-6, -2.01 to +2.06% |
| passives against transistors | ss_rc_low: ss, 1.62 V, -40 C, R C low | 1380.6 kHz / 0.715 | 72.5 / 60.2 | 13.5 | -104.2 / -100.6 | 3; +0.16 / +1.10 / +1.70%; codes 2-5, -2.72 to +2.36% |
| passives against transistors | ff_rc_high: ff, 1.98 V, 85 C, R C high | 755.5 kHz / 0.696 | 76.7 / 65.1 | 11.8 | -86.8 / -99.8 | 24; -0.96 / -0.33 / +0.19%; codes 23-27, -1.50 to +1.00% |

Every row the benches feed is met at every crossing: f0_trimmed, f0_cold (worst +8.87%,
ss_cold_hv, 1.98 V), f0_hot (worst -4.70%, ff_rc_high, 1.62 V, sample 10), function_q
(0.679-0.735 with the 0.8-1.2 pF ADC load), cmfb1_pm and cmfb2_pm with their code-end rows,
startup, hd3, hd3_linear, hd3_1vpp (worst -55.4 dBc, ss_cold_hv) and hd3_top_code.
function_tt is printed at these corners as the untrimmed nominal code's f0 (a typical-corner
row) and is no finding. The trim codes are those of the search at 27 C and 1.80 V, which is the
same at ss_cold and ss_cold_hv (and at ff_hot and ff_hot_lv).

Findings (no miss; listed for the margins they show):
- Passives against transistors (ss devices with R and C low) needs the lowest codes: code 3
  nominal, 2-5 over ten mismatch samples (sigma 0.94 code, sample standard deviation): every
  sample leaves two codes below it, but 3 sigma below code 3 is code 0.2, so design review F3's
  two codes at each end at +-3 sigma are not left (signoff/pending trim_range_margin). At the
  other end, ff with R and C high: code 24, samples 23-27 (sigma 1.42), 3 sigma at 28.3.
- The supply current at code 31 at fast and hot, 1.62 V, reaches 123.8 uA (ff_hot_lv; the idd
  row is at tt only and reads 63.6 uA at code 12).
