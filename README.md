# Redbiq — trimmed 1.00 MHz Butterworth gm-C low-pass filter, SKY130

Redbiq is a hard macro for the ADC input of a SKY130 microcontroller: a second-order
Butterworth low-pass (f0 = 1.00 MHz, Q = 0.707), built as the canonic two-integrator-loop
OTA-C biquad, with its own constant-gm bias and a 5-bit current trim that pins f0 down at
wafer sort. It runs from the 1.8 V rail it shares with the CPU core (1.62-1.98 V, -40 to
85 C) and replaces the RC pole whose corner wandered with the poly resistor and MIM capacitor.

What sets it apart: the bias core's unit transistor is a replica of the OTA input device, so
gm = k/R and f0 = k'/(RC) by ratios, and the one trim at 27 C removes the R.C spread; each
OTA's input pairs are error-fed (differential-difference: pair P compares the + input with
the + output it subtracts, pair N the - halves), so each pair sees only the loop error and
the filter is linear without source degeneration while gm still follows the bias.

Status: every analog block as transistors; the core (bias_core, trim_array, mirror_tree) is
drawn in Magic (layout/), DRC clean and LVS matched, and every row of the filter simulates its
extraction ("extracted core"); ota, cmfb and the input pins' leaf pin_tie stay xschem
schematics with kit devices, junction areas and estimated wire loads. The six leaf schematics
are drawn in xschem with wires. The en pin powers the macro down (0.002 uA at tt) and it comes
back within 20 us of en rising, of the review's worst supply dips and of a 1 ms ramp
([docs/power_down.md](docs/power_down.md)). With 200 mVpp of 48 MHz clock noise on the
shared rail f0 moves by less than 1% and stays within +-4% after trim
([docs/rail_noise.md](docs/rail_noise.md)). The
Python model (redbiq/model.py) takes its parameters from block benches at the row's corner and
reads the transistors' -3 dB frequency within 0.43% at every corner (+0.19 / -0.00 / +0.43% at
tt / ss_cold / ff_hot). The integrator's datasheet
is [docs/datasheet.md](docs/datasheet.md). The repairs asked by the design reviews are
answered in [docs/review.md](docs/review.md). Open items are in
[signoff/pending](signoff/pending).

## Block diagram

```
  vdd ─┬──────────────────────────────────────────────────────────────────────────┐
       │  bias_core ──pg,pc──> trim_array ──ib──> mirror_tree ──vbp vbpc vbn vbnc vcm
       │  (beta multiplier,     (20 + code units,  (cascoded mirrors; vcm = midpoint
       │   P1 replica of the     trim[4:0] pins)    of ceiling and floor replicas,
       │   OTA input device,                        filtered; a follower charges it
       │   res_high_po, start-up leg;               at start-up until a local
       │   pg: a diode of trim-unit copies)         detector lets go; en re-arms it)
       │  pin_tie: inp/inn -> vcm tie (opened by en low); outp, outn, vcm clamped low by en low
       │
 inp ──┤ 1k src   ┌────────┐ n1p/n1n ┌────────┐ outp/outn
 inn ──┼─────────>│ ota #1 │────┬───>│ ota #2 │────┬──────> ADC (1 pF per side)
       │          └────────┘    │    └────────┘    │
       │       cmfb #1 ─ C1 10 pF/side     cmfb #2 ─ C2 5 pF/side (MIM + ADC + node)
       │          ^      outp/outn fed back to both OTAs (error-fed pairs) │
       │          └─────────────────────────────────────────────────────────┘
  vss ─┴── analog ground
```

