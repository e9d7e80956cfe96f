# bias_core — constant-gm bias core with start-up leg

Leaf cell, xschem: `xschem/bias_core.sch` (netlist `build/xschem/bias_core.spice` by
`make build/xschem/bias_core.spice`). Every figure on this page is **schematic** (xschem
netlist, junction areas from the kit symbols, no wire load), ngspice 45 with
`set ngbehavior=hsa` in the start-up file (as the kit's spinit; without it the same netlist
gives I(P1) 3.20 uA instead of 3.10 uA at tt).

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| pg | out | gate line of the replica P1; a pfet_01v8_lvt with source at vdd and gate on pg copies I(P1) by its size ratio |
| pc | out | PMOS cascode gate (vdd - 1.3 V) for trim_array's unit cascodes |
| su_leg | out | end of the start-up leg: all the current the leg injects leaves here |
| su_core | in | the core node the leg feeds (top of the NMOS cascode-gate stack); the product joins su_leg to su_core |

## Circuit

Beta multiplier on the OTA's input device. P1 (pfet_01v8_lvt W=16 L=1 nf=4, well to source)
is diode-connected from vdd; K = 4 separate instances of the same device (PK1-PK4, wells to
their common source nr) see the same gate through the res_high_po string R. An NMOS mirror
sinks I(P1) = 2 I(MN2), MN2 carrying the K branch plus the 90 nA cascode-gate feed. In the
weak/moderate-inversion region the operating point satisfies
Vsg(P1) - Vsg(PK) = I(PK) R, so gm(P1) = k / R with k = gm R ~ 4.0, independent of mobility
and threshold.

Supply rejection: the K branch is cascoded by PKC (gate pc), and the P1 sink by MN1C whose
gate is the top of a two-diode stack (MNE over MN2, fed by PE), so that MN1's drain sits at
MN2's Vds. Without these two cascodes I(P1) moved 6.7 % from 1.62 to 1.98 V (tt); with them
0.5-0.8 %.

Start-up leg (design review R1): acts at DC.
- PQ (pfet_01v8, source pg, gate su_core) conducts only while pg - su_core exceeds its
  threshold: about 1.6 V with the core off, -0.47 to +0.44 V when running (all corners).
- PM1-PM3 (three pfet_01v8_lvt W=0.42 L=20 in series, gate pg) copy ~I(P1)/2300 into the
  diode MND; MNM (4 x MND) pulls x low only once P1 itself conducts. (A first version gated
  MNM from the mirror node ng; the leg's own injection lifted ng and released the leg before
  P1 conducted; kept as a design failure.)
- x drives an inverter (PI/NI) whose output gates PS, a pfet_01v8 from vdd into su_leg:
  12-35 uA into the stack top while the core is off, Vsg = 0 once running.
- Zero current is therefore not an operating point: with the core off pg is near vdd and
  su_core near 0, PQ holds x high and PS injects. Once running, PS, PQ and PI sit at
  leakage, and the only standing sense current is the PM copy (0.03-0.06 % of I(P1)).

## Sizes

| device | type | W / L (um) | why |
|---|---|---|---|
| P1 | pfet_01v8_lvt | 16 / 1, nf=4 | the shared unit: OTA input device, replica; diode |
| PK1-PK4 | pfet_01v8_lvt | 16 / 1, nf=4 each | K = 4 separate instances for a common-centroid 1:4 array; wells at nr |
| R1-R4 | res_high_po | W=1, L=69.5 each, in series | R = 91.8 kohm at tt: I(P1) = 3.10 uA |
| PKC | pfet_01v8_lvt | 8 / 1 | K-branch cascode on pc; Vsd(PK) 0.5-0.8 V at any vdd |
| MN2 | nfet_01v8 | 8 / 4 | mirror diode, Vgs ~0.6 V for headroom under the stack |
| MN1A, MN1B | nfet_01v8 | 8 / 4 each | 2 x MN2 (separate instances): I(P1) = 2 I(MN2) keeps the cell inside 6 uA |
| MN1C | nfet_01v8 | 16 / 1 | P1-sink cascode, gate at su_core |
| PE | pfet_01v8_lvt | 2 / 4 | 90 nA feed of the stack; L=4 keeps its DIBL out of the mirror ratio |
| MNE | nfet_01v8 | 0.42 / 1 | stack top diode at MN1C's current density |
| MNC | nfet_01v8 | 2 / 4 | 0.3 uA sink for the pc diode |
| PCD | pfet_01v8 | 0.42 / 8 | pc diode in strong inversion: trim units keep Vsd 0.24-0.48 V |
| PQ | pfet_01v8 | 0.42 / 1 | off-detector, well at vdd |
| PM1-PM3 | pfet_01v8_lvt | 0.42 / 20 each, series | P1 sense copy ~I(P1)/2300 |
| MND / MNM | nfet_01v8 | 0.42 / 2, 0.42 / 0.5 | small gate area so the nA copy moves ym in ~1-2 us |
| PI / NI | pfet / nfet_01v8 | 0.42 / 1 | inverter, input at a rail in both states |
| PS | pfet_01v8 | 1 / 1 | the leg |

