# bias_core — constant-gm bias core, same-L copy to the trim units, start-up leg

Leaf cell, xschem: `xschem/bias_core.sch` (drawn with wires, the notes on sizes beside the
devices; netlist `build/xschem/bias_core.spice` by `make build/xschem/bias_core.spice`). Every figure on this
page is **schematic** (xschem netlist, junction areas from the kit symbols, no wire load),
ngspice 45 with `set ngbehavior=hsa` in the start-up file (as the kit's spinit). Commands are
run from the project root; `build/bias/...` names the run folder that holds each figure.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| pg | out | gate line of the trim units: the gate of a diode of 16 trim-unit copies (pfet_01v8_lvt W=3.245 L=5) each at I(P1)/32; a unit on pg with its source at vdd and Vsd = Vsg copies I(P1)/32 |
| pc | out | std-Vt PMOS cascode gate for trim_array's unit cascodes: pg - Vsg(cascode) from a replica |
| su_leg | out | end of the start-up leg: all the current the leg injects leaves here |
| su_core | in | the core node the leg feeds (top of the NMOS cascode-gate stack); the product joins su_leg to su_core |

The ports are those of the first cut; pg now carries the trim units' own diode (L=5) instead
of P1's gate (L=1). Nothing else uses pg.

## Circuit

Beta multiplier on the OTA's input device. P1 (pfet_01v8_lvt W=16 L=1 nf=4, well to source) is
diode-connected from vdd on the internal line pp; K = 8 separate instances of the same device
(PK1-PK8, wells to their common source nr) see pp through the res_high_po string R
(4 x W=1 L=219.6, ~287 kohm at tt; 225 gave 975 kHz at code 12 on the extracted core, whose drawn stripes add a head each). An NMOS mirror of like units (nfet_01v8 W=8 L=16: MN2 the
diode, MN1A-D the P1 sink) sets I(P1) = 4 I(PK); the density ratio P1 : PK is 32 (the first
cut: K = 4, 1:2, ratio 8). Vsg(P1) - Vsg(PK) = I(PK) R, so gm(P1) = k/R with k = gm R = 12.9
(R the whole string; tt).

Same-L copy (design review F6): MNT1-MNT2, two more MN units, carry I(P1)/2 (ratio 2:4 of
like devices) through the cascode MNTC into the pg diode UD1-UD16, 16 separate copies of the
trim unit, each at Iu = I(P1)/32. trim_array's 32 units at code 12 copy them 2:1. Every ratio
from P1 to ib is now between devices of one L, one type and one well: P1 -> MN1 (series, no
ratio), MN1 : MNT (L=16), UD : trim unit (L=5). pc is made by a replica (UR1-UR2, two more unit
copies as a diode at ~2 Iu, above CR, a copy of the trim cascode as a diode) so that the trim
units sit at Vsd = Vsg(unit), the pg diode's own Vsd. At ss_cold, 1.62 V, the std-Vt
cascode's Vsg (~1.0 V) exceeds pg and pc bottoms out near 0 V; the units then sit at 0.62 V
against the diode's 0.69 V (ib/I(P1) 0.988 there).

Cascode gates: the K branch is cascoded by PKC (lvt W=8 L=1), gate pk from two lvt diodes fed
~I(PK)/4 by MNK: PKD2 at PKC's current density (W/L 2/1) tracks PKC's Vsg, PKD1 (0.42/2) sets
Vsd(PK) = Vsg(PKD1) - I(PK)R (design review F4: PKC's gate came from the std-Vt pc diode and
PKC was in triode at ff, 85 C, 1.62 V). The P1 sink is cascoded by MNPC (W=16 L=1) whose gate is
the top of a two-diode stack (MNE over MN2, fed ~90 nA by PE), so MN1's drain sits at MN2's Vds;
MNTC does the same for MNT.

Start-up leg (design review R1, F5): acts at DC.
- PQ (pfet_01v8, source pp, gate su_core) conducts only while pp - su_core exceeds its
  threshold, i.e. with the core off.
- PMS (pfet_01v8_lvt W=0.42 L=4, gate pp) copies ~I(P1)/200 (12 nA at ss_cold, 22 nA at tt,
  37 nA at ff_hot) into the diode MND; MNM (4 x MND) pulls x low once P1 conducts. The first
  cut's copy was 0.6-1.8 nA (three W=0.42 L=20 in series): 30 fF on ym and x held the leg on
  for 16 us at ss_cold.
- x drives an inverter (PI/NI) whose output gates PS, a pfet_01v8 from vdd into su_leg.
- Zero current is not an operating point: with the core off pp is near vdd and su_core near 0,
  PQ holds x high and PS injects. Once running, PS, PQ and PI sit at leakage; the standing
  sense current is PMS's copy (0.5-0.9 % of I(P1), in the cell's supply, not in the leg).

## Sizes

