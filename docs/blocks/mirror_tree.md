# mirror_tree — bias distribution and the CM reference vcm

Schematic: `xschem/mirror_tree.sch` (netlist `build/xschem/mirror_tree.spice`). Figures are
**schematic** simulation with junction areas and estimated wire loads unless marked extracted
(the tree is drawn: layout/mirror_tree.tcl).

*Retired decks.* `ota_<corner>.sp`, `cmfb_<corner>.sp`, `mirror_tree_<corner>.sp`, `mirror_tree_margins_*.sp` and `signal_path_<corner>.sp` were per-corner copies written by benches/block/gen/benches.py; they retired with their generator (the git history holds them). Figures quoted from them below are of the revision that ran them (schematic, ideal ib). The block benches now are plain decks with no corner of their own: benches/block/ota.sp and caps.sp (the model's, `signoff sim signoff/redbiq.toml ota_block --corner C`) and those in benches/blocks.toml.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | |
| ib | in | trimmed bias current, 3.1 uA at the nominal code, sourced into this pin by `trim_array` |
| vbp | out | PMOS source gate line: tails (2 units), top sources (1), CMFB tails (1/2) |
| vbpc | out | PMOS cascode gates |
| vbn | out | NMOS fixed-sink gates |
| vbnc | out | NMOS cascode gates |
| vcm | out | CM reference for both CMFBs and for the source in front; drives no DC load (MCV on it) |
| en | in | power-down, CMOS level from the pin through 1 kohm; low = off (revision 2) |

## Branches (Iu = ib; every branch but the input carries Iu/2)

| branch | devices | does |
|---|---|---|
| input | MS0 nfet 8/8 nf=2 under MC0 nfet_01v8_lvt 40/0.5 nf=4, both gates on ib (a self-cascoded diode) | ib node = Vgs of the sink unit: 0.69 V tt, 0.75 V at ss, -40 C, top code (limit 0.95 V); MS0 at Vds = n0 = 0.18-0.30 V (Vdsat 0.09-0.24 V over the corners and codes 0-31) |
| vbp | MS2 nfet 4/8 under MC2 nfet_01v8_lvt 20/0.5 nf=2 (both gates on ib, half of MS0/MC0) pulls MP2 pfet_01v8_lvt 32/4 nf=2, diode | a plain diode: its Vsd (= Vsg) is near the uncascoded tails' Vsd, so the tails copy Iu within a few percent; L = 4 as every vbp device. MS2's Vds equals MS0's (m2 = n0), not vbp, which follows vdd; the cascode's gate is ib, so no branch waits on vbnc (no zero-current state) |
| vbpc | MS5 nfet 4/8 (gate ib, uncascoded: ~3% above Iu/2 against the cascoded input diode, vbpc ~6 mV lower) pulls MPA lvt 4/1 diode over MPB lvt 1/2 in triode | vdd - z replicates the top sources' Vsd (~0.24 V); MPA is the PMOS cascode at its density |
| vbn | MP3 32/4 + MPC3 4/1 push into MC3 nfet 4/1 + MS3 nfet 4/8 (LV-cascoded diode) | MS3's drain sits at the fold-node voltage, as the OTA sinks' do |
| vbnc | MP4 + MPC4 push through ROFF into MA nfet 4/1 diode over MB nfet 0.42/4 in triode | y = vbnc - Vgs(cascode) = the OTA fold node, ~0.28 V; a MOS and not a resistor so it follows Vdsat rather than I R at high codes |
| ceiling | RT (res_high_po 0.35/80) feeds MR lvt 8/1 nf=2 (half P1, well on source), pulled by MC6/MS6 | ceil = vdd - Iu/2 RT - Vsg(P1 density): the highest input CM that leaves the tails ~0.12 V |
| floor | MF nfet 4/1 follower, gate t4 = vbnc + Iu/2 ROFF, pulled by MS7 nfet 8/8 (1 Iu) | flr = fold node + ~0.1 V (cascode Vdsat + swing) |
| midpoint | RM1 res_high_po 0.35/540 (ceil -> vm), RM2 0.35/490 (vm -> flr); MSW joins vm to vcm once released | vm = midpoint, supply gain < 0.5; RM2 10% shorter keeps the gain under 0.5 |

MS7 carries a whole Iu: the divider draws up to ~1 uA at 1.98 V, and with an Iu/2 pull the
follower switched off at ff_hot, which left vcm following the supply with a gain of 0.94.
Resistor area: ~1200 um of 0.35 um res_high_po in all (RT, ROFF, RM1, RM2).

## vbp pull and supply rejection (review of the first cut, F2)

Uncascoded, MS2's drain was vbp, which follows vdd one to one, while MS0 sits at Vds = Vgs: the
vbp current moved -0.51 / +0.50% against the input's over 1.62-1.98 V (tt) and ran 1.7% (tt) to
2.6% (ff_hot) above Iu/2. MC0 over MS0 and MC2 over MS2, both gated by ib and at one density
(weak inversion, lvt, W/L 40 at Iu/2), put both sinks at the same Vds (n0 = m2 within 2-12 mV):
MS2/MS0 now moves -0.03 / +0.03% (tt) and is 0.496-0.504 at every corner and code (whole
filter, supply deck build/supply/sup.sp, runs build/supply/after/sup_C and supc_C, schematic).
ib's voltage rises 1-3 mV. MS5 and the timer sink MTN stay uncascoded on ib; MS5 runs ~3%
above Iu/2, which only sets the cascode gate vbpc. MP2-MP4 went to L = 4 with the OTA's vbp
devices (`ota.md`). MQT (the start-up follower's tail) stays 64/2: its current carries no
ratio. Whole-filter figures before/after: `ota.md`, "f0 against the supply".

## vcm filter capacitor

MCV: nfet_01v8_lvt 10 x W=20 L=20 (4000 um2) from vcm to vss, ~25 pF at vcm ~0.6 V (ss, cold).
With the divider's ~250 kohm it puts a ~25 kHz pole on vcm, so at 100 kHz vcm carries ~0.08 of
the supply ripple (benches/block/mirror_tree_tt.sp after MCV: 0.083 at code 12). It was added
after the psrr bench's held-CM case read 37.6 dB at ss_cold (docs/failures.md, entry 6). It sits
under the C1 MIM in layout.

## vcm start-up path (review of the first cut, F1)

The divider (~250 kohm) charging MCV alone left vcm, and the outputs' CM with it, 1-2% low 20 us
after a 10 us supply ramp (tau ~8 us). Until release the divider midpoint vm is held off vcm, so
it settles with only ~0.1 pF on it, and a follower drives vcm with MCV to vm; once released MSW
joins vm to vcm and the follower stops, so running vcm is the filtered midpoint as before.

| devices | does |
|---|---|
| MSW nfet 0.42/0.15, gate rel | joins vm to vcm once released; a few kohm in series with ~250 kohm |
| MQT lvt 64/2 nf=8 (2 Iu from vbp), MQE pfet_01v8 4/1 (gate rld) | follower tail, off once released; MQE of regular Vt (an lvt switch leaked ~0.2 uA into vcm at ff_hot) |
| MQ1, MQ2 lvt 16/2 nf=2, well on source; MQ3, MQ4 nfet 4/8 mirror; MQC nfet 0.42/1 | 5-transistor follower, vcm -> vm; slews MCV at ~0.2 V/us; MQC clamps the mirror gate at release (left to decay, MQ4 drew -0.6% of vcm from MCV) |
| MTN nfet 0.42/16 (gate ib), MTS 0.42/1, MTD/MTI lvt 1/2 mirror, MTC nfet_01v8_lvt 16/16 (~2 pF) | timer: ~0.1 uA from the ib diode charges MTC, so nothing is timed until the bias chain runs; ~2 pF at ~0.1 uA (+30 fF of wiring: ~1.5%) |
| MI1-MI4 inverters (MI1N 0.42/4, weak; others 0.42/1), MTF pfet 0.42/1 | tn -> ra -> rel -> rlb -> rld; MTF latches tn at vdd; MSW turns on (rel) two gate delays before the follower turns off (rld), so the follower's turn-off charge lands on MCV |

(Revision 2 changed the timer: MTC is 16/6 and the release waits for vcm inside its window; see
"Power-down and re-arm" below. The release figures in this section are of the first timer.)

Once released the path draws no current but leakage: the tree's supply current moved +0.03 nA
(tt), +0.01 nA (ss_cold), +2.4 nA (ff_hot), and vcm -0.6 mV at ff_hot (MQ4 leakage), block
operating point at code 12 (`benches/block/mirror_tree_<corner>.sp` run with the old and new
netlists, schematic). vcm's supply gain at 100 kHz, same runs: 0.081 / 0.082 / 0.087
(tt / ss_cold / ff_hot; 0.083 / 0.086 / 0.089 before).

Release (startup bench, 10 us ramp, schematic, with bias_core as committed at the time): 17.6 /
19.9 / 15.8 us from the ramp's start (tt / ss_cold / ff_hot), 8-10 us after the bias chain runs and
always after the ramp's end. The step at release is -0.25 to -0.3% of vcm (MQ2's gate charge as
the tail stops), and the follower's error before it +0.06 / +0.42 / -0.14% (systematic, no
mismatch); both decay with MCV's tau afterwards.

