# Design failures met

Each entry: symptom, cause, fix, and the run that showed it. Figures are schematic
simulations unless marked otherwise.

## Signal path (ota, cmfb, mirror_tree)

1. **Tail current 13% high.** Symptom: OTA tails ran 13% above 2 Iu (benches/block/ota_tt.sp).
   Cause: the vbp diode was low-voltage cascoded at Vsd 0.24 V while the uncascoded tails sit
   at 0.6 V, plus drain-voltage error in its pull-down. Fix: a plain diode whose Vsd is close
   to the tails' (+2.4% at tt).
2. **Cell gm 7% below the device's.** Symptom: OTA cell gm short of the input device's gm.
   Cause: the fold node at 0.17 V left the sinks near triode; 3.5 uS of output conductance took
   fold current. Fix: fold node raised to ~0.28 V through the triode replica in the vbnc
   generator.
3. **Excess-phase pole fell from 103 to 66 MHz** after lengthening the sinks to L = 8 um.
   Cause: at the edge of saturation their Cgd was 53 fF. Fix: the same fold-node raise; fp is
   86 MHz at tt (benches/block/ota_tt.sp).
4. **Noise 154 uVrms at ff_hot** against a 150 uVrms budget (benches/block/signal_path_ff_hot.sp).
   Cause: thermal noise of low-Vdsat NMOS sinks (W/L 2). Fix: sinks at W/L 1 (W=8 L=8 per
   unit); 137 uVrms.
5. **vcm supply gain 0.94 at ff_hot** against <= 0.5 (design review L3). Cause: the divider
   current exceeded the floor follower's Iu/2 pull, so the follower switched off. Fix: pull
   raised to 1 Iu, divider 540k/490k.
6. **OTA1 pair mismatch turned supply ripple into differential output.** Symptom: psrr bench,
   held-CM case: 37.6 dB at ss_cold, mismatch sample 3 (limit 40), while the case with the
   source CM on the vcm pin read 55.9 dB. Cause: vcm, and with it the outputs' CM, carried
   0.44 of the supply ripple; a source whose CM holds still leaves that as CM error at each
   OTA1 pair, and the gm mismatch between pairs P and N converts it (second review of the
   plan, case 2). Fix: a 4000 um2 nfet_01v8_lvt gate capacitor on vcm in mirror_tree (under the
   C1 MIM in layout): vcm's gain at 100 kHz 0.09; worst sample 52.2 dB at ss_cold.

## Benches and measurements

7. **HD3 read as -34.7 dBc where it is -86 dBc.** Cause: ngspice `fft` on a linearised record
   leaks from bin misalignment. Fix: a DFT over whole periods of a resampled record
   (redbiq/measure.py, tests/test_post_hd3.py).
8. **Q read 0.719 where the pole pair's is 0.707.** Cause: an unweighted equation-error fit.
   Fix: weight by |H|^2 with one extra real pole in the model (redbiq/measure.py).
9. **Trim deck found no include.** Symptom: "Could not find include file
   spice/redbiq_core.spice". Cause: the trim procedure runs ngspice in its own folder, and the
   SPICE levels include each other by project-root paths. Fix: the run folder's .spiceinit puts
   the project root on ngspice's sourcepath, as the sign-off tool does.
10. **Trim found code 6 where the ac bench centres code 12.** Symptom: at tt the trim procedure
    measured 1.004 MHz at code 6 while the ac bench read 999.9 kHz at code 12. Cause: the trim
    procedure's ngspice ran without `ngbehavior=hsa`, so multi-finger devices were modelled
    differently from every other run. Fix: the trim run folder gets the sign-off tool's
    simulator settings (redbiq/trim.py, SPICEINIT); code 12 now reads 999.8 kHz in both.
11. **cmfb bench read v(drv) = 0.** Cause: the probe nodes d1/d2 were the names of the fixture's
    trim drive nodes, so the probe sat on a trim source. Fix: probe nodes cmd1/cmc1, cmd2/cmc2.
12. **psrr deck lost its first figure.** Cause: a vector made in one AC plot is not visible after
    the next analysis. Fix: the first figure is carried in a string variable.

## Bias chain (bias_core, trim_array)

13. **Core current moved 6.7% over 1.62-1.98 V.** Cause: DIBL in the L = 1 um K devices, whose
    Vsd followed vdd, and channel-length modulation in the P1 sink, whose Vds follows pg. Fix:
    a cascode (PKC, gate pc) on the K branch and a cascode (MN1C) on the P1 sink gated from a
    two-diode stack: 0.5-0.8% (benches/block/bias_core_op.sp).
