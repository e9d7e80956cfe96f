# bias_core — constant-gm bias core, same-L copy to the trim units, start-up leg, power-down

Leaf cell, xschem: `xschem/bias_core.sch` (drawn with wires, the notes on sizes beside the
devices; netlist `build/xschem/bias_core.spice` by `make build/xschem/bias_core.spice`). Figures are
**schematic** (xschem netlist, junction areas from the kit symbols, no wire load) unless a
section says **extracted** (the layout's extraction, `make layout`, as signoff simulates it);
ngspice 45 with `set ngbehavior=hsa` in the start-up file (as the kit's spinit). Commands are
run from the project root; `build/bias/...` and `build/try/...` name the run folders that hold
each figure.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V rail, analog ground |
| pg | out | gate line of the trim units: the gate of a diode of 16 trim-unit copies (pfet_01v8_lvt W=3.245 L=5) each at I(P1)/32; a unit on pg with its source at vdd and Vsd = Vsg copies I(P1)/32 |
| pc | out | std-Vt PMOS cascode gate for trim_array's unit cascodes: pg - Vsg(cascode) from a replica |
| su_leg | out | end of the start-up leg: all the current the leg injects leaves here |
| su_core | in | the core node the leg feeds (top of the NMOS cascode-gate stack); the product joins su_leg to su_core |
| en | in | power-down, active low: a 1.8 V CMOS level from a driver on the same rail, through 1 kohm in the product; gates only (a local inverter), no static current at either rail |

The ports are those of the first cut with en appended (revision 2); pg carries the trim units'
own diode (L=5) instead of P1's gate (L=1). Nothing else uses pg.

## Circuit

Beta multiplier on the OTA's input device. P1 (pfet_01v8_lvt W=16 L=1 nf=4, well to source) is
diode-connected from vdd on the internal line pp; K = 8 separate instances of the same device
(PK1-PK8, wells to their common source nr) see pp through the res_high_po string R
(4 x W=1 L=219.6, ~287 kohm at tt; 225 gave 975 kHz at code 12 on the extracted core, whose drawn stripes add a head each). An NMOS mirror of like units (nfet_01v8 W=8 L=16: MN2 the
diode, MN1A-D the P1 sink) sets I(P1) = 4 I(PK); the density ratio P1 : PK is 32 (the first
cut: K = 4, 1:2, ratio 8). Vsg(P1) - Vsg(PK) = I(PK) R, so gm(P1) = k/R with k = gm R = 12.9
(R the whole string; tt).

Rail noise: CPP and CNR (cap_mim_m3_1, 22 x 22 um, ~1 pF each) tie pp and nr to vdd. P1's and
PK's sources sit on the rail (P1 directly, PK through R), so each Vsg, and the drop across R,
holds only if pp and nr follow the rail too. Without the capacitors pp (among its load the
MNPC drain's junction) and nr (the PK wells, the string's body on the substrate) are held
toward vss at high frequency by their own capacitance, a fast rail edge appears across those Vsg and across R,
and the exponential devices rectify it into a lower I(P1) (-5.7% at tt with a 200 mVpp 48 MHz
square on the rail; docs/rail_noise.md). pp's node (1/gm(P1) ~ 22 kohm) with CPP settles in
~22 ns, nr with CNR through R in ~0.29 us; neither moves the operating point. Both are needed:
on the block trial at ss_cold (-8.5% with neither) CPP alone turns the shift to +2.9%, CNR
alone leaves -1.6%, both -0.5%. The bottom plates (metal3) carry vdd, so the plates' own capacitance to
the substrate hangs on the rail, not on pp or nr.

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

Start-up leg (design review R1, F5, G1; startup_slow_state): acts at DC, from every state.
- x high turns the leg on. Two pull-ups raise it: PQ (pfet_01v8, source pp, gate su_core)
  conducts while pp - su_core exceeds its threshold, i.e. with the core off and su_core low;
  PU (pfet_01v8 W=0.42 L=20, source vdd, gate ng) conducts whenever the K branch's diode node
  ng is low. PU is what makes every state start: PQ alone reads su_core, which holds its charge
  (only the 0.42/1 diode MNE discharges it into ng), so with su_core left at 0.4-0.8 V and pp a
  few tenths below vdd neither PQ nor anything else lifted x and the core crept up from ~1e-11 A
  by its own loop gain (the slow state: ms at ss_cold; after a 20 us dropout to 0 V, ~20 us).
  ng is a diode node of the NMOS mirror; PU's current running is 2 / 55 / 200 nA (ss_cold / tt
  / ff_hot), in the cell's supply.
- PMS (pfet_01v8_lvt W=1.68 L=2, gate pp) copies ~I(P1)/16 into the diode MND (0.42/2); MNM
  (0.84/2, 2 x MND, same L) pulls x low once P1 conducts and outweighs PU by 2.5x or more once
  running (ff_hot, the least). A large copy and a small MNM, not the reverse: ym, MNM's gate,
  must follow P1 down within ~1 us from a stale level, or MNM holds x against PU after a dip.
- x drives a NAND of x and en (PI/PEX, NI/NEX) whose output xb gates PS, a pfet_01v8 from vdd
  into su_leg; with en low xb is held at vdd.
- Zero current is not an operating point: with the core off pp is near vdd and ng near 0, PU
  (and PQ while su_core is low) hold x high and PS injects. Once running, PS, PQ and PI sit at
  leakage; the standing sense current is PMS's copy and PU's (in the cell's supply, not in the
  leg).

Power-down (architecture, revision 2, "Power-down (en)"): a local inverter PEN/NEN makes enb.
en low pulls pp, pg and pc to vdd (SPP, SPG, SPC: P1, PK, PE, PMS, the pg diode and trim_array's
units and cascodes off) and ng and su_core to vss (SNG, SNS: every NMOS mirror and cascode off);
NEX opens NI's path and PEX holds xb at vdd, so the leg cannot inject into the clamped su_core.
PQ and PU then hold x high, a gate node with no path (MNM is off). pc goes to vdd, not vss:
at vss the replica UR-CR would conduct into it. With en high the switches are off beside
diodes (P1, UD, MN2) or diode lines (pc, su_core), pA against the branches' uA; nothing is in
series with a ratio. en rising releases them and the leg starts the core as at power-up.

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
| PU | pfet_01v8 | 0.42 / 20 | pull-up of x gated by ng; L=20: 2-200 nA running, < 1/2.5 of MNM's reach |
| PMS | pfet_01v8_lvt | 1.68 / 2 | release copy, ~I(P1)/16 (0.15-0.25 uA) |
| MND / MNM | nfet_01v8 | 0.42 / 2, 0.84 / 2 | release diode and its 2x same-L copy |
| PI, PEX / NI, NEX | pfet / nfet_01v8 | 0.42 / 1 | NAND of x and en, inputs at a rail in both states |
| PS | pfet_01v8 | 1 / 1 | the leg |
| PEN / NEN | pfet / nfet_01v8 | 0.42 / 0.5 | en's local inverter |
| SPP, SPG, SPC | pfet_01v8 | 0.42 / 0.5 | en low: pp, pg, pc to vdd |
| SNG, SNS | nfet_01v8 | 0.42 / 0.5 | en low: ng, su_core to vss |
| CPP, CNR | cap_mim_m3_1 | 22 / 22 each (~1 pF) | pp and nr to vdd (rail noise); top plate on pp / nr, bottom plate on vdd; drawn over the resistor column. 1 pF leaves I(P1)'s shift under the 48 MHz square at +0.01 / -0.50 / -0.06% (tt / ss_cold / ff_hot, block trial with ideal capacitors on the extraction); 0.5 pF -0.19 / -0.63% (tt / ss_cold) |

## Operating point — `benches/block/bias_core_op.sp` (schematic)

`signoff sim benches/blocks.toml bias_core_op --corner tt,ss_cold,ff_hot --schematic` (run
build/try/op1, revision 2 with en high). The first cut's figures beside it ("before") are the
same conditions on main's netlist (build/try/opc.sp: I(P1), pg, pc and the cell's current).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I(P1) (uA) | 3.184 (before 3.184) | 2.518 (2.518) | 4.053 (4.053) |
| gm of P1 (uS) | 45.0 | 43.7 | 48.3 |
| R, bench copy of the string (kohm) | 293.9 | 321.5 | 261.7 |
| gm R | 13.22 | 14.04 | 12.64 |
| leg current once running (pA) | 0.47 | 0.18 | 1.16 |
| PU running (nA) | 54.5 | 2.2 | 202.1 |
| PMS copy (nA) | 191.1 | 149.4 | 253.1 |
| sense branches once running, PMS + PQ + PI + PU (nA) | 245.7 | 151.5 | 455.3 |
| cell supply current (uA) | 6.15 (before 5.92) | 4.69 (4.55) | 8.00 (7.58) |
| pg (V) | 1.3046 (1.3046) | 0.9312 (0.9312) | 1.6508 (1.6507) |
| pc (V) | 0.364 (0.364) | 0.007 (0.007) | 0.862 (0.862) |
| x running (V) | 0.010 | 0.0004 | 0.037 |
| I(P1) change 1.62 -> 1.98 V (%) | +0.66 | +1.13 | +0.60 |