| device | type | W / L (um) | why |
|---|---|---|---|
| P1 | pfet_01v8_lvt | 16 / 1, nf=4 | the shared unit: OTA input device, replica; diode on pp |
| PK1-PK8 | pfet_01v8_lvt | 16 / 1, nf=4 each | K = 8 separate instances; wells at nr; with the 1:4 mirror the density ratio 32 raises I(PK)R, so the P1-PK threshold mismatch moves I(P1) less |
| R1-R4 | res_high_po | W=1, L=219.6 each, in series (drawn as 16 stripes of 54.9 um) | ~287 kohm at tt: f0 at code 12 997 kHz on the extracted core (ac bench, build/me/rc_ac) |
| MN2, MN1A-D, MNT1-2 | nfet_01v8 | 8 / 16 each | one unit at I(P1)/4: 128 um2 and W/L 0.5 (low gm/I) so MN2-MN1 mismatch, which passes into I(P1) whole, is 0.6 % |
| MNPC | nfet_01v8 | 16 / 1 | P1-sink cascode, gate su_core |
| MNTC | nfet_01v8 | 8 / 1 | copy cascode at MNPC's density |
| UD1-UD16 | pfet_01v8_lvt | 3.245 / 5 each | pg diode: trim-unit copies at Iu |
| UR1-UR2, CR | lvt 3.245 / 5; pfet_01v8 2 / 0.5 mult 2 | pc replica: pc = pg - Vsg(trim cascode) |
| MNC | nfet_01v8 | 2 / 16 | ~0.2 uA for the pc replica |
| PKC | pfet_01v8_lvt | 8 / 1 | K-branch cascode on pk |
| PKD1, PKD2 | pfet_01v8_lvt | 0.42 / 2, 2 / 1 | pk = vdd - Vsg(PKD1) - Vsg(PKD2); PKD2 at PKC's density |
| MNK | nfet_01v8 | 2 / 16 | ~I(PK)/4 for the pk stack |
| PE | pfet_01v8_lvt | 2 / 4 | 90 nA feed of the stack |
| MNE | nfet_01v8 | 0.42 / 1 | stack top diode |
| PQ | pfet_01v8 | 0.42 / 1 | off-detector, well at vdd |
| PMS | pfet_01v8_lvt | 0.42 / 4 | release copy, tens of nA |
| MND / MNM | nfet_01v8 | 0.42 / 2, 0.42 / 0.5 | release diode and its 4x copy |
| PI / NI | pfet / nfet_01v8 | 0.42 / 1 | inverter, input at a rail in both states |
| PS | pfet_01v8 | 1 / 1 | the leg |

## Operating point — `benches/block/bias_core_op.sp` (schematic)

Committed deck at tt; ss_cold and ff_hot by swapping its `.lib`/`.temp`/`.param vdd` lines for
a corner header (run folder build/bias/bcop_*.sp).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I(P1) (uA) | 3.099 | 2.453 | 3.943 |
| gm of P1 (uS) | 44.0 | 42.7 | 47.3 |
| R, bench copy of the string (kohm) | 293.9 | 321.5 | 261.7 |
| gm R | 12.94 | 13.72 | 12.38 |
| leg current once running (pA) | 0.47 | 0.18 | 1.17 |
| sense branches once running, PMS + PQ + PI (nA) | 22.2 | 12.3 | 36.8 |
| cell supply current (uA) | 5.76 | 4.44 | 7.37 |
| pg (V) | 1.306 | 0.933 | 1.653 |
| pc (V) | 0.368 | 0.007 | 0.866 |
| I(P1) change 1.62 -> 1.98 V (%) | +0.65 | +1.11 | +0.61 |

tt process at 1.8 V, -40 / 85 C: gm(P1) 47.6 / 42.4 uS (+8.0 / -3.7 % from 27 C; the first
cut: +3.7 / -2.4 %, gm R flat at 4.07). The new core's k = gm R rises 5 % at -40 C.

## Bias chain ratios — `benches/block/bias_ratio.sp` (schematic, whole filter, code 12)

`ngspice -b benches/block/bias_ratio.sp` (tt); ss_cold and ff_hot with the header line swapped
(build/bias/ratio_before_*.sp on the first cut, build/bias/ratio_after_*.sp).


| ratio | before tt / ss_cold / ff_hot | after tt / ss_cold / ff_hot |
|---|---|---|
| ib / I(P1) | 1.000 / 0.964 / 1.043 | 0.999 / 0.988 / 0.998 |
| vbp diode / ib (mirror_tree) | 0.509 / 0.500 / 0.512 | 0.509 / 0.500 / 0.513 |
| tail / vbp diode (mirror_tree, ota) | 4.031 / 3.847 / 4.131 | 4.031 / 3.843 / 4.144 |
| OTA input device / I(P1) | 1.025 / 0.927 / 1.104 | 1.024 / 0.949 / 1.061 |