14. **Still 4.2% after cascoding.** Cause: the stack's feed (lvt L = 1 um, ~0.39 uA) pushed a
    vdd-dependent current into the mirror diode. Fix: feed device at L = 4 um and 90 nA.
15. **A leakage-based start-up did not start.** Symptom: the core sat at ~0.1 nA after a 10 us
    ramp at tt and ss_cold. Cause: the sense node's default state rested on pA leakage, and with
    no core current pc sits high, so the K-branch cascode is off and the core's own loop is
    open. Fix: an off-detector (PQ) driving a PMOS leg from vdd.
16. **A diode leg from pg into the stack did not start at ss_cold** (leg current <= 8 nA).
    Cause: the leg's current ran through P1 and the NMOS stack, whose drops are what turn the
    leg off. Fix: sensing separated from injection.
17. **A source-follower leg did not start at ss_cold.** Cause: the follower's Vt with body
    effect plus two stacked diodes exceed 1.62 V. Fix: a PMOS leg with full Vsg.
18. **The leg let go too early with the trim array's 8 pF on pg** (no start at ss_cold). Cause:
    its release sensed ng, which the leg's own injection lifts. Fix: release on a tiny copy of
    I(P1) (a PMOS stack into MND).
19. **The leg held on to 20 us at ss_cold.** Cause: an nA-level copy charging a 0.15 pF gate.
    Fix: minimum-size release devices; settled 13.1 us after the ramp's start.
20. **Sense branches near 0.1% of the core.** Symptom: 857 ppm at ff, 85 C, res high. Cause: the
    copy ratio grows at ff, hot. Fix: three devices in series; <= 601 ppm at the crossings.
21. **A trim unit at P1's length** (W = 0.59, L = 1) gave 1.66x the intended current and 14%
    sigma. Cause: narrow-width effect and small gate area. Fix: L = 5 um units.
22. **The first trim steps were too large.** Symptom: base 15 units gave a 0 -> 1 step of 6.67%
    in current, 5.4-5.7% in f0, against the architecture's 4.5% budget (benches/block/
    trim_array_codes.sp). Cause: the base was chosen for gm ~ I^0.6-0.7, but P1 runs nearer
    weak inversion (f0 ~ ib^0.86 at code 0's current). Fix: base 20 units, Iu = I(P1)/32, nominal
    code 12 kept: every step <= 5.00% in current, 4.28% in f0. One mismatch seed in eight still
    has a 4.57% first step (benches/block/trim_array_mm.sp).
23. **Unit sized by ratio gave 4.7% too much current.** Cause: narrow-width effect in
    pfet_01v8_lvt. Fix: W tuned by simulation (3.245 um at L = 5 um).
24. **The start-up leg's ammeter rang +-15 nA point to point after start-up** (startup bench,
    tt), which reads as a leg still on. Cause: trapezoidal integration ringing after a uic start
    on the leg's gate node. Fix: `.options method=gear` in the startup and idd benches.
25. **`.ic` ignored.** Cause: an `.ic` line inside `.control` is not applied. Fix: the forced-zero
    start-up deck carries `.ic` in the netlist (benches/block/bias_core_zerostart.sp).
26. **Seeded mismatch figures moved with no change to the OTA.** Symptom: signal-path seed-2
    figures changed (HD3 -84.3 to -79.0 dBc, f0 975 to 985 kHz) once MCV was added to
    mirror_tree. Cause: a device added ahead of the OTAs shifts ngspice's sequence of mismatch
    draws, so the same seed is another sample. Fix: each seeded figure is tied to the netlist
    it ran on, and seeds are compared only on the same netlist.
27. **f0 against source CM error was off centre** (make cm-curve, whole filter): at a source CM
    25 mV below vcm f0 fell 4.3% (tt), 6.9% (ss_cold), 2.8% (ff_hot), at 25 mV above only
    0.1-1.3%. Cause: the CMFB left the outputs' CM 4-16 mV above vcm, which added to the
    source's CM error at OTA1's pairs; the steered sink (1 Iu) followed the tails' -5 to +10%
    drift once while each fold node needed it twice. Fix: steered sink 2 Iu (4x the CMFB diode,
    12/6), fixed sink 1 Iu, diode 2.94/6 to centre the ratio: offset -1.2 to +1.1 mV (block
    benches), -1.7 to +0.4 mV in the whole filter; the curve is now symmetric, +-25 mV costs
    2.4% (tt), 4.1% (ss_cold), 1.4% (ff_hot), set by the input pairs' linearity.