Whole filter, `signoff sim signoff/redbiq.toml startup --corner C --out build/vcm/after_C`
(schematic, with bias_core as in the checkout then, under rework): settle_us 3.87 / 5.29 / 2.95 us
(tt / ss_cold / ff_hot); own times ib 0.94 / 1.46 / 0.83, vcm 3.63 / 4.97 / 2.76, cm1 3.87 / 5.29
/ 2.95, cm2 3.73 / 5.10 / 2.84 us. Before (first cut, same bench): 30 (whole run: vcm still 1.0%
low at the end) / 25.6 / 29.2 us. psrr (`--samples 10`): worst psrr_100k_db = psrr_held_db 51.1 /
48.3 / 52.5 dB (the added devices also move the mismatch draws, failures entry 26).
`make startup-long` benches at ss_cold: 1 ms ramp 1.28 us after its end, forced zero 6.16 us.

Limit: the release is timed from the bias start, not from the supply reaching its value. A ramp
long enough that the release comes well before its end, yet short against MCV's tau, leaves vcm
lagging: a 100 us ramp settles 18.6 us after its end at tt (30 us: 0.97 us; 1 ms: settled),
proto runs of the startup deck with sup_tr changed (build/vcm/proto/ramp*, schematic).

## Power-down and re-arm (revision 2: review V1, V2, R4; architecture "Power-down (en)")

