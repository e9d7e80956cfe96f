# ota — fully differential folded-cascode OTA with error-fed input pairs

Schematic: `xschem/ota.sch` (netlist `build/xschem/ota.spice`, `make netlists`).
Every figure below is **schematic** simulation (kit device models, junction areas, estimated
wire loads as capacitors marked "wire load estimate"); nothing here is extracted layout.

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
| MTP, MTN (tails, one per pair) | pfet_01v8_lvt 64/2, nf=8 | 2 Iu | 2x the vbp unit (32/2). Vdsat ~0.10 V: 0.15 V of headroom is enough; not cascoded |
| MSFP, MSFN (fixed sinks, vbn) | nfet_01v8 16/8, nf=4 | 2 Iu | W/L = 1 puts Vdsat at ~0.15 V: low gm, so low thermal noise (the sinks dominate the noise); 128 um2 for flicker |
| MSCP, MSCN (steered sinks, cmc) | nfet_01v8 8/8, nf=2 | 1 Iu nominal, 0-2 Iu range | 2x the cmfb diode (4/8) |
| MNCP, MNCN (NMOS cascodes, vbnc) | nfet_01v8 8/1, nf=2 | Iu | weak inversion, gm ~60 uS. The fold node sits at ~0.28 V so the L=8 sinks are well into saturation (at 0.17-0.22 V their Cgd was 53 fF and fp fell to 66 MHz) |
| MPCP, MPCN (PMOS cascodes, vbpc) | pfet_01v8_lvt 8/1, nf=2 | Iu | >0.3 V to spare above the output at 1.62 V |
| MPTP, MPTN (top sources, vbp) | pfet_01v8_lvt 32/2, nf=4 | Iu | the vbp unit; Vsd ~0.24 V set by the tree's replica |
| CW* | 2-5 fF | — | wire load estimates on sp, sn, fold, top and output nodes |

All PMOS are the low-Vt device: pfet_01v8's |Vt| is ~1.0 V, which leaves no headroom at 1.62 V.
Supply: 6 Iu = 18.7 uA at tt (budget 19 uA).

Operating point, tt, nominal code, OTA in unity feedback with its CMFB (scratch deck of the same
circuit as `benches/block/mirror_tree_margins_ss.sp`): tail 6.35 uA (2.4% above 2 Iu); inputs
2.95-3.40 uA with 10 mV of CMFB offset on the fed-back pair (scratch run, same circuit), gm 42-47 uS; fixed sink 6.03 uA,
steered sink 3.33 uA; common source 1.21 V; fold node 0.279 V; output CM 0.726 V against vcm 0.716 V.

## Block figures (deck `benches/block/ota_<corner>.sp`, schematic, OTA + tree + CMFB, ideal ib)

gm is measured with each pair driven differentially (±0.25 V), outputs held at vcm;
fp = 1 MHz / tan(-phase of gm at 1 MHz); A0 = gm / go per side. Trim codes 0, 12, 31 are
ib = 3.1 uA x 20/32, x1, x51/32 (trim array of base 20, Iu = I(P1)/32).

| corner | code | ib uA | I(input) uA | gm uS | phase at 1 MHz | fp MHz | A0 dB | I(ota) uA |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.94 | 2.02 | 29.3 | -1.21° | 47.2 | 63.4 | 11.8 |
| tt | 12 | 3.10 | 3.18 | 43.1 | -0.67° | 85.8 | 65.0 | 18.7 |
| tt | 31 | 4.94 | 4.99 | 61.9 | -0.39° | 145 | 66.0 | 29.6 |
| ss_cold | 0 | 1.94 | 1.87 | 32.0 | -1.10° | 52.3 | 62.3 | 11.0 |
| ss_cold | 12 | 3.10 | 2.97 | 48.2 | -0.60° | 94.9 | 63.7 | 17.6 |
| ss_cold | 31 | 4.94 | 4.70 | 70.6 | -0.35° | 162 | 64.4 | 28.0 |
| ff_hot | 0 | 1.94 | 2.13 | 27.7 | -1.41° | 40.7 | 63.8 | 12.5 |
| ff_hot | 12 | 3.10 | 3.33 | 40.2 | -0.76° | 75.2 | 65.5 | 19.6 |
| ff_hot | 31 | 4.94 | 5.20 | 57.0 | -0.44° | 130 | 66.6 | 30.8 |