28. **Ratio 4 with L = 8 um sinks cut loop 2's phase margin to 51-58 deg.** Cause: the sink gate
    area on cm_drv doubled while the crossover doubled. Fix: L = 6 um sinks (12/6), diode 3/6.
29. **Ratio 4 at L = 4 um left -6 to -12 mV.** Cause: a 2 um diode against 4 um sink fingers
    (narrow-width effect) and the diode/sink Vds difference at short L. Fix: L = 6 um, equal
    finger widths, then the diode trimmed to 2.94 um for the sink's lower Vds.

## Repairs after the first cut's review (F1-F8)

Schematic simulations unless marked; runs named as in docs/review.md.

30. **vcm settled ~30 us after the ramp, not seen by the start-up row** (F1). Cause: the ~257 kohm
    midpoint divider charging the ~25-33 pF vcm filter (tau ~8 us); settle_us timed the bias
    current alone. Fix: settle_us is the latest of the bias current, vcm and both output CMs;
    the divider midpoint is split from vcm and a follower drives vcm until a local detector
    (timed by ~2 pF at ~0.1 uA, started by the bias current) closes the midpoint onto vcm.
31. **vcm 9.7% low after the follower let go** (tt). Cause: the timer fired 2.5 us after the
    bias started, before the follower had caught up (ib overshoots at start-up; the MOS timing
    capacitor is depleted below Vt; an Iu/16 timer current was too fast). Fix: a sink of about
    Iu/35 and a weak first inverter (nfet 0.42/4).
32. **vcm 55 mV high at ff_hot in the run started on.** Cause: the follower's lvt 4/0.35 tail
    switch leaked ~0.2 uA through the follower's output device. Fix: pfet_01v8 4/1.
33. **vcm fell 0.6% after release.** Cause: the follower's mirror gate decayed slowly and its
    output device kept drawing ~0.15 pC from the filter capacitor. Fix: a clamp (MQC) on that gate
    at release.
34. **An 8% dip of vcm for ~15 ns at release** (ss_cold). Cause: with the switch on the capacitor
    side, the pair's common source fell when the tail stopped and coupled through ~180 fF of Cgs
    into the lightly loaded node. Fix: switch the divider side (the capacitor always on vcm), and
    close the switch two gate delays before the follower turns off.
35. **f0 moved +-1.4% over 1.62-1.98 V at a fixed code** (F2; operating-point deck, tt, code 12).
    Cause: not the bias core (I(P1) and ib move +-0.3%) but the uncascoded L = 2 um OTA tails,
    whose Vsd follows vdd by ~0.56 while the vbp diode sits at Vsd = Vsg (-1.95 / +1.84% in tail
    current), ~1.6% of it from the tree's uncascoded vbp pull (MS2), whose drain vbp follows vdd
    one to one. Fix: see docs/review.md, F2.
36. **The stopband flattened at about -47 dB above ~30 MHz** (F8; ac bench, tt; -49 ss_cold, -45
    ff_hot). Cause: each OTA1 pair's common source follows the input above f0, and the output
    device's Cgs feeds it to the output in phase. Fix: two 3 x 3 um MIMs (~20 fF) from each input
    to the opposite output: below -64 / -57 / -54 dB above 30 MHz.
37. **Bias core cell: "device already exists".** Cause: a new mirror unit MN1C took the old
    cascode's name. Fix: the cascode renamed MNPC.
38. **I(P1) fell to 3.27 uA at ff_hot and PK's margin to -0.02 V.** Cause: the PKC gate line (vdd
    minus two lvt diodes W=2 L=1) left too little Vsd for PK at ff, 85 C (lvt Vsg ~0.24 V there).
    Fix: the upper diode PKD1 at 0.42/2.
39. **The pg diode's cascode had 23 mV Vsd at ff, 85 C, 1.62 V.** Cause: an lvt L = 5 um unit has
    only 0.31 V of Vsg there, too little for the unit's and a cascode's Vdsat. Fix: a plain pg
    diode of trim-unit copies and a pc replica, so the trim units sit at Vsd = Vsg.