en low turns every branch off and re-arms the start-up path; the release then waits for vcm
inside its window for a hold time, and a rising rail re-arms it as en does.

| devices | does |
|---|---|
| MEI1, MEI2 (0.42/0.5 inverters) | enb, ena from the pin (en through 1 kohm from a driver on the rail) |
| MXP1, MXP2 pfet 0.42/0.5 (gate ena) | vbp, vbpc to vdd: every PMOS source and cascode off, the follower tail and the window references too |
| MXN1-MXN3 nfet 0.42/0.5 (gate enb) | vbn, vbnc, ib to vss: sinks, cascodes, the timer sink MTN and the rail detector's drain MRK off |
| MXS pfet_01v8 8/0.15 nf=2 (gate enb), between vdd and RT | opens the divider string (review V2: 2.1 uA at tt into the pulled-down vcm); ~0.6 kohm on against RT's 74 kohm |
| MRE nfet 0.42/0.5 (gate enb) | holds tn at vss: the follower is armed again (rel low: MSW open; rld low: follower on) when en rises (review V1) |
| MRC pfet_01v8_lvt 8/8 (gate rr, channel and well on vdd, ~0.5 pF), MRK nfet 0.42/16 (gate vbn, ~Iu/40), MRD diode 0.42/1, MRX 0.42/0.5 (gate enb) | rising-rail detector: C dV/dt into rr against MRK's drain; a 1 us edge of 0.6-0.8 V lifts rr 0.5-0.7 V, a 1 ms ramp ~1 nA (no trip). MRD clamps rr near a Vt on a cold ramp so it drains in ~2 us; with the core's current collapsed vbn is gone and rr stays up, so the reset holds until the bias runs again; MRX holds rr at vss with en low |
| MRI1 (lvt nfet 4/0.5 against pfet 0.42/16: threshold 0.37 / 0.41 / 0.45 V at ff_hot / tt / ss_cold), MRI2 (0.42/0.5), MRR nfet 0.42/0.5 | rr -> rrb -> rrt; rrt holds tn at vss (MTF overpowered) |
| MWP1 / MWP2 pfet_01v8_lvt, 3 and 4 fingers of MQT's own 8/2 (gate vbp), MWE1/MWE2 0.42/0.5 (gate rld), MWN1/MWN2 nfet 3.4/8 (gate qd, beside MQ3 4/8) | release window: wlo high while MQ1 carries less than 0.88 of half the tail (vcm ~9 mV, ~1.3%, below vm), whi low while it carries more than 1.18 (vcm ~12 mV above vm); ~5 uA while armed, cut by MWE1/MWE2 once released |
| MWIP/MWIN (whi -> whb), MWCH (gate ena) / MWCR (gate rlb) on whi, MWCW (gate rld) / MWCX (gate enb) on wlo | whb; clamps so no inverter input or switch gate floats with en low or once released |
| MTW1 (gate wlo) / MTW2 (gate whb) pfet 0.42/0.5, between MTI and tn | the window pauses the timer: no current into MTC while vcm is out of its window |
| MTC nfet_01v8_lvt 16/6 (was 16/16) | the hold: ~4 us (tt) of vcm inside its window after the re-arm, ~10 follower time constants |

