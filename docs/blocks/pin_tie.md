# pin_tie — the input pins' CM tie and the power-down clamps

Schematic: `xschem/pin_tie.sch` (netlist `build/xschem/pin_tie.spice`). A leaf of
`spice/redbiq_core.spice` (instance xpins); not drawn yet. Figures are whole-filter runs with
ota, cmfb and pin_tie from their schematics and bias_core, trim_array and mirror_tree extracted.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | the macro's en pin (1 runs, 0 powers down) |
| inp, inn | inout | the filter's inputs |
| vcm | inout | the CM reference (driven by mirror_tree; clamped here with en low) |
| outp, outn | inout | the filter's outputs (driven by OTA2; clamped here with en low) |

## What it does

With en high the tie sets the inputs' CM when the source does not (off, high-impedance or
AC-coupled): each input reaches vcm through MSP (or MSN) and eight pfet_01v8_lvt W = 0.42 um,
L = 20 um in series, gates on vss, n-wells on vcm: ~45 Mohm a side at tt, ~20 Mohm at ff_hot
and Gohm at ss_cold (failures 53: the chain runs near threshold, Vsg = vcm). With a source on,
25 mV of CM offset draws about 1 nA. With en low MSP and MSN open, and MDP, MDN and MDV pull
outp, outn and vcm to vss so that nothing floats into the ADC; n1p and n1n are left alone.

Design review H2: the tie's p+ sources faced n-wells on vcm, so with vcm pulled low a source
at its own CM of 0.9 V drove 14.5 uA into the pin. Now the only device on an input is an nfet
(n+ in the p-substrate, reverse biased for any input from vss to the supply), and the wells on
vcm sit behind it.

| device | size (W/L um) | why |
|---|---|---|
| MEP/MEN, MFP/MFN | 0.84/0.15, 0.42/0.15 | local inverters en -> enb -> enl: the switches' gate from the cell's own supply; en sits at a rail, no static current |
| MSP, MSN | nfet 0.42/2 | on (Vgs ~1.2 V at the CM) a few 100 kohm beside the tie's 50 Mohm; off with en low for any source CM; L = 2 for pA of leakage |
| MTP1-8, MTN1-8 | pfet_01v8_lvt 0.42/20 | the tie, as in revision 2 (the longest model bin at that width: failures 52) |
| MDP, MDN, MDV | nfet 0.42/0.5 | ~50 uA at Vgs = 1.8 V clamps vcm's ~30 pF in under a microsecond; not minimum L, so that with en high (Vgs = 0) they leak far below the nA that would move vcm through its ~240 kohm |

## Figures (benches/power_down.sp, `signoff sim signoff/redbiq.toml power_down --corner C --at cm_frac=0,0.5,1`)

Each input pin's current, en low, means over 50-60 us, the source at its own CM through 1 kohm:

| corner | CM at vss | mid-rail | supply | row |
|---|---|---|---|---|
| tt | 20 pA | 41 pA | 41 pA | iin_pd <= 10 nA |
| ss_cold | 30 pA | 51 pA | 40 pA | iin_pd <= 10 nA |
| ff_hot | -9 pA | 27 pA | -6 pA | iin_pd_hot <= 100 nA |

The whole macro's supply current in the same runs (rows idd_pd, idd_pd_hot): 0.0020 / 0.0009 /
0.18 uA (tt / ss_cold / ff_hot, CM mid-rail); 0.21 uA at ff_hot with the CM at vss.

## Not run

Layout (the cell stays schematic; architecture, "The whole macro drawn"); ESD; the tie's
resistance under mismatch.
