# Redbiq datasheet — trimmed 1.00 MHz Butterworth gm-C low-pass filter, SKY130

Hard macro for the ADC input of a SKY130 microcontroller. Every figure names the run that made
it and what was simulated: **extracted** = the drawn core (bias_core, trim_array, mirror_tree)
from its layout extraction with ota and cmfb as xschem schematics (kit devices, junction
areas, estimated wire loads); **schematic** = all five leaf cells from xschem; **model** = the
Python model (redbiq/model.py) fed by block benches. "CI" is `signoff run
signoff/redbiq.toml` in `.ci/run` on a clean clone at 25208b5 (extracted; SIGNOFF PASS). Nothing here is silicon.

## Features

- Second-order Butterworth low-pass, f0 = 1.00 MHz (-3 dB), Q = 0.707, differential.
- Canonic two-integrator-loop OTA-C biquad; fully differential PMOS-input folded-cascode OTAs
  with error-fed (differential-difference) input pairs: each pair sees only the loop error,
  so the filter is linear (HD3 <= -84 dBc at 200 mVpp) without source degeneration.
- Own constant-gm bias (beta multiplier on res_high_po, replica of the OTA input device), so
  gm = k/R and f0 = k'/(RC) by ratios; one trim at 27 C takes out the R.C spread.
- 5-bit current trim, pin-programmed (static CMOS code), -32% / +44% of f0 around the
  nominal code 12 (tt); production trim procedure and its tester back end (stepped tone) supplied.
- Each integrator has its own continuous-time CM feedback; vcm reference output for the source.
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

## Electrical characteristics