What is left is in mirror_tree and ota: the tails (L=2, uncascoded, Vsd set by vcm) against the
vbp diode (Vsd = Vsg).

## Saturation margins — `benches/block/bias_margins.sp` (schematic)

`margin_<device>_v` = |Vds| - |Vdsat| (V), worst instance of each group, trim_array at code 31
into the real mirror_tree; `ngspice -b benches/block/bias_margins.sp` (tt), other columns with a
corner header and `.param vrun` swapped in (build/bias/margins_*.sp). Print names: margin_pkc_v, margin_pk_v, margin_mnpc_v, margin_mn1_v,
margin_mnt_v, margin_mntc_v, margin_ud_v, margin_mnk_v, margin_tu_v, margin_tcas_v.

| margin (V) | tt | ss_cold | ff_hot | ff, 85 C, 1.62 V | ss, -40 C, 1.98 V |
|---|---|---|---|---|---|
| pkc | 0.532 | 0.162 | 0.863 | 0.510 | 0.512 |
| pk | 0.323 | 0.527 | 0.144 | 0.136 | 0.538 |
| mnpc | 0.616 | 0.210 | 0.980 | 0.623 | 0.566 |
| mn1 | 0.517 | 0.595 | 0.449 | 0.447 | 0.599 |
| mnt | 0.517 | 0.594 | 0.449 | 0.447 | 0.598 |
| mntc | 0.616 | 0.211 | 0.983 | 0.626 | 0.566 |
| ud | 0.406 | 0.625 | 0.212 | 0.212 | 0.625 |
| mnk | 0.671 | 0.142 | 1.143 | 0.787 | 0.497 |
| tu | 0.381 | 0.433 | 0.196 | 0.193 | 0.594 |
| tcas | 0.544 | 0.329 | 0.875 | 0.519 | 0.526 |

First cut at ff, 85 C, 1.62 V: PKC Vsd 96 mV against Vdsat 144 mV (design review F4).

## Mismatch (tt, 20 fixed seeds)

f0 at code 12, `signoff sim signoff/redbiq.toml ac --corner tt --samples 20 --schematic`:
sigma 68 kHz (6.8 %, 864-1140 kHz) before (build/bias/ac_mm_before), **27.2 kHz (2.7 %,
980-1078 kHz)** after (build/bias/ac_mm_after).

Contributors, from `bias_ratio.sp` with MC_MM_SWITCH=1 and `.option seed=1..20` (own draws,
not the ac bench's samples), regression of each stage's log-current on the threshold
differences of its pairs (build/bias/mm/analyse.py on dgb_* and dga_*):

| stage / pair | before sigma (%) | share of var(ln I_in) | after sigma (%) | share |
|---|---|---|---|---|
| I(P1): P1 against PK | 3.57 | 20 % | 2.86 | 84 % |
| I(P1): MN2 against MN1 | 2.50 | 10 % | 0.62 | 4 % |
| ib/I(P1): P1 (L=1) against the 32 units | 5.02 (the stage) | 39 % | - | - |
| ib/I(P1): MNT against MN1 | - | - | 0.36 | 1 % |
| ib/I(P1): pg diode UD against the units | - | - | 1.02 | 11 % |
| I_in/ib: MS0 against MS2 (mirror_tree) | 0.85 | 1 % | 0.72 | 5 % |
| I_in/ib: MP2 against the tails (mirror_tree, ota) | 2.45 | 9 % | 2.11 | 45 % |
| OTA input current, total | 8.01 | | 3.12 | |

(Shares are of 20 draws and add to more than 100 % where stages correlate by chance.)

## Start-up — whole filter, `signoff sim signoff/redbiq.toml startup --corner C --schematic`

settle_ib_us (the trimmed bias current; settle_us also covers vcm and the outputs' CM, which
mirror_tree owns). "+30 fF": 30 fF from each of the release nodes ym and x to vss added to a
scratch copy of the netlist (build/bias/copies/*), never the product.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| before | 0.26 | 2.99 | 0 |
| before, +30 fF | 0 | 16.1 | 0 |
| after | 0.94 | 1.46 | 0.83 |
| after, +30 fF | 1.03 | 3.67 | 0.66 |

After: settle_us 3.87 / 5.29 / 2.95 us, leg at the end 0.47 / 0.18 / 1.17 pA (< 0.1 % of the
core by 6 orders). Planted fault 1 (tests/faults/startup_leg_cut.patch, PS's gate on vdd) in
build/bias/faultcopy: settle_us = 30 (the whole run) at tt and ss_cold.

Block benches: `bias_core_startup.sp` (10 us ramp) settles at 11.0 us (tt), 11.8 us (ss_cold)
from t = 0; `bias_core_zerostart.sp` and the crossings were not rerun on this revision.

## Not run

Noise of the bias current, supply rejection in ac, layout and extraction, mismatch beyond
20 seeds, the forced-zero and 1 ms start-up runs and the start-up crossings on this revision.
