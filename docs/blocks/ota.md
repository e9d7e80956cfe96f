# ota — fully differential folded-cascode OTA with error-fed input pairs

Schematic: `xschem/ota.sch` (netlist `build/xschem/ota.spice`, `make netlists`).
Every figure below is **schematic** simulation (kit device models, junction areas, estimated
wire loads as capacitors marked "wire load estimate"); nothing here is extracted layout.

*Retired decks.* `ota_<corner>.sp`, `cmfb_<corner>.sp`, `mirror_tree_<corner>.sp`, `mirror_tree_margins_*.sp` and `signal_path_<corner>.sp` were per-corner copies written by benches/block/gen/benches.py; they retired with their generator (the git history holds them). Figures quoted from them below are of the revision that ran them (schematic, ideal ib). The block benches now are plain decks with no corner of their own: benches/block/ota.sp and caps.sp (the model's, `signoff sim signoff/redbiq.toml ota_block --corner C`) and those in benches/blocks.toml.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| ap, bp | in | pair P: compares ap (the + input) with bp (the + half of the output it subtracts) |
| an, bn | in | pair N: compares an with bn |
| op, on | out | differential current outputs into grounded integrating capacitors |
| vbp, vbpc, vbn, vbnc | in | bias lines from `mirror_tree` |
| cmc | in | gate of the CMFB-steered sinks; driven by `cmfb`'s cm_drv (joined in the product top) |

Small-signal law (gm = gm of one input device): i(op) = +gm/2 ((ap - bp) - (an - bn)), i(on) = -i(op).
With ap = inp, bp = outp, an = inn, bn = outn on a grounded C per side the cell integrates the
error (vin - vout); each pair sees only the loop error (about ±7 mV at 100 kHz in the filter),
which is the design's linearity without source degeneration.

## Circuit and sizes (Iu = ib = 3.1 uA at the nominal trim code)

| devices | size (W/L um, fingers) | current | why |
|---|---|---|---|
| MPA MPB (pair P), MNA MNB (pair N) | pfet_01v8_lvt 16/1, nf=4, four instances | Iu each | the bias core's replica unit P1 at the same density: gm = k/R. Wells on each pair's common source (no body effect, lower CM window floor) |
| MTP, MTN (tails, one per pair) | pfet_01v8_lvt 128/4, nf=8 | 2 Iu | 2x the vbp unit (64/4). Vdsat ~0.10 V: 0.15 V of headroom is enough; not cascoded, so L = 4 (not 2) for supply rejection, below |
| MSFP, MSFN (fixed sinks, vbn) | nfet_01v8 8/8, nf=2 | Iu | W/L = 1 puts Vdsat at ~0.15 V: low gm, so low thermal noise (the sinks dominate the noise); 64 um2 for flicker; 2x the tree's vbn unit (4/8) |
| MSCP, MSCN (steered sinks, cmc) | nfet_01v8 12/6, nf=4 | 2 Iu nominal, 0-4 Iu range | 4x the cmfb diode (2.94/6): the steered share is the two tail halves, so the tails' drift from 2 Iu cancels in the CM balance (`cmfb.md`, "CM balance"). Same density as the fixed sink (Vdsat 0.15 V); L = 6 and not 8 keeps the gate area on cm_drv, the CM loops' second pole, at the earlier 1 Iu sink's |
| MNCP, MNCN (NMOS cascodes, vbnc) | nfet_01v8 8/1, nf=2 | Iu | weak inversion, gm ~60 uS. The fold node sits at ~0.28 V so the sinks (L = 8 and 6) are well into saturation (at 0.17-0.22 V their Cgd was 53 fF and fp fell to 66 MHz) |
| MPCP, MPCN (PMOS cascodes, vbpc) | pfet_01v8_lvt 8/1, nf=2 | Iu | >0.3 V to spare above the output at 1.62 V |
| MPTP, MPTN (top sources, vbp) | pfet_01v8_lvt 64/4, nf=4 | Iu | the vbp unit; Vsd ~0.24 V set by the tree's replica. Every vbp device has L = 4 |
| CW* | 2-5 fF | — | wire load estimates on sp, sn, fold, top and output nodes |

All PMOS are the low-Vt device: pfet_01v8's |Vt| is ~1.0 V, which leaves no headroom at 1.62 V.
Supply: 6 Iu = 18.7 uA at tt (budget 19 uA).

Operating point, tt, nominal code, the second OTA in the signal path with its CMFB (scratch
operating point of `benches/block/cmfb_tt.sp`, schematic): tail 6.35 uA (2.5% above 2 Iu); inputs
3.18 uA each, gm 44.5 uS; fixed sink 3.02 uA, steered sink 6.35 uA (Vds 0.278 V, Vdsat 0.153 V);
top source 3.02 uA; common source 1.20 V; fold node 0.279 V; cm_drv 0.700 V; output CM 0.4 mV
below vcm (0.716 V). The earlier cut (fixed sink 16/8 at 2 Iu, steered 8/8 at 1 Iu) had the
output CM 10 mV above vcm here and 2.95-3.40 uA in the fed-back pair's devices.

## f0 against the supply at a fixed code (review of the first cut, F2)

The part keeps its 27 C, 1.80 V code on 1.62-1.98 V, so f0's movement at a fixed code comes on
top of half a trim step. Cause, from an operating-point deck of the whole filter
(`build/supply/sup.sp`, a scratch copy of the supply deck; schematic): the uncascoded tails'
Vsd follows vdd by ~0.56 (vcm takes 0.44) while the vbp diode sits at Vsd = Vsg, and the tree's
vbp pull MS2 had its drain on vbp, which follows vdd one to one. Fixes: every vbp-gated PMOS
at L = 4 and the same W/L (tails 128/4, top sources 64/4 here; CMFB tails 32/4; tree MP2-MP4
32/4), so every ratio on vbp stays between devices of equal L; MS2 cascoded by an ib-gated
device matched to one over the input diode (`mirror_tree.md`).

f0 (kHz) at code 12, whole filter, ac bench at 1.62 / 1.80 / 1.98 V (`signoff sim CONFIG ac
--corner C --schematic --at vdd=1.62,1.8,1.98`, runs build/supply/before/ac_C and
build/supply/after/ac_C, the same bias_core and trim_array in both):

| corner | before | change | now | change |
|---|---|---|---|---|
| tt | 989.8 / 1005.0 / 1018.2 | -1.51 / +1.31% | 982.8 / 989.8 / 995.5 | -0.71 / +0.58% |
| ss_cold (-40 C) | 814.4 / 840.3 / 857.9 | -3.08 / +2.09% | 823.9 / 839.9 / 847.8 | -1.91 / +0.94% |
| ff_hot (85 C) | 1235.7 / 1251.2 / 1265.1 | -1.24 / +1.11% | 1217.3 / 1224.8 / 1231.1 | -0.61 / +0.51% |

What is left (supply deck, now, change at 1.62 / 1.98 V against 1.80 V): at tt I(P1) -0.38 /
+0.27%, the tree's input current -0.40 / +0.28%, tail -1.02 / +0.86% (tail against the vbp
pull -0.59 / +0.55%: the L = 4 tails' own drain-voltage error), input gm -0.63 / +0.51%. At
ss_cold the bias chain moves most of it: I(P1) -0.74 / +0.36% and the trim array's output
-1.54 / +0.60%, against a tail of -2.40 / +1.40%. L = 6 gave -0.56 / +0.44% at tt (scratch
netlists) but nine times L = 2's vbp gate area, slewed by MS2's Iu/2, left vcm unsettled at
the end of the startup bench at ss_cold (30 us); at L = 4 settle_us is 6.4 / 9.6 us (tt /
ss_cold), 3.9 / 5.3 us before.

The vbp pull now copies the input diode exactly (MS2/MS0 0.5006 at tt, 0.5086 before), and
the tail over the tree's input current is 2.011 at tt (2.050 before), 2.053 at ff_hot (2.127),
1.946 at ss_cold (1.922): f0 at code 12 reads 989.8 kHz at tt (1005.0 before), 1224.8 at
ff_hot (1251.2), 839.9 at ss_cold (840.3). That ratio's spread over the corners (code 12, corner supplies) halved, 1.922-2.127 to
1.946-2.053 (F6). Block bench (`benches/block/ota_C.sp` on
these netlists): fp at code 0 58.9 MHz (tt), 49.7 MHz at ff_hot (51.1 before: the cascode
current fell with the pull's error; gm fell with it, so f0/fp holds), A0 +1.1 to +1.3 dB
(the longer top sources).

## The model's block bench (`benches/block/ota.sp`, extracted bias chain)

The OTA biased by the product's own chain (bias_core -> trim_array at the code -> mirror_tree,
the three drawn blocks' extraction; ota and cmfb schematic), the tree loaded by a second OTA
and both CMFBs as in the filter, outputs held at vcm. Runs of `signoff sim signoff/redbiq.toml
model --corner C` (the model bench runs this deck; build/me/model_C):

| corner | gm uS (code 0 / 12 / 31) | gm of MPA (device) uS | fp MHz | A0 dB | input noise nV/rtHz at 10k / 100k / 1M |
|---|---|---|---|---|---|
| tt | 28.83 / 42.73 / 61.79 | 44.08 | 102.6 | 66.0 | 142.7 / 87.4 / 76.4 |
| ss_cold | 26.37 / 40.21 / 59.76 | | 90.3 | 63.9 | 137.4 / 79.8 / 67.8 |
| ff_hot | 32.27 / 46.94 / 66.50 | | 115.0 | 67.1 | 144.7 / 90.9 / 80.5 |

The cell's gm is 3% below one input
device's (fold loss). The model reads gm at codes 0, 12 and 31 and puts log gm on a parabola in
log(20 + code); against all 32 codes read once at tt the parabola is within 0.05%
(tests/test_model.py types in five of them).

## Block figures (deck `benches/block/ota_<corner>.sp`, schematic, OTA + tree + CMFB, ideal ib)

gm is measured with each pair driven differentially (±0.25 V), outputs held at vcm;
fp = 1 MHz / tan(-phase of gm at 1 MHz); A0 = gm / go per side. Trim codes 0, 12, 31 are
ib = 3.1 uA x 20/32, x1, x51/32 (trim array of base 20, Iu = I(P1)/32).

These figures predate the L = 4 vbp devices (above for the runs after).

| corner | code | ib uA | I(input) uA | gm uS | phase at 1 MHz | fp MHz | A0 dB | I(ota) uA |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.94 | 2.02 | 29.4 | -0.98° | 58.6 | 63.1 | 11.8 |
| tt | 12 | 3.10 | 3.18 | 43.1 | -0.56° | 101.5 | 64.8 | 18.7 |
| tt | 31 | 4.94 | 4.99 | 61.9 | -0.35° | 163.8 | 65.8 | 29.6 |
| ss_cold | 0 | 1.94 | 1.87 | 32.0 | -0.89° | 64.7 | 62.0 | 11.0 |
| ss_cold | 12 | 3.10 | 2.97 | 48.2 | -0.51° | 112.1 | 63.6 | 17.6 |
| ss_cold | 31 | 4.94 | 4.70 | 70.6 | -0.31° | 182.8 | 64.2 | 28.0 |
| ff_hot | 0 | 1.94 | 2.13 | 27.7 | -1.12° | 51.1 | 63.3 | 12.5 |
| ff_hot | 12 | 3.10 | 3.33 | 40.2 | -0.64° | 89.7 | 65.1 | 19.6 |
| ff_hot | 31 | 4.94 | 5.20 | 57.0 | -0.39° | 147.3 | 66.4 | 30.8 |

With the sinks re-split (fixed 1 Iu, steered 2 Iu at L = 6) the fold node carries less junction
and gate-drain capacitance: fp rose by 13-26% against the earlier cut (tt code 12: 85.8 MHz), A0
fell by 0.2-0.4 dB, gm and supply current did not move.

The cell's gm at tt is 43.1 uS against 44.4 uS for one P1 device at 3.1 uA: the input device runs
2.5% above ib (tail mirror, see below) and ~3% of the fold current is lost in the sinks' output
conductance. fp meets 50 MHz at every code and corner; it scales with the cascode current, so it
is lowest at code 0 (51-65 MHz), where f0 is also lower (666-730 kHz, scratch runs below): f0/fp is
1/70 to 1/97 at code 0 against 1/85 to 1/112 at code 12.

Saturation margins |Vds| - |Vdsat| at ib 5.28 uA (the top code of the earlier trim array of base
15; the top code is now 4.94 uA, so this case is 7% above it), ss, 1.62 V, with ±50 mV on each
output and the input CM 25 mV above vcm (deck `benches/block/mirror_tree_margins_ss.sp`,
schematic): smallest 122 mV at -40 C (low-side NMOS cascode; tails 172 mV, top sources 151 mV,
sinks 175 mV) and 126 mV at 85 C. Crossing ff at 1.62 V (deck
`mirror_tree_margins_ff_lowvdd.sp`): smallest 132 mV (-40 C), 156 mV (85 C). Limit 60 mV.
At the present top code, 4.94 uA (scratch copies of the same two decks): ss 130 mV (-40 C) and
137 mV (85 C); ff at 1.62 V 127 mV (-40 C) and 150 mV (85 C). With the CM offset gone the outputs
sit lower by the earlier cut's offset, and the low-side cascode loses about as much at ss (127 and
131 mV before at 5.28 uA).

## In the filter (deck `benches/block/signal_path_<corner>.sp`, schematic, nominal code)

| corner | f0 kHz | q | HD3 dBc (200 mVpp, 100 kHz) | noise uVrms 10k-2M | PSRR 100 kHz dB | supply uA (blocks) |
|---|---|---|---|---|---|---|
| tt | 1002.1 | 0.707 | -80.9 | 119.5 | 262 (no mismatch: symmetry) | 54.5 |
| ss_cold | 1001 | 0.697 | -80.5 | 98.3 | 262 (no mismatch) | 51.2 |
| ff_hot | 1054 | 0.719 | -81.9 | 138.1 | 271 (no mismatch) | 57.0 |
| tt_mm_seed2 | 982.1 | 0.710 | -77.3 | 120.3 | 75.8 | 52.8 |

ib is the ideal 3.1 uA at every corner here, so ss_cold and ff_hot are not the product's untrimmed
f0. The figures include mirror_tree's vcm filter capacitor MCV. It changed the tt_mm_seed2 row
in two ways: its own mismatch draws come before the OTAs' in the netlist, so seed 2 is now a
different sample (f0, q, HD3 and noise move by the same amounts with MCV's gate tied to vss),
and its capacitance on vcm raised that sample's PSRR from 62.2 to 71.3 dB (scratch comparison);
the re-split sinks moved it to 75.8 dB. At codes 0 and 31 (scratch copies of the same decks with
ib = 1.94 and 4.94 uA): f0 666-730 kHz and 1435-1489 kHz; HD3 -73.3 to -76.9 dBc at code 0 and
-85.4 to -86.5 dBc at code 31; noise 106.4-148.5 uVrms at code 0 (worst ff_hot, limit 150),
86.6-122.3 at 31.

The sink re-split (steered 2 Iu) cost 5-7 dB of HD3 at the nominal code (-85.6 / -87.3 / -86.2
dBc before at tt / ss_cold / ff_hot; code 0: -78.8 to -79.6 dBc before), still 23 dB or more
inside -50 dBc. Every ratio-4 variant tried (L = 4, 6 and 8 sinks) gave -76.7 to -82.1 dBc at tt
and ss_cold, so it goes with the larger steered share; the removed CM offset is not the cause: at
ss_cold, +-6.5 mV of source CM offset moves the present HD3 by less than 0.1 dB (scratch
transient). The mechanism was not isolated.

Noise at tt, 119.5 uVrms (ff_hot 138.1), split by device class (.noise, both OTAs, scratch run of
the signal-path decks): steered sinks 83 (95), fixed sinks 56 (65), the four input devices 53 (62)
in all, top sources 37 (44); flicker 37 (38) of the total, of which the steered sinks 29 (29). The
earlier cut gave 118.5 (137.4): fixed sinks 80, steered 58, flicker 32. The total sink thermal
noise is unchanged (same density, same 3 Iu); the L = 6 steered sinks add flicker. The sinks'
thermal noise dominates: the next lever is a higher sink Vdsat, which costs CM window.

## Not run

Extracted layout (the OTA stays schematic); mismatch runs other than tt seed 2; slew and input
overload recovery (L5); the ADC load at 0.8 and 1.2 pF (L4) in these block decks; PSRR with
mismatch at ss_cold and ff_hot; any block-deck run with the real bias core and trim array (the
block benches use an ideal ib; the whole-filter runs of f0 against source CM error and of the CM
loops are in `cmfb.md`).

## Known limits of this first cut

- Tail current tracks ib within -5% to +9% over corners (2.4% high at tt): the vbp diode is a plain
  diode (Vsd = Vsg) and the uncascoded tails sit at a different Vsd (0.4-0.7 V). It moves gm by
  a fixed ratio per corner, which the 27 C trim removes, and a little over temperature.
- CMFB offset (fixed): the earlier cut (steered 1 Iu) left the output CM 4-16 mV above vcm,
  which added to any source CM error at the first integrator's pairs and left f0 against the
  source CM error off-centre. With the steered share at 2 Iu the systematic offset is within
  -1.2 to +1.1 mV at tt, ss_cold and ff_hot, codes 0, 12 and 31 (`cmfb.md`). Whole filter, f0
  change at source CM error -25 / +25 mV (signoff sim ... ac --at cm_err=..., schematic):
  tt -2.4 / -2.5%, ss_cold -4.1 / -4.1%, ff_hot -1.4 / -1.4%; what is left is the pairs' gm
  falling with the imbalance between their gates, symmetric about zero.
