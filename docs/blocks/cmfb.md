# cmfb — continuous-time common-mode feedback for one integrator

Schematic: `xschem/cmfb.sch` (netlist `build/xschem/cmfb.spice`). Figures are **schematic**
simulation with junction areas and estimated wire loads.

*Retired decks.* `ota_<corner>.sp`, `cmfb_<corner>.sp`, `mirror_tree_<corner>.sp`, `mirror_tree_margins_*.sp` and `signal_path_<corner>.sp` were per-corner copies written by benches/block/gen/benches.py; they retired with their generator (the git history holds them). Figures quoted from them below are of the revision that ran them (schematic, ideal ib). The block benches now are plain decks with no corner of their own: benches/block/ota.sp and caps.sp (the model's, `signoff sim signoff/redbiq.toml ota_block --corner C`) and those in benches/blocks.toml.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | |
| op, on | in | the integrator's outputs (the OTA's op/on) |
| vcm | in | CM reference from `mirror_tree` |
| vbp | in | PMOS bias line (tails) |
| cm_drv | out | gate voltage for the OTA's steered sinks (port cmc); the loop closes only through the wire cm_drv -> cmc |

Sense: two PMOS pairs against vcm (M1|M2 on op, M3|M4 on on), each with its own tail from vbp and
its own n-well tied to its common source. The vcm-side drains (M2, M4) feed the diode MD, whose
gate is cm_drv; the op/on-side drains feed the dummy diode MDD so both drains of each pair sit at
the same voltage. Output CM up -> M2/M4 take more of their tails -> cm_drv up -> more sink current
in the OTA -> output CM down.

| devices | size (W/L um, fingers) | current (nominal) | why |
|---|---|---|---|
| MTA, MTB (tails) | pfet_01v8_lvt 32/4, nf=2 | Iu/2 each | half the vbp unit (64/4): L = 4 as every vbp device (`ota.md`, f0 against the supply) |
| M1-M4 (sense) | pfet_01v8_lvt 4/1 | Iu/4 | P1's density (16/1 at Iu): same Vsg, so the same tail headroom as the OTA's pairs |
| MD (cm_drv diode) | nfet_01v8 2.94/6 | Iu/2 | the OTA's steered sink (12/6, four 3 um fingers) is 4x: 2 Iu per side at balance, 0-4 Iu range. 2.94 and not 3.00 um: see "CM balance" |
| MDD (dummy diode) | nfet_01v8 2.94/6 | Iu/2 | equal drain voltages in each pair |
| CW* | 3-10 fF | | wire load estimates (cm_drv runs to both OTA sinks) |

Supply Iu = 3.1 uA at tt (budget 4 uA; 3.18 uA measured, deck `ota_tt.sp`). One cell serves both
loops: the C2 loop (half the load) has twice the crossover and still keeps more than 62 degrees,
so the loops do not need different sizes.

## CM balance

