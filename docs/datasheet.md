# Redbiq datasheet — trimmed 1.00 MHz Butterworth gm-C low-pass filter, SKY130

Hard macro for the ADC input of a SKY130 microcontroller. Every figure names the run that made
it and what was simulated: **extracted** = the drawn core (bias_core, trim_array, mirror_tree)
from its layout extraction with ota and cmfb as xschem schematics (kit devices, junction
areas, estimated wire loads); **schematic** = all five leaf cells from xschem; **model** = the
Python model (redbiq/model.py) fed by block benches. "CI" is `signoff run
signoff/redbiq.toml` in `.ci/run` on a clean clone at d30168c and again at ce5d5ee with the same
figures (extracted; SIGNOFF PASS); ota,
cmfb and pin_tie are schematic in every "extracted" run. Every table row is from a run of this
design (bias_core with CPP and CNR); the few figures in the text marked "earlier design" come
from runs of an earlier revision that were not repeated. Nothing here is silicon.

## Features

- Second-order Butterworth low-pass, f0 = 1.00 MHz (-3 dB), Q = 0.707, differential.
- Canonic two-integrator-loop OTA-C biquad; fully differential PMOS-input folded-cascode OTAs
  with error-fed (differential-difference) input pairs: each pair sees only the loop error,
  so the filter is linear (HD3 -84.3 dBc at 200 mVpp, -56.3 dBc at 1 Vpp, worst corner)
  without source degeneration.
- Own constant-gm bias (beta multiplier on res_high_po, replica of the OTA input device), so
  gm = k/R and f0 = k'/(RC) by ratios; one trim at 27 C takes out the R.C spread. Its gate line
  and resistor end follow the rail at high frequency: with 200 mVpp of 48 MHz clock noise on
  the rail f0 moves by less than 1% (+-4% after trim is held).
- 5-bit current trim, pin-programmed (static CMOS code), -32% / +44% of f0 around the
  nominal code 12 (tt); production trim procedure and its tester back end (stepped tone) supplied.
- Each integrator has its own continuous-time CM feedback against the source's own CM (sensed
  on inp/inn, each output against its own input); vcm reference output for the source.
- Power-down pin en: 0.002 uA at tt, input pins at tens of pA; back within 20 us of en rising,
  of a supply dip and of a 1 ms supply ramp.
- 1.62-1.98 V, -40 to 85 C; 63 uA at 1.80 V.
- Core drawn in Magic (common-centroid), DRC clean and LVS matched.

## Block diagram

```
        +------------ bias_core -> trim_array -ib-> mirror_tree ------------------+
        |  (replica of the OTA input device: gm = k/R)   vbp vbpc vbn vbnc vcm    |
        v                                                                         v
 inp/inn --[OTA1: P pair inp|outp, N pair inn|outn]--n1p/n1n--[OTA2: n1 | out]--+-- outp/outn
                               |                                  |             |  -> ADC 1 pF
                        C1 per side, CMFB1 -> vcm         C2 per side, CMFB2 -> vcm
        +-------------------- outp/outn fed back to both OTAs ------------------+
```

