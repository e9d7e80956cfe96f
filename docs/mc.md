# Mismatch runs (make mc)

Run: `make mc` on the design at d57e131 with the drawn core (bias_core with CPP and CNR,
trim_array, mirror_tree extracted; ota, cmfb and pin_tie schematic): `signoff sim
signoff/redbiq.toml BENCH --corner C --samples 20` for ac, trim, hd3, cmfb and startup at tt and
ss_cold, fixed seeds 1..20 (sample k draws seed k; the kit's `_mm` section); 48 min on 8 cores,
shared with other runs. The table below is written by `python3 -m redbiq.mcsum build/mc/*.tt
build/mc/*.ss_cold` (redbiq/mcsum.py) and pasted here unedited; the sample that gave each min
and max is in brackets. Not in CI.

## What it shows

- f0 at the nominal code 12 (ac, untrimmed): tt 937-1027 kHz, median 994, sigma 20.8 kHz
  (2.1%); ss_cold 775-874 kHz, sigma 23.3 kHz (2.8%). The first cut's sigma was ~6.8% at tt
  (design review F3).
- After the trim procedure (code found at 27 C, 1.80 V): f0_error_pct -1.98 to +1.72% over the
  three supplies and 20 samples at tt, -1.71 to +1.60% at ss_cold (limit +-4%). Codes found:
  11-15 at tt, 20-25 at ss_cold. cold_error_pct up to +8.82% (tt, 1.98 V, sample 10) and +9.78%
  (ss_cold, 1.98 V, sample 19) against +-12%; hot_error_pct down to -4.68% (tt, 1.62 V, sample
  20). The temperature drift at a fixed code is the smallest margin of the trim rows
  (docs/failures.md 41).
- Q 0.701-0.710 (tt), 0.687-0.701 (ss_cold). Output CM against vcm -10.4 to +16.6 mV;
  differential output offset -8.8 to +7.6 mV.
- hd3 at most -81.7 dBc (ss_cold, sample 2). CMFB phase margins at least 75.7 deg (loop 1) and
  64.1 deg (loop 2).
- startup settle_us 10.7-14.8 us at tt and 15.2-21.8 us at ss_cold: **two samples of 20 at
  ss_cold miss the 20 us limit** (signoff/pending startup_mismatch, docs/failures.md 77). Both
  are set by the vcm follower's release, which comes 20-21.5 us after the ramp's end at
  ss_cold: in sample 16 vcm (and with it both output CMs) sits 8 mV above its running value
  until the release and then returns through the divider (settled 21.4 / 21.8 us); in sample 5
  the release's ~1% step in the bias current is the last excursion (21.4 us). The nominal part
  (row startup, CI) settles in 17.3 us.

Misses: the two start-up samples above; none of the other rows these benches feed
(function_tt printed at ss_cold is the untrimmed nominal code, a typical-corner row).

## Table

| bench | where | figure | n | min (sample) | median | max (sample) |
|---|---|---|---|---|---|---|
| ac | tt | dc_gain_db | 20 | -0.0113 (9) | -0.004615 | 0.004564 (5) |
| ac | tt | f0_khz | 20 | 936.6 (2) | 993.7 | 1027 (19) |
| ac | tt | idd_op_ua | 20 | 59.34 (2) | 63.41 | 66.03 (19) |
| ac | tt | out_cm_mv | 20 | -9.735 (9) | 0.565 | 16.32 (5) |
| ac | tt | out_offset_mv | 20 | -8.592 (14) | -2.731 | 7.48 (4) |
| ac | tt | q | 20 | 0.7009 (7) | 0.7047 | 0.7103 (6) |
| cmfb | tt | idd_op_ua | 20 | 59.34 (2) | 63.41 | 66.03 (19) |
| cmfb | tt | pm1_deg | 20 | 75.72 (19) | 76.09 | 76.38 (3) |
| cmfb | tt | pm2_deg | 20 | 64.09 (9) | 64.74 | 65.87 (5) |
| cmfb | tt | ugf1_khz | 20 | 635.9 (2) | 671.4 | 699.1 (19) |
| cmfb | tt | ugf2_khz | 20 | 1214 (5) | 1282 | 1321 (20) |
| hd3 | tt | hd2_dbc | 20 | -114.8 (4) | -98.92 | -89.73 (13) |
| hd3 | tt | hd3_dbc | 20 | -93.85 (19) | -92.71 | -90.67 (2) |
| hd3 | tt | idd_op_ua | 20 | 59.34 (2) | 63.41 | 66.03 (19) |
| startup | tt | ib_run_ua | 20 | 2.924 (2) | 3.113 | 3.244 (19) |
| startup | tt | ileg_end_na | 20 | 0.0004544 (16) | 0.0004721 | 0.0004896 (1) |
| startup | tt | settle_cm1_us | 20 | 5.62 (19) | 6.143 | 7.207 (2) |
| startup | tt | settle_cm2_us | 20 | 5.486 (19) | 6.008 | 11.99 (2) |
| startup | tt | settle_ib_us | 20 | 10.71 (9) | 12.41 | 14.75 (5) |
| startup | tt | settle_us | 20 | 10.71 (9) | 12.41 | 14.75 (5) |
| startup | tt | settle_vcm_us | 20 | 5.382 (19) | 5.904 | 6.968 (2) |
| startup | tt | vcm_run_v | 20 | 0.71 (13) | 0.716 | 0.7232 (16) |
| trim | tt_temp_27_vdd_1.62 | code | 20 | 11 (19) | 12 | 15 (2) |
| trim | tt_temp_27_vdd_1.62 | cold_error_pct | 20 | 3.696 (5) | 5.106 | 6.578 (10) |
| trim | tt_temp_27_vdd_1.62 | f0_error_pct | 20 | -1.975 (20) | -0.5723 | 0.4935 (10) |
| trim | tt_temp_27_vdd_1.62 | hot_error_pct | 20 | -4.677 (20) | -3.013 | -1.941 (2) |
| trim | tt_temp_27_vdd_1.62 | search_error_pct | 20 | -1.306 (20) | 0.1259 | 1.178 (10) |
| trim | tt_temp_27_vdd_1.8 | code | 20 | 11 (19) | 12 | 15 (2) |
| trim | tt_temp_27_vdd_1.8 | cold_error_pct | 20 | 5.175 (5) | 6.593 | 8.078 (10) |
| trim | tt_temp_27_vdd_1.8 | f0_error_pct | 20 | -1.306 (20) | 0.1259 | 1.178 (10) |
| trim | tt_temp_27_vdd_1.8 | hot_error_pct | 20 | -4.126 (20) | -2.419 | -1.333 (2) |
| trim | tt_temp_27_vdd_1.8 | search_error_pct | 20 | -1.306 (20) | 0.1259 | 1.178 (10) |
| trim | tt_temp_27_vdd_1.98 | code | 20 | 11 (19) | 12 | 15 (2) |
| trim | tt_temp_27_vdd_1.98 | cold_error_pct | 20 | 5.941 (18) | 7.307 | 8.819 (10) |
| trim | tt_temp_27_vdd_1.98 | f0_error_pct | 20 | -0.7544 (20) | 0.6429 | 1.715 (10) |
| trim | tt_temp_27_vdd_1.98 | hot_error_pct | 20 | -3.66 (20) | -1.925 | -0.8166 (2) |
| trim | tt_temp_27_vdd_1.98 | search_error_pct | 20 | -1.306 (20) | 0.1259 | 1.178 (10) |
| ac | ss_cold | dc_gain_db | 20 | -0.01726 (9) | -0.005792 | 0.01021 (5) |
| ac | ss_cold | f0_khz | 20 | 775.3 (2) | 837.7 | 874.2 (19) |
| ac | ss_cold | idd_op_ua | 20 | 44.96 (2) | 48.69 | 51.14 (19) |
| ac | ss_cold | out_cm_mv | 20 | -10.38 (9) | 0.1887 | 16.64 (5) |
| ac | ss_cold | out_offset_mv | 20 | -8.821 (14) | -2.753 | 7.627 (4) |
| ac | ss_cold | q | 20 | 0.6874 (7) | 0.6934 | 0.7008 (6) |
| cmfb | ss_cold | idd_op_ua | 20 | 44.96 (2) | 48.69 | 51.14 (19) |
| cmfb | ss_cold | pm1_deg | 20 | 77.12 (19) | 77.58 | 77.96 (3) |
| cmfb | ss_cold | pm2_deg | 20 | 65.9 (9) | 66.8 | 68.28 (5) |
| cmfb | ss_cold | ugf1_khz | 20 | 529.9 (2) | 566.9 | 599.5 (19) |
| cmfb | ss_cold | ugf2_khz | 20 | 1034 (5) | 1118 | 1164 (20) |
| hd3 | ss_cold | hd2_dbc | 20 | -109 (4) | -92.23 | -81.69 (13) |
| hd3 | ss_cold | hd3_dbc | 20 | -85.83 (19) | -84.3 | -81.73 (2) |
| hd3 | ss_cold | idd_op_ua | 20 | 44.96 (2) | 48.69 | 51.14 (19) |
| startup | ss_cold | ib_run_ua | 20 | 2.27 (2) | 2.446 | 2.569 (19) |
| startup | ss_cold | ileg_end_na | 20 | 0.00016 (16) | 0.0001774 | 0.0001946 (1) |
| startup | ss_cold | settle_cm1_us | 20 | 8.724 (19) | 9.634 | 21.8 (16) |
| startup | ss_cold | settle_cm2_us | 20 | 8.561 (19) | 9.465 | 21.72 (16) |
| startup | ss_cold | settle_ib_us | 20 | 15.22 (9) | 17.51 | 21.44 (5) |
| startup | ss_cold | settle_us | 20 | 15.22 (9) | 17.51 | 21.8 (16) |
| startup | ss_cold | settle_vcm_us | 20 | 8.441 (19) | 9.337 | 21.36 (16) |
| startup | ss_cold | vcm_run_v | 20 | 0.5202 (13) | 0.527 | 0.5342 (3) |
| trim | ss_cold_temp_27_vdd_1.62 | code | 20 | 20 (19) | 22 | 25 (2) |
| trim | ss_cold_temp_27_vdd_1.62 | cold_error_pct | 20 | 3.824 (5) | 4.788 | 6.708 (19) |
| trim | ss_cold_temp_27_vdd_1.62 | f0_error_pct | 20 | -1.707 (6) | -0.512 | 0.1718 (3) |
| trim | ss_cold_temp_27_vdd_1.62 | hot_error_pct | 20 | -4.144 (6) | -3.037 | -2.201 (2) |
| trim | ss_cold_temp_27_vdd_1.62 | search_error_pct | 20 | -0.8871 (6) | 0.3418 | 1.002 (16) |
| trim | ss_cold_temp_27_vdd_1.8 | code | 20 | 20 (19) | 22 | 25 (2) |
| trim | ss_cold_temp_27_vdd_1.8 | cold_error_pct | 20 | 5.812 (5) | 6.759 | 8.726 (19) |
| trim | ss_cold_temp_27_vdd_1.8 | f0_error_pct | 20 | -0.8871 (6) | 0.3418 | 1.002 (16) |
| trim | ss_cold_temp_27_vdd_1.8 | hot_error_pct | 20 | -3.519 (6) | -2.371 | -1.537 (2) |
| trim | ss_cold_temp_27_vdd_1.8 | search_error_pct | 20 | -0.8871 (6) | 0.3418 | 1.002 (16) |
| trim | ss_cold_temp_27_vdd_1.98 | code | 20 | 20 (19) | 22 | 25 (2) |
| trim | ss_cold_temp_27_vdd_1.98 | cold_error_pct | 20 | 6.77 (5) | 7.729 | 9.777 (19) |
| trim | ss_cold_temp_27_vdd_1.98 | f0_error_pct | 20 | -0.2715 (6) | 0.9109 | 1.6 (16) |
| trim | ss_cold_temp_27_vdd_1.98 | hot_error_pct | 20 | -3.011 (6) | -1.841 | -0.9948 (2) |
| trim | ss_cold_temp_27_vdd_1.98 | search_error_pct | 20 | -0.8871 (6) | 0.3418 | 1.002 (16) |
