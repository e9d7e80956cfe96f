# Mismatch runs (make mc)

Run: `make mc` on the repaired design with the drawn core (bias_core, trim_array, mirror_tree
extracted; ota and cmfb schematic): `signoff sim signoff/redbiq.toml BENCH --corner C
--samples 20` for ac, trim, hd3, cmfb and startup at tt and ss_cold, fixed seeds 1..20 (sample
k draws seed k; the kit's `_mm` section). The table below is written by
`python3 -m redbiq.mcsum build/mc/*.tt build/mc/*.ss_cold` (redbiq/mcsum.py) and pasted here
unedited; the sample that gave each min and max is in brackets. Not in CI.

## What it shows

- f0 at the nominal code 12 (ac, untrimmed): tt 963-1060 kHz, median 996, sigma 22.9 kHz (2.3%);
  ss_cold 803-910 kHz, sigma 25.5 kHz. The first cut's sigma was ~6.8% at tt (design review F3).
- After the trim procedure (code found at 27 C, 1.80 V): f0_error_pct -2.07 to +1.84% over the
  three supplies and 20 samples at tt, -1.65 to +1.46% at ss_cold (limit +-4%). Codes found:
  10-14 at tt, 18-23 at ss_cold. cold_error_pct up to +9.54% (tt, 1.98 V, sample 19) and +9.59%
  (ss_cold, 1.98 V, sample 6) against +-12%: the temperature drift at a fixed code is the
  smallest margin (docs/failures.md 41).
- Q 0.699-0.707 (tt), 0.687-0.700 (ss_cold). Output CM against vcm -14.6 to +9.9 mV; differential
  output offset -7.0 to +11.1 mV.
- hd3 at most -82.8 dBc (ss_cold, sample 1). CMFB phase margins at least 75.6 deg (loop 1) and
  63.8 deg (loop 2).
- startup settle_us 8.9-14.0 us at tt and 11.2-18.4 us at ss_cold (sample 13; limit 20): met by
  every sample, with the least margin of any row here. At ss_cold the latest signal is the bias
  current, disturbed for ~10 ns when the vcm follower lets go (the extracted tree couples ~2-3 fF
  from the follower's and timer's nodes into ib), and vcm itself, which settles 7.6-16.4 us after
  the ramp: the follower's release comes 8-10 us after the bias runs, and its offset before
  release is left to settle through the divider.

Misses: none of the rows these benches feed (function_tt printed at ss_cold is the untrimmed
nominal code, a typical-corner row).

## Table

| bench | where | figure | n | min (sample) | median | max (sample) |
|---|---|---|---|---|---|---|
| ac | tt | dc_gain_db | 20 | -0.01269 (5) | -0.004637 | 0.001371 (18) |
| ac | tt | f0_khz | 20 | 963.4 (2) | 996.2 | 1060 (9) |
| ac | tt | idd_op_ua | 20 | 61.05 (2) | 63.26 | 67.91 (9) |
| ac | tt | out_cm_mv | 20 | -14.03 (2) | -2.077 | 9.887 (18) |
| ac | tt | out_offset_mv | 20 | -6.95 (15) | 1.085 | 11.04 (9) |
| ac | tt | q | 20 | 0.6993 (20) | 0.7027 | 0.7074 (1) |
| cmfb | tt | idd_op_ua | 20 | 61.05 (2) | 63.26 | 67.91 (9) |
| cmfb | tt | pm1_deg | 20 | 75.63 (17) | 76.06 | 76.47 (2) |
| cmfb | tt | pm2_deg | 20 | 63.8 (19) | 64.51 | 64.88 (12) |
| cmfb | tt | ugf1_khz | 20 | 644.6 (2) | 678.8 | 706.7 (9) |
| cmfb | tt | ugf2_khz | 20 | 1267 (2) | 1297 | 1371 (19) |
| hd3 | tt | hd2_dbc | 20 | -115.8 (16) | -93.39 | -85.2 (6) |
| hd3 | tt | hd3_dbc | 20 | -98.41 (19) | -92.78 | -91.6 (13) |
| hd3 | tt | idd_op_ua | 20 | 61.05 (2) | 63.26 | 67.91 (9) |
| startup | tt | ib_run_ua | 20 | 2.993 (2) | 3.122 | 3.324 (9) |
| startup | tt | ileg_end_na | 20 | 0.0004497 (13) | 0.000479 | 0.0004934 (10) |
| startup | tt | settle_cm1_us | 20 | 4.962 (12) | 5.816 | 6.456 (15) |
| startup | tt | settle_cm2_us | 20 | 4.825 (12) | 5.691 | 6.303 (15) |
| startup | tt | settle_ib_us | 20 | 8.903 (6) | 10.7 | 14.01 (13) |
| startup | tt | settle_us | 20 | 8.903 (6) | 10.7 | 14.01 (13) |
| startup | tt | settle_vcm_us | 20 | 4.72 (12) | 5.582 | 6.2 (15) |
| startup | tt | vcm_run_v | 20 | 0.7131 (8) | 0.7174 | 0.7223 (15) |
| trim | tt_temp_27_vdd_1.62 | code | 20 | 10 (9) | 12 | 14 (2) |
| trim | tt_temp_27_vdd_1.62 | cold_error_pct | 20 | 3.176 (13) | 5.119 | 7.362 (19) |
| trim | tt_temp_27_vdd_1.62 | f0_error_pct | 20 | -2.066 (13) | -0.8125 | 0.6301 (19) |
| trim | tt_temp_27_vdd_1.62 | hot_error_pct | 20 | -4.559 (18) | -3.489 | -1.957 (15) |
| trim | tt_temp_27_vdd_1.62 | search_error_pct | 20 | -1.311 (13) | -0.0905 | 1.299 (19) |
| trim | tt_temp_27_vdd_1.8 | code | 20 | 10 (9) | 12 | 14 (2) |
| trim | tt_temp_27_vdd_1.8 | cold_error_pct | 20 | 4.782 (13) | 6.621 | 8.795 (19) |
| trim | tt_temp_27_vdd_1.8 | f0_error_pct | 20 | -1.311 (13) | -0.0905 | 1.299 (19) |
| trim | tt_temp_27_vdd_1.8 | hot_error_pct | 20 | -4.004 (18) | -2.889 | -1.341 (15) |
| trim | tt_temp_27_vdd_1.8 | search_error_pct | 20 | -1.311 (13) | -0.0905 | 1.299 (19) |
| trim | tt_temp_27_vdd_1.98 | code | 20 | 10 (9) | 12 | 14 (2) |
| trim | tt_temp_27_vdd_1.98 | cold_error_pct | 20 | 5.569 (13) | 7.345 | 9.541 (19) |
| trim | tt_temp_27_vdd_1.98 | f0_error_pct | 20 | -0.7285 (13) | 0.4432 | 1.84 (19) |
| trim | tt_temp_27_vdd_1.98 | hot_error_pct | 20 | -3.531 (18) | -2.393 | -0.8233 (15) |
| trim | tt_temp_27_vdd_1.98 | search_error_pct | 20 | -1.311 (13) | -0.0905 | 1.299 (19) |
| ac | ss_cold | dc_gain_db | 20 | -0.01991 (5) | -0.006157 | 0.003996 (18) |
| ac | ss_cold | f0_khz | 20 | 803.4 (2) | 839.3 | 909.6 (9) |
| ac | ss_cold | idd_op_ua | 20 | 46.65 (2) | 48.68 | 52.98 (9) |
| ac | ss_cold | out_cm_mv | 20 | -14.57 (2) | -2.345 | 9.831 (18) |
| ac | ss_cold | out_offset_mv | 20 | -7.048 (15) | 0.9613 | 11.14 (9) |
| ac | ss_cold | q | 20 | 0.687 (20) | 0.6917 | 0.6995 (1) |
| cmfb | ss_cold | idd_op_ua | 20 | 46.65 (2) | 48.68 | 52.98 (9) |
| cmfb | ss_cold | pm1_deg | 20 | 76.88 (17) | 77.43 | 77.93 (2) |
| cmfb | ss_cold | pm2_deg | 20 | 65.29 (19) | 66.26 | 66.74 (12) |
| cmfb | ss_cold | ugf1_khz | 20 | 543.9 (2) | 581 | 613.7 (9) |
| cmfb | ss_cold | ugf2_khz | 20 | 1112 (2) | 1146 | 1237 (19) |
| hd3 | ss_cold | hd2_dbc | 20 | -110.5 (16) | -85.31 | -77.4 (6) |
| hd3 | ss_cold | hd3_dbc | 20 | -92.91 (19) | -84.47 | -82.83 (1) |
| hd3 | ss_cold | idd_op_ua | 20 | 46.65 (2) | 48.68 | 52.98 (9) |
| startup | ss_cold | ib_run_ua | 20 | 2.335 (2) | 2.455 | 2.643 (9) |
| startup | ss_cold | ileg_end_na | 20 | 0.0001557 (13) | 0.0001841 | 0.0001981 (10) |
| startup | ss_cold | settle_cm1_us | 20 | 7.924 (10) | 8.821 | 16.62 (12) |
| startup | ss_cold | settle_cm2_us | 20 | 7.755 (10) | 8.658 | 16.44 (12) |
| startup | ss_cold | settle_ib_us | 20 | 11.23 (6) | 13.39 | 18.42 (13) |
| startup | ss_cold | settle_us | 20 | 11.23 (6) | 13.67 | 18.42 (13) |
| startup | ss_cold | settle_vcm_us | 20 | 7.627 (10) | 8.613 | 16.36 (12) |
| startup | ss_cold | vcm_run_v | 20 | 0.524 (8) | 0.5283 | 0.5331 (15) |
| trim | ss_cold_temp_27_vdd_1.62 | code | 20 | 18 (9) | 22 | 23 (2) |
| trim | ss_cold_temp_27_vdd_1.62 | cold_error_pct | 20 | 3.641 (2) | 5.148 | 6.684 (6) |
| trim | ss_cold_temp_27_vdd_1.62 | f0_error_pct | 20 | -1.645 (18) | -0.7107 | 0.07822 (6) |
| trim | ss_cold_temp_27_vdd_1.62 | hot_error_pct | 20 | -4.536 (9) | -3.152 | -2.657 (10) |
| trim | ss_cold_temp_27_vdd_1.62 | search_error_pct | 20 | -0.8408 (18) | 0.14 | 0.8691 (6) |
| trim | ss_cold_temp_27_vdd_1.8 | code | 20 | 18 (9) | 22 | 23 (2) |
| trim | ss_cold_temp_27_vdd_1.8 | cold_error_pct | 20 | 5.535 (2) | 7.031 | 8.586 (6) |
| trim | ss_cold_temp_27_vdd_1.8 | f0_error_pct | 20 | -0.8408 (18) | 0.14 | 0.8691 (6) |
| trim | ss_cold_temp_27_vdd_1.8 | hot_error_pct | 20 | -3.882 (9) | -2.49 | -1.998 (10) |
| trim | ss_cold_temp_27_vdd_1.8 | search_error_pct | 20 | -0.8408 (18) | 0.14 | 0.8691 (6) |
| trim | ss_cold_temp_27_vdd_1.98 | code | 20 | 18 (9) | 22 | 23 (2) |
| trim | ss_cold_temp_27_vdd_1.98 | cold_error_pct | 20 | 6.495 (2) | 7.989 | 9.589 (6) |
| trim | ss_cold_temp_27_vdd_1.98 | f0_error_pct | 20 | -0.2255 (18) | 0.7202 | 1.46 (6) |
| trim | ss_cold_temp_27_vdd_1.98 | hot_error_pct | 20 | -3.368 (9) | -1.956 | -1.46 (10) |
| trim | ss_cold_temp_27_vdd_1.98 | search_error_pct | 20 | -0.8408 (18) | 0.14 | 0.8691 (6) |
