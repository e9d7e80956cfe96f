# Redbiq review table

Each finding of the plan's design review (design-review, "Serious" R1-R8 and "Lesser" L1-L6)
with the test or run that answers it in the project and its result. Figures are schematic
simulations from the run named; "CI" is `signoff run signoff/redbiq.toml` in `.ci/run`.
Cases from the second review of the plan: doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| R1 start-up bench blind to a dead or stuck bias | benches/startup.sp: ammeters between redbiq_core's ib_out/ib_in and su_out/su_in (a fourth probe pair, for the leg's current), a second run started on, the whole run length on a dead core, a leg still on or a final current off by > 1% (redbiq/post.py startup; tests/test_post_startup.py). Planted fault 1, tests/faults/startup_leg_cut.patch (`fails = "spec:startup"`). Forced zero state at full supply and a 1 ms ramp: `make startup-long` (whole filter) and benches/block/bias_core_zerostart.sp, bias_core_startup.sp (bias_core with trim_array) | CI: startup 0.26 / 2.99 / 0 us after the ramp (tt / ss_cold / ff_hot), leg current at the end 0.5 pA at tt; fault startup_leg_cut caught (faults check passed: the row fails with it). Block level (bias_core and trim_array only): forced zero at full supply settles in 3.1 / 9.3 / 2.2 us, a 1 ms ramp settles during the ramp (821 / 930 / 798 us from its start). Whole filter (make startup-long: benches/startup_long.sp, startup_zero.sp, signoff sim, schematic): a 1 ms ramp is settled by the ramp's end at all three corners (settle_us 0, leg 0.2-1.2 pA after); a forced zero state at full supply settles in 2.7 / 6.6 / 2.0 us (tt / ss_cold / ff_hot) |
| R2 model f0 and transistor f0 are different quantities | the model computes its own H(s)'s -3 dB point | not built yet (pending: model, redbiq:spec:model_f0) |
| R3 the CMFB loops could not be broken | redbiq_core's port pairs cm1_drv/cm1_ctl, cm2_drv/cm2_ctl, joined in redbiq; benches/cmfb.sp puts Tian's probe in each (redbiq/post.py cmfb; tests/test_post_cmfb.py); rows cmfb1_pm, cmfb2_pm at every corner, project rows cmfb1_pm_code_ends, cmfb2_pm_code_ends at codes 0 and 31 | CI: loop 1 72.2-78.5 deg, loop 2 59.8-68.2 deg over the three corners and codes 0, 12, 31 |
| R4 HD3 at ss_cold about -37 dBc | error-fed input pairs in ota; row hd3 at every corner; project row hd3_top_code (ss_cold, code 31); the curve of f0 against source CM error | CI: -93.0 / -80.2 / -105.9 dBc (tt / ss_cold / ff_hot); ss_cold code 31: -95.4 dBc; `make cm-curve` (ac bench swept over the source CM's offset from vcm): after centring the CMFB (docs/failures.md 27) f0 changes by -2.4% (tt), -4.1% (ss_cold), -1.4% (ff_hot) at +-25 mV, symmetric; the architecture budgeted ~1.2% (listed in pending: cm_window_f0) |
| R5 CM window closes at ss, cold, 1.62 V, top code | wells tied to sources, lvt PMOS, vcm the midpoint of ceiling and floor replicas fed from the trimmed tree; saturation margins at the top code, 1.62 V, ss, -40 and 85 C printed by benches/block/mirror_tree_margins_ss.sp and _ff_lowvdd.sp | block benches: least margin 127 mV (ss, -40 C) against 60 mV. As project rows: not built yet (pending: margins) |
| R6 trim steps and search end miss +-4% at the fast end | tests/test_trim.py: synthetic monotone plants, target on either side of a step, nearer code c and c+1 in both orders, code 0 and 31 ends; the search ends by measuring c and c+1; row f0_trimmed | pytest passes; CI: f0_trimmed -1.04 to +1.67% over three corners and three supplies (codes 2-24). trim_array base 20 units, Iu = I(P1)/32: every step <= 4.28% of f0 (benches/block/trim_array_codes.sp); one mismatch seed in eight has a 4.57% first step |
| R7 noise budget left out flicker | NMOS sinks at L = 8 um; row noise at every corner; docs/img/noise_density.png (make plots) | CI: 119.6 / 104.8 / 127.4 uVrms; the density plot shows the flicker rise below ~100 kHz (tt) |
| R8 trim command could pass cold and hot rows at 27 C, or reuse a stale f0 | redbiq/trim.py: one ngspice process per measurement and temperature, the temperature read back from ngspice's own log (a B-source V=temper), each run folder cleared first, exit 2 on anything missing; tests/test_trim.py: a garbled log, a missing figure, a wrong temperature, a stale ac.dat each fail | all pass (pytest); rows f0_cold, f0_hot CI: f0_cold -3.04 to -0.06%, f0_hot +1.23 to +4.59%, each from its own ngspice process whose log states the temperature |
| L1 q read at -90 deg picks up excess phase | redbiq/measure.py fits the pole pair with one extra real pole over 0.3-3 f0; tests/test_post_ac.py: a pole Q of 0.714 with a 50 MHz extra pole fits 0.714 +- 0.002 (the -90 deg reading is 0.724 there, not the review's 0.734) | passes |
| L2 function_q at ff_hot | fp of the OTA at ff_hot (benches/block/ota_ff_hot.sp: 89.7 MHz at code 12, 51.1 MHz at code 0); row function_q at ff_hot | CI: 0.722 at ff_hot (limit 0.76) |
| L3 PSRR: vcm following vdd 1:1 | vcm = midpoint of replicas (DC supply gain 0.44), plus a 4000 um2 gate capacitor on vcm so that at 100 kHz it carries ~0.09 of the ripple; benches/psrr.sp prints vcm_gain; row psrr with 10 fixed-seed mismatch samples, with the source CM on vcm and held still | CI: worst sample 51.0 dB (ss_cold); vcm_gain 0.088 at 100 kHz; the held case is the worse one (second review of the plan, case 2) |
| L4 1 pF ADC load is 20% of C2 | project row q_adc_load: q at 0.8 and 1.2 pF per side, every corner | CI: 0.684-0.739 over corners and both loads |
| L5 input overload and source CM away from vcm | `make cm-curve` for f0 against CM error (see R4); overload recovery | f0 curve recorded (R4); overload recovery not built yet (pending: overload_recovery) |
| L6 one cmfb cell on 10 pF and 5 pF | both loops measured apart (pm1_deg, pm2_deg) at every corner and codes 0, 12, 31; one cell meets both | CI: as R3; loop 2 (the 5 pF one) has the lower margin, 59.8 deg at worst (ff_hot, code 31), above the 45 deg limit and the architecture's 55 deg budget |