Only sources act on tn in the running state (MTI through the window's gates, MTF); the resets
(MRE, MRR) are off unless en is low or the rail rises, so the released state is the only DC
state. Once released the new devices carry leakage only.

Figures (runs in build/try/, ad-hoc decks made from the startup bench's run.sp with en and the
fixture's dip settable and the filter's vcm pull-down emulated by an nfet 0.42/0.5 on
v(vsup)*(1-en); extracted core: bias_core, trim_array and mirror_tree from their layouts).
Settled = bias current, vcm and both output CMs within 1% of the running values (redbiq.post
startup, the startup row's rule), time from the event's end:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup row, 10 us ramp (`signoff sim signoff/redbiq.toml startup`, extracted) | 12.07 us | 16.81 us | 8.61 us |
| en rising after 40 us low (bias_core still without en in this tree) | 12.52 us | 14.03 us | 11.02 us |
| dip to 1.2 V for 20 us starting 5 us after en rises (inside the release window) | | | 7.69 us |

Supply dips, 1 us edges, time from the rail's return (build/try/g_CORNER_LEVEL_WIDTH; rows of the
review in bold):

| dip to | tt 2 us | tt 20 us | ss_cold 2 us | ss_cold 20 us | ff_hot 2 us | ff_hot 20 us |
|---|---|---|---|---|---|---|
| 1.2 V | 10.53 | 24.15 (missed) | 10.12 | 23.18 (missed) | 6.50 | **6.84** |
| 0.9 V | 8.56 | 8.58 | 10.55 | 11.15 | 6.95 | 6.83 |
| 0.6 V | 9.17 | 9.63 | 12.33 | 13.32 | 7.36 | 7.49 |
| 0.3 V | 11.78 | **10.88** | 14.58 | 18.96 | 6.62 | 7.07 |
| 0 V | 9.80 | 9.41 | 17.61 | **35.70** (missed) | 6.78 | 7.27 |

The misses: at 1.2 V for 20 us at tt and ss_cold the return (0.6 / 0.42 V in 1 us) lifts rr to
0.43 / 0.32 V (ff_hot: 0.48 V, which trips), at or under MRI1's DC threshold (0.41 / 0.45 V)
and too briefly: no re-arm, and vcm, dragged down with vm
through the closed MSW, recharges through the divider (tau ~7 us). A larger MRC (16/8) would
lift rr ~0.1 V more but doubles the drain time after a cold ramp (startup at ss_cold 16.8 us
now). At ss_cold 0 V for 20 us the bias current returns ~21 us after the rail (bias_core's
restart on its extraction; the schematic core restarts in 1.7 us), and vcm, held 1.4% low on MCV
through the dropout, follows it.

*A stronger rail-rise detector does not reach ss_cold* (ad-hoc runs build/adhoc/V0-V5 of
dip-rearm: the restart bench's deck for the 1.2 V, 20 us dip at ss_cold, extracted core, with
the extracted mirror_tree netlist edited by hand, rr saved; baseline settle 23.17 us, `signoff
sim ... restart --corner ss_cold`, run build/base12_ss_cold; tt 24.11 us, build/base12_tt). At
ss_cold the rail is 1.62 V, so the return from 1.2 V is only 0.42 V: rr peaks at 0.322 V (MRC
8/8, as drawn), 0.363 V (MRC 16/8), 0.380 V (24/8), 0.358 V (16/8 with MRI1N 16/0.5), all
under MRI1's 0.45 V threshold (MRI1N 16/0.5 lowers it too little), and none re-armed (settle unchanged). The rise is bounded by the
edge itself, less the node's other capacitance (rr-rrb 32 fF, rr-ena 26 fF, rr-enb 14 fF of
wiring) and MRK's drain. MRK cannot simply be switched off once released: the dip's falling
edge drives rr to -0.16 V (MRC 8/8; with MRK off it sits at ~-0.37 V), and MRK, conducting backwards, is
what returns rr to vss before the rail comes back (rr at 30.95 us: 0.000 V with MRK, ~-0.37 V
without). A re-arm for this dip at ss_cold has to see something other than the rail's rise
against a MOS threshold: vcm against an unfiltered copy of its target after the release.
A re-arm at the return would meet the row with margin: the same decks with tn forced to vss
for 0.5 us at 32 us, the rail's return (build/adhoc/F_ss, F_tt; a 0.42/0.5 nfet added by hand on
tn) settle vcm in 1.67 / 1.88 us and both output CMs in 1.93 / 2.10 us (ss_cold / tt), the
follower driving MCV; the release 10.0 / 8.1 us later steps ib, whose settling, 10.1 / 8.2 us,
then sets the figure (1% against the run's last microsecond, not the bench's running values:
the unforced deck reads 21.7 us here against the bench's 23.17 us).

In the extracted runs the release's edge steps ib by ~1% for ~20 ns through the wiring, so the
ib settling time is the release time (the startup row counts it): release 10-14 us after en
rising, 7-15 us after a rail comes back. Schematic runs of the same decks settle in 1-9 us.

Block (benches/block/mirror_tree_pd.sp, row tree_pd_current, `signoff run
signoff/mirror_tree.toml -j 2`, extracted): the tree's own supply current with en low, ib = 0
and vcm held at 0 V: 0.18 nA (tt), 0.06 nA (ss_cold), 31.7 nA (ff_hot), leakage (aim 0.03 uA
tt, 0.5 uA ff_hot; macro budget 0.1 / 2 uA). Row tree_ratio_err on the same run: 2.45 / 4.44 /
2.61 % (tt / ss_cold / ff_hot).

Running state, unchanged: vcm at the block bench (tree_block, schematic) 0.71567 / 0.53658 /
0.87902 V against 0.71614 / 0.53705 / 0.87950 V with the first revision's netlist (the same deck
on `git show a859bb6:xschem/mirror_tree.sch`): -0.47 mV at every corner, MXS's drop; the tree's
current 10.73 / 10.48 / 10.93 uA, unchanged. Whole filter, extracted core: idd 63.3 uA at tt
(`signoff sim signoff/redbiq.toml idd`); vcm's supply gain at 100 kHz 0.072 / 0.075 / 0.077
(psrr bench, nominal); psrr at ss_cold over 10 mismatch samples, worst 73.7 dB (psrr_100k),
72.8 dB (psrr_low_held). A 1 ms supply ramp (startup_long, extracted): settled 0.81 / 2.30 /
0 us after its end.

