# Power-down, restart, supply dips and an AC-coupled source (revision 2)

What en does, how the macro comes back after en rises, after a supply dip and after a slow
supply ramp, what the input pins draw while it is down, and how an AC-coupled source finds its
CM. Architecture: "Revision 2", "Power-down (en)", and "Revision 2.1"; design review G1, V1,
V2, H2, H3, R1-R6. Every figure is a run of `signoff sim` with ota, cmfb and pin_tie from their
schematics and bias_core, trim_array and mirror_tree extracted ("extracted core"), named below.

## en

en low turns every branch off and clamps what the ADC sees:

| block | en low | page |
|---|---|---|
| bias_core | P1's gate line pp, the trim units' gate line pg and their cascode line pc to vdd; the NMOS gate lines ng and su_core to vss; the start-up leg held off (a NAND of its detector and en) | blocks/bias_core.md |
| trim_array | off through pg and pc (no change to the cell) | blocks/trim_array.md |
| mirror_tree | vbp, vbpc to vdd; vbn, vbnc, ib to vss; the vcm divider's string opened (MXS); the release timer held reset (MRE), so the follower charges vcm again when en rises | blocks/mirror_tree.md |
| ota, cmfb | off through the bias lines (no change to the cells) | |
| pin_tie | the input tie opened; outp, outn and vcm pulled to vss; n1p and n1n left alone | blocks/pin_tie.md |

Each block has its own inverter on en. en high releases the clamps and the start-up leg starts
the core as at power-up; the vcm follower drives vcm until the release (below).

## The vcm release and what re-arms it

vcm is the divider's midpoint filtered by ~25 pF (MCV), ~240 kohm: a 25 kHz pole that keeps the
supply's ripple off the source's CM, and a ~7 us time constant. After power-up the follower
drives vcm to the divider's unfiltered midpoint in a few microseconds; a timer then closes MSW
(joining the divider to vcm) and turns the follower off. The timer runs only while vcm is inside
a window of about -9 / +12 mV around its target, and releases after about 4 us inside it (~10
follower time constants). Three things re-arm it (timer held reset, follower on, MSW open): en
low; a rising rail (a dip's return, through the detector MRC/MRK on node rr); a collapse of the
core's current (vbn gone, so rr is not drained and the reset holds until the bias runs again).

## Rows

| row | bench | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| idd_pd / idd_pd_hot | power_down | supply current, en low 50-60 us, source CM mid-rail | 0.0020 uA | 0.0009 uA | 0.18 uA | 0.1 (tt, ss_cold), 2 uA (ff_hot) |
| iin_pd / iin_pd_hot | power_down | each input pin, en low, source at its own CM of vss / mid-rail / supply | 41 pA | 51 pA | 27 pA | 10 nA (tt, ss_cold), 100 nA (ff_hot) |
| en_start | restart | after en rises from a 40 us power-down | 12.52 us | 16.31 us | 9.88 us | 20 us |
| dip_recovery_ss_cold | restart | 0 V for 20 us | | 16.19 us | | 20 us |
| dip_recovery_tt | restart | 0.3 V for 20 us | 9.09 us | | | 20 us |
| dip_recovery_ff_hot | restart | 1.2 V for 20 us | | | 6.73 us | 20 us |
| dip_recovery_release | restart | 1.2 V for 20 us from 5 us after en rises | | | 7.58 us | 20 us |
| ramp_start | restart | after a 1 ms supply ramp from 0 V ends | 0.78 us | 2.28 us | 0 us | 20 us |

Runs: the CI run at d30168c (`signoff run signoff/redbiq.toml`, extracted core, with bias_core's
CPP and CNR). Settled = the trimmed bias current,
vcm and both integrators' output CM each within 1% of its running value (redbiq.post startup,
as the startup row). In every restart run the last to settle is the bias current: the release
edge steps it by about 1% for about 20 ns through the extracted wiring (failures 65); vcm
itself settles at 7.5 / 11.2 / 5.3 us after en rises. Planted fault 4 (the re-arm by en cut,
tests/faults/release_rearm_cut.patch) reads en_start 39.2 us at tt.