40. **pc near 0 V at ss_cold, 1.62 V; ib/I(P1) 0.988.** Cause: the std-Vt cascode's Vsg (~1.0 V)
    exceeds pg (0.93 V), so the units run at 0.62 V against the diode's 0.69 V. Accepted: the
    1.2% is inside the 27 C trim; MNC goes into triode there but sets no current.
41. **f0's drift with temperature at a fixed code grew** (tt, code 12: +5.7% at -40 C, -2.3% at
    85 C; first cut -1.5% / +2.8%). Cause: the first cut's L = 1 to L = 5 um ratio fell 3.9% at
    -40 C and cancelled most of gm's rise with R; the same-L chain (F6) removes that, and the
    K = 8 core's gm R rises 5% at -40 C. Open: rows f0_cold / f0_hot still hold (worst +9.2%
    against +-12% over mismatch samples at tt); a resistor temperature-coefficient correction is
    the next step.

## Layout (trim_array, mirror_tree, bias_core)

42. **LVS: "port pg lacks 6 gates", 153 nets against 26.** Cause: with only a top gate contact
    (botc 0) the generator shifts the device 0.18 um (pfet) / 0.155 um (nfet) below the cell
    origin, so the gate wires missed the contacts. Fix: the script measures the offset from the
    drawn diffusion contacts.
43. **Drain and source wires misplaced.** Cause: Tcl's `$l/2` with l = 5 is 2. Fix: `/2.0`.
44. **112 x LU.3 in sign-off DRC** (p-diffusion over 15 um from an n-tap). Cause: taps only at the
    ends of 80 um rows; the script's own Magic check does not run that rule. Fix: n-tap strips in
    the channels between PMOS rows.
45. **n-well errors from the GDS, none in memory.** Cause: the n-tap cell had no n-well of its own.
    Fix: the tap cell carries its n-well.
46. **Via and metal1 slivers.** Cause: row lines on a 2.5 nm grid; wires overlapping device
    contacts. Fix: origins, rows and tracks on 10 nm; wires touch only the metal1 rim; vias last.
47. **Overload bench read 11 V for a 1 V disturbance.** Symptom: in a two-run ngspice deck with
    `.options interp`, the difference of the runs read 11 V (and 1.1 V where 63 mV was right).
    Cause: `.options interp` in ngspice-45 (not isolated further). Fix: no interp; each run
    linearised to a common 10 ns grid with `linearize` (benches/overload.sp).
48. **Model bench's gm-against-code loop took 3.5 minutes.** Symptom: benches/block/ota.sp with
    a loop of `alterparam code` + `reset` over 32 codes took ~6.5 s a code, too long for CI.
    Cause: each `reset` re-parses the deck and each operating point restarts with gmin stepping.
    Fix: gm read at codes 0, 12 and 31 only, the trim pins' sources altered in place (no reset);
    the model puts log gm on a parabola in log(20 + code) through them, within 0.05% of all 32
    codes read once (tests/test_model.py).
49. **Supply rejection under 40 dB at low frequency with a still source CM.** Symptom: the
    psrr_sweep curve (make plots, held case, ss_cold, samples 2 and 6) reads 37.1 dB from 1 kHz
    to ~16 kHz (40.1 dB at tt, 1 kHz); the row at 100 kHz reads 52.2 dB. Cause: vcm carries 0.44
    of the supply ripple below ~10 kHz (0.07 at 100 kHz, where its filter capacitor works); a
    source whose CM holds still leaves that ripple as CM error at OTA1's error-fed pairs, whose
    gm mismatch converts it (the same mechanism as the CM window, pending cm_window_f0). Fix:
    not made; the datasheet asks for the source CM from the vcm pin (then >= 59 dB over the
    band); the CMFBs' reference from the input CM would remove both.

## Trim run time (revision 2)

50. **f0 moved by up to 0.07% when the trim sweep was cut to 1 kHz-2.2 MHz** (trim, tt, codes
    8-16, one session). Cause: ngspice-45 spreads a `dec` sweep's points to end on the stop
    frequency, so 40 a decade from 1 kHz to 2.2 MHz is another grid than from 1 kHz to 100 MHz,
    and the -3 dB point, interpolated linearly in dB between points 6% apart, moves with the
    grid. Fix: stop on the old grid, 1 kHz x 10^(133/40) (2.1135 MHz): f0 equal within 1e-5.