## Block figures (deck `benches/block/mirror_tree_<corner>.sp`, schematic, ideal ib)

These were run before MCV was added and with the first trim law (codes 0 and 31 at ib x15/27
and x46/27; the trim array now gives x20/32 and x51/32). The DC columns hold; the last
column, vcm's supply gain, is now ~0.08 (above). Not rerun since.

| corner | code | v(ib) | vbp | vbpc | vbn | vbnc | vcm | ceil | flr | I(tree) uA | vcm supply gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.645 | 1.311 | 1.063 | 0.644 | 0.838 | 0.698 | 1.163 | 0.275 | 5.9 | 0.451 |
| tt | 12 | 0.689 | 1.273 | 0.963 | 0.688 | 0.945 | 0.716 | 1.101 | 0.367 | 10.7 | 0.442 |
| tt | 31 | 0.740 | 1.235 | 0.852 | 0.739 | 1.075 | 0.749 | 1.008 | 0.514 | 18.3 | 0.444 |
| ss_cold | 0 | 0.697 | 0.920 | 0.716 | 0.692 | 0.877 | 0.517 | 0.818 | 0.243 | 5.6 | 0.444 |
| ss_cold | 12 | 0.735 | 0.888 | 0.632 | 0.730 | 0.971 | 0.536 | 0.755 | 0.336 | 10.2 | 0.441 |
| ss_cold | 31 | 0.778 | 0.856 | 0.537 | 0.773 | 1.085 | 0.565 | 0.660 | 0.478 | 17.6 | 0.460 |
| ff_hot | 0 | 0.601 | 1.679 | 1.398 | 0.604 | 0.799 | 0.870 | 1.487 | 0.309 | 6.2 | 0.468 |
| ff_hot | 12 | 0.651 | 1.637 | 1.285 | 0.653 | 0.915 | 0.881 | 1.427 | 0.385 | 11.1 | 0.444 |
| ff_hot | 31 | 0.707 | 1.594 | 1.161 | 0.710 | 1.055 | 0.915 | 1.339 | 0.530 | 18.8 | 0.441 |

I(tree) excludes ib itself: 10.7 uA at tt, nominal code (budget 13 uA). Supply gain is |v(vcm)| for
1 V ac on vdd at 100 kHz (limit 0.5, L3).

Saturation margins of every OTA device at the top code, 1.62 V: deck
`benches/block/mirror_tree_margins_ss.sp` (ss; -40 C and 85 C) gives 127 mV and 131 mV at the
smallest, `mirror_tree_margins_ff_lowvdd.sp` (ff at 1.62 V) 131 mV and 153 mV; see `ota.md`.

## Not run

Start-up under mismatch samples at block level (the whole filter's, `make mc`, docs/mc.md: two
of 20 samples at ss_cold settle after 20 us, set by the release; pending startup_mismatch),
and the timer with wiring capacitance added on tn; start-up of
the tree alone (the whole filter's startup bench runs it from a supply ramp); the tree fed by
the real trim array at block level; mismatch of the DC figures; noise of vcm alone (it reaches
the filter only as CM); extracted layout.