The cell's gm at tt is 43.1 uS against 44.4 uS for one P1 device at 3.1 uA: the input device runs
2.5% above ib (tail mirror, see below) and ~3% of the fold current is lost in the sinks' output
conductance. fp meets 50 MHz at the nominal code at every corner; it scales with the cascode
current, so it is 41-52 MHz at code 0, where f0 is also lower (664-725 kHz, scratch runs below):
f0/fp is 1/56 to 1/79 at code 0 against 1/72 to 1/95 at code 12.

Saturation margins |Vds| - |Vdsat| at ib 5.28 uA (the top code of the earlier trim array of base
15; the top code is now 4.94 uA, so this case is 7% above it), ss, 1.62 V, with ±50 mV on each
output and the input CM 25 mV above vcm (deck `benches/block/mirror_tree_margins_ss.sp`,
schematic): smallest 127 mV at -40 C (low-side NMOS cascode; tails 181 mV, top sources 151 mV,
sinks 176 mV) and 131 mV at 85 C. Crossing ff at 1.62 V (deck
`mirror_tree_margins_ff_lowvdd.sp`): smallest 131 mV (-40 C), 153 mV (85 C). Limit 60 mV.
At the present top code, 4.94 uA (scratch copies of the same two decks): ss 135 mV (-40 C) and
143 mV (85 C); ff at 1.62 V 126 mV (-40 C) and 147 mV (85 C), i.e. the ff case is 5 mV tighter
at the lower current.

## In the filter (deck `benches/block/signal_path_<corner>.sp`, schematic, nominal code)

| corner | f0 kHz | q | HD3 dBc (200 mVpp, 100 kHz) | noise uVrms 10k-2M | PSRR 100 kHz dB | supply uA (blocks) |
|---|---|---|---|---|---|---|
| tt | 999.9 | 0.707 | -85.6 | 118.5 | 267 (no mismatch: symmetry) | 54.5 |
| ss_cold | 1000 | 0.697 | -87.3 | 97.1 | 262 (no mismatch) | 51.2 |
| ff_hot | 1051 | 0.719 | -86.2 | 137.4 | 281 (no mismatch) | 57.0 |
| tt_mm_seed2 | 984.8 | 0.712 | -79.0 | 119.3 | 71.3 | 52.8 |

ib is the ideal 3.1 uA at every corner here, so ss_cold and ff_hot are not the product's untrimmed
f0. The figures include mirror_tree's vcm filter capacitor MCV. It changed the tt_mm_seed2 row
in two ways: its own mismatch draws come before the OTAs' in the netlist, so seed 2 is now a
different sample (f0, q, HD3 and noise move by the same amounts with MCV's gate tied to vss),
and its capacitance on vcm raised that sample's PSRR from 62.2 to 71.3 dB (scratch comparison).
At codes 0 and 31 (scratch copies of the same decks with ib = 1.94 and 4.94 uA): f0 664-725 kHz
and 1434-1487 kHz; HD3 -78.8 to -79.6 dBc at code 0 and -87.7 to -90.1 dBc at code 31; noise
105.3-148.1 uVrms at code 0 (worst ff_hot), 85.2-121.2 at 31.

Noise at tt, 118.5 uVrms (ff_hot 137.4), split by device class (.noise, both OTAs): fixed sinks
80 (92), steered sinks 58 (67), top sources 38 (44), each input device class 26-27 (31); flicker
32 (33) of the total. The sinks' thermal noise dominates: the next lever is a higher sink Vdsat,
which costs CM window.

## Not run

Extracted layout (the OTA stays schematic); mismatch runs other than tt seed 2; slew and input
overload recovery (L5); f0 against source CM error (R4's curve); the ADC load at 0.8 and 1.2 pF
(L4); PSRR with mismatch at ss_cold and ff_hot; any run with the real bias core and trim array
(the benches use an ideal ib).

## Known limits of this first cut

- Tail current tracks ib within -5% to +9% over corners (2.4% high at tt): the vbp diode is a plain
  diode (Vsd = Vsg) and the uncascoded tails sit at a different Vsd (0.4-0.7 V). It moves gm by
  a fixed ratio per corner, which the 27 C trim removes, and a little over temperature.
- CMFB offset: output CM sits 10 mV above vcm at tt (4-16 mV over corners and codes), because the PMOS- and
  NMOS-derived currents differ by a few percent and the steered sinks take the difference. In the
  first integrator this puts 10 mV between the pairs' inputs (gm loss ~0.2%).