Over 1.62-1.98 V and -40..85 C after trim unless noted. Corners: tt (tt, 1.80 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, R and C high), ff_hot (ff, 1.98 V, 85 C, R and C low); crossings (docs/
crossings.md): ss at 1.98 V, ff at 1.62 V, and passives against transistors; mismatch: 10
fixed-seed samples in CI (*_mm rows, psrr), 20 in `make mc` (docs/mc.md). Min and max are the
extremes of the runs named, not statistical limits.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| -3 dB frequency, after trim | trimmed at 27 C, 1.80 V; read at 27 C and each supply, 3 corners | -1.72 | -0.29 | +1.00 | % of 1.00 MHz | CI f0_trimmed, extracted |
| the same, mismatch | 10 samples a corner (CI: -1.88..+1.73); 20 at tt, ss_cold (make mc) | -2.07 | | +1.84 | % | CI f0_trimmed_mm; make mc, extracted |
| the same, crossings | 4 crossings, 10 samples each | -2.88 | | +1.96 | % | make crossings, extracted |
| -3 dB frequency drift, 27 C code kept | -40 C, 1.62-1.98 V, 3 corners and 10 samples each | +3.48 | | +9.60 | % | CI f0_cold, f0_cold_mm, extracted |
| | 85 C, the same; and crossings | -4.86 | | -0.89 | % | CI f0_hot, f0_hot_mm; make crossings, extracted |
| untrimmed -3 dB frequency, code 12 | tt / ss_cold / ff_hot | 840.6 | 997.1 | 1231.2 | kHz | CI function_tt; model bench, extracted |
| | crossings | 756.6 | | 1382.2 | kHz | make crossings, extracted |
| | mismatch, tt (sigma 2.3%) | 963 | 996 | 1060 | kHz | make mc, extracted |
| trim range at tt | code 0 / 31 against code 12 | -32.4 | | +44.2 | % | curve 2, extracted |
| trim step in f0 | any code, tt / ss_cold / ff_hot | 1.43 | | 4.53 | % | curve 2, extracted |
| trim step | any code | 2.0 | | 5.0 | % of ib | CI trim_step_max; trim_array_codes, extracted / schematic |
| pole Q | tt / ss_cold / ff_hot | 0.691 | 0.702 | 0.716 | | CI function_q, extracted |
| | ADC load 0.8-1.2 pF | 0.677 | | 0.732 | | CI q_adc_load, extracted |
| passband gain | 1 kHz, tt / ss_cold / ff_hot | -0.006 | -0.005 | -0.004 | dB | ac bench, extracted |
| stopband at 10 MHz | tt, code 12 | | -40.6 | | dB | curve 1, extracted |
| stopband floor, 30-100 MHz | tt, codes 0 / 12 / 31 (100 MHz) | | | -58.7 / -61.0 / -60.8 | dB | curve 1, extracted |
| | above 30 MHz, tt / ss_cold / ff_hot, code 12 | | | -64 / -57 / -54 | dB | ac bench, schematic (F8) |
| HD3, 200 mVpp differential, 100 kHz | tt / ss_cold / ff_hot | | -92.5 | -84.0 | dBc | CI hd3, extracted |
| | mismatch, 20 samples | | | -82.8 | dBc | make mc, extracted |
| output noise, 10 kHz-2 MHz | tt / ss_cold / ff_hot | 102.1 | 119.4 | 131.4 | uVrms | CI noise, extracted |
| | model | 102.1 | 119.5 | 131.6 | uVrms | model bench, model |
| dynamic range | output at HD3 = -40 dBc (or at 1.6 Vpp input where it stays below) over the output noise, tt / ss_cold / ff_hot | 72.7 | 73.5 | | dB | curves 5, 6, extracted |
| supply rejection, 100 kHz, to the differential output | worst of 10 samples, tt / ss_cold / ff_hot | 52.2 | 55.4 | 57.0 | dB | CI psrr, extracted |
| | 1 kHz-100 MHz, 10 samples, source CM on the vcm pin | 59.1 | | | dB | curve 4, extracted |
| | 1 kHz-100 MHz, 10 samples, source CM held still | 61.1 | | | dB | curve 4 (the least near 1 MHz at ss_cold; first revision 37.1 dB at 1 kHz), schematic ota/cmfb, extracted core |
| | 10 MHz / 100 MHz, worst sample | 77.0 / 81.3 | | | dB | curve 4, extracted |
| start-up, bias, vcm and output CMs within 1% | after a 10 us supply ramp | 8.0 | 10.0 | 12.8 | us | CI startup, extracted |
| | mismatch, 20 samples | 8.9 | | 18.4 | us | make mc, extracted |
| CMFB phase margin, codes 0 / 12 / 31 | loop 1 | 72.6 | | 78.2 | deg | CI cmfb, extracted |
| | loop 2 | 60.1 | | 67.7 | deg | CI cmfb, extracted |
| output CM against vcm | mismatch, 20 samples | -14.6 | | +9.9 | mV | make mc, extracted |
| differential output offset | mismatch, 20 samples | -7.0 | | +11.1 | mV | make mc, extracted |
| supply current | tt, code 12 | | 63.3 | | uA | CI idd, extracted |
| | code 12, ss_cold / ff_hot | 48.7 | | 81.5 | uA | curve 2 run (idd_op_ua), extracted |
| | code 31, ff_hot (1.98 V) / fast and hot at 1.62 V | | | 125.1 / 123.5 | uA | curve 2 run; make crossings, extracted |
| saturation margins, top code | ss_cold -40 / 85 C; ff_hot at 1.62 V | 141.0 | | | mV | CI margins rows, extracted |
| input overload recovery | 4x full-scale 100 kHz burst / 1 V differential step | 0.58 / 1.71 | | 0.91 / 2.82 | us | make overload, extracted |
| stepped tone against AC, 50 mVpp | tt / ss_cold | -0.39 | | -0.23 | % | make stepped-tone, extracted |
| model against transistors, -3 dB | tt / ss_cold / ff_hot | -0.10 | +0.04 | +0.24 | % | model bench, model vs extracted |
| f0 after the stepped-tone trim on the model | 100 seeded R, C, mismatch samples, tt | -1.28 | | | % | model bench, model |
| area, drawn core | bias_core / trim_array / mirror_tree | | 14,667 / 12,203 / 19,274 | | um2 | CI, layout |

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
  compresses gm1 and reads f0 low). On transistors, one transient per tone reads -0.23% (tt)
  and -0.39% (ss_cold) from the AC sweep's -3 dB frequency at 50 mVpp (-0.10% at 25 mVpp):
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
Both CMFBs compare their integrator's output CM with the source's CM (sense halves gated by inp
and inn), so every error-fed pair stays balanced whatever the source's CM; a long-channel MOS tie
to vcm sets the CM with no source. f0's move at -25 / +25 mV, the larger (row cm_window):
-0.17 / -0.28 / -0.10% at tt / ss_cold / ff_hot; at +-50 mV at most -0.33 / -0.57 / -0.20%
(signoff sim of cm_window and of ac with --at cm_err, schematic ota and cmfb with the extracted
core; docs/cm_window.md). The first revision, with the CMFBs on vcm, moved -2.4 / -4.2 / -1.6% at
+-25 mV and up to -15.7% at +-50 mV. ADC load 0.8-1.2 pF: Q
0.677-0.732 over the three corners (CI, row q_adc_load), f0 996.2-997.1 kHz at tt.

