# trim_array — 5-bit binary current trim of the bias

Leaf cell, xschem: `xschem/trim_array.sch` (netlist `build/xschem/trim_array.spice` by
`make build/xschem/trim_array.spice`). Every figure here is **schematic** (xschem netlists of
trim_array and bias_core, junction areas from the kit symbols, no wire load), ngspice 45 with
`set ngbehavior=hsa` in the start-up file (as the kit's spinit).

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| pg | in | bias_core's replica gate line |
| pc | in | bias_core's PMOS cascode gate |
| trim0 ... trim4 | in | static 1.8 V CMOS trim bits, trimK at vdd adds 2^K units |
| ib | out | ib = Iu (15 + code), code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4; sourced into mirror_tree's input (0.3-1.0 V) |

## Circuit

46 unit devices, each its own instance (pfet_01v8_lvt W=4.1 L=5, source and well at vdd, gate
on pg): 15 always-on base units and bits of 1, 2, 4, 8 and 16 units. Iu = I(P1)/27 at tt, 27 C,
so ib = I(P1) = 3.10 uA at code 12. Each group drains into its own pfet_01v8 cascode (W=2
L=0.5 per unit, as mult; well at vdd) whose drain is ib. A bit is switched by its cascode gate:
a transmission gate (nfet W=0.42 L=0.5 on trimK, pfet W=0.42 L=1 on the local inverter's
output tbK) passes pc when trimK is high; a pfet pull-up (W=0.42 L=1 on trimK) takes the gate
to vdd when trimK is low, and the bit's units fall to Vsd = 0. The inverter (W=0.42 L=0.5 each)
and the switches carry no static current with the trim pins at the rails.

Unit size: the current ratio to P1 is set by W/L at a different L (P1 is L=1), with W tuned so
that ib/I(P1) = 1.001 at tt; L=5 because the kit's lvt PMOS threshold mismatch is large
(10.9 mV um): at 20.5 um2 a unit's current has sigma ~2.7 % (below), so the worst binary
transition, 15 -> 16 (31 units involved, nominal step one unit), has sigma ~0.15 unit and
stays positive beyond 6 sigma. A unit at P1's own L (W=0.59 L=1) was rejected: narrow-width
effect (1.66x the intended current) and 14 % sigma.

Cascode: standard-Vt pfet_01v8 so that an off bit leaks pA at ff, 85 C (an lvt cascode would
leak ~6 nA/um there, 5 % of a unit); ~0.1 V saturation leaves ib room to 1.4 V at 1.62 V.
pc from bias_core keeps the units at Vsd 0.37 V (tt), 0.24 V (ss_cold), 0.48 V (ff_hot).

## Sizes

| device | type | W / L (um) | count | why |
|---|---|---|---|---|
| UB1-UB15, U0_1 ... U4_16 | pfet_01v8_lvt | 4.1 / 5 | 46 instances | unit, Iu = I(P1)/27; matching |
| CB, C0-C4 | pfet_01v8 | 2 / 0.5, mult 15, 1, 2, 4, 8, 16 | 6 | group cascodes on pc / cgK |
| IPK, INK | pfet / nfet_01v8 | 0.42 / 0.5 | 5 + 5 | local inverters trimK -> tbK |
| GNK, GPK | nfet 0.42 / 0.5, pfet 0.42 / 1 | | 5 + 5 | transmission gates pc -> cgK (NMOS for low pc, PMOS for high pc) |
| PUK | pfet_01v8 | 0.42 / 1 | 5 | cgK to vdd when trimK is low; L=1 keeps its off leakage into pc at pA |

## All codes — `benches/block/trim_array_codes.sp` (schematic)

bias_core feeds pg and pc; ib's node held at 0.65 V; trim pins through 1 kohm from 0 or vdd.
Committed deck at tt; ss_cold and ff_hot by swapping its `.lib`/`.temp`/`.param vdd` lines for
the sign-off corner headers. "f0 step" is the step in f0 for f0 ~ ib^0.7 (upper end of the
architecture's exponent).

| code | ib tt (uA) | step tt (%) | f0 step tt (%) | ib ss_cold (uA) | step ss_cold (%) | ib ff_hot (uA) | step ff_hot (%) |
|---|---|---|---|---|---|---|---|
| 0 | 1.7222 | - | - | 1.2105 | - | 2.4101 | - |
| 1 | 1.8370 | 6.67 | 4.62 | 1.2912 | 6.67 | 2.5707 | 6.67 |
| 2 | 1.9518 | 6.25 | 4.34 | 1.3719 | 6.25 | 2.7314 | 6.25 |
| 3 | 2.0666 | 5.88 | 4.08 | 1.4526 | 5.88 | 2.8921 | 5.88 |
| 4 | 2.1815 | 5.56 | 3.86 | 1.5333 | 5.56 | 3.0527 | 5.56 |
| 5 | 2.2963 | 5.26 | 3.66 | 1.6140 | 5.26 | 3.2134 | 5.26 |
| 6 | 2.4111 | 5.00 | 3.47 | 1.6946 | 5.00 | 3.3741 | 5.00 |
| 7 | 2.5259 | 4.76 | 3.31 | 1.7753 | 4.76 | 3.5347 | 4.76 |
| 8 | 2.6407 | 4.55 | 3.16 | 1.8560 | 4.55 | 3.6954 | 4.55 |
| 9 | 2.7555 | 4.35 | 3.02 | 1.9367 | 4.35 | 3.8561 | 4.35 |
| 10 | 2.8703 | 4.17 | 2.90 | 2.0174 | 4.17 | 4.0167 | 4.17 |
| 11 | 2.9851 | 4.00 | 2.78 | 2.0981 | 4.00 | 4.1774 | 4.00 |
| 12 | 3.0999 | 3.85 | 2.68 | 2.1788 | 3.85 | 4.3380 | 3.85 |
| 13 | 3.2147 | 3.70 | 2.58 | 2.2595 | 3.70 | 4.4987 | 3.70 |
| 14 | 3.3296 | 3.57 | 2.49 | 2.3402 | 3.57 | 4.6594 | 3.57 |
| 15 | 3.4444 | 3.45 | 2.40 | 2.4209 | 3.45 | 4.8200 | 3.45 |
| 16 | 3.5592 | 3.33 | 2.32 | 2.5016 | 3.33 | 4.9807 | 3.33 |
| 17 | 3.6740 | 3.23 | 2.25 | 2.5823 | 3.23 | 5.1414 | 3.23 |
| 18 | 3.7888 | 3.13 | 2.18 | 2.6630 | 3.13 | 5.3020 | 3.13 |
| 19 | 3.9036 | 3.03 | 2.11 | 2.7437 | 3.03 | 5.4627 | 3.03 |
| 20 | 4.0184 | 2.94 | 2.05 | 2.8244 | 2.94 | 5.6234 | 2.94 |
| 21 | 4.1332 | 2.86 | 1.99 | 2.9051 | 2.86 | 5.7840 | 2.86 |
| 22 | 4.2480 | 2.78 | 1.94 | 2.9858 | 2.78 | 5.9447 | 2.78 |
| 23 | 4.3628 | 2.70 | 1.88 | 3.0665 | 2.70 | 6.1054 | 2.70 |
| 24 | 4.4777 | 2.63 | 1.84 | 3.1472 | 2.63 | 6.2660 | 2.63 |
| 25 | 4.5925 | 2.56 | 1.79 | 3.2279 | 2.56 | 6.4267 | 2.56 |
| 26 | 4.7073 | 2.50 | 1.74 | 3.3086 | 2.50 | 6.5874 | 2.50 |
| 27 | 4.8221 | 2.44 | 1.70 | 3.3893 | 2.44 | 6.7480 | 2.44 |
| 28 | 4.9369 | 2.38 | 1.66 | 3.4699 | 2.38 | 6.9087 | 2.38 |
| 29 | 5.0517 | 2.33 | 1.62 | 3.5506 | 2.33 | 7.0694 | 2.33 |
| 30 | 5.1665 | 2.27 | 1.59 | 3.6313 | 2.27 | 7.2300 | 2.27 |
| 31 | 5.2813 | 2.22 | 1.55 | 3.7120 | 2.22 | 7.3907 | 2.22 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ib at code 12 (uA) | 3.100 | 2.179 | 4.338 |
| ib(12) / I(P1) | 1.001 | 0.967 | 1.043 |
| negative steps (monotonic = 0) | 0 | 0 | 0 |
| smallest / largest step (% of ib) | 2.22 / 6.67 | 2.22 / 6.67 | 2.22 / 6.67 |
| trim_array supply current at code 12 (uA; budget 4 at tt) | 3.100 | 2.179 | 4.338 |

ib(31)/ib(0) = 46/15 = 3.07 at every corner. Same deck, tt process at 1.8 V: ib(12)/I(P1) =
0.954 at -40 C and 1.049 at 85 C. The L=5 unit and the L=1 replica drift apart with
temperature; multiplied into gm(P1) (which follows R: +3.7 % / -2.4 %) this leaves the gm of a
device run at ib's density within about ±1.6 % of its 27 C value (estimate, exponent 0.85),
i.e. the ratio drift largely cancels R's coefficient. Whether the mirror tree keeps that is
outside this block.

**The largest step misses the 4.5 % target at code 0.** With a base of 15 units the 0 -> 1
step is 1/15 = 6.67 % in current: 4.62 % in f0 for an exponent of 0.7. The exponent measured
on P1 itself (pfet_01v8_lvt W=16 L=1, Vsd 0.9 V, dc sweep, schematic) is 0.86 at 1.74 uA
(the current of code 0), 0.81 at 3.1 uA and 0.76 at 5.3 uA (tt; ss_cold 0.90 / 0.84 / 0.78):
the device sits nearer weak inversion than gm ~ I^0.6-0.7 assumes, so the 0 -> 1 step is
~5.7 % in f0, and the steps 0 -> 1 up to 3 -> 4 are all above 4.5 %. Meeting 4.5 % at exponent
0.86 needs a base of at least 20 units (for example base 20, Iu = I(P1)/32, nominal code 12: x0.67 to
x1.49 in f0). Left as a design decision for the architecture; this cell has base 15 as
specified.

## Output compliance — `benches/block/trim_array_compliance.sp` (schematic)

ib against its node voltage, swept 0.3-1.0 V; largest excursion from the 0.65 V value, and the
node voltage at which ib has fallen 1 % (sweep continued to vdd).

| corner | code 0 (%) | code 12 (%) | code 31 (%) | ib within 1 % up to (V) |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.017 | 0.017 | 0.017 | 1.52 |
| ss_cold (1.62 V, -40 C) | 0.039 | 0.038 | 0.038 | 1.42 |
| ff_hot (1.98 V, 85 C) | 0.008 | 0.008 | 0.008 | 1.65 |

Crossings (scratch headers: ss at 85 C 1.62 V, ff at 85 C 1.62 V, ss with res/cap low at -40 C
1.62 V, ff with res/cap high at 85 C 1.98 V): at most 0.030 %; 1 % drop at >= 1.29 V (ff, 85 C,
1.62 V).

## Mismatch — `benches/block/trim_array_mm.sp` (schematic)

tt_mm models, seed 2 committed; seeds 3-9 from the scratch folder with tt_mm_seedN headers.
sigma of one unit's current is estimated from the five bits of each run (see the deck); pooled
over the 8 seeds (40 bit samples): **sigma(Iu) = 2.7 %** (per-seed 2.0-3.4 %). A device-level
survey (30 separate units per seed, seeds 2-4, same geometry family) gave the same order
(2.6-3.7 % at W=3 L=5).

| seed | ib(12) (uA) | ib(12)/I(P1) | step 15 -> 16 (%) | smallest step (%) | largest step (%) | negative steps |
|---|---|---|---|---|---|---|
| 2 | 3.531 | 1.071 | 2.18 | 2.18 | 6.76 | 0 |
| 3 | 3.295 | 1.053 | 2.72 | 2.16 | 6.80 | 0 |
| 4 | 3.203 | 1.009 | 3.57 | 2.06 | 6.96 | 0 |
| 5 | 2.827 | 0.964 | 2.63 | 2.10 | 7.00 | 0 |
| 6 | 3.150 | 1.029 | 2.92 | 2.15 | 6.64 | 0 |
| 7 | 2.836 | 0.958 | 3.09 | 2.22 | 6.75 | 0 |
| 8 | 3.170 | 1.023 | 3.07 | 2.13 | 6.39 | 0 |
| 9 | 3.320 | 1.036 | 3.37 | 2.02 | 6.85 | 0 |

Monotonic in all 8 seeds. ib(12) moves by ±12 % between seeds, mostly through bias_core's own
mismatch (I(P1) sigma ~4 %) and P1 against the 27 units (ib/I(P1) 0.96-1.07); all of it is
removed by the 27 C trim, and it uses trim range.

## Not run

Transient switching of the trim bits (the pins are static), noise of ib, supply rejection,
layout and extraction, mismatch beyond 8 seeds, temperature points other than -40, 27 and 85 C.
