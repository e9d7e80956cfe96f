# cmfb — continuous-time common-mode feedback for one integrator

Schematic: `xschem/cmfb.sch` (netlist `build/xschem/cmfb.spice`). Figures are **schematic**
simulation with junction areas and estimated wire loads.

## Ports (subckt order)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | |
| op, on | in | the integrator's outputs (the OTA's op/on) |
| vcm | in | CM reference from `mirror_tree` |
| vbp | in | PMOS bias line (tails) |
| cm_drv | out | gate voltage for the OTA's steered sinks (port cmc); the loop closes only through the wire cm_drv -> cmc |

Sense: two PMOS pairs against vcm (M1|M2 on op, M3|M4 on on), each with its own tail from vbp and
its own n-well tied to its common source. The vcm-side drains (M2, M4) feed the diode MD, whose
gate is cm_drv; the op/on-side drains feed the dummy diode MDD so both drains of each pair sit at
the same voltage. Output CM up -> M2/M4 take more of their tails -> cm_drv up -> more sink current
in the OTA -> output CM down.

| devices | size (W/L um, fingers) | current (nominal) | why |
|---|---|---|---|
| MTA, MTB (tails) | pfet_01v8_lvt 16/2, nf=2 | Iu/2 each | half the vbp unit |
| M1-M4 (sense) | pfet_01v8_lvt 4/1 | Iu/4 | P1's density (16/1 at Iu): same Vsg, so the same tail headroom as the OTA's pairs |
| MD (cm_drv diode) | nfet_01v8 4/8 | Iu/2 | the OTA's steered sink (8/8) is 2x: 1 Iu per side at balance, 0-2 Iu range |
| MDD (dummy diode) | nfet_01v8 4/8 | Iu/2 | equal drain voltages in each pair |
| CW* | 3-10 fF | | wire load estimates (cm_drv runs to both OTA sinks) |

Supply Iu = 3.1 uA at tt (budget 4 uA). One cell serves both loops: the C2 loop (half the load)
has twice the crossover and still keeps > 75 degrees, so the loops do not need different sizes.

## Loop figures (deck `benches/block/cmfb_<corner>.sp`, schematic)

Signal path as in `spice/redbiq_core.spice` (C1 9.73 pF per side; C2 3.63 pF MIM + 1 pF ADC per
side), mirror_tree with its vcm filter capacitor, ideal ib at codes 0, 12, 31 (3.1 uA x 20/32,
x1, x51/32); Tian/Middlebrook double injection in the cmK_drv -> cmK_ctl wire, one loop at a time.

| corner | code | loop 1 crossover kHz | loop 1 PM | loop 2 crossover kHz | loop 2 PM |
|---|---|---|---|---|---|
| tt | 0 | 231 | 83.9° | 469 | 78.9° |
| tt | 12 | 340 | 83.5° | 690 | 78.1° |
| tt | 31 | 488 | 82.9° | 987 | 76.9° |
| ss_cold | 0 | 227 | 84.4° | 473 | 79.8° |
| ss_cold | 12 | 343 | 84.0° | 711 | 78.9° |
| ss_cold | 31 | 499 | 83.5° | 1038 | 77.9° |
| ff_hot | 0 | 242 | 83.0° | 478 | 77.7° |
| ff_hot | 12 | 353 | 82.7° | 697 | 76.9° |
| ff_hot | 31 | 502 | 82.1° | 987 | 75.7° |

Requirement 55 degrees (architecture), limit 45 degrees: the smallest is 75.7° (loop 2, ff_hot,
code 31). The vcm filter capacitor raised loop 2's margin by about 4 degrees: without it (the
earlier mirror_tree, scratch run of cmfb_tt.sp) tt gave 76.6°, 74.3° and 71.0° at codes 0, 12
and 31. Low-frequency loop gain at tt, code 12: 50.5 dB (loop 1) and 35.6 dB (loop 2; the second
integrator's outputs also move its own and the first OTA's pair sources, which lowers the CM
output resistance). tt_mm_seed2 (deck `signal_path_tt_mm_seed2.sp`, nominal code): 83.5° and
78.2°.

CM offset: the outputs settle 4-16 mV above vcm (10 mV at tt, nominal code; decks cmfb_<corner>.sp
print both), the steered sinks' share of the PMOS/NMOS current mismatch divided by the sense
transconductance. vcm's supply gain passes to the output CM: 0.084 at 100 kHz against vcm's own
0.083 (tt, deck `signal_path_tt.sp`; vcm filter capacitor in place).

## Not run

Large-signal CM steps and start-up of the CM loops in transient; loop PM with the real bias core;
mismatch beyond tt seed 2; extracted layout.