51. **"no such plot named op2" in a session.** Cause: `option keepopinfo` given as a command is
    lost at `reset`, and each analysis numbers its plots on. Fix: `.option keepopinfo` in the
    bench body and `destroy all` after each measurement, so the operating point is always op1.

## Input-CM reference (cmfb, revision 2)

52. **The input CM tie would not simulate: "could not find a valid modelname".** Symptom: a tie
    of two pfet_01v8_lvt W = 0.42 um, L = 100 um (then 90 um) a side stopped every run. Cause:
    the combined models' longest pfet_01v8_lvt bin at W = 0.42 um ends at L = 20.2 um (the
    per-corner .pm3 files list bins to 100 um; the runs use the combined ones). Fix: eight
    L = 20 um devices in series a side (spice/redbiq_core.spice).
53. **A rail-gated MOS tie spreads 100-fold over the corners.** Symptom: one pfet_01v8_lvt
    W = 0.42 L = 20 um, gate on vss, n-well on vcm, read 4.1-4.5 Mohm at tt (vcm 0.72 V), ~2
    Mohm at ff_hot (0.89 V) and ~10^8-10^9 ohm at ss_cold (0.53 V) (scratch op deck of the tie
    alone, 25 mV across it). Cause: its channel runs near threshold (Vsg = vcm, lvt |Vt|
    0.4-0.7 V). An nfet gated by vdd is too strong (~0.5 Mohm per 20 um) and a res_high_po of
    50 Mohm is 54 mm of stripe. Accepted: the tie only sets the CM's default with no source;
    with a source on it draws at most a few nA (docs/cm_window.md).
54. **HD3 rose by ~22 dB with the input-CM sense** (hd3 bench, schematic cmfb, extracted core:
    -61.5 dBc at ss_cold against -84.0 before; -69.9 at tt). Cause: not isolated; suspected the
    reference halves' square term of the full input swing, which the CM loop puts on every
    pair's common level at 2f. Open: the row holds (-40 dBc); next step a scratch run with the
    reference halves on a fixed average to confirm, then longer (more linear) halves.

## A linear CM sense (revision 2.1)