With en high the running core is the first cut's to four digits (I(P1), pg, pc); the switches
add pA. The cell's own current rises 0.14-0.42 uA: PMS's larger copy and PU.
MNM's reach (2 x PMS) against PU at ff_hot: 506 against 202 nA (x at 37 mV).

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

Revision 2, en high (`signoff sim benches/blocks.toml bias_ratio --corner tt,ss_cold,ff_hot
--schematic`, run build/try/ratio): ib / I(P1) 0.9986 / 0.9877 / 0.9983, vbp diode / ib 0.501 /
0.497 / 0.503: unchanged.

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

## Power-down — `benches/block/bias_core_pd.sp` (extracted; row idd_pd)

The block running, en falls at 5 us; its own supply current 95 us later, from the transient.
`signoff run signoff/bias_core.toml -j 2` (build/signoff/bias_core, layout at efd35e9):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current, en low (nA) (row idd_pd, <= 500) | 0.35 | 0.20 | 12.9 |
| supply current running (uA) | 6.04 | 4.63 | 7.83 |
| pg, pc with en low | vdd, vdd | vdd, vdd | vdd, vdd |
| su_core, xb with en low | 0, vdd | 0, vdd | 3 uV, vdd |
| leg current with en low (pA) | 1.9 | 1.7 | 2.8 |

