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