## Stopband floor (design review F8)

With the two 20 fF neutralising MIMs the response above 30 MHz stays below -64 dB (tt), -57 dB
(ss_cold), -54 dB (ff_hot) on the schematic (ac bench, build/me/f8_*); without them it
flattened near -47 dB. On the extracted core at tt it has a notch at 28-42 MHz and climbs back
to -58.7 / -61.0 / -60.8 dB at 100 MHz (codes 0 / 12 / 31; curve 1). An ideal second-order low-pass would reach -80 dB at 100 MHz. The floor is OTA1's
feedthrough from the input, through the output devices' Cgs, which the neutralisers cancel to
within the mismatch of ~20 fF capacitances. See the response curve.

## Not built

- The planned second, programmable 250 kHz range (a range pin): not built (pending range_250khz).
- The en pin (power-down) is in the port list but does nothing yet: keep it high (pending power_down,
  dip_recovery).

## Curves

Drawn by docs/plots.py from the runs `make plots` makes (benches/plots.toml; about 40
minutes, not in CI); each run, its command and the figures read off it are in
[curves.md](curves.md). All on the extracted core.

1. Response at codes 0, 12, 31 (tt): -3 dB 674.5 / 997.1 / 1437.6 kHz; a notch at 28-42 MHz,
   then the stopband floor near -60 dB at 100 MHz (F8).
   ![response](img/ac_response.png)
2. f0 against trim code, three corners: monotonic at every code, steps 1.4-4.5%.
   ![f0 against code](img/f0_code.png)
3. f0 after trim against temperature and supply (code found at 27 C, 1.80 V; read at each
   supply at -40, 27, 85 C): within -1.72..+1.00% at 27 C, +3.91..+6.87% at -40 C,
   -4.15..-1.63% at 85 C.
   ![f0 after trim against temperature](img/trim_temp.png)
4. Supply rejection, 1 kHz-100 MHz, 10 fixed-seed mismatch samples at each corner, the source's
   CM on vcm and held still (dotted): with the CMFBs on the input CM the held case never falls
   below 61 dB (the least near 1 MHz at ss_cold); row psrr_low_held (1, 10, 100 kHz, held):
   78.6 / 71.1 / 82.3 dB, row psrr at 100 kHz 76.8 / 70.8 / 80.2 dB (tt / ss_cold / ff_hot;
   signoff sim psrr with 10 samples, schematic ota and cmfb, extracted core). The first revision
   read 37.1 dB at 1 kHz at ss_cold with the source CM held.
   ![PSRR](img/psrr.png)
5. HD3 against input level, three corners, 100 kHz: -84.0 dBc at 200 mVpp at ss_cold (row
   -40 dBc); -40 dBc reached at 1.33 Vpp at ss_cold, not by 1.6 Vpp at tt and ff_hot.
   Dynamic range over the 10 kHz-2 MHz noise: 73.5 / 73.2 / 72.7 dB (tt / ss_cold / ff_hot,
   the tt and ff_hot figures at least that).
   ![HD3 against level](img/hd3_level.png)
6. Output noise density, three corners: 119.4 / 102.1 / 131.4 uVrms over 10 kHz-2 MHz.
   ![noise density](img/noise_density.png)
7. Start-up after a 10 us supply ramp (tt, ss_cold): settled 10.0 / 12.8 us after the ramp.
   ![start-up](img/startup.png) ![start-up at ss_cold](img/startup_ss_cold.png)
8. The drawn core (Magic, DRC clean, LVS matched): bias_core 105.8 x 138.7 um, trim_array
   134.3 x 90.8 um, mirror_tree 89.1 x 216.4 um.
   ![bias_core](img/layout_bias_core.png) ![trim_array](img/layout_trim_array.png)
   ![mirror_tree](img/layout_mirror_tree.png)