With CPP and CNR drawn (the same command, this layout): supply current with en low 0.33 / 0.19 /
12.9 nA, the block's bias current row 3.123 / 2.480 / 3.964 uA (tt / ss_cold / ff_hot).

Aims 0.02 uA at tt and 0.5 uA at ff_hot: met by 50x and 40x. What is left is leakage of devices
off at Vgs = 0 (PE and the K branch through PKC at ff_hot).

## Restart — `benches/block/bias_core_restart.sp` (extracted)

`signoff sim signoff/bias_core.toml bias_restart --corner C` (runs build/try/rs_ext2 for tt and
ss_cold, build/try/rs_ext3 for ff_hot; layout at efd35e9). The block alone at full supply with
pg loaded by 51 trim-unit gates as trim_array loads it; time to the last exit of the bias current
from +-1 % of its operating-point value.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| initial-state grid: states (x, xb, pp, ng, su_core, ym held by .ic, then released) | 486 | 486 | 486 |
| grid: states slower than 5 us | 0 | 12 | 0 |
| grid: slowest (us) | 3.78 | 6.46 | 3.62 |
| dip to 1.2 V, 2 / 20 us (us after the rail is back) | 1.35 / 1.37 | 1.75 / 1.77 | 0.97 / 0.97 |
| dip to 0.9 V | 1.63 / 1.63 | 2.01 / 2.03 | 1.49 / 1.49 |
| dip to 0.6 V | 2.69 / 2.81 | 3.11 / 3.73 | 2.43 / 2.51 |
| dip to 0.3 V | 3.67 / 3.54 | 4.29 / 4.39 | 3.42 / 3.36 |
| dip to 0 V | 3.59 / 3.47 | 5.15 / 3.69 | 3.37 / 3.30 |
| en rising after 40 us low (us) | 3.60 | 3.51 | 3.52 |

The twelve states over 5 us at ss_cold all start with x low and ng at 0.6 V, near its running
0.67 V, with the core not running: ng discharges only through MN2 in weak inversion, and PU,
gated by it, lifts x by ~0.2 V/us until the leg fires (~4 us), then the loop settles. The 0 V,
2 us dip at ss_cold (5.15 us) restarts by itself from the charge left on ng and su_core; the leg
does not fire there (ym comes back with the supply edge and MNM holds x).

Before (the first cut, schematic, ss_cold, ad hoc deck build/try/states_old.sp: the same six
nodes on a 243-state grid, 30 us runs): 42 states over 5 us, 15 not started after 30 us, all
with x held low and su_core stale (startup_slow_state). The first drawn revision of this one
(PMS 0.42/2 with MNM 3.36/2, 8x: 85 fF on ym) read 19 states over 5 us, slowest 9.66 us, and a
0.3 V, 20 us dip 7.67 us at ss_cold (run build/try/rs_ext).

