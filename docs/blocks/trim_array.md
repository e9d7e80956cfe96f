# trim_array — 5-bit binary current trim of the bias

Leaf cell, xschem: `xschem/trim_array.sch` (netlist `build/xschem/trim_array.spice` by
`make build/xschem/trim_array.spice`). Every figure here is **schematic** (xschem netlists of
trim_array and bias_core, junction areas from the kit symbols, no wire load), ngspice 45 with
`set ngbehavior=hsa` in the start-up file (the project's `.spiceinit`, as the kit's spinit),
benches run from the project root.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| pg | in | bias_core's replica gate line |
| pc | in | bias_core's PMOS cascode gate |
| trim0 ... trim4 | in | static 1.8 V CMOS trim bits, trimK at vdd adds 2^K units |
| ib | out | ib = Iu (20 + code), code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4; sourced into mirror_tree's input (0.3-1.0 V) |

## Trim law

ib = Iu (20 + code) with Iu = I(P1)/32, so the nominal code 12 gives ib = 32 Iu = I(P1)
(3.10 uA at tt, 27 C), code 0 gives x20/32 = x0.625 and code 31 x51/32 = x1.59 of it. The
first step, 0 -> 1, is 1/20 = 5.0 % in current. With f0 ~ ib^a and a measured on P1 itself at
0.86 near code 0's current (0.81 at 3.1 uA, 0.76 at 5 uA; pfet_01v8_lvt W=16 L=1, Vsd 0.9 V,
dc sweep, tt, schematic), that is 4.28 % in f0, inside the 4.5 % step budget; every later step
is smaller. In f0 the range is about x0.67-0.68 (code 0, a = 0.81-0.86) to x1.42 (code 31,
a = 0.76).

The first cut had a base of 15 units and Iu = I(P1)/27: its 0 -> 1 step was 6.67 % in current,
5.4-5.7 % in f0 at the measured exponent, and the steps up to 3 -> 4 were all above 4.5 %.

## Circuit

51 unit devices, each its own instance (pfet_01v8_lvt W=3.245 L=5, source and well at vdd,
gate on pg): 20 always-on base units and bits of 1, 2, 4, 8 and 16 units. Each group drains
into its own pfet_01v8 cascode (W=2 L=0.5 per unit, as mult; well at vdd) whose drain is ib. A
bit is switched by its cascode gate: a transmission gate (nfet W=0.42 L=0.5 on trimK, pfet
W=0.42 L=1 on the local inverter's output tbK) passes pc when trimK is high; a pfet pull-up
(W=0.42 L=1 on trimK) takes the gate to vdd when trimK is low, and the bit's units fall to
Vsd = 0. The inverter (W=0.42 L=0.5 each) and the switches carry no static current with the
trim pins at the rails.

Unit size: every unit is a copy of bias_core's pg diode unit (UD1-UD16, same W, L, well, gate,
and Vsd through the cascode), each of which carries I(P1)/32 by same-L NMOS ratios (design
review F6). ib(12)/I(P1) is therefore geometric: 0.999 / 0.988 / 0.998 at tt / ss_cold /
ff_hot (benches/block/bias_ratio.sp, schematic; 1.000 / 0.964 / 1.043 in the first cut, whose
pg was P1's L=1 gate and whose unit W was tuned against the narrow-width effect). W = 3.245 is
kept so the layout is unchanged. L=5 because the kit's lvt PMOS threshold mismatch is large:
at 16.2 um2 a unit's current has sigma ~3.2 % (below), so the worst binary transition, 15 -> 16
(31 units involved, nominal step one unit), has sigma ~0.18 unit. The pg line carries 51 unit
gates here and 16 + 2 in bias_core.

Cascode: standard-Vt pfet_01v8 so that an off bit leaks pA at ff, 85 C. pc comes from a
replica in bias_core (two unit copies as a diode over a copy of this cascode) so that the
units sit at Vsd = Vsg(unit), the pg diode's own Vsd; at ss_cold 1.62 V the cascode's Vsg
(~1.0 V) exceeds pg, pc bottoms out near 0 V and the units sit at 0.62 V against 0.69 V.
Margins (benches/block/bias_margins.sp, code 31): units >= 0.19 V, cascodes >= 0.33 V at tt,
ss_cold, ff_hot and ff, 85 C, 1.62 V (docs/blocks/bias_core.md).

## Sizes

| device | type | W / L (um) | count | why |
|---|---|---|---|---|
| UB1-UB20, U0_1 ... U4_16 | pfet_01v8_lvt | 3.245 / 5 | 51 instances | unit, Iu = I(P1)/32: copies of bias_core's pg diode unit; matching |
| CB, C0-C4 | pfet_01v8 | 2 / 0.5, mult 20, 1, 2, 4, 8, 16 | 6 | group cascodes on pc / cgK |
| IPK, INK | pfet / nfet_01v8 | 0.42 / 0.5 | 5 + 5 | local inverters trimK -> tbK |
| GNK, GPK | nfet 0.42 / 0.5, pfet 0.42 / 1 | | 5 + 5 | transmission gates pc -> cgK (NMOS for low pc, PMOS for high pc) |
| PUK | pfet_01v8 | 0.42 / 1 | 5 | cgK to vdd when trimK is low; L=1 keeps its off leakage into pc at pA |

## All codes — `benches/block/trim_array_codes.sp` (schematic)

With the same-L pg diode (this revision), tt: steps 2.00-5.00 % in ib, largest f0 step 4.29 %,
monotonic, ib(12)/I(P1) = 0.9987, ib(0)/ib(12) = 0.625, ib(31)/ib(12) = 1.594, trim_array
supply at code 12 3.095 uA (`ngspice -b benches/block/trim_array_codes.sp`). The per-code table
below and the ss_cold / ff_hot columns are from the first cut's chain (pg = P1's gate) and were
not rerun; the steps are geometric and unchanged.