At balance each steered sink must carry what the fold node gets and the fixed sink does not
take: I(steered) = I(tail) + I(top source) - I(fixed sink), with the tail's two halves arriving
from pairs P and N. The CMFB delivers K I(MD) = K (MTA + MTB)/2 at zero sense error, K being the
steered-sink/diode ratio; any difference must come from the sense pairs, which needs an output CM
offset dV = 2 d / (gm/I) of the sense devices, d being the relative current error of the steered
sink and gm/I ~14 /V (P1's density), i.e. about 1.4 mV per percent.

The OTA tails run off 2 Iu by -5% to +10% over corners and codes (a plain vbp diode against
uncascoded tails, see `ota.md`); the CMFB tails, at the same Vsd, follow the same ratio. The
first cut steered 1 Iu (K = 2, fixed sink 2 Iu): its CMFB supply followed the tails' drift once
while the fold needed it twice, which left d = 3-11% and the outputs 3.8-16.4 mV above vcm
(table below). The steered sink now carries the two tail halves, 2 Iu (K = 4, fixed sink 1 Iu),
so the tails' drift cancels; what is left is the top source against the fixed sink, two 1 Iu
copies from vbp and vbn that drift together (within 0.3% at every corner here), and K's own
error. With equal finger widths (3 um) K came out 3.87-3.97 instead of 4: the sink sits at the
fold node's ~0.28 V against the diode's ~0.70 V (outputs +1.6 to +4.7 mV, scratch run of
`cmfb_<corner>.sp`). MD and MDD at 2.94 um, 2% narrower than a sink finger, centre it.

Output CM minus vcm, mV, both loops (decks `benches/block/cmfb_<corner>.sp`, schematic, ideal ib;
they print `cm1_offset_mv` and `cm2_offset_mv`). Before: the K = 2 cell (fixed sink 16/8, steered
sink 8/8, MD 4/8), same decks.

| corner | code | before loop 1 | before loop 2 | now loop 1 | now loop 2 |
|---|---|---|---|---|---|
| tt | 0 | +12.77 | +12.55 | +0.37 | +0.36 |
| tt | 12 | +9.97 | +9.80 | -0.42 | -0.41 |
| tt | 31 | +7.13 | +7.02 | -1.22 | -1.21 |
| ss_cold | 0 | +9.15 | +8.96 | -0.03 | -0.03 |
| ss_cold | 12 | +6.55 | +6.42 | -0.60 | -0.60 |
| ss_cold | 31 | +3.88 | +3.79 | -1.15 | -1.14 |
| ff_hot | 0 | +16.39 | +16.12 | +1.12 | +1.12 |
| ff_hot | 12 | +13.37 | +13.17 | +0.14 | +0.14 |
| ff_hot | 31 | +10.28 | +10.13 | -0.92 | -0.91 |

In the whole filter with the real bias core and trim array (ib 1.36-6.91 uA untrimmed; scratch
operating-point deck of `spice/redbiq.spice` with `benches/fixture.inc`, corner headers as signoff
writes them): -1.73 to +0.43 mV (ff_hot code 31 the lowest), against +5.8 to +14.3 mV before. A
10 us supply ramp from 0 V (same scratch deck, `tran ... uic`) settles to within 0.1 mV of those values by 40 us
at tt, ss_cold and ff_hot (code 12).

This is the systematic offset only. The mismatch sample tt_mm_seed2 (deck
`signal_path_tt_mm_seed2.sp`) puts loop 2's outputs 5.9 mV below vcm and loop 1's 0.3 mV: the
sense devices (4 um2 each) and the MD/sink pair now set the spread; no other seed was run.

## Loop figures (deck `benches/block/cmfb_<corner>.sp`, schematic)

Signal path as in `spice/redbiq_core.spice` (C1 9.73 pF per side; C2 3.63 pF MIM + 1 pF ADC per
side), mirror_tree with its vcm filter capacitor, ideal ib at codes 0, 12, 31 (3.1 uA x 20/32,
x1, x51/32); Tian/Middlebrook double injection in the cmK_drv -> cmK_ctl wire, one loop at a time.
T0 is the loop gain at 1 kHz.

| corner | code | loop 1 crossover kHz | loop 1 PM | loop 1 T0 dB | loop 2 crossover kHz | loop 2 PM | loop 2 T0 dB |
|---|---|---|---|---|---|---|---|
| tt | 0 | 467 | 77.4° | 53.4 | 915 | 66.7° | 41.3 |
| tt | 12 | 684 | 76.6° | 56.7 | 1333 | 65.4° | 41.8 |
| tt | 31 | 975 | 75.4° | 59.8 | 1881 | 63.7° | 41.9 |
| ss_cold | 0 | 462 | 78.4° | 53.2 | 931 | 68.0° | 40.0 |
| ss_cold | 12 | 692 | 77.5° | 56.7 | 1383 | 66.6° | 40.3 |
| ss_cold | 31 | 1001 | 76.5° | 60.0 | 1985 | 65.0° | 39.4 |
| ff_hot | 0 | 489 | 75.8° | 53.8 | 927 | 64.8° | 41.9 |
| ff_hot | 12 | 707 | 75.2° | 57.0 | 1336 | 63.7° | 42.5 |
| ff_hot | 31 | 997 | 74.0° | 60.0 | 1864 | 62.1° | 42.8 |

Requirement 55 degrees (architecture), limit 45 degrees: the smallest is 62.1° (loop 2, ff_hot,
code 31). The CM transconductance doubled with K, and so did the crossovers (K = 2 cell: 227-502 kHz
and 469-1038 kHz, 75.7-84.4°). The second pole is cm_drv's (gm of MD over the sinks' gate
capacitance): L = 6 sinks keep the gate area on cm_drv (2 x 72 + 18 um2) at the K = 2 cell's
(2 x 64 + 32 um2), which is what keeps the margin. tt_mm_seed2 (deck `signal_path_tt_mm_seed2.sp`,
nominal code): 76.6° and 65.9°.