The benches: benches/power_down.sp (the product top from its operating point, en falls at 2 us;
the source's CM at cm_frac times the supply, not the vcm pin) and benches/restart.sp (redbiq_core
with ammeters in the bias current and the start-up leg; the event set by the row's parameters:
en's last rising edge, a dip's return, a ramp's end; a second run of the same sample stays on,
for the running values). tests/test_restart_event.py holds the deck's event time to known
answers.

## make dips: the whole grid

`make dips` (benches/extra.toml bench dips, the restart deck; the rail from the corner's supply
down to the level with 1 us edges, from 10 us; 5 min 41 s, run with bias_core's CPP and CNR):
settle_us after the rail is back, in us.

| level | tt, 2 us | tt, 20 us | ss_cold, 2 us | ss_cold, 20 us | ff_hot, 2 us | ff_hot, 20 us |
|---|---|---|---|---|---|---|
| 1.2 V | 10.33 | **24.11** | 10.00 | **23.16** | 6.45 | 6.73 |
| 0.9 V | 8.49 | 8.50 | 10.46 | 11.05 | 6.88 | 6.74 |
| 0.6 V | 8.97 | 9.38 | 12.11 | 13.01 | 7.18 | 7.28 |
| 0.3 V | 8.83 | 9.09 | 14.62 | 14.72 | 6.76 | 7.12 |
| 0 V | 9.17 | 9.47 | 16.90 | 16.19 | 6.86 | 7.23 |

28 of 30 within 20 us (the review found 12 of 30 over 1%). The two misses, listed in
signoff/pending (dips_shallow): 1.2 V for 20 us at tt and ss_cold. The core keeps running
through that dip, vcm's target falls with the rail, the closed MSW lets the divider pull vcm
low, and the rail's 0.6 V (tt) or 0.42 V (ss_cold) return lifts the detector node rr to only
~0.43 / 0.32 V, under its inverter's trip level, so the release is not re-armed and vcm
recharges through the divider (vcm last, 23.9 / 22.9 us). Attempts, recorded in
blocks/mirror_tree.md and failures 66: the trip level lowered to 0.37 V (which fixed ff_hot),
MRC 16/8 and 24/8 (rr 0.36 / 0.38 V at ss_cold), a lower trip point with MRI1N 16/0.5, and the
drain MRK switched off after the release (rr starts the return from -0.37 V): none re-armed at
ss_cold. A re-arm forced at the return (a scratch netlist) settles in ~10 us, so the way on is a
detector of vcm leaving its window after the release, against an unfiltered copy of the target.

## An AC-coupled source (design review H3)

The macro has no precharge (review R1-R3: it would conduct through power-down, be stiffer than
the vcm follower, and leave a differential step when it opened). With the source AC-coupled
through 10 pF a side and nothing else, only pin_tie's tie sets the inputs' DC, and the outputs
follow the inputs' CM (the CMFBs sense it). `make ac-coupled` (benches/ac_coupled.sp: source at
0 V, the capacitors discharged at the start, the supply ramped from 0 V in 10 us, 5 ms; run with
bias_core's CPP and CNR):

| corner | inputs' CM minus vcm, 20 us / 100 us / 1 ms / 5 ms (mV) | outputs' CM minus vcm (mV) |
|---|---|---|
| tt | -711 / -680 / -353 / -0.1 | -561 / -556 / -353 / -0.7 |
| ss_cold | -523 / -523 / -522 / -517 | -436 / -436 / -436 / -436 |
| ff_hot | -872 / -722 / -5.0 / -0.0 | -667 / -639 / -5.2 / -0.2 |

![AC-coupled source](img/ac_coupled.png)

At ss_cold the tie (Gohm) leaves the inputs half a volt low for longer than 5 ms; at tt they
take ~3 ms. **Bias AC-coupled inputs from the vcm pin through resistors of your own**, one per
input (e.g. 1 Mohm: with 10 pF the inputs' CM settles with ~10 us, and the pair sets a 16 kHz
high-pass corner with the coupling capacitors; choose R for the band). vcm carries no DC load
from them, since the inputs draw none.
