# Datasheet curves (make plots)

Every PNG in docs/img/ is made by `make plots`: the curves by [docs/plots.py](plots.py) from
runs that `make plots` makes itself, the layouts by docs/layout_png.py from the GDS it
rebuilds. Every figure below is read off those runs as docs/plots.py prints them, from the run
`make plots PLOTJ=8` (PLOTRUN defaults to build/plotrun), made on the design with power-down,
the linear CM sense (revision 2.1) and bias_core's CPP and CNR (docs/rail_noise.md). It remakes the netlists and layouts, runs `signoff sim
benches/plots.toml BENCH --corner C -j $PLOTJ --out $PLOTRUN/BENCH` for each bench below (8
ngspice processes at a time: 16 min 31 s on this machine; PLOTJ defaults to 2), then
docs/plots.py and docs/layout_png.py. Not in CI. In the runs below read build/ds/plots as
build/plotrun and `-j 2` as `-j 8`.

**Netlist: extracted core.** Every run simulates the drawn core (bias_core, trim_array,
mirror_tree) from the extraction of its layout (layout/CELL.tcl, `make layout`) and ota,
cmfb and pin_tie from their xschem schematics (kit devices, junction areas, estimated wire loads), as the
sign-off rows do. Corners: tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high),
ff_hot (ff, 1.98 V, 85 C, R and C low); the trim bench sets its own temperatures and supplies.

benches/plots.toml is the sign-off configuration plus three benches that no row reads:
`ac_code` (benches/ac.sp and its post, for sweeps of the trim code), `hd3_level`
(benches/hd3.sp and its post, for sweeps of the input level) and `psrr_sweep`
(benches/psrr_sweep.sp). A sweep far past a row's conditions is a curve, not a finding.

| # | PNG | bench | corners | sweep, samples |
|---|---|---|---|---|
| 1 | ac_response.png | ac_code (ac deck) | tt | codes 0, 12, 31 of the code sweep |
| 2 | f0_code.png | ac_code (ac deck) | tt, ss_cold, ff_hot | `--at code=0,1,..,31` (every code) |
| 3 | trim_temp.png | trim (command) | tt, ss_cold, ff_hot | `--samples 0 --at temp=27 --at vdd=1.62,1.8,1.98` |
| 4 | psrr.png | psrr_sweep | tt, ss_cold, ff_hot | `--samples 10` (fixed seeds 1..10) |
| 5 | hd3_level.png | hd3_level (hd3 deck) | tt, ss_cold, ff_hot | `--at in_amp=0.0125,..,0.4` (50 mVpp to 1.6 Vpp differential, 17 levels); the same deck on a copy of the tree with docs/cmfb_split_reference.patch, 10 levels 0.1-1.4 Vpp, into $PLOTRUN/hd3_landed |
| 6 | noise_density.png | noise | tt, ss_cold, ff_hot | none |
| 7 | startup.png, startup_ss_cold.png | startup | tt, ss_cold | none |
| 8 | layout_bias_core.png, layout_trim_array.png, layout_mirror_tree.png | docs/layout_png.py | | build/layout/CELL.gds from `make layout` |

## 1. Response at codes 0, 12, 31 (ac_response.png)

Run: `signoff sim benches/plots.toml ac_code --corner tt,ss_cold,ff_hot -j 2 --at
code=0,1,..,31 --out build/ds/plots/ac_code` (the tt runs of codes 0, 12 and 31), extracted
core. Differential |H| from the 1 kohm-per-side source to the outputs, 1 pF ADC load.

| code | -3 dB | at 10 MHz | at 100 MHz | deepest |
|---|---|---|---|---|
| 0 | 673.7 kHz | -50.2 dB | -59.2 dB | -74.3 dB at 17.8 MHz |
| 12 (nominal) | 995.6 kHz | -41.8 dB | -57.0 dB | -74.7 dB at 22.4 MHz |
| 31 | 1435.5 kHz | -34.7 dB | -54.2 dB | -73.8 dB at 28.2 MHz |

Above a notch at 18-28 MHz the response climbs back to -54 to -59 dB at 100 MHz: the
stopband floor of the review of the first cut (F8), not the -80 dB of an ideal second-order
low-pass at 100 x f0.

## 2. f0 against trim code (f0_code.png)

Run: as curve 1, every code 0..31 at each corner (96 runs), extracted core. Each corner is at
its own supply and temperature (ss_cold -40 C, 1.62 V; ff_hot 85 C, 1.98 V), so the code
nearest 1.00 MHz here is not the code the 27 C trim finds (curve 3).

| corner | code 0 | code 12 | code 31 | span | steps | nearest 1.00 MHz |
|---|---|---|---|---|---|---|
| tt | 673.7 kHz | 995.6 kHz | 1435.5 kHz | x2.131 | 1.46-4.23% | code 12, 995.6 kHz |
| ss_cold | 551.6 kHz | 839.8 kHz | 1244.8 kHz | x2.257 | 1.65-4.53% | code 19, 995.5 kHz |
| ff_hot | 848.4 kHz | 1228.9 kHz | 1736.3 kHz | x2.047 | 1.42-4.02% | code 5, 1014.3 kHz |

f0 rises with every code at every corner; the largest step is code 0 -> 1 at each. At tt the
range is -32% / +44% of the nominal code's f0 (the specification asks at least +-25%).

## 3. f0 after trim against temperature and supply (trim_temp.png)

Run: `signoff sim benches/plots.toml trim --corner tt,ss_cold,ff_hot -j 2 --samples 0 --at
temp=27 --at vdd=1.62,1.8,1.98 --out build/ds/plots/trim`, extracted core, no mismatch. The
trim procedure (`python3 -m redbiq.trim`) finds the code at 27 C and 1.80 V, then measures it
at the row's supply at -40, 27 and 85 C (f0_error_pct, cold_error_pct, hot_error_pct; error
against 1.00 MHz).

| corner (code) | supply | -40 C | 27 C | 85 C |
|---|---|---|---|---|
| tt (12) | 1.62 V | +4.56% | -1.14% | -3.74% |
| | 1.80 V | +6.05% | -0.44% | -3.16% |
| | 1.98 V | +6.75% | +0.12% | -2.67% |
| ss_cold (22) | 1.62 V | +6.01% | +0.15% | -2.46% |
| | 1.80 V | +7.89% | +0.93% | -1.79% |
| | 1.98 V | +8.87% | +1.51% | -1.26% |
| ff_hot (4) | 1.62 V | +5.01% | -0.27% | -2.90% |
| | 1.80 V | +6.07% | +0.35% | -2.31% |
| | 1.98 V | +6.69% | +0.85% | -1.81% |

Worst: +1.51% / -1.14% at 27 C (limit +-4%), +8.87% at -40 C and -3.74% at 85 C (limit +-12%).
From -40 to 85 C f0 falls by 8.3-10.1 points of error at every corner and supply (the poly
resistor's +514 ppm/K accounts for about 6.4 of them); from 1.62 to 1.98 V it rises by
1.0-1.4 points at 27 and 85 C and 1.7-2.9 points at -40 C. At ss_cold the search now lands on
code 22 (was 21): f0 at 27 C moves to the other side of 1.00 MHz. The same figures
on 10 mismatch samples are the *_mm rows (README).

## 4. Supply rejection against frequency (psrr.png)

Run: `signoff sim benches/plots.toml psrr_sweep --corner tt,ss_cold,ff_hot -j 2 --samples 10
--out build/ds/plots/psrr_sweep`, extracted core, fixed seeds 1..10 at each corner.
benches/psrr_sweep.sp: 1 V AC on the supply source, `ac dec 10 1k 100Meg`, the psrr bench's two
cases (source CM on the vcm pin, "track"; source CM held at vcm's DC value, "held"). Thin
lines: each sample, the worse of the two cases; thick: the worst sample at each frequency;
dashed: the worst sample of the track case alone.

| corner | held, 1 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | least (where) | track case alone, least |
|---|---|---|---|---|---|---|---|
| tt | 82.9 dB | 79.6 dB | 72.5 dB | 86.7 dB | 84.0 dB | 71.5 dB (631 kHz) | 71.5 dB at 631 kHz |
| ss_cold | 75.6 dB | 74.7 dB | 67.5 dB | 83.1 dB | 81.6 dB | 64.9 dB (631 kHz) | 64.9 dB at 631 kHz |
| ff_hot | 86.1 dB | 82.4 dB | 74.8 dB | 89.0 dB | 85.9 dB | 74.5 dB (794 kHz) | 74.5 dB at 794 kHz |

With both CMFBs sensing the source's own CM, the held case no longer loses 20 dB/decade below
100 kHz (the first revision read 37.1 dB at 1 kHz at ss_cold): vcm still carries 0.44 of the
ripple at 1 kHz and 0.07-0.08 at 100 kHz, but the pairs are balanced against the source's CM,
not vcm's. The least is now below f0, 64.9 dB at ss_cold (631 kHz). ota, cmfb and pin_tie are schematic
here, so layout coupling between the halves and the supply's package inductance are not in
these figures.

## 5. HD3 against input level, dynamic range (hd3_level.png)

Run: `signoff sim benches/plots.toml hd3_level --corner tt,ss_cold,ff_hot -j 2 --at
in_amp=0.0125,0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275,0.3,0.325,0.35,0.375,0.4
--out build/ds/plots/hd3_level`, extracted core: the hd3 bench (benches/hd3.sp, 100 kHz,
nominal code 12; DFT of the last four periods, as `python3 -m redbiq.post hd3`) at 17 levels
from 50 mVpp to 1.6 Vpp differential (in_amp the per-side peak, 0.05 = 200 mVpp). Dynamic
range: the differential output's fundamental (rms) at the level where HD3 = -40 dBc
(interpolated in dB between runs), or at the largest run where HD3 stays below, over the
noise bench's output noise (10 kHz-2 MHz) at the same corner (curve 6).

| corner | HD3 at 200 mVpp | HD3 = -40 dBc at | output there | noise | dynamic range |
|---|---|---|---|---|---|
| tt | -92.8 dBc | not reached; -56.1 dBc at 1.6 Vpp | 564.7 mVrms (1.6 Vpp) | 119.4 uVrms | at least 73.5 dB |
| ss_cold | -84.3 dBc | 1.478 Vpp | 515.6 mVrms | 102.1 uVrms | 74.1 dB |
| ff_hot | -102.3 dBc | not reached; -66.0 dBc at 1.6 Vpp | 565.3 mVrms (1.6 Vpp) | 131.4 uVrms | at least 72.7 dB |

The dotted curves are revision 2's split-reference CM sense (docs/cmfb_split_reference.patch
applied to a copy of the tree by `make plots`, the same deck): -69.9 / -61.5 / -76.2 dBc at
200 mVpp and -23.2 / -20.2 / -29.1 dBc at 1 Vpp (tt / ss_cold / ff_hot), against -92.8 / -84.3 /
-102.3 and -64.4 / -56.3 / -74.2 with each output sensed against its own input (rows hd3_linear
and hd3_1vpp, design review H1). Up to about 1 Vpp HD3 rises 12 dB per doubling of the level (a
cubic term); at ss_cold it leaves that line above 1.2 Vpp, where each output, centred on vcm's
0.53 V there, swings down to about 0.2 V.

## 6. Output noise density (noise_density.png)

Run: `signoff sim benches/plots.toml noise --corner tt,ss_cold,ff_hot -j 2 --out
build/ds/plots/noise`, extracted core: `.noise` of the differential output, 10 kHz-2 MHz,
nominal code, the 1 kohm source resistors included.

| corner | 10 kHz-2 MHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 119.4 uVrms | 143 nV/rtHz | 88 nV/rtHz | 94 nV/rtHz |
| ss_cold | 102.1 uVrms | 137 nV/rtHz | 81 nV/rtHz | 78 nV/rtHz |
| ff_hot | 131.4 uVrms | 145 nV/rtHz | 92 nV/rtHz | 104 nV/rtHz |

Flicker noise rises below about 100 kHz; the bump near f0 is the loop's peaking of the
integrators' noise, and the density falls above it. Limit 200 uVrms.

## 7. Start-up (startup.png, startup_ss_cold.png)

Run: `signoff sim benches/plots.toml startup --corner tt,ss_cold -j 2 --out
build/ds/plots/startup`, extracted core: `redbiq_core` with ammeters in the bias current and
the start-up leg, supply ramped from 0 V to vdd in 10 us, nominal code (the startup row's
bench and post). The dashed red line marks settle_us after the ramp's end.

| corner | settle_us (row) | bias current | vcm | integrator 1 CM | integrator 2 CM |
|---|---|---|---|---|---|
| tt | 12.2 us | 12.2 | 5.9 | 6.1 | 6.0 us |
| ss_cold | 17.3 us | 17.3 | 9.1 | 9.4 | 9.2 us |

Limit 20 us. The last signal to settle is the trimmed bias current at both corners: its ~1%
step when the vcm follower is released (failures 65); vcm and the CMs settle several
microseconds before.

## 8. Layouts (layout_bias_core.png, layout_trim_array.png, layout_mirror_tree.png)

`$PYTHON_EXE docs/layout_png.py CELL` (defaults, 800 px wide) on build/layout/CELL.gds, which
`make layout` rebuilds from layout/CELL.tcl in the same `make plots`: bias_core 108.6 x 149.9
um, trim_array 134.3 x 90.8 um, mirror_tree 95.3 x 280.9 um (as docs/layout_png.py measures
the drawn shapes; bias_core and mirror_tree grew with their power-down and re-arm devices).