C1 s v1 = gm1 (vin - vout), C2 s vout = gm2 (v1 - vout): f0 = sqrt(gm1 gm2 / C1 C2) / 2 pi,
Q = sqrt(gm1 C2 / gm2 C1); gm1 = gm2 = 42.7 uS (the cell's at code 12), C1 = 9.77 pF and C2 =
4.74 pF per side (MIM plus node; C2 includes the ADC's 1 pF): the model's block benches at tt
(benches/block/ota.sp, caps.sp; extracted bias chain), which put the pole at 999.0 kHz, Qa 0.706.

## Ports (`redbiq`, spice/redbiq.spice)

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.8 V rail shared with the CPU core; vss is the analog ground |
| inp, inn | in | differential input, 200 mVpp differential full scale; source CM at vcm +- 25 mV, source resistance 1 kohm per side (as benched) |
| outp, outn | out | differential low-pass output into the ADC input, 1 pF per side (0.8-1.2 pF characterised) |
| vcm | out | the filter's CM reference, for the source in front; no DC load |
| trim0..trim4 | in | static 1.8 V CMOS trim code, trim4 the MSB; nominal 12 |
| range | in | static 1.8 V CMOS: 0 for f0 = 1.00 MHz, 1 for 250 kHz (not built yet: tie low) |
| en | in | 1.8 V CMOS: 1 runs, 0 powers the macro down (see "Power-down, restart and AC coupling") |

Port order: `vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en`.

`redbiq_core` (spice/redbiq_core.spice), the cell that the sign-off benches instantiate, has the
same ports followed by four probe pairs, each joined by a wire in `redbiq`, so that a bench can
break one CM loop (Tian's probe) or put an ammeter in a bias current with no ideal element in
the product:

| pair | what |
|---|---|
| cm1_drv / cm1_ctl | the first integrator's CMFB output / the OTA sink gates it steers |
| cm2_drv / cm2_ctl | the second integrator's CMFB output / the OTA sink gates it steers |
| ib_out / ib_in | the trimmed bias current: trim_array's output / mirror_tree's input |
| su_out / su_in | the start-up leg's current: the leg's end / the bias-core node it feeds |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| input, differential | | | 200 | mVpp |
| source CM against vcm | -25 | 0 | +25 | mV |
| ADC load per output | 0.8 | 1.0 | 1.2 | pF |
| trim code | 0 | 12 | 31 | |
| supply noise that f0 is shown with: a square, 1 ns edges, 12-100 MHz, inside 1.62-1.98 V (docs/rail_noise.md) | | | 200 | mVpp |

## Electrical characteristics

Over 1.62-1.98 V and -40..85 C unless noted: the f0 rows after trim, every other row at the
nominal code 12 unless its conditions name another code. Corners: tt (tt, 1.80 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, R and C high), ff_hot (ff, 1.98 V, 85 C, R and C low); crossings (docs/
crossings.md): ss at 1.98 V, ff at 1.62 V, and passives against transistors; mismatch: 10
fixed-seed samples in CI (*_mm rows, psrr), 20 in `make mc` (docs/mc.md). Min and max are the
extremes of the runs named, not statistical limits.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| -3 dB frequency, after trim | trimmed at 27 C, 1.80 V; read at 27 C and each supply, 3 corners | -1.14 | -0.44 | +1.51 | % of 1.00 MHz | CI f0_trimmed, extracted |
| the same, mismatch | 10 samples a corner | -2.01 | | +2.06 | % | CI f0_trimmed_mm, extracted |
| | 20 at tt, ss_cold | -1.98 | | +1.72 | % | make mc, extracted |
| the same, crossings | 4 crossings, nominal and 10 samples each | -2.72 | | +2.36 | % | make crossings, extracted |
| -3 dB frequency with supply noise, after trim | 200 mVpp 48 MHz square on the rail (and the trim and en drivers), 1 ns edges, inside 1.62-1.98 V; 27 C, each corner's trimmed code | -1.98 | -1.00 | +0.07 | % of 1.00 MHz | CI rail_noise_f0, _ss, _ff, extracted |
| | the same, -40 / 85 C | -2.56 | | +6.19 | % of 1.00 MHz | CI rail_noise_f0_cold, _hot, extracted |
| | its shift against a quiet rail, 48 MHz, every case above | -0.95 | | -0.49 | % | the same runs |
| | the shift with the square at 12 / 24 / 100 MHz, 27 C, three corners | -1.19 | | -0.02 | % | rail_noise_sweep (docs/rail_noise.md), extracted |
| -3 dB frequency drift, 27 C code kept | -40 C, 1.62-1.98 V, 3 corners and 10 samples each | +1.57 | | +8.87 | % | CI f0_cold, f0_cold_mm, extracted |
| | 85 C, the same | -4.14 | | -0.64 | % | CI f0_hot, f0_hot_mm, extracted |
| untrimmed -3 dB frequency, code 12 | tt / ss_cold / ff_hot | 839.8 | 995.6 | 1228.9 | kHz | CI function_tt; curve 2, extracted |
| | crossings | 755.5 | | 1380.6 | kHz | make crossings, extracted |
| | mismatch, tt (sigma 2.1%) | 937 | 994 | 1027 | kHz | make mc, extracted |
| trim range at tt | code 0 / 31 against code 12 | -32.3 | | +44.2 | % | curve 2, extracted |
| trim step in f0 | any code, tt / ss_cold / ff_hot | 1.42 | | 4.53 | % | curve 2, extracted |
| trim step | any code | 2.0 | | 5.0 | % of ib | CI trim_step_max; trim_array_codes, extracted / schematic |
| pole Q | tt / ss_cold / ff_hot | 0.693 | 0.705 | 0.719 | | CI function_q, extracted |
| | ADC load 0.8-1.2 pF | 0.679 | | 0.735 | | CI q_adc_load, extracted |
| passband gain | 1 kHz, tt / ss_cold / ff_hot | -0.006 | -0.005 | -0.005 | dB | curve 2 run (dc_gain_db), extracted |
| stopband at 10 MHz | tt, code 12 | | -41.8 | | dB | curve 1, extracted |
| stopband floor, 30-100 MHz | tt, codes 0 / 12 / 31 (100 MHz) | | | -59.2 / -57.0 / -54.2 | dB | curve 1, extracted |
| | above 30 MHz, tt / ss_cold / ff_hot, code 12 (the largest, at 67 / 100 / 63 MHz) | | | -56.5 / -57.9 / -50.0 | dB | curve 2 run (make plots, ac_code), extracted |
| HD3, 200 mVpp differential, 100 kHz | code 12, tt / ss_cold / ff_hot | | -92.8 | -84.3 | dBc | CI hd3, hd3_linear, extracted |
| HD3, 1 Vpp differential, 100 kHz | code 12, tt / ss_cold / ff_hot | | -64.4 | -56.3 | dBc | CI hd3_1vpp, extracted |
| | mismatch, 200 mVpp, 20 samples | | | -81.7 | dBc | make mc, extracted |
| output noise, 10 kHz-2 MHz | code 12, tt / ss_cold / ff_hot | 102.1 | 119.4 | 131.4 | uVrms | CI noise, extracted |
| | model | 102.2 | 119.5 | 131.6 | uVrms | model bench (CI at tt; signoff sim model at ss_cold, ff_hot), model |
| dynamic range | output at HD3 = -40 dBc (or at 1.6 Vpp input where it stays below) over the output noise, tt / ss_cold / ff_hot | 72.7 | 73.5 | 74.1 | dB | curves 5, 6, extracted |
| supply rejection, 100 kHz, to the differential output | worst of 10 samples, tt / ss_cold / ff_hot | 74.7 | 79.6 | 82.4 | dB | CI psrr, extracted |
| | 1-100 kHz, 10 samples, source CM held still | 75.2 | | | dB | CI psrr_low_held, extracted |
| | 1 kHz-100 MHz, 10 samples, either source CM | 64.9 | | | dB | curve 4 (the least at 631 kHz at ss_cold; first revision 37.1 dB at 1 kHz with the CM held), extracted |
| | 10 MHz / 100 MHz, worst sample | 83.1 / 81.6 | | | dB | curve 4, extracted |
| f0 against the source CM, vcm +- 25 mV | tt / ss_cold / ff_hot, the larger move | -0.28 | -0.17 | -0.10 | % | CI cm_window, extracted |
| start-up, bias, vcm and output CMs within 1% | after a 10 us supply ramp, code 12, tt / ss_cold / ff_hot | 8.5 | 12.2 | 17.3 | us | CI startup, extracted |
| | mismatch, 20 samples at tt, ss_cold (two ss_cold samples miss 20 us: pending startup_mismatch) | 10.7 | | 21.8 | us | make mc, extracted |
| CMFB phase margin, codes 0 / 12 / 31 | loop 1 | 72.5 | | 78.4 | deg | CI cmfb, extracted |
| | loop 2 | 60.0 | | 67.9 | deg | CI cmfb, extracted |
| output CM against vcm | mismatch, 20 samples | -10.4 | | +16.6 | mV | make mc, extracted |
| differential output offset | mismatch, 20 samples | -8.8 | | +7.6 | mV | make mc, extracted |
| supply current | tt, code 12 | | 63.6 | | uA | CI idd, extracted |
| | code 12, ss_cold / ff_hot | 48.8 | | 81.9 | uA | curve 2 run (idd_op_ua), extracted |
| | code 31, ff_hot (1.98 V) | | | 125.5 | uA | curve 2 run, extracted |
| | code 31, fast and hot at 1.62 V | | | 123.8 | uA | make crossings, extracted |
| saturation margins, top code | ss_cold -40 / 85 C; ff_hot at 1.62 V | 121.4 | | | mV | CI margins rows, extracted |
| input overload recovery | 4x full-scale 100 kHz burst / 1 V differential step | 0.57 / 1.69 | | 0.91 / 3.82 | us | make overload, extracted |
| stepped tone against AC, 50 mVpp | tt / ss_cold | -0.38 | | -0.22 | % | make stepped-tone, extracted |
| model against transistors, -3 dB | tt | | +0.19 | | % | CI model_f0, model vs extracted |
| | ss_cold / ff_hot | -0.00 | | +0.43 | % | signoff sim signoff/redbiq.toml model --corner ss_cold,ff_hot (build/rerun/model), model vs extracted |
| f0 after the stepped-tone trim on the model | 100 seeded R, C, mismatch samples, tt | -1.28 | | | % | CI model_trim_stretch, model |
| | the same, ss_cold / ff_hot, the worst sample | | | +1.18 / +1.76 | % | the same model runs, model |
| area, drawn core | bias_core / trim_array / mirror_tree | | 16,271 / 12,203 / 26,773 | | um2 | CI, layout |

## Trim procedure and its tester back end

`python3 -m redbiq.trim` (redbiq/trim.py) is the production procedure: at the tester's
conditions, 27 C and 1.80 V, five binary decisions on the -3 dB frequency find c, the highest
code whose f0 is not above 1.00 MHz; codes c and c+1 are measured again and the nearer kept.
The part keeps that code over 1.62-1.98 V and -40..85 C (rows f0_trimmed, f0_cold, f0_hot
read it there; the whole procedure: [trim.md](trim.md)). Back ends: an AC sweep on
transistors (sign-off), and a stepped tone on the
model and at the tester (redbiq/stepped.py):

- **Stepped tone** (`stepped.SteppedTone(amplitude, level_vpp=0.05).measure(code)`): a
  passband reference tone at 10 kHz, tones stepped up from 0.5 MHz by 2^(1/4) until one reads
  below the reference / sqrt(2), the bracket halved in log f to 0.1%, then interpolated; at
  most 24 tones (13-16 near 1 MHz). The tone is at most 50 mVpp differential (a larger level
  is refused: at 1 MHz each OTA1 pair sees 1.22 times the input, and a full-scale tone
  compresses gm1 and reads f0 low). On transistors, one transient per tone reads -0.22% (tt)
  and -0.38% (ss_cold) from the AC sweep's -3 dB frequency at 50 mVpp (-0.10% at 25 mVpp on
  the earlier design):
  a tester at 50 mVpp leaves the part 0.2-0.4% high, a tenth of a trim step
  (docs/stepped_tone.md, `make stepped-tone`, extracted).
- **Tester interface.** The tester implements two calls and gets measure(code) -> f0:

  ```
  class MyTester:                                  # what the tester provides
      def set_trim(self, code): ...                # drive trim[4:0] (static CMOS levels)
      def read_amplitude(self, f_hz, level_vpp):   # sine of level_vpp differential (<= 50 mVpp)
          ...                                      # at f_hz on inp/inn, CM from the vcm pin
                                                   # through the source's resistance; after
                                                   # settling, outp - outn read by the ADC over
                                                   # whole periods; returns the tone's amplitude
                                                   # (single-bin DFT: stepped.tone_amplitude)
  from redbiq import stepped, trim
  backend = stepped.for_tester(MyTester())         # SteppedTone at 50 mVpp, 27 C and 1.80 V
  code, f0 = trim.search(backend)                  # five decisions, then c and c+1
  ```
  Program `code` into the part's trim register. Any missing or garbled read stops the
  procedure with trim.TrimError.
- **On the model**, the same procedure over 100 seeded samples of the spread (res_high_po
  sigma 2.5%, MIM sigma 2.83% from the kit's statistics; bias mismatch sigma 2.3% from the
  mismatch runs) leaves f0 within -1.28% at tt (stretch row S, +-2%; model bench).

## Source CM tolerance and ADC load

The source in front should take its CM from the vcm pin; the port tolerance is vcm +- 25 mV.
Both CMFBs compare their integrator's outputs with the source's own inputs (one pair op against
inp, the other on against inn), so every error-fed pair stays balanced whatever the source's CM
and the sense adds no distortion with level; a long-channel MOS tie to vcm (pin_tie) sets the CM
with no source. f0's move at -25 / +25 mV, the larger (row cm_window):
-0.17 / -0.28 / -0.10% at tt / ss_cold / ff_hot (CI); at +-50 mV at most -0.33 / -0.57 /
-0.20% (make cm-curve, extracted; docs/cm_window.md). The first revision, with the CMFBs on vcm, moved -2.4 / -4.2 / -1.6% at
+-25 mV and up to -15.7% at +-50 mV. ADC load 0.8-1.2 pF: Q
0.679-0.735 over the three corners (CI, row q_adc_load).

## Stopband floor (design review F8)

With the two 20 fF neutralising MIMs the response above 30 MHz stays below -56.5 dB (tt),
-57.9 dB (ss_cold), -50.0 dB (ff_hot) at code 12 on the extracted core (make plots, ac_code;
on the earlier design's schematics -64 / -57 / -54 dB, build/me/f8_*); without them it
flattened near -47 dB (schematic, earlier design). At tt it has a notch at 18-28 MHz and climbs
back to -59.2 / -57.0 / -54.2 dB at 100 MHz (codes 0 / 12 / 31; curve 1; before the linear CM
sense and the pin leaf -58.7 / -61.0 / -60.8 dB; cause not isolated, failures 68). An ideal second-order low-pass would reach -80 dB at 100 MHz. The floor is OTA1's
feedthrough from the input, through the output devices' Cgs, which the neutralisers cancel to
within the mismatch of ~20 fF capacitances. See the response curve.

## Power-down, restart and AC coupling

en low turns every branch off (bias core, trim array, mirror tree and so the OTAs and CMFBs),
opens the input tie, and pulls outp, outn and vcm to vss; en high restarts the core and the vcm
follower as at power-up. The vcm release is re-armed by en low, by a rising rail and by a
collapse of the core's current, and waits for vcm inside its window (docs/power_down.md).

| parameter | conditions | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| supply current, en low | source CM mid-rail | 0.0020 uA | 0.0009 uA | 0.18 uA | 0.1 / 0.1 / 2 uA | CI idd_pd, idd_pd_hot, extracted |
| input pin current, en low | source at its own CM of vss, mid-rail, supply | 41 pA | 51 pA | 27 pA | 10 / 10 / 100 nA | CI iin_pd, iin_pd_hot, extracted |
| en rising to settled | after 40 us low: bias current, vcm, both output CMs within 1%; code 12 | 12.5 us | 16.3 us | 9.9 us | 20 us | CI en_start, extracted |
| supply dip to settled | the review's worst cases: ss_cold 0 V, tt 0.3 V, ff_hot 1.2 V, 20 us each; ff_hot 1.2 V inside the release window; code 12 | 9.1 us | 16.2 us | 6.7 / 7.6 us | 20 us | CI dip_recovery_*, extracted |
| | the grid: 1.2, 0.9, 0.6, 0.3, 0 V for 2 and 20 us; code 12 | 8.5-10.3; 24.1 at 1.2 V, 20 us | 10.0-16.9; 23.2 at 1.2 V, 20 us | 6.5-7.3 | 20 us | make dips, extracted |
| 1 ms supply ramp to settled | after the ramp's end; code 12 | 0.8 us | 2.3 us | 0 us | 20 us | CI ramp_start, extracted |

Two dips of the grid miss 20 us (1.2 V for 20 us at tt and ss_cold: the rail's return does not
re-arm the release; pending dips_shallow). **AC-coupled inputs:** the macro has no precharge;
with 10 pF a side and nothing else the inputs' CM is set by the tie alone and stays 0.5 V low
for over 5 ms at ss_cold (make ac-coupled, docs/power_down.md). Bias AC-coupled inputs from the
vcm pin through resistors of your own, one per input (e.g. 1 Mohm with 10 pF: ~10 us, and a
16 kHz high-pass corner).

## Not built

- The planned second, programmable 250 kHz range (a range pin): not built (pending range_250khz).

## Curves

Drawn by docs/plots.py from the runs `make plots` makes (benches/plots.toml; 15 minutes at
PLOTJ=8, not in CI); each run, its command and the figures read off it are in
[curves.md](curves.md). All on the extracted core.

1. Response at codes 0, 12, 31 (tt): -3 dB 673.7 / 995.6 / 1435.5 kHz; a notch at 18-28 MHz,
   then the stopband floor at -54 to -59 dB at 100 MHz (F8).
   ![response](img/ac_response.png)
2. f0 against trim code, three corners: monotonic at every code, steps 1.4-4.5%.
   ![f0 against code](img/f0_code.png)
3. f0 after trim against temperature and supply (code found at 27 C, 1.80 V; read at each
   supply at -40, 27, 85 C): within -1.14..+1.51% at 27 C, +4.56..+8.87% at -40 C,
   -3.74..-1.26% at 85 C.
   ![f0 after trim against temperature](img/trim_temp.png)
4. Supply rejection, 1 kHz-100 MHz, 10 fixed-seed mismatch samples at each corner, the source's
   CM on vcm and held still (dotted): never below 64.9 dB (631 kHz at ss_cold); 74.7 dB at
   100 kHz and 75.6 dB at 1 kHz with the source CM held at ss_cold. The first revision read
   37.1 dB at 1 kHz at ss_cold with the source CM held.
   ![PSRR](img/psrr.png)
5. HD3 against input level, three corners, 100 kHz, beside revision 2's split-reference CM
   sense (dotted): -84.3 dBc at 200 mVpp and -56.3 dBc at 1 Vpp at ss_cold (rows -80 and
   -50 dBc; the split sense -61.5 and -20.2); -40 dBc reached at 1.48 Vpp at ss_cold, not by
   1.6 Vpp at tt and ff_hot. Dynamic range over the 10 kHz-2 MHz noise: 73.5 / 74.1 / 72.7 dB
   (tt / ss_cold / ff_hot, the tt and ff_hot figures at least that).
   ![HD3 against level](img/hd3_level.png)
6. Output noise density, three corners: 119.4 / 102.1 / 131.4 uVrms over 10 kHz-2 MHz.
   ![noise density](img/noise_density.png)
7. Start-up after a 10 us supply ramp (tt, ss_cold): settled 12.2 / 17.3 us after the ramp
   (the bias current's step at the vcm release is the last; vcm 5.9 / 9.1 us).
   ![start-up](img/startup.png) ![start-up at ss_cold](img/startup_ss_cold.png)
8. The drawn core (Magic, DRC clean, LVS matched): bias_core 108.6 x 149.9 um, trim_array
   134.3 x 90.8 um, mirror_tree 95.3 x 280.9 um.
   ![bias_core](img/layout_bias_core.png) ![trim_array](img/layout_trim_array.png)
   ![mirror_tree](img/layout_mirror_tree.png)
9. An AC-coupled source (10 pF a side, no bias resistors), the inputs' and outputs' CM after
   power-up (make ac-coupled; docs/power_down.md).
   ![AC-coupled source](img/ac_coupled.png)