## Operating point — `benches/block/bias_core_op.sp` (schematic)

Committed deck at tt; ss_cold and ff_hot by swapping its `.lib`/`.temp`/`.param vdd` lines for
the sign-off corner headers (ss: -40 C, 1.62 V, res/cap high; ff: 85 C, 1.98 V, res/cap low).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I(P1), core current of the 1x replica (uA) | 3.098 | 2.253 | 4.160 |
| gm of P1 (uS) | 44.0 | 39.7 | 49.3 |
| R, bench copy of the string (kohm) | 91.8 | 100.5 | 81.8 |
| gm R | 4.04 | 3.98 | 4.03 |
| leg current once running, su_leg -> su_core (pA) | 0.51 | 0.21 | 1.20 |
| leg current / I(P1) (ppm) | 0.16 | 0.09 | 0.29 |
| sense branches once running, PM3 + PQ + PI (nA) | 1.16 | 0.63 | 2.09 |
| sense branches / I(P1) (ppm; limit 1000) | 374 | 278 | 503 |
| cell supply current (uA; budget 6 at tt) | 4.96 | 3.58 | 6.70 |
| pg (V) | 1.306 | 0.937 | 1.646 |
| pc (V) | 0.476 | 0.314 | 0.641 |
| su_core (V) | 1.294 | 1.409 | 1.205 |
| I(P1) change 1.62 -> 1.98 V at the corner's process and temperature (%) | +0.52 | +0.79 | +0.73 |

Same deck, tt process at 1.8 V: -40 C: I(P1) 2.69 uA, gm 45.6 uS, gm R 4.07; 85 C: 3.36 uA,
43.0 uS, gm R 4.07. gm(P1) follows 1/R: +3.7 % at -40 C, -2.4 % at 85 C.

## Start-up — `benches/block/bias_core_startup.sp`, `benches/block/bias_core_zerostart.sp` (schematic)

Loaded by its real neighbour: trim_array at code 12 (its 51 unit gates put ~830 um2 of gate on
pg), ib's node at 0.65 V. Core current read through a bench-side P1 copy (gate pg, drain held at v(pg));
leg current through the ammeter between su_leg and su_core. settle = last time the core current
is outside ±1 % of its end value, counted from t = 0 (ramp start); gear integration.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply 0 -> vdd in 10 us: settled at (us) | 10.3 | 13.0 | 8.2 |
| 10 us ramp: end value against the op (%) | 0.000 | 0.000 | 0.000 |
| 10 us ramp: leg at the end (pA) | 0.51 | 0.21 | 1.20 |
| supply 0 -> vdd in 1 ms: settled at (us) | 821 | 930 | 798 |
| held at zero (.ic), full supply from t = 0: settled at (us) | 3.1 | 9.3 | 2.2 |
| held at zero: leg peak (uA) | 23.1 | 12.8 | 34.6 |

On the 1 ms ramp the core is within 1 % of its final value from the moment the supply passes
~1.48 V (tt), 1.51 V (ss_cold), 1.58 V (ff_hot); it tracks the ramp before that.

The table is from the trim array of base 20 (51 units). The crossings, mismatch and cut-leg runs
below were made with the earlier array of base 15 (46 units of W=4.1, ~940 um2 of gate on pg),
whose load moved the settling times of the table by 0.1 us; they were not rerun.

Crossings (same three decks, scratch headers: ss and ff at -40 and 85 C with 1.62 and 1.98 V,
tt at -40 C 1.62 V and 85 C 1.98 V, ss with res/cap low at -40 C 1.62 V, ff with res/cap high
at 85 C 1.98 V): every case starts; 10 us ramp settled at 8.3-13.1 us (worst ss, -40 C,
1.62 V); held-at-zero settled at 2.0-9.4 us; leg once running 0.2-1.2 pA; sense branches at
most 601 ppm of I(P1) (ff, 85 C, res high); gm R 3.93-4.17.

Mismatch (tt_mm, seeds 2 and 6, scratch): 10 us ramp settled at 10.5 and 10.4 us.

With the leg cut (su_leg left open, scratch): the core held at zero stays at zero at tt and
ss_cold (8 pA and 0 after 20 us) and creeps up on leakage at ff_hot (6 nA after 20 us); on the
10 us ramp it does not start at tt or ss_cold within 40 us, but does start at ff_hot (12.3 us)
on subthreshold leakage of the lvt devices. A cut leg is therefore visible at tt and ss_cold,
not at ff_hot. Note that `.op` finds the running point even with the leg cut, at all three
corners: the leg only shows in transient.

## Mismatch of the core current (scratch, tt_mm seeds 2-9 through trim_array_mm.sp)

I(P1) spread over 8 seeds: sigma ~4 % (the P1/PK threshold mismatch over I(PK)R ~ 0.14 V).
It is removed by the 27 C trim with the rest of the R.C spread.

## Not run

Noise of the bias current, supply rejection in ac, supply steps and ripple, layout and
extraction, mismatch beyond 8 seeds, a full temperature sweep (only -40, 27, 85 C), and the
start-up with mirror_tree and the rest of the filter attached.