55. **HD3 collapsed with level under the split-reference CM sense** (design review H1; failure
    54's open cause). Symptom: -69.9 / -61.5 / -76.2 dBc at 200 mVpp and -23.2 / -20.2 / -29.1
    dBc at 1 Vpp (tt / ss_cold / ff_hot, review's runs). Cause: two square-law reference halves
    at cm +- vd/2 carry k vd^2/2 more than one device at cm, so each CMFB read the input's CM
    low by about vd^2/(8 Vov), at DC and at 2f, and the loop put that on every pair. Fix: each
    pair compares one output with its own input (M2B's gate to inp, M4A's to inn,
    xschem/cmfb.sch): a differential signal now steers pairs A and B equal and opposite.
    After (signoff sim signoff/redbiq.toml hd3 --corner ss_cold, extracted core): -84.3 dBc at
    200 mVpp, -56.3 dBc at 1 Vpp; cm_window -0.28%, psrr 70.8 dB and psrr_low_held 71.1 dB
    (10 samples), CMFB margins 65.0-78.4 deg at ss_cold, unchanged.

## Power-down and restart (revision 2: en, the release's re-arm)

56. **The start-up leg did not act from a stale state** (bias_core at ss_cold, first cut of en,
    schematic: 42 of 243 initial states over 5 us, 15 not started in 30 us). Cause: PQ, x's only
    pull-up, compares pp with su_core, which keeps its charge (only the 0.42/1 MNE discharges it),
    so x stayed low and the core crept up on its own loop gain. Fix: PU, a pull-up of x gated by
    the diode node ng (docs/blocks/bias_core.md).
57. **x hung mid-rail at ff_hot with the leg half on** (bias_block on the extraction: settle_us
    39.4, the whole run, block current 9.8 uA). Cause: MNM at 0.84/0.5 against MND at L = 2 had
    a higher threshold at the short L, so it reached only about PU's 200 nA. Fix: MNM at MND's L.
58. **A stale ym held x low** (MNM 3.36/2, 85 fF on ym: 9.66 us from a grid state, 7.67 us after
    a 0.3 V, 20 us dip at ss_cold, extracted). Cause: ym discharged through a small copy only, so
    the leg never fired and the core crept back by itself. Fix: a larger release copy PMS
    (1.68/2) with a small MNM (0.84/2, twice MND): 6.46 and 4.39 us. A small PMS (0.42/4) had
    also lost to PU (x at 0.69-0.78 V with the leg on at tt and ff_hot).
59. **The block restart bench ran with empty levels.** Cause: `vdd` in `.control` is not the
    `.param`. Fix: the deck reads v(vdd).
60. **Ad-hoc decks of mirror_tree read ib 5% high and vcm 1% low against signoff's runs.** Cause:
    signoff runs ngspice in HSPICE-compatibility mode with scaled models. Fix: `set
    ngbehavior=hsa` in an ad-hoc deck's .spiceinit.
61. **An lvt window reference of 1.6 um fingers stopped a run at ff_hot** ("u0 not positive"):
    no valid model bin for that finger size. Fix: 2 um and wider fingers.
62. **The release never came** (window references of 2 um fingers against the tail's 8 um ran
    ~7% strong, so wlo stayed high with vcm settled). Fix: references drawn from the follower
    tail's own 8/2 fingers, and the copy 3.4/8 beside MQ3.
63. **The operating point sat on a mid-rail state of the release chain** (tt: rel 0.69 V, vcm
    27 mV high; ff_hot: vcm 330 mV low), kept for over 10 us in a transient. Cause: the window's
    reset pulled current out of tn through a switch gated by the chain itself. Fix: the window
    pauses the timer (MTW1/MTW2 between MTI and MTC) instead, so only current sources act on tn.
64. **ib stepped 5% for 5 ns at the window's edges.** Cause: the window gates sat in the timer
    sink's path and their charge reached ib through MTN's gate. Fix: gates between MTI and MTC.
65. **The startup row missed on the extraction (22.9 / 28.6 us) with the window.** Cause: the
    release edge steps ib about 1% for about 20 ns through the extracted wiring, and the release
    came more than 20 us after the ramp's end (MTC 16/16 plus the rail detector's hold). Fix:
    shorter hold (MTC 16/6) and a clamp on the detector node rr. The 1% step remains and sets
    settle_us at the release (en_start 13.0 / 16.6 / 10.4 us with vcm settled at 7.9 / 11.5 /
    5.8 us; restart bench).
66. **No re-arm on the ff_hot 1.2 V dip's return** (22.6 us): rr reached 0.52 V against a 0.50 V
    inverter threshold. Fix: threshold lowered to 0.37 V (MRI1: lvt 4/0.5 against 0.42/16). A
    two-diode clamp on rr then pushed the startup row at ss_cold to 21.5 us: back to one diode.
67. **DRC failed on a 114 um row** (a 0.42/16 device with its dummies). Fix: drawn without dummies.

69. **The 1 ms ramp case of the restart bench took 7.5 minutes a corner.** Cause: `tran 20n`
    caps ngspice's step at 20 ns over the whole 1 ms, and the on-run repeated the length. Fix:
    the longest step 200 ns under a ramp longer than 100 us, and the on-run runs run_t only
    (48 s for the six cases at once).
70. **`make dips` ran 90 cases instead of 30.** Cause: `signoff sim` of the restart bench runs
    every row's conditions crossed with the command's `--at` values (en_start, the release and
    ramp cases came along). Fix: the grid runs the same deck under its own bench name in
    benches/extra.toml, which no row reads.
71. **The model and trim commands stopped with "unknown subckt ... pin_tie".** Cause: a command
    bench lists its cells (`cell = [...]`), and pin_tie was missing there. Fix: added to the
    model, trim and stepped-tone benches.
72. **Block benches stopped with "Too few parameters for subcircuit bias_core"** once en was a
    port (ota.sp, caps.sp, bias_margins.sp, trim_array_codes.sp, trim_array_compliance.sp,
    trim_array_mm.sp, and the same for mirror_tree). Fix: en tied to each bench's supply.
73. **`make ac-coupled` refused its run folder** ("holds files that signoff did not write"):
    the target wrote its log into the folder first. Fix: the log beside it, the folder cleared.

## Rail noise (bias_core: CPP, CNR)

75. **f0 fell 5-7% with CPU-clock noise on the rail.** Symptom: with a 200 mVpp 48 MHz square
    (1 ns edges) on the rail inside 1.62-1.98 V, the whole filter's f0 read -5.64% at tt (code
    12), -7.15 / -5.26% at ss with R and C high, 27 C (codes 21 / 22), -3.72% at ff with R and C
    low, 27 C (code 4), against 1.00 MHz; the trimmed bias current fell with it (-5.7% at tt).
    No bench had shown it: every supply row is small-signal AC. Cause: in bias_core the gate
    line pp and the resistor end nr were held toward vss at high frequency by their own
    capacitance, so each rail edge appeared across P1's and PK's Vsg and across R, and the
    beta multiplier's exponential devices rectified it into a lower I(P1); with the square on
    the bias chain's supply alone ib fell as much, on the OTAs alone it held. Fix: CPP and CNR,
    MIM 22 x 22 um (~1 pF) each from pp and nr to vdd, in the schematic and over the layout's
    resistor column. Trial on a scratch block deck (bias_core, trim_array and mirror_tree
    extracted, ideal capacitors added to the extraction; build/try/rnb): I(P1)'s shift at
    tt / ss_cold / ff_hot -5.71 / -8.54 / -3.69% with none, +0.01 / -0.50 / -0.06% with 1 pF
    on both, +0.02 / -0.44 / -0.03% with 2 pF; at ss_cold 0.5 pF on both -0.63%, 1 pF on pp
    alone +2.86%, on nr alone -1.56%. After (benches/rail_noise.sp, drawn capacitors,
    extracted core): docs/rail_noise.md.