bias_core feeds pg and pc; ib's node held at 0.65 V; trim pins through 1 kohm from 0 or vdd.
The figures below were made with the deck's corner lines swapped by hand (ss_cold: ss, -40 C,
1.62 V, res/cap high; ff_hot: ff, 85 C, 1.98 V, res/cap low); the deck now has no corner of its
own and runs at any corner by `signoff sim benches/blocks.toml trim_array_codes --corner C
--schematic`. "f0 step" is the step in f0 for
f0 ~ ib^0.86, the exponent measured on P1 at code 0's current (the steepest case).

| code | ib tt (uA) | step tt (%) | f0 step tt (%) | ib ss_cold (uA) | step ss_cold (%) | ib ff_hot (uA) | step ff_hot (%) |
|---|---|---|---|---|---|---|---|
| 0 | 1.9363 | - | - | 1.3569 | - | 2.7113 | - |
| 1 | 2.0331 | 5.00 | 4.28 | 1.4247 | 5.00 | 2.8468 | 5.00 |
| 2 | 2.1299 | 4.76 | 4.08 | 1.4926 | 4.76 | 2.9824 | 4.76 |
| 3 | 2.2267 | 4.55 | 3.90 | 1.5604 | 4.55 | 3.1180 | 4.55 |
| 4 | 2.3235 | 4.35 | 3.73 | 1.6282 | 4.35 | 3.2535 | 4.35 |
| 5 | 2.4203 | 4.17 | 3.57 | 1.6961 | 4.17 | 3.3891 | 4.17 |
| 6 | 2.5172 | 4.00 | 3.43 | 1.7639 | 4.00 | 3.5246 | 4.00 |
| 7 | 2.6140 | 3.85 | 3.30 | 1.8318 | 3.85 | 3.6602 | 3.85 |
| 8 | 2.7108 | 3.70 | 3.18 | 1.8996 | 3.70 | 3.7958 | 3.70 |
| 9 | 2.8076 | 3.57 | 3.06 | 1.9675 | 3.57 | 3.9313 | 3.57 |
| 10 | 2.9044 | 3.45 | 2.96 | 2.0353 | 3.45 | 4.0669 | 3.45 |
| 11 | 3.0012 | 3.33 | 2.86 | 2.1031 | 3.33 | 4.2024 | 3.33 |
| 12 | 3.0980 | 3.23 | 2.77 | 2.1710 | 3.23 | 4.3380 | 3.23 |
| 13 | 3.1948 | 3.13 | 2.68 | 2.2388 | 3.12 | 4.4736 | 3.12 |
| 14 | 3.2917 | 3.03 | 2.60 | 2.3067 | 3.03 | 4.6091 | 3.03 |
| 15 | 3.3885 | 2.94 | 2.52 | 2.3745 | 2.94 | 4.7447 | 2.94 |
| 16 | 3.4853 | 2.86 | 2.45 | 2.4424 | 2.86 | 4.8802 | 2.86 |
| 17 | 3.5821 | 2.78 | 2.38 | 2.5102 | 2.78 | 5.0158 | 2.78 |
| 18 | 3.6789 | 2.70 | 2.32 | 2.5780 | 2.70 | 5.1514 | 2.70 |
| 19 | 3.7757 | 2.63 | 2.26 | 2.6459 | 2.63 | 5.2869 | 2.63 |
| 20 | 3.8725 | 2.56 | 2.20 | 2.7137 | 2.56 | 5.4225 | 2.56 |
| 21 | 3.9693 | 2.50 | 2.15 | 2.7816 | 2.50 | 5.5580 | 2.50 |
| 22 | 4.0661 | 2.44 | 2.09 | 2.8494 | 2.44 | 5.6936 | 2.44 |
| 23 | 4.1630 | 2.38 | 2.04 | 2.9172 | 2.38 | 5.8292 | 2.38 |
| 24 | 4.2598 | 2.33 | 2.00 | 2.9851 | 2.33 | 5.9647 | 2.33 |
| 25 | 4.3566 | 2.27 | 1.95 | 3.0529 | 2.27 | 6.1003 | 2.27 |
| 26 | 4.4534 | 2.22 | 1.91 | 3.1208 | 2.22 | 6.2358 | 2.22 |
| 27 | 4.5502 | 2.17 | 1.87 | 3.1886 | 2.17 | 6.3714 | 2.17 |
| 28 | 4.6470 | 2.13 | 1.83 | 3.2565 | 2.13 | 6.5069 | 2.13 |
| 29 | 4.7438 | 2.08 | 1.79 | 3.3243 | 2.08 | 6.6425 | 2.08 |
| 30 | 4.8406 | 2.04 | 1.75 | 3.3921 | 2.04 | 6.7781 | 2.04 |
| 31 | 4.9374 | 2.00 | 1.72 | 3.4600 | 2.00 | 6.9136 | 2.00 |