## Start-up and restart — whole filter (extracted core)

With CPP and CNR (`signoff sim signoff/redbiq.toml startup --corner tt,ss_cold,ff_hot` and
`... restart --corner tt,ss_cold`, runs build/rn/startup_fix and build/rn/restart_fix; the CI
run at d30168c read the same for the rows it runs), settle_us after the event:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup (10 us ramp) | 12.22 | 17.25 | 8.54 |
| en_start | 12.52 | 16.31 | |
| dip to 0 V, 20 us | 9.47 | 16.19 | |
| dip to 0.3 V, 20 us | 9.09 | 14.72 | |
| dip to 1.2 V, 20 us (pending dips_shallow) | 24.11 | 23.16 | |
| dip to 1.2 V 5 us after en rises | 6.91 | 7.91 | |
| 1 ms ramp | 0.79 | 2.28 | |

The earlier runs below are the layouts before CPP and CNR.

`signoff sim signoff/redbiq.toml startup --corner C` (runs build/try/f_startup_*): settle_us
from t = 0 of the 10 us ramp, the bias current last at every corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup: settle_us (= settle_ib_us) | 10.49 | 13.49 | 8.20 |
| startup: vcm / cm1 / cm2 | 6.17 / 6.42 / 6.28 | 9.41 / 9.71 / 9.53 | 3.79 / 3.99 / 3.88 |
| startup: leg at the end (pA) | 0.47 | 0.18 | 1.17 |

Dips and en on the whole filter, from the running state (ad hoc deck build/try/fdip.sp through
build/try/filter.toml, which includes signoff/redbiq.toml; runs build/try/f_dip_*, f_en_*):
time after the rail is back or en rises for the bias current (ib_out) to stay within 1 % of its
operating-point value; vcm and the outputs' CM for the record (mirror_tree's, not re-armed in
this tree: design review V1).

| case | bias current (us) | vcm / cm1 / cm2 (us) |
|---|---|---|
| tt, dip to 0.3 V for 20 us | 3.56 | 17.7 / 17.9 / 17.8 |
| ss_cold, dip to 0 V for 20 us (G1: bias near 0 for ~20 us) | 3.15 | 35.0 / 35.3 / 35.2 |
| ff_hot, dip to 1.2 V for 20 us | 0.97 | 23.3 / 23.5 / 23.4 |
| tt, en low 40 us then high | 3.55 | > 39.9 (the run) |
| ss_cold, en low 40 us | 5.12 | > 39.9 |
| ff_hot, en low 40 us | 3.54 | > 39.0 |

ac at tt (build/try/f_ac_tt): f0 995.6 kHz, Q 0.705; idd at tt (build/try/f_idd_tt): 63.6 uA.

Block benches with trim_array as pg's load (schematic, `signoff sim benches/blocks.toml
bias_core_zerostart bias_core_startup --corner tt,ss_cold,ff_hot --schematic`, run
build/try/bstart): forced zero at full supply 3.28 / 3.02 / 3.29 us; 10 us ramp 11.2 / 12.8 /
10.1 us from t = 0 (first cut: 11.0 / 11.8 at tt / ss_cold); 1 ms ramp 839 / 960 / 760 us (the
current follows the rising supply by its line sensitivity, so it is within 1 % only near the
ramp's end); the leg at the end 0.47 / 0.18 / 1.16 pA.
Planted fault 1 (PS's gate on vdd, tests/faults/startup_leg_cut.patch applied with patch -p1 to
a copy, build/try/fc): startup at tt settle_us 30 (the whole run), bias current 2.4 nA.

## Start-up — first cut (schematic), kept for the record

`signoff sim signoff/redbiq.toml startup --corner C --schematic`, before revision 2.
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

Noise of the bias current, supply rejection in ac, mismatch beyond 20 seeds (none on this
revision), the start-up crossings, the restart
bench at the crossings, the whole dip grid on the whole filter (only the review's three worst
cases), saturation margins on this revision (bias_margins.sp instantiates bias_core without
en and was not run). With CPP and CNR: the block restart bench and its initial-state grid
(the Restart section is the layout before them); the whole filter's start-up and restart rows
were run (section "Start-up and restart — whole filter"; README for CI).
