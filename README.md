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
extraction ("extracted core"); ota and cmfb stay xschem schematics with kit devices, junction
areas and estimated wire loads. The repairs asked by the review of the first cut are answered
in [docs/review.md](docs/review.md). Open items are in [signoff/pending](signoff/pending).

## Block diagram

```
  vdd ─┬──────────────────────────────────────────────────────────────────────────┐
       │  bias_core ──pg,pc──> trim_array ──ib──> mirror_tree ──vbp vbpc vbn vbnc vcm
       │  (beta multiplier,     (20 + code units,  (cascoded mirrors; vcm = midpoint
       │   P1 replica of the     trim[4:0] pins)    of ceiling and floor replicas,
       │   OTA input device,                        filtered; a follower charges it
       │   res_high_po, start-up leg;               at start-up until a local
       │   pg: a diode of trim-unit copies)         detector lets go)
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
Q = sqrt(gm1 C2 / gm2 C1); gm1 = gm2 = 44.4 uS, C1 = 10 pF, C2 = 5 pF.

## Ports of `redbiq` (spice/redbiq.spice)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V rail shared with the CPU core; vss is the analog ground |
| inp, inn | in | differential input, 200 mVpp differential full scale; source CM at vcm +- 25 mV |
| outp, outn | out | differential low-pass output into the ADC input (1 pF per side, continuous) |
| vcm | out | the filter's CM reference for the source in front (no DC load) |
| trim0..trim4 | in | static 1.8 V CMOS trim code, trim4 the MSB |

**Nominal trim code: 12** (01100): it centres f0 at the typical corner (ac bench at tt:
f0 1001.7 kHz in the CI run, schematic). The production trim procedure (`python3 -m redbiq.trim`) finds
each part's code at 27 C.

## Results

Every figure below is **schematic** (xschem netlists of the leaf cells with kit devices,
junction areas and estimated wire loads; nothing is drawn or extracted yet), from the CI run
`signoff run signoff/redbiq.toml` in `.ci/run` on a clean clone (SIGNOFF OPEN: the only open
item is row model_f0, whose model is not built yet). Trim rows run at 27 C at each process
corner and each supply; the worst of the three supplies is shown. psrr is the worst of 10
fixed-seed mismatch samples.

| row | limit | tt | ss_cold (ss, 1.62 V, -40 C, R C high) | ff_hot (ff, 1.98 V, 85 C, R C low) | bench |
|---|---|---|---|---|---|
| 1 f0 after trim (f0_trimmed), at 1.80 / 1.62 / 1.98 V | +-4% | +0.17 / +1.13 / -1.04% (codes 12, 13, 11) | -0.31 / +0.03 / -0.84% (codes 23, 24, 22) | +1.67 / +0.21 / -0.49% (codes 3, 3, 2) | trim |
| 2 f0 at -40 C, 27 C code kept (f0_cold), worst supply | +-12% | -2.62% | -3.04% | -2.07% | trim |
| 2 f0 at 85 C, 27 C code kept (f0_hot), worst supply | +-12% | +3.71% | +2.80% | +4.59% | trim |
| 3 supply rejection at 100 kHz (psrr), worst of 10 samples | >= 40 dB | 54.2 dB | 51.0 dB | 55.7 dB | psrr |
| 4 HD3, 200 mVpp diff, 100 kHz (hd3) | <= -40 dBc | -93.0 dBc | -80.2 dBc (code 31: -95.4) | -105.9 dBc | hd3 |
| 5 output noise 10 kHz-2 MHz (noise) | <= 200 uVrms | 119.6 | 104.8 | 127.4 | noise |
| 6 bias settled after a 10 us ramp (startup) | <= 20 us | 0.26 us | 2.99 us | 0 us | startup |
| 6 CMFB loop 1 phase margin, codes 12 / 0 / 31 | >= 45 deg | 76.0 / 76.9 / 74.8 | 77.7 / 78.5 / 76.7 | 73.7 / 74.8 / 72.2 | cmfb |
| 6 CMFB loop 2 phase margin, codes 12 / 0 / 31 | >= 45 deg | 64.7 / 66.0 / 62.9 | 66.9 / 68.2 / 65.4 | 61.8 / 63.4 / 59.8 | cmfb |
| 7 supply current (idd) | <= 100 uA | 62.6 uA | (not a row: 41.6) | (not a row: 90.0) | idd |
| function_tt, -3 dB at nominal code 12 | 950-1050 kHz | 1001.7 kHz | (untrimmed 736.6) | (untrimmed 1353.2) | ac |
| function_q, pole Q (fit) | 0.66-0.76 | 0.709 | 0.697 | 0.722 | ac |
| q with 0.8 / 1.2 pF ADC load (project row) | 0.66-0.76 | 0.694 / 0.724 | 0.684 / 0.711 | 0.705 / 0.739 | ac |
| model_f0, model vs transistors | +-2% | not built yet | | | model |
| S f0 after trim on the model (stretch) | +-2% | not built yet | | | model |

The supply currents at ss_cold and ff_hot are the ac bench's operating-point figure
(idd_op_ua) in the same CI run; the idd row itself is at tt only. With the source CM off vcm
by +-25 mV (the port's tolerance) f0 moves by -2.4% (tt), -4.1% (ss_cold), -1.4% (ff_hot)
(`make cm-curve`, schematic); no row binds this, and it stands open in signoff/pending.

Datasheet curves (make plots; ac, noise and startup benches at tt, schematic):
![response](docs/img/ac_response.png) ![noise density](docs/img/noise_density.png)
![start-up](docs/img/startup.png)

## Commands

    make ac       # the main job: the whole filter's ac bench at tt (prints f0_khz and q)
    make test     # the Python package's tests (pytest)
    make sim BENCH=psrr CORNER=ss_cold   # one bench at one corner while designing
    make check    # what CI runs: netlists and layouts from source, tests, then signoff run
    make layout   # the drawn core: layout/CELL.tcl -> build/layout/CELL.gds (Magic, headless)
    make plots    # the datasheet's plots, docs/img/*.png
    make schematics  # rewrite xschem/*.sch from their generators in xschem/gen/
    make crossings   # each block's shortest benches at the crossings (docs/crossings.md; not in CI)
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
| xschem/ | the five leaf cells: ota, cmfb, bias_core, trim_array, mirror_tree (generated by xschem/gen/CELL.py, `make schematics`; tests/test_generated.py holds them equal) |
| spice/ | hand-written levels above them: redbiq_core (with probe port pairs), redbiq (product top) |
| layout/ | one Magic Tcl script a drawn block (bias_core, trim_array, mirror_tree) with the kit's device generators; README (how, matching, traps) |
| benches/ | one plain ngspice deck a bench (fixture.inc: supply, source, trim drive, ADC load) |
| benches/block/ | block benches used while designing each leaf (plain ngspice, run from the root; those marked so are generated by benches/block/gen/benches.py) |
| redbiq/ | Python package: bench post-processing (`redbiq.post`), the trim procedure (`redbiq.trim`) |
| tests/ | pytest tests; tests/cases/ inputs the project wrote; tests/faults/ planted faults |
| signoff/ | redbiq.toml (the whole filter, kind models), bias_core.toml, trim_array.toml, mirror_tree.toml (the drawn blocks, kind analog), CELL.limits.toml (locked), pending (open items) |
| docs/ | blocks/ (one datasheet a leaf), review.md, failures.md, crossings.md, mc.md, img/ (plots and layouts), plots.py, layout_png.py |
| doc/design_review.rst | cases from the second review of the plan |