| figure (`trim_array_codes.sp`, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ib at code 12 (uA) | 3.098 | 2.171 | 4.338 |
| ib(12) / I(P1) | 1.000 | 0.964 | 1.043 |
| ib(0) / ib(12), ib(31) / ib(12) | 0.625, 1.594 | 0.625, 1.594 | 0.625, 1.594 |
| negative steps (monotonic = 0) | 0 | 0 | 0 |
| smallest / largest step (% of ib) | 2.00 / 5.00 | 2.00 / 5.00 | 2.00 / 5.00 |
| largest step in f0 for f0 ~ ib^0.86 (%; budget 4.5) | 4.28 | 4.28 | 4.29 |
| trim_array supply current at code 12 (uA; budget 4 at tt) | 3.098 | 2.171 | 4.338 |

Same deck, tt process at 1.8 V (scratch copies with `.temp` changed): ib(12)/I(P1) = 0.961 at
-40 C and 1.045 at 85 C; monotonic, largest f0 step 4.29 % at both. The L=5 unit and the L=1
replica drift apart with temperature; multiplied into gm(P1) (which follows R: +3.7 % at -40 C,
-2.4 % at 85 C, `bias_core_op.sp`) this puts the gm of a device run at ib's density at about
+0.2 % (-40 C) and +1.3 % (85 C) from its 27 C value (estimate, exponent 0.85): the ratio drift
largely cancels R's coefficient. Whether the mirror tree keeps that is outside this block.

## Output compliance — `benches/block/trim_array_compliance.sp` (schematic)

ib against its node voltage, swept 0.3-1.0 V; largest excursion from the 0.65 V value, and the
node voltage at which ib has fallen 1 % (sweep continued to vdd). Corners as above.

| corner | code 0 (%) | code 12 (%) | code 31 (%) | ib within 1 % up to (V) |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.019 | 0.018 | 0.018 | 1.51 |
| ss_cold (1.62 V, -40 C) | 0.042 | 0.041 | 0.041 | 1.41 |
| ff_hot (1.98 V, 85 C) | 0.009 | 0.008 | 0.008 | 1.64 |

Crossings (scratch headers: ss at 85 C 1.62 V, ff at 85 C 1.62 V): at most 0.023 %; 1 % drop
at >= 1.28 V (ff, 85 C, 1.62 V). The two res/cap crossings of the first cut (ss with res/cap
low at -40 C, ff with res/cap high at 85 C 1.98 V) were not rerun.

## Mismatch — `benches/block/trim_array_mm.sp` (schematic; the first cut's chain, not rerun)

tt_mm models, seed 2 committed; seeds 3-9 from the scratch folder with tt_mm_seedN headers
(corner header files with the seed changed, since retired: the deck now runs as
`signoff sim benches/blocks.toml trim_array_mm --corner tt --schematic --samples N`). sigma of one unit's current is
estimated from the five bits of each run (see the deck): pooled over the 8 seeds (40 bit
samples) sigma(Iu) = 2.7 % (per-seed 1.2-4.1 %). A device-level survey (30 separate
W=3.245 L=5 units per seed at the unit's tt bias, seeds 2-4, scratch) gave 3.5, 3.3 and 2.6 %,
pooled **sigma(Iu) = 3.2 %**; the same survey on the first cut's W=4.1 unit gave 2.9 %, as the
area ratio predicts (x1.12). 3.2 % is the figure used above.

| seed | ib(12) (uA) | ib(12)/I(P1) | step 15 -> 16 (%) | smallest step (%) | largest step (%) | largest f0 step (%) | negative steps | sigma(Iu) est. (%) |
|---|---|---|---|---|---|---|---|---|
| 2 | 3.488 | 1.058 | 3.32 | 1.95 | 5.01 | 4.29 | 0 | 1.8 |
| 3 | 3.288 | 1.050 | 2.46 | 1.67 | 5.16 | 4.42 | 0 | 4.1 |
| 4 | 3.214 | 1.012 | 2.71 | 2.03 | 5.13 | 4.39 | 0 | 1.2 |
| 5 | 2.805 | 0.957 | 2.69 | 1.96 | 5.01 | 4.30 | 0 | 1.6 |
| 6 | 3.137 | 1.024 | 2.89 | 1.83 | 5.23 | 4.48 | 0 | 3.5 |
| 7 | 2.816 | 0.951 | 3.26 | 1.95 | 5.23 | 4.48 | 0 | 2.3 |
| 8 | 3.140 | 1.013 | 2.26 | 1.84 | 5.33 | 4.57 | 0 | 3.7 |
| 9 | 3.327 | 1.038 | 2.65 | 1.93 | 5.20 | 4.46 | 0 | 2.0 |

Monotonic in all 8 seeds. ib(12) moves by -10 to +13 % between seeds, mostly through
bias_core's own mismatch (I(P1) sigma ~4 %) and P1 against the 32 units (ib/I(P1) 0.95-1.06);
all of it is removed by the 27 C trim, and it uses trim range. The largest step is always
0 -> 1 or one of the next two: one unit's own error adds to the 5 % nominal, and in seed 8 (bit
0's unit +7 %, about 2 sigma) the 0 -> 1 step is 5.33 % in current, 4.57 % in f0 at exponent
0.86, above the 4.5 % budget; it matters only where the trim lands at code 0-1, and the search
that keeps the nearer of c and c+1 still leaves at most half that step (2.3 %).

## Neighbours (scratch runs of the first cut, not this block's benches)

bias_core's start-up with this load (`bias_core_startup.sp` and `bias_core_zerostart.sp`, copied
unchanged to the scratch folder, the new trim_array at code 12 on pg, schematic): 10 us ramp
settled at 10.3 us (tt), 13.0 us (ss_cold), 8.2 us (ff_hot); 1 ms ramp at 821 / 930 / 798 us;
held at zero, ss_cold: 9.3 us; end value against the op within 0.0002 %.

Whole filter, the production trim procedure, this revision (`signoff sim signoff/redbiq.toml trim
--corner tt --schematic --out build/bias/trim_after_tt`, and ss_cold): code 12 at tt (9-13
over 30 mismatch samples), code 22 at ss_cold; f0_trimmed -1.02..+1.82 % (tt), -1.50..+1.47 %
(ss_cold); cold_error +3.6..+8.0 % (tt), +2.7..+7.8 % (ss_cold), worst sample +9.2 %; hot_error
-3.1..-0.6 % (tt), -3.3..-0.8 % (ss_cold). The cold error grew: the first cut's L=1/L=5 ratio
fell 3.9 % at -40 C and cancelled most of gm(P1)'s rise; the same-L chain no longer does, and
the K = 8, 1:4 core's gm rises 8 % at -40 C (4 % before).

First cut, the production trim procedure at tt
(`signoff sim signoff/redbiq.toml trim --corner tt`, schematic of every cell, not a sign-off):

| vdd (V) | code | f0_error_pct | cold_error_pct | hot_error_pct |
|---|---|---|---|---|
| 1.62 | 13 | +1.03 | -1.49 | +3.70 |
| 1.80 | 12 | -0.04 | -2.33 | +2.47 |
| 1.98 | 12 | +1.13 | -0.73 | +3.53 |

The nominal code still centres f0 at tt.

## Not run

Transient switching of the trim bits (the pins are static), noise of ib, supply rejection,
layout and extraction, mismatch beyond 8 seeds, temperature points other than -40, 27 and
85 C, the res/cap compliance crossings of this revision, the trim procedure at any corner but
tt.