## Open

68. **The stopband floor at 100 MHz rose by 2-7 dB** (make plots, ac_code at tt, extracted core:
    -59.2 / -57.0 / -54.2 dB at codes 0 / 12 / 31, against -58.7 / -61.0 / -60.8 dB in the
    previous plots run). Between the two runs the CM sense was rewired (H1), pin_tie replaced the
    tie, and bias_core and mirror_tree grew. Cause: not isolated (suspected: the input-side
    gate capacitance against the neutralising MIMs, which were not re-balanced). No row binds
    the floor; the datasheet states it.
74. **The 1.2 V, 20 us dip at tt and ss_cold settles in 24.1 / 23.2 us** (make dips; pending
    dips_shallow). Cause: the core keeps running, the closed release switch lets the divider
    pull vcm low with the rail, and the rail's 0.6 V (tt) or 0.42 V (ss_cold) return lifts the
    rising-rail detector node rr to 0.43 / 0.32 V, under its trip level (0.41 / 0.45 V), so the
    release is not re-armed. Tried on a scratch netlist at ss_cold: MRC 16/8 and 24/8 (rr 0.36 /
    0.38 V), MRI1N 16/0.5 (0.36 V), the drain MRK off (rr starts the return at -0.37 V): none
    trips. A re-arm forced at the return settles in about 10 us. Fix: open (a detector of vcm
    leaving its window after the release, against an unfiltered copy of the target).
76. **The 1 V differential step overloads integrator 1's CM at ss_cold** (make overload, a
    record, no row; docs/overload.md): integrator 1's output CM climbs 283 mV during the step
    (133 mV on the earlier design at 9b737c7), recovery after the release takes 3.82 us (2.82
    us), with a -117 mV undershoot and one +4.3 mV overshoot lobe; tt and ff_hot recover in
    2.11 / 1.69 us. The same run before bias_core's CPP and CNR (1fa8c1b) reads the same, so
    it came with the H1 sense, en or pin_tie. Cause: not traced (a suspect, unchecked: CMFB 1
    senses inp, near 1.03 V on a 1.62 V rail during the step, and may run out of headroom).
    Fix: open. Full scale is a fifth of this step.
77. **Start-up misses 20 us on 2 of 20 mismatch samples at ss_cold** (make mc, extracted core;
    pending startup_mismatch): 21.4 us (sample 5, the bias current's step at the vcm release is
    the last excursion) and 21.8 us (sample 16, vcm 8 mV off until the release, then back
    through the divider); tt 10.7-14.8 us, the nominal ss_cold part 17.3 us. The row startup
    judges the nominal part only, so CI did not show it. The same run on the design before
    bias_core's CPP and CNR (1fa8c1b, its own draws) read 5 of 20 over, up to 24.6 us. The
    earlier 20-sample run (18.4 us at most) predates revision 2's release (the hold and the
    window added in mirror_tree), which moved the nominal ss_cold start-up from 12.8 to 17.7
    us; the misses most likely came with it (not isolated). Cause: the release comes 20-21.5 us after the ramp's end at ss_cold and each
    sample's vcm offset or ib step lands after it. Fix: open.
