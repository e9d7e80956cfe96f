# Redbiq review table

Each finding of the plan's design review (design-review, "Serious" R1-R8 and "Lesser" L1-L6)
with the test or run that answers it in the project and its result. Figures are schematic
simulations from the run named; "CI" is `signoff run signoff/redbiq.toml` in `.ci/run`.
Cases from the second review of the plan: doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| R1 start-up bench blind to a dead or stuck bias | benches/startup.sp: ammeters between redbiq_core's ib_out/ib_in and su_out/su_in (a fourth probe pair, for the leg's current), a second run started on, the whole run length on a dead core, a leg still on or a final current off by > 1% (redbiq/post.py startup; tests/test_post_startup.py). Planted fault 1, tests/faults/startup_leg_cut.patch (`fails = "spec:startup"`). Forced zero state at full supply and a 1 ms ramp: `make startup-long` (whole filter) and benches/block/bias_core_zerostart.sp, bias_core_startup.sp (bias_core with trim_array) | CI: startup 0.26 / 2.99 / 0 us after the ramp (tt / ss_cold / ff_hot), leg current at the end 0.5 pA at tt; fault startup_leg_cut caught (faults check passed: the row fails with it). Block level (bias_core and trim_array only): forced zero at full supply settles in 3.1 / 9.3 / 2.2 us, a 1 ms ramp settles during the ramp (821 / 930 / 798 us from its start). Whole filter (make startup-long: benches/startup_long.sp, startup_zero.sp, signoff sim, schematic): a 1 ms ramp is settled by the ramp's end at all three corners (settle_us 0, leg 0.2-1.2 pA after); a forced zero state at full supply settles in 2.7 / 6.6 / 2.0 us (tt / ss_cold / ff_hot) |
| R2 model f0 and transistor f0 are different quantities | redbiq/model.py computes its own H(s) from gm (benches/block/ota.sp: the OTA at the chain's own bias, gm at codes 0/12/31, fp, A0, input noise) and C (benches/block/caps.sp: each node's MIM plus its own capacitance, the kit's MIM model at the corner), applies Qa = Q/(1-2Q f0/fp) and Qa/(1+2Q/A0), and reads H's own -3 dB point (closed form, checked against a dense sweep of H). tests/test_model.py: Q = 0.707 from equal gm and C2 = C1/2 puts the -3 dB point at f0; a raised Q (Qa = 1 from a finite fp) moves it to 1.2720 f0, a lowered one (Qa = 0.5 from A0) to 0.6436 f0; Qa 0.7225-0.7275 gives +2.13 to +2.80% (R2's 2.1-2.8%); garbled or missing block figures fail. Row model_f0 (tt) in CI | model bench on the design at d57e131 (CI at d30168c for tt; `signoff sim signoff/redbiq.toml model --corner ss_cold,ff_hot`, build/rerun/model; bias_core, trim_array, mirror_tree extracted, ota, cmfb and pin_tie schematic): model -3 dB 997.5 / 839.75 / 1234.1 kHz against the transistors' 995.6 / 839.76 / 1228.9 kHz (tt / ss_cold / ff_hot): +0.19 / -0.00 / +0.43%; pole frequency 999.1 / 851.8 / 1217.4 kHz; model Q 0.706 / 0.697 / 0.717 against the fit's 0.705 / 0.693 / 0.719; noise 119.5 / 102.2 / 131.6 uVrms against 119.4 / 102.1 / 131.4. Stretch row: the stepped-tone trim on 100 seeded samples of R, C and mismatch spread leaves f0 within -1.28% at tt (+1.18% ss_cold, +1.76% ff_hot). CI: model_f0 +0.19% at tt, stretch row -1.28% |
| R3 the CMFB loops could not be broken | redbiq_core's port pairs cm1_drv/cm1_ctl, cm2_drv/cm2_ctl, joined in redbiq; benches/cmfb.sp puts Tian's probe in each (redbiq/post.py cmfb; tests/test_post_cmfb.py); rows cmfb1_pm, cmfb2_pm at every corner, project rows cmfb1_pm_code_ends, cmfb2_pm_code_ends at codes 0 and 31 | CI: loop 1 72.2-78.5 deg, loop 2 59.8-68.2 deg over the three corners and codes 0, 12, 31 |
| R4 HD3 at ss_cold about -37 dBc | error-fed input pairs in ota; row hd3 at every corner; project row hd3_top_code (ss_cold, code 31); the curve of f0 against source CM error | CI: -93.0 / -80.2 / -105.9 dBc (tt / ss_cold / ff_hot); ss_cold code 31: -95.4 dBc; `make cm-curve` (ac bench swept over the source CM's offset from vcm): after centring the CMFB (docs/failures.md 27) f0 changes by -2.4% (tt), -4.1% (ss_cold), -1.4% (ff_hot) at +-25 mV, symmetric (first cut, schematic); rerun on the first drawn core (extracted core, build/me/cm_curve.txt; the current figures are in docs/cm_window.md): -2.4 / -2.5% (tt, -25 / +25 mV), -3.8 / -4.2% (ss_cold), -1.6 / -1.6% (ff_hot), -9.6 / -15.7 / -6.4% at worst at +-50 mV; the architecture budgeted ~1.2% (listed in pending: cm_window_f0, with its cause and next step) |
| R5 CM window closes at ss, cold, 1.62 V, top code | wells tied to sources, lvt PMOS, vcm the midpoint of ceiling and floor replicas fed from the trimmed tree; saturation margins at the top code, 1.62 V, ss, -40 and 85 C printed by benches/block/mirror_tree_margins_ss.sp and _ff_lowvdd.sp | block benches: least margin 127 mV (ss, -40 C) against 60 mV. As project rows: not built yet (pending: margins) |
| R6 trim steps and search end miss +-4% at the fast end | tests/test_trim.py: synthetic monotone plants, target on either side of a step, nearer code c and c+1 in both orders, code 0 and 31 ends; the search ends by measuring c and c+1; row f0_trimmed | pytest passes; CI: f0_trimmed -1.04 to +1.67% over three corners and three supplies (codes 2-24). trim_array base 20 units, Iu = I(P1)/32: every step <= 4.28% of f0 (benches/block/trim_array_codes.sp); one mismatch seed in eight has a 4.57% first step |
| R7 noise budget left out flicker | NMOS sinks at L = 8 um; row noise at every corner; docs/img/noise_density.png (make plots) | CI: 119.6 / 104.8 / 127.4 uVrms; the density plot shows the flicker rise below ~100 kHz (tt) |
| R8 trim command could pass cold and hot rows at 27 C, or reuse a stale f0 | redbiq/trim.py: one ngspice process per measurement and temperature, the temperature read back from ngspice's own log (a B-source V=temper), each run folder cleared first, exit 2 on anything missing; tests/test_trim.py: a garbled log, a missing figure, a wrong temperature, a stale ac.dat each fail | all pass (pytest); rows f0_cold, f0_hot CI: f0_cold -3.04 to -0.06%, f0_hot +1.23 to +4.59%, each from its own ngspice process whose log states the temperature |
| L1 q read at -90 deg picks up excess phase | redbiq/measure.py fits the pole pair with one extra real pole over 0.3-3 f0; tests/test_post_ac.py: a pole Q of 0.714 with a 50 MHz extra pole fits 0.714 +- 0.002 (the -90 deg reading is 0.724 there, not the review's 0.734) | passes |
| L2 function_q at ff_hot | fp of the OTA at ff_hot (benches/block/ota_ff_hot.sp: 89.7 MHz at code 12, 51.1 MHz at code 0); row function_q at ff_hot | CI: 0.722 at ff_hot (limit 0.76) |
| L3 PSRR: vcm following vdd 1:1 | vcm = midpoint of replicas (DC supply gain 0.44), plus a 4000 um2 gate capacitor on vcm so that at 100 kHz it carries ~0.09 of the ripple; benches/psrr.sp prints vcm_gain; row psrr with 10 fixed-seed mismatch samples, with the source CM on vcm and held still | CI: worst sample 51.0 dB (ss_cold); vcm_gain 0.088 at 100 kHz; the held case is the worse one (second review of the plan, case 2) |
| L4 1 pF ADC load is 20% of C2 | project row q_adc_load: q at 0.8 and 1.2 pF per side, every corner | CI: 0.684-0.739 over corners and both loads |
| L5 input overload and source CM away from vcm | `make cm-curve` for f0 against CM error (see R4); `make overload` (benches/overload.sp through the fixture, nominal code, a 50 mVpp 100 kHz tone throughout): a 100 kHz burst at 4x full scale (800 mVpp) and a 1 V differential step, each run against the same circuit without the overload and with it at a tenth; recovery = last time an output's differential or CM course is off by more than 1% of full scale (docs/overload.md) | f0 curve recorded (R4; first cut, pending cm_window_f0). Overload (make overload, extracted core, design at d57e131, tt / ss_cold / ff_hot): after the burst 0.74 / 0.91 / 0.57 us (the linear tenth the same: the burst stays linear, CM error <= 0.6 mV); after the 1 V step is released 2.11 / 3.82 / 1.69 us (linear 1.18 / 1.40 / 1.17 us: the pairs steer fully and the outputs slew at 0.48-0.93 V/us; at ss_cold the output holds at 903-917 mV differential), CM error up to 26 / 283 / 17 mV during the step (integrator 1's CM walks at ss_cold: failures 76, open), vcm within 1.9 mV; nothing sticks (12-48 uV of CM left, still falling), one undershoot lobe (two at ss_cold). 1 MHz burst at ss_cold: 1.04 us on the earlier design, not rerun |
| L6 one cmfb cell on 10 pF and 5 pF | both loops measured apart (pm1_deg, pm2_deg) at every corner and codes 0, 12, 31; one cell meets both | CI: as R3; loop 2 (the 5 pF one) has the lower margin, 59.8 deg at worst (ff_hot, code 31), above the 45 deg limit and the architecture's 55 deg budget |


## Review of the first cut (F1-F10)

Each finding of design-review, "Review of the first cut", with the change, the test or run that
answers it and its result. "Schematic" runs are `signoff sim` on the xschem netlists (run
folders named); "extracted core" runs simulate the extraction of the three drawn blocks
(bias_core, trim_array, mirror_tree) inside the whole filter, ota and cmfb schematic. The CI
figures are in the README's results table.

| finding | change | test or run | result |
|---|---|---|---|
| F1 start-up row blind to vcm | settle_us is the latest of the trimmed bias current, vcm and both integrators' output CM (each within 1% of the on-run's value; the whole run length if any ends off, is dead, or the leg conducts); mirror_tree: the divider midpoint is split from vcm, a follower drives vcm and its 25-33 pF filter until a local detector (started by the bias current, ~2 pF at ~0.1 uA) closes the midpoint onto vcm and turns the follower off; the 100 kHz filtering stays | tests/test_post_startup.py (known first-order answers, the latest of unequal times in both orders, dead core, leg on, missing or garbled columns); startup bench at three corners; fault 1 | schematic, before: settle_us 30 (whole run) / 25.6 / 29.2 us (tt / ss_cold / ff_hot; vcm the last); after: 3.87 / 5.29 / 2.95 us; psrr worst of 10 samples at ss_cold 48.3 dB (then 56.1 after F2). Extracted core, CI: 10.0 / 12.8 / 8.0 us (make mc on the current design: up to 21.8 us at ss_cold over 20 samples, two samples over 20 us: pending startup_mismatch, failures 77), set by the bias current's step when the vcm follower lets go (~20 us from the ramp's start), within +-1% after it. Fault 1 (schematic and layout slipped alike, build remakes the layouts) caught in CI: 30 / 29.8 / 30 us |
| F2 f0_trimmed re-trimmed at every supply | redbiq/trim.py: the search runs at 27 C and 1.80 V whatever the row's supply; f0_error_pct, cold_error_pct, hot_error_pct read that code at the row's supply (search_error_pct is the 1.80 V figure); the supply read back from ngspice's log. Supply sensitivity: cause found (docs/failures.md 35: the uncascoded L = 2 um tails and the tree's vbp pull MS2, not the bias core); every vbp-gated PMOS at L = 4 um, MS2 under an ib-gated cascode matched to one over the input diode | tests/test_trim.py: test_search_at_1v80_whatever_the_row_supply (1.62 and 1.98 V: the seven search calls at 1.80 V, the three reads at the row's), test_ac_backend_row_at_1v62_keeps_the_1v80_code (ngspice, stand-in whose f0 moves with vdd), test_log_supply_checked; ac bench swept over 1.62 / 1.80 / 1.98 V at code 12 | f0 against 1.80 V at code 12 (schematic, build/supply/): tt -1.51 / +1.31% before, -0.71 / +0.58% after; ss_cold -3.08 / +2.09 -> -1.91 / +0.94%; ff_hot -1.24 / +1.11 -> -0.61 / +0.51%. The +-0.5% aim is not reached at tt and ss_cold: at ss_cold the trim array's output loses 0.8% against I(P1) at 1.62 V (headroom). Trim rows: CI |
| F3 bias mismatch uses up the trim range | dominant pairs found by regression over 20 fixed-seed samples (benches/block/bias_ratio.sp): P1 against the trim units (the L = 1 to L = 5 ratio) 39% of the variance, P1 against PK 20%, the NMOS mirror 10%, the vbp diode against the tails 9%. Fix: same-L copy to the trim units (F6), K = 8 with a 1:4 mirror of larger nfet 8/16 units. Project rows f0_trimmed_mm, f0_cold_mm, f0_hot_mm (10 samples, every corner) | ac bench, 20 samples at tt (schematic, build/bias/ac_mm_*); make mc (docs/mc.md, extracted core); make crossings (docs/crossings.md) | sigma of f0 at code 12, tt: 6.8% (864-1140 kHz, schematic) before; 2.7% (schematic) and 2.3% (963-1060 kHz, extracted core, make mc) after; the OTA input current's spread 8.0% -> 3.1%; P1 against PK is now 84% of what is left, the vbp diode against the tails 45%. Codes found over the samples: 10-14 (tt), 18-23 (ss_cold), 2-5 (fast and hot), 1-4 (ss with R and C low, the crossing that needs the lowest codes), 21-26 (ff with R and C high). The two-code aim at each end is met by every sample run except one at ss with R and C low (code 1), and not at +-3 sigma (pending: trim_range_margin) |
| F4 PKC in triode at ff, 85 C, R C low, 1.62 V | PKC's gate line pk from two lvt diodes fed ~I(PK)/4, the lower at PKC's current density, so it tracks PKC; pc from a replica so the trim units sit at Vsd = Vsg. Margin rows: margins_r5 (ss_cold, code 31, -40 and 85 C) and margins_fast_hot_lv (ff_hot at 1.62 V, code 31) on benches/margins.sp (OTAs and CMFBs, four states: quiescent, full-scale input, source CM +-25 mV); bias_core's own margins on benches/block/bias_margins.sp (schematic) | bias_margins.sp at ff, 85 C, 1.62 V and at ss_cold; rows margins_* in CI | bias_core worst (schematic): PKC 0.510 V at the crossing (first cut -48 mV), PK 0.136 V, trim units 0.193 V; at ss_cold PKC 0.162 V. OTA/CMFB least margin, CI on the extracted core: 141.0 / 146.7 mV at ss_cold -40 / 85 C (margins_r5), 168.9 mV at the crossing (margins_fast_hot_lv); limit 60 |
| F5 release timed by fF at sub-nA | the release copy of I(P1) is one lvt 0.42/4 device at ~I(P1)/200: 12 / 22 / 37 nA (ss_cold / tt / ff_hot), was 0.6-1.8 nA | startup bench with +30 fF on ym and x (a copy's netlist), before and after, schematic | settle of the bias current at ss_cold: 2.99 us, +30 fF 16.1 us before; 1.46 us, +30 fF 3.67 us after. Drawn core: the first placement gave x 72 fF, ym 60 fF, xb 56 fF and no start at ss_cold within 40 us; moved beside the spines (21 / 17 / 18 fF extracted) it starts at every corner. Open: a slow near-zero state at ss_cold found from the stuck node voltages (pending: startup_slow_state) |
| F6 replica through unlike devices and wells | every ratio from P1 to the OTA input is between devices of one L, type and well: P1 -> NMOS mirror units (L = 16) -> a diode of 16 trim-unit copies (L = 5) -> the trim units; the vbp family at one L (F2). Layout: P1 and each K unit in its own identical n-well island | benches/block/bias_ratio.sp at three corners, schematic | OTA input current / I(P1): before 1.025 / 0.927 / 1.104 (tt / ss_cold / ff_hot), after 1.024 / 0.949 / 1.061; ib / I(P1) 1.000 / 0.964 / 1.043 -> 0.999 / 0.988 / 0.998; the rest is in the tree (tail / vbp diode 4.03 / 3.84 / 4.14 before the F2 change). Side effect: f0's drift with temperature at a fixed code grew (docs/failures.md 41) |
| F7 trim breaks under a path with capitals | `setcs sourcepath` in the run folder's start-up file | tests/test_trim.py::test_ac_backend_path_with_capitals (the procedure on the stand-in under Redbiq_Project/) | passes; with `set` it fails (checked once by reverting the line) |
| F8 stopband floor | cause: OTA1's common source follows the input above f0 and the output device's Cgs feeds it to the output in phase; two 3 x 3 um MIMs (~20 fF) from each input to the opposite output (spice/redbiq_core.spice) | ac bench, schematic, tt / ss_cold / ff_hot (build/me/f8_*); 15 / 20 / 25 fF tried at tt | largest response above 30 MHz: -47.3 / -49.1 / -44.6 dB before, below -64 / -57 / -54 dB after |
| F9 schematics drawn as label grids | the five .sch files drawn by hand in xschem's format, in signal flow (vdd rail on top, vss at the bottom, inputs left, outputs right), devices joined by wires (ota 106 wires, cmfb 63, bias_core 181, trim_array 288, mirror_tree 150), the reasons for the sizes as texts beside the devices; bias lines, supplies and bodies partly by label; xschem/gen/ and tests/test_generated.py retired, as did `make schematics` | once, before committing: every cell's netlist from the new drawing against the one the old generated file gave (build/sch_before/, `make netlists` before any change), '+' lines joined, `**` lines dropped, sorted, diffed: ota 27, cmfb 15, bias_core 58, trim_array 85, mirror_tree 51 lines, no difference; xschem printed no warning; LVS of the three drawn blocks (`signoff run signoff/CELL.toml --only lvs`) passes; planted fault 1's schematic hunk redone (the patched netlist differs only in PS's gate, xb -> vdd) | done. The whole filter's ac at tt on the schematics (--schematic) reads f0 1011.6 kHz, q 0.7024 with the new netlists and the same with the old ones; with the drawn core extracted 997.09 kHz, q 0.70243 (as CI) |
| F10 README says 15 + code units | README: the base is 20 units | | fixed |

## Planted faults (architecture, "Layout, faults, later")

| fault | patch | caught by | runs |
|---|---|---|---|
| 1 start-up leg cut | tests/faults/startup_leg_cut.patch (schematic and layout script alike) | spec:startup | CI at 25208b5: caught (30 us at tt, limit 20) |
| 2 tail mirror ratio slip | tests/faults/tail_ratio_slip.patch: the OTA's pair tails MTP, MTN drawn at the vbp unit's width (W = 64, ratio 1 instead of 2) | spec:function_tt (entry tail_ratio_slip) and spec:model_f0 (entry tail_ratio_slip_model); CI at 25208b5: both caught (398.5 kHz; +39.7%) | on a patched copy, `signoff sim signoff/redbiq.toml model --corner tt` and `... ac --corner tt` (extracted core): the block bench reads gm 24.04 uS (42.73 without the slip), so the model's f0 moves 997.5 -> 556.6 kHz; the transistors' -3 dB falls further, 997.1 -> 398.5 kHz (Q 0.593): each pair now runs below what the fixed sinks take, the CM loop runs out of range and the outputs' CM sits 79 mV below vcm, which the block bench (outputs held at vcm) cannot show. model_f0 reads +39.7% |
| 3 trim unit drawn short | tests/faults/trim_unit_short.patch | trim_array lvs | CI at 25208b5: caught |

## G3 / V4: the trim command's simulator time

| finding | change | runs | result |
|---|---|---|---|
| G3 / V4 the trim command is 90% of CI's simulator time | redbiq/trim.py and benches/trim_ac.tmpl: one ngspice session per temperature and supply (pipe mode, `alterparam code=N` and `reset` between measurements; redbiq/runner.py), one AC analysis a measurement whose own operating point (`.option keepopinfo`) gives the temperature, supply and trim pins, 1 kHz reference plus the first revision's 40-a-decade grid to 2.11 MHz, the -3 dB point held to 0.5-2 MHz; tests/test_trim.py: sessions against batch runs within 0.05% on the stand-in, pins, band, a session that stops (docs/trim.md) | `signoff sim signoff/redbiq.toml trim --corner tt` and `ss_cold`, `-j 2 --samples 0`, extracted core, before (fd18974) and after; `python3 -m redbiq.trim --batch` at 1.62 V against the sessions | one supply's run: tt 92-99 s -> 34-42 s, ss_cold 86-95 s -> 46-50 s (9-10 processes -> 3-4); every figure equal to the fifth digit before and after, and sessions equal to batch runs in every printed digit. Owed by V4 and not stated here: the whole CI's wall time on 8 cores |

## Review of the drawn core, model and datasheet (G1-G5) and of revision 2 (V1-V4): the rest

| finding | change | test or run | result |
|---|---|---|---|
| G2 the source's CM moves f0 and opens a low-frequency supply path | xschem/cmfb.sch: each sense pair's reference split into matched halves gated by inp and inn (all eight sense devices one 2/1 unit); spice/redbiq_core.spice: both CMFBs on inp/inn, a long-channel MOS tie from the inputs to vcm (docs/cm_window.md, docs/failures.md 52-53) | rows cm_window (benches/cm_window.sp, post mode with tests/test_post_cm_window.py) and psrr_low_held (benches/psrr.sp's held run at 1, 10, 100 kHz, 10 samples); `signoff sim` of every row at the three corners, schematic ota and cmfb, extracted core | cm_window -0.17 / -0.28 / -0.10% (was -2.5 / -4.2 / -1.6%); psrr_low_held 78.6 / 71.1 / 82.3 dB (was 37.1 dB at 1 kHz, ss_cold). Side effects: margins 110-140 mV (limit 60, was 141-169), HD3 -69.9 / -61.5 / -76.2 dBc (limit -40, was -92.5 / -84.0 / -101.8; cause not isolated, failures 54). CI figures: the closing run |
| G5 source files open with summaries | redbiq/*.py open with one-line titles; their procedure text in docs/trim.md, docs/model.md, docs/python.md | pytest | done for redbiq/; the SPICE tops' port lists stay (to move with the en wiring) |
| G1, V1, V2 dips, en and the power-down current | see "Review of the landed input-CM reference" below (G1, V1, V2 rows) | | |
| V3 | the 250 kHz range | | open (range_250khz) |

## Review of the landed input-CM reference (H1-H3, R1-R6) and the power-down (G1, V1, V2)

Each finding of design-review, "Review of the landed input-CM reference", and the owed parts of
G1, V1 and V2, with the change, the test or run and its result. Runs: `signoff sim
signoff/redbiq.toml BENCH --corner C` (ota, cmfb and pin_tie schematic, bias_core, trim_array
and mirror_tree extracted), before the closing CI run; the CI figures are in the README.

| finding | change | test or run | result |
|---|---|---|---|
| H1 the CM sense's square term | xschem/cmfb.sch: M2B's gate to inp, M4A's to inn, so pair A compares op with inp and pair B on with inn (docs/blocks/cmfb.md; failures 55). The split sense is kept as docs/cmfb_split_reference.patch for the HD3-level curve | rows hd3_linear (200 mVpp, <= -80 dBc) and hd3_1vpp (1 Vpp, <= -50 dBc) on the hd3 bench, every corner; cm_window, psrr, psrr_low_held, margins, cmfb rows rerun | HD3 at 200 mVpp -92.8 / -84.3 / -102.3 dBc (tt / ss_cold / ff_hot; was -69.9 / -61.5 / -76.2), at 1 Vpp -64.4 / -56.3 / -74.2 dBc; cm_window -0.28% and psrr 70.8 dB at ss_cold, unchanged; margins 121.9 mV at worst (was 110.2) |
| H2 the input pins in power-down | new leaf xschem/pin_tie.sch: the tie (eight pfet_01v8_lvt 0.42/20 a side, wells on vcm) behind an nfet switch MSP/MSN (0.42/2, gate en buffered), so the only junction on inp or inn is n+ in the p-substrate; the clamps of outp, outn and vcm (nfet 0.42/0.5, gate enb) in the same cell | rows iin_pd (tt, ss_cold, <= 0.01 uA) and iin_pd_hot (ff_hot, <= 0.1 uA) on benches/power_down.sp: en low from 2 us, means over 50-60 us, the source at its own CM of vss, mid-rail and the supply through 1 kohm a side | worst pin current 4.1e-5 / 5.1e-5 / 2.7e-5 uA (41 / 51 / 27 pA; tt / ss_cold / ff_hot) against 14.5 uA at 0.9 V in the review's case |
| H3 an AC-coupled source | none in the macro (R1-R3); the datasheet tells the user to bias AC-coupled inputs from the vcm pin through their own resistors | `make ac-coupled` (benches/ac_coupled.sp: 10 pF a side, source at 0 V, 10 us supply ramp, 5 ms) at three corners, recorded in docs/power_down.md | see docs/power_down.md |
| R1-R3 a precharge | none built (a precharge conducts through power-down, is stiffer than the vcm follower, and leaves a differential step when it opens) | | no precharge |
| R4 the release fires on a moving rail | mirror_tree: the release timer runs only while vcm is inside a window of about -9 / +12 mV around its target (MWP/MWN compare the follower's halves; MTW1/MTW2 pause the timer), hold about 4 us (MTC 16/6); a rising-rail detector (MRC into rr, drained by MRK from vbn, inverter MRI1, MRR on tn) re-arms it | rows dip_recovery_release (ff_hot, the dip 5 us after en rises) and ramp_start (1 ms ramp, every corner) on benches/restart.sp | dip_recovery_release 7.58 us (ff_hot); ramp_start 0.78 / 2.28 / 0 us after the ramp |
| R5 range 1's en rising | belongs to the range (signoff/pending range_250khz) | | open |
| R6 range toggling with an AC-coupled source | belongs to the range | | open |
| G1 supply dips | bias_core: PU (x pulled up, gated by ng) so the start-up leg acts from every state, PMS 1.68/2 with MNM 0.84/2; mirror_tree: the re-arm on a rising rail and on a collapse of the core's current (vbn gone: rr not drained) | rows dip_recovery_ss_cold (0 V, 20 us), dip_recovery_tt (0.3 V, 20 us), dip_recovery_ff_hot (1.2 V, 20 us); `make dips` for the grid (docs/power_down.md); bias_core's initial-state grid (benches/block/bias_core_restart.sp, 486 states a corner, docs/blocks/bias_core.md), which closes startup_slow_state | 16.62 / 9.39 / 6.74 us (limit 20); every one of the 486 states starts, slowest 3.78 / 6.46 / 3.62 us (block, extracted); the grid: docs/power_down.md |
| V1 en rising leaves vcm on its slow path | mirror_tree: en low holds the timer node at vss (MRE), so the follower charges vcm again when en rises; planted fault 4 (tests/faults/release_rearm_cut.patch, MRE's gate on vss in schematic and layout) | row en_start (every corner), fault release_rearm_cut (fails = spec:en_start) | en_start 12.97 / 16.62 / 10.36 us (settled on the bias current's 1% step at the release; vcm itself at 7.9 / 11.5 / 5.8 us); with the fault 39.2 us at tt |
| V2 power-down current through the vcm divider | mirror_tree: MXS (pfet 8/0.15) in series with the string, the lines to their off rails; bias_core: pp, pg, pc to vdd and ng, su_core to vss, the leg held off by a NAND of x and en; pin_tie's clamps | rows idd_pd (tt, ss_cold, <= 0.1 uA) and idd_pd_hot (ff_hot, <= 2 uA) on benches/power_down.sp, from a transient; block rows idd_pd (bias_core) and tree_pd_current (mirror_tree) | 0.0020 / 0.0009 / 0.18 uA (tt / ss_cold / ff_hot); 0.21 uA at ff_hot with the source CM at vss |

## Rail noise

| finding | change | test or run | result |
|---|---|---|---|
| f0 fell 5-7% with clock noise on the rail | bias_core: CPP, CNR (1 pF MIM) hold pp and nr to vdd | rows rail_noise_f0* (benches/rail_noise.sp) | 200 mVpp, 48 MHz: -1.98 to +0.07% at 27 C (was -7.15 to -3.72%) |