Node equations per differential half (gm of one input device): C1 s v1 = gm1 (vin - vout),
C2 s vout = gm2 (v1 - vout), so f0 = sqrt(gm1 gm2 / C1 C2) / 2 pi and
Q = sqrt(gm1 C2 / gm2 C1); gm1 = gm2 = 42.7 uS, C1 = 9.77 pF, C2 = 4.74 pF per side (the
model's block benches at tt, docs/datasheet.md).

## Ports of `redbiq` (spice/redbiq.spice)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V rail shared with the CPU core; vss is the analog ground |
| inp, inn | in | differential input, 200 mVpp differential full scale; source CM at vcm +- 25 mV |
| outp, outn | out | differential low-pass output into the ADC input (1 pF per side, continuous) |
| vcm | out | the filter's CM reference for the source in front (no DC load) |
| trim0..trim4 | in | static 1.8 V CMOS trim code, trim4 the MSB |
| range | in | 0 for 1.00 MHz; 1 for 250 kHz, not built yet (tie low) |
| en | in | 1.8 V CMOS: 1 runs, 0 powers the macro down |

Order and the core's probe pairs: [docs/datasheet.md](docs/datasheet.md), "Ports".

**Nominal trim code: 12** (01100): it centres f0 at the typical corner (ac bench at tt:
f0 995.6 kHz in the CI run, extracted core). The production trim procedure (`python3 -m redbiq.trim`) finds
each part's code at 27 C and 1.80 V, the tester's conditions; the part keeps that code over
1.62-1.98 V and -40..85 C, and rows f0_trimmed, f0_cold and f0_hot read it there.

## Results

Every figure below is from the CI run `signoff run signoff/redbiq.toml` in `.ci/run` on a clean
clone with an empty HOME, and is on the **extracted core**: bias_core, trim_array and
mirror_tree are simulated from the extraction of their layouts (layout/*.tcl, DRC clean, LVS
matched), ota, cmfb and pin_tie from their xschem schematics (kit devices, junction areas,
estimated wire loads); the model rows compare the model with them. SIGNOFF PASS on all four
configurations, 333 tests passed (CI at d30168c, 26 min 45 s wall time on 8 cores; again at
ce5d5ee, after record-only changes, with the same figures, 22 min 35 s). The trim
procedure searches at 27 C and 1.80 V (the tester's supply) and the trim rows read that code at
the row's own supply; the worst of the three supplies is shown for f0_cold and f0_hot. Every
other row runs at the nominal code 12 unless it names another code. psrr and the *_mm rows are
the worst of 10 fixed-seed mismatch samples.

| row | limit | tt | ss_cold (ss, 1.62 V, -40 C, R C high) | ff_hot (ff, 1.98 V, 85 C, R C low) | bench |
|---|---|---|---|---|---|
| 1 f0 after trim (f0_trimmed), at 1.62 / 1.80 / 1.98 V | +-4% | -1.14 / -0.44 / +0.12% (code 12) | +0.15 / +0.93 / +1.51% (code 22) | -0.27 / +0.35 / +0.85% (code 4) | trim |
| 1 the same on 10 mismatch samples (f0_trimmed_mm, project row) | +-4% | -1.16 to +1.71% | -1.71 to +1.52% | -2.01 to +2.06% | trim |
| 2 f0 at -40 C, 27 C code kept (f0_cold), worst supply | +-12% | +6.75% | +8.87% | +6.69% | trim |
| 2 the same on 10 samples (f0_cold_mm) | +-12% | +8.82% | +8.61% | +8.18% | trim |
| 2 f0 at 85 C, 27 C code kept (f0_hot), worst supply | +-12% | -3.74% | -2.46% | -2.90% | trim |
| 2 the same on 10 samples (f0_hot_mm) | +-12% | -3.74% | -4.14% | -3.94% | trim |
| 1 f0 with a 200 mVpp 48 MHz square on the rail, inside 1.62-1.98 V, 27 C, trimmed code (rail_noise_f0, _ss, _ff, project rows) | +-4% | -1.00% (code 12) | -1.98 / -0.01% (codes 21 / 22) | +0.07% (code 4) | rail_noise |
| 2 the same at -40 C (ss_cold) and 85 C (ff_hot) (rail_noise_f0_cold, _hot) | +-12% | | +4.05 / +6.19% | -2.56% | rail_noise |
| 3 supply rejection at 100 kHz (psrr), worst of 10 samples | >= 40 dB | 79.6 dB | 74.7 dB | 82.4 dB | psrr |
| 3 the same, source CM held still, 1-100 kHz (psrr_low_held, project row) | >= 40 dB | 81.5 dB | 75.2 dB | 83.6 dB | psrr |
| 4 HD3, 200 mVpp diff, 100 kHz, code 12 (hd3; project row hd3_linear <= -80 dBc) | <= -40 dBc | -92.8 dBc | -84.3 dBc (code 31: -103.7) | -102.3 dBc | hd3 |
| 4 HD3, 1 Vpp diff, 100 kHz, code 12 (hd3_1vpp, project row) | <= -50 dBc | -64.4 dBc | -56.3 dBc | -74.2 dBc | hd3 |
| 5 output noise 10 kHz-2 MHz, code 12 (noise) | <= 200 uVrms | 119.4 | 102.1 | 131.4 | noise |
| 6 settled after a 10 us ramp: bias current, vcm, both output CMs, code 12 (startup) | <= 20 us | 12.2 us | 17.3 us | 8.5 us | startup |
| 6 CMFB loop 1 phase margin, codes 12 / 0 / 31 | >= 45 deg | 76.1 / 76.9 / 74.8 | 77.6 / 78.4 / 76.5 | 74.0 / 75.0 / 72.5 | cmfb |
| 6 CMFB loop 2 phase margin, codes 12 / 0 / 31 | >= 45 deg | 64.6 / 66.0 / 62.8 | 66.6 / 67.9 / 65.0 | 62.1 / 63.6 / 60.0 | cmfb |
| 7 supply current (idd) | <= 100 uA | 63.6 uA | | | idd |
| function_tt, -3 dB at nominal code 12 | 950-1050 kHz | 995.6 kHz | | | ac |
| function_q, pole Q (fit) | 0.66-0.76 | 0.705 | 0.693 | 0.719 | ac |
| q with 0.8 / 1.2 pF ADC load (project row) | 0.66-0.76 | 0.689 / 0.720 | 0.679 / 0.706 | 0.702 / 0.735 | ac |
| f0 move, source CM 25 mV off vcm (cm_window, project row) | +-0.5% | -0.17% | -0.28% | -0.10% | cm_window |
| saturation margins, top code (margins_r5 at ss_cold -40 / 85 C; margins_fast_hot_lv at ff_hot, 1.62 V) | >= 60 mV | | 127.1 / 121.4 mV | 142.9 mV | margins |
| supply current, en low (idd_pd; idd_pd_hot at ff_hot; project rows) | 0.1 / 0.1 / 2 uA | 0.0020 uA | 0.0009 uA | 0.18 uA | power_down |
| each input pin, en low, source at vss / mid-rail / supply (iin_pd, iin_pd_hot) | 10 / 10 / 100 nA | 41 pA | 51 pA | 27 pA | power_down |
| settled after en rises from 40 us low, code 12 (en_start) | <= 20 us | 12.5 us | 16.3 us | 9.9 us | restart |
| settled after a supply dip, the review's worst, code 12 (dip_recovery_*: ss_cold 0 V, tt 0.3 V, ff_hot 1.2 V, 20 us; ff_hot 1.2 V 5 us after en rises) | <= 20 us | 9.1 us | 16.2 us | 6.7 / 7.6 us | restart |
| settled after a 1 ms supply ramp, code 12 (ramp_start) | <= 20 us | 0.8 us | 2.3 us | 0 us | restart |
| model_f0, the model's -3 dB frequency against the transistors' (model, code 12) | +-2% | +0.19% (model 997.5 kHz, transistors 995.6 kHz; Q 0.706 / 0.705; noise 119.5 / 119.4 uVrms) | | | model |
| S f0 after the stepped-tone trim on the model, 100 seeded spread samples (stretch) | +-2% | -1.28% | | | model |

The drawn blocks' own configurations (same CI run): bias_core 108 x 151 um, trim_array 134 x
91 um, mirror_tree 95 x 281 um, each DRC 0 (KLayout and Magic), LVS match and its block rows met
at the three corners (bias current 2.25-4.25 uA and the block's en-low current; trim steps
<= 5.25%; tree ratios within 10% and the tree's en-low current). Planted faults, each caught:
1 (start-up leg cut, schematic and layout alike) fails row startup; 2 (the OTA's tail mirror
ratio slipped, 1 instead of 2) fails rows function_tt and model_f0; 3 (a trim unit drawn short)
fails trim_array's lvs; 4 (en's re-arm of the vcm release cut, schematic and layout alike)
fails row en_start (docs/review.md).

Not rows, recorded elsewhere, all run on this design (extracted core; make targets, not in
CI): the supply-dip grid (`make dips`; docs/power_down.md: 28 of 30 dips within 20 us, two
listed in pending), an AC-coupled source (`make ac-coupled`, docs/power_down.md), the
rail-noise sweep over the square's frequency (docs/rail_noise.md), the four crossings (`make
crossings`, docs/crossings.md: every row met; f0 after trim -2.72 to +2.36% with 10 samples
each), 20-sample mismatch runs at tt and ss_cold (`make mc`, docs/mc.md: two start-up samples at ss_cold
miss 20 us, pending startup_mismatch), f0 against the
source CM's offset over +-50 mV (`make cm-curve`, docs/cm_window.md), the stepped tone against
the AC sweep (`make stepped-tone`, docs/stepped_tone.md: -0.22 / -0.38%), input overload
recovery (`make overload`, docs/overload.md; at ss_cold the 1 V step walks integrator 1's CM,
failures 76) and the model at ss_cold and ff_hot (`signoff sim signoff/redbiq.toml model`:
-0.00 / +0.43%). Older analyses inside those documents that were not repeated are marked
"earlier design" where they stand.

Datasheet curves (make plots, extracted core; runs and figures in docs/curves.md):
![response](docs/img/ac_response.png) ![f0 against code](docs/img/f0_code.png)
![f0 after trim against temperature](docs/img/trim_temp.png) ![PSRR](docs/img/psrr.png)
![HD3 against level](docs/img/hd3_level.png) ![noise density](docs/img/noise_density.png)
![start-up](docs/img/startup.png) ![AC-coupled source](docs/img/ac_coupled.png)

Layouts (docs/layout_png.py): ![bias_core](docs/img/layout_bias_core.png)
![trim_array](docs/img/layout_trim_array.png) ![mirror_tree](docs/img/layout_mirror_tree.png)

## Commands

    make ac       # the main job: the whole filter's ac bench at tt (prints f0_khz and q)
    make test     # the Python package's tests (pytest)
    make sim BENCH=psrr CORNER=ss_cold   # one bench at one corner while designing
    make check    # what CI runs: netlists and layouts from source, tests, then signoff run
    make layout   # the drawn core: layout/CELL.tcl -> build/layout/CELL.gds (Magic, headless)
    make plots    # the datasheet's curves, docs/img/*.png, from their own runs (~45 min, PLOTJ=8: 15 min; docs/curves.md; not in CI)
    make stepped-tone  # the trim's stepped-tone back end once on transistors, tt and ss_cold (docs/stepped_tone.md)
    make overload    # input overload recovery, tt / ss_cold / ff_hot (docs/overload.md; review L5)
    make dips        # supply dips to 1.2-0 V for 2 and 20 us, three corners (docs/power_down.md; not in CI)
    make ac-coupled  # an AC-coupled source's CM for 5 ms after power-up, three corners (docs/power_down.md)
    make sim BENCH=model CORNER=tt   # the model against the transistors (redbiq/model.py)
    make crossings   # each block's shortest benches at the crossings (docs/crossings.md; not in CI)
    make cm-curve    # f0 and Q against the source CM's offset, -50..+50 mV, three corners (not in CI)
    make mc       # 20 fixed-seed mismatch samples at tt and ss_cold (docs/mc.md; not in CI)

`make check` is the project's test command; `.ci/run` installs what it uses and calls it.

The project needs **`signoff`**, the sign-off tool installed on this machine: it runs the
project's benches at every corner and judges each figure against the locked limits
(`signoff/redbiq.limits.toml`, an unedited copy of the specification's). Only a last line
of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means everything that failed is on the
pending list. Also needed: ngspice, xschem, the sky130A kit under $PDK_ROOT, Python 3.11
with numpy, scipy, pytest and matplotlib.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the six leaf cells: ota, cmfb, bias_core, trim_array, mirror_tree, pin_tie, drawn in xschem with wires in signal flow, the reasons for the sizes beside the devices (the source: no script writes them) |
| spice/ | hand-written levels above them: redbiq_core (with probe port pairs), redbiq (product top) |
| layout/ | one Magic Tcl script a drawn block (bias_core, trim_array, mirror_tree) with the kit's device generators; README (how, matching, traps) |
| benches/ | one plain ngspice deck a bench (fixture.inc: the supply, then fixture_io.inc: source, trim drive, ADC load; rail_noise.sp drives the rail itself) |
| benches/block/ | block benches, plain decks with no corner of their own: ota.sp and caps.sp (the model's; benches of signoff/redbiq.toml), the drawn blocks' rows (CELL_block.sp) and those of benches/blocks.toml (`signoff sim benches/blocks.toml BENCH --corner C --schematic`) |
| redbiq/ | Python package: bench post-processing (`redbiq.post`; docs/python.md), the trim procedure (`redbiq.trim`) and its stepped-tone back end (`redbiq.stepped`; docs/trim.md), the model (`redbiq.model`; docs/model.md), the ngspice runner (`redbiq.runner`: batch decks and the trim's sessions) |
| tests/ | pytest tests; tests/cases/ inputs the project wrote; tests/faults/ planted faults |
| signoff/ | redbiq.toml (the whole filter, kind models), bias_core.toml, trim_array.toml, mirror_tree.toml (the drawn blocks, kind analog), CELL.limits.toml (locked), pending (open items) |
| docs/ | datasheet.md (the integrator's datasheet), blocks/ (one page a leaf), trim.md (the trim procedure, its back ends and its run time), model.md, python.md (the package's modules), review.md, failures.md, crossings.md, mc.md, stepped_tone.md, overload.md, power_down.md, rail_noise.md, cm_window.md, curves.md, img/ (plots and layouts), plots.py (their generator), layout_png.py |
| doc/design_review.rst | cases from the second review of the plan |