Whole filter, real bias core and trim array, the cmfb bench of `signoff/redbiq.toml` (`signoff sim
signoff/redbiq.toml cmfb --corner C`, schematic; codes 12 / 0 / 31):

| corner | loop 1 PM | loop 1 crossover kHz | loop 2 PM | loop 2 crossover kHz |
|---|---|---|---|---|
| tt | 76.0° / 76.9° / 74.8° | 680 / 465 / 969 | 64.7° / 66.0° / 62.9° | 1312 / 903 / 1850 |
| ss_cold | 77.7° / 78.4° / 76.7° | 509 / 334 / 754 | 66.9° / 68.2° / 65.4° | 1015 / 670 / 1492 |
| ff_hot | 73.7° / 74.8° / 72.2° | 905 / 636 / 1251 | 61.8° / 63.3° / 59.8° | 1675 / 1188 / 2287 |

The smallest, 59.8°, is at ff_hot code 31, where the untrimmed ib is 6.9 uA (40% above the block
bench's top code) and the top-level netlist adds 50 fF of wire on each cm_drv.

vcm's supply gain passes to the output CM: 0.083 at 100 kHz against vcm's own 0.083 (tt, deck
`signal_path_tt.sp`; vcm filter capacitor in place).

## f0 against the source CM error (whole filter)

`signoff sim signoff/redbiq.toml ac --corner C --at cm_err=-0.05,-0.025,0,0.025,0.05` (the ac
bench with the source CM offset from the vcm pin by cm_err; real bias, nominal code, schematic).
f0 in kHz (change from cm_err = 0), then Q; before: the K = 2 cell.

| corner | | -50 mV | -25 mV | 0 | +25 mV | +50 mV |
|---|---|---|---|---|---|---|
| tt | before | 869.1 (-13.1%) | 956.5 (-4.3%) | 999.6 | 994.7 (-0.5%) | 943.2 (-5.6%) |
| tt | now | 908.5 (-9.3%) | 977.7 (-2.4%) | 1001.7 | 977.0 (-2.5%) | 907.1 (-9.4%) |
| tt | now, Q | 0.677 | 0.701 | 0.709 | 0.698 | 0.672 |
| ss_cold | before | 580.2 (-21.0%) | 683.3 (-6.9%) | 734.2 | 724.3 (-1.3%) | 655.6 (-10.7%) |
| ss_cold | now | 619.3 (-15.9%) | 706.5 (-4.1%) | 736.6 | 706.4 (-4.1%) | 619.5 (-15.9%) |
| ss_cold | now, Q | 0.644 | 0.685 | 0.697 | 0.682 | 0.639 |
| ff_hot | before | 1235.4 (-8.6%) | 1313.0 (-2.8%) | 1351.3 | 1349.5 (-0.1%) | 1307.3 (-3.3%) |
| ff_hot | now | 1274.4 (-5.8%) | 1334.4 (-1.4%) | 1353.2 | 1333.6 (-1.4%) | 1272.7 (-5.9%) |
| ff_hot | now, Q | 0.703 | 0.719 | 0.722 | 0.716 | 0.697 |

The curve is now centred: the worst change within the port's +-25 mV fell from 4.3 / 6.9 / 2.8%
to 2.5 / 4.1 / 1.4% (tt / ss_cold / ff_hot). What is left is symmetric and close to quadratic
(the +-50 mV change is 3.8-4.2x the +-25 mV change), i.e. the first integrator's pairs losing gm
as their two gates' DC levels part (source CM against output CM), not the CMFB offset. ss_cold
is the widest because the untrimmed ss_cold bias (2.17 uA at code 12) runs the pairs at the
lowest current. Narrowing it further is a matter of the input pairs, outside this cell.

## Not run

Large-signal CM steps (only the supply ramp above, scratch); loop PM with mismatch beyond tt
seed 2; the random CM offset over more than one seed; extracted layout.

## Revision 2: the reference is the source's CM (sensed on inp/inn)

The reference device of each pair (M2, M4, 4/1 on vcm) is split into two matched halves, M2A/M4A
on inp and M2B/M4B on inn; the output side (M1, M3) is split the same way, so all eight sense
devices are one 2/1 unit at Iu/8 (P1's density; 1-3 um is one model bin, 4 um another). Ports
now `vdd vss op on inp inn vbp cm_drv`. A differential input moves no tail (equal halves of one
pair), so no new path reaches the outputs: the stopband is unchanged (ac bench, above 30 MHz:
-61.1 / -55.4 / -55.1 dB at tt / ss_cold / ff_hot against -61.0 / -55.4 / -55.0 before on the
same extracted core), and the neutralising MIMs keep 3 x 3 um. Figures and the tie:
docs/cm_window.md. Loop figures (cmfb bench, codes 12 / 0 / 31): loop 1 76.1 / 76.9 / 74.8 deg
(tt), 77.6 / 78.4 / 76.5 (ss_cold), 74.0 / 75.0 / 72.5 (ff_hot); loop 2 64.6 / 66.0 / 62.8,
66.6 / 67.9 / 65.0, 62.1 / 63.6 / 60.0: unchanged within 0.3 deg.
Margins (code 31): ss_cold 111.8 mV (-40 C) and 110.2 mV (85 C), ff_hot at 1.62 V 140.5 mV
(before 141.0 / 146.7 / 168.9): the outputs now follow the source's +-25 mV; the least is the
floor state (-100 mV differential, source CM -25 mV), output CM 40 mV below vcm.
Open: HD3 rose (hd3 bench: -69.9 / -61.5 / -76.2 dBc at tt / ss_cold / ff_hot, -65.4 dBc at
ss_cold code 31; before -92.5 / -84.0 / -101.8, -100.7); still inside -40 dBc. Suspected: the
reference halves see the full input swing and their square term enters the CM loop at 2f, which
the pairs' mismatch-free imbalance turns into a third harmonic; not isolated (failures.md 54).

## Revision 2.1: each pair against its own input (design review H1)

The split reference above read the input's CM low by about vd^2/(8 Vov): two square-law halves
at cm +- vd/2 carry k vd^2/2 more than one device at cm, at DC and at 2f, and the CM loop put
that on every pair (failures.md 55). Now M2B's gate is on inp and M4A's on inn, nothing else
changed: pair A compares op with inp (M2A, M2B), pair B compares on with inn (M4A, M4B). A
differential signal gives op - inp = -(on - inn), so pair A's reference current moves by an odd
function of it and pair B's by the same function with the sign turned, and their sum on MD holds
still at any level. The CM (the average of the two pairs) is sensed as before.

hd3 bench, 100 kHz, `signoff sim signoff/redbiq.toml hd3 --corner C` (schematic cmfb, extracted
core), HD3 in dBc:

| corner | 200 mVpp, before | 200 mVpp, now | 1 Vpp, now (row hd3_1vpp) | code 31, 200 mVpp, now |
|---|---|---|---|---|
| tt | -69.9 | -92.8 | -64.4 | -108.2 |
| ss_cold | -61.5 | -84.3 | -56.3 | -103.7 |
| ff_hot | -76.2 | -102.3 | -74.2 | -122.0 |

Unchanged within the runs' resolution: cm_window -0.28% and psrr 70.8 dB, psrr_low_held 71.1
dB (10 samples) at ss_cold, loop margins 77.6 / 66.6 deg (ss_cold, code 12), 65.0 deg at code 31;
margins at code 31 (`signoff sim signoff/redbiq.toml margins --corner ss_cold,ff_hot`): 127.5 /
121.9 mV at ss_cold -40 / 85 C (was 111.8 / 110.2), 143.5 mV at ff_hot and 1.62 V (was 140.5). The HD3 curve against level beside the earlier sense: datasheet, curve 5.
