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
has twice the crossover and still keeps > 69 degrees, so the loops do not need different sizes.

## Loop figures (deck `benches/block/cmfb_<corner>.sp`, schematic)

Signal path as in `spice/redbiq_core.spice` (C1 9.73 pF per side; C2 3.63 pF MIM + 1 pF ADC per
side), ideal ib at codes 0, 12, 31; Tian/Middlebrook double injection in the cmK_drv -> cmK_ctl
wire, one loop at a time.

| corner | code | loop 1 crossover kHz | loop 1 PM | loop 2 crossover kHz | loop 2 PM |
|---|---|---|---|---|---|
| tt | 0 | 208 | 83.8° | 423 | 77.1° |
| tt | 12 | 341 | 83.1° | 688 | 74.3° |
| tt | 31 | 514 | 82.2° | 1026 | 70.4° |
| ss_cold | 0 | 204 | 84.4° | 424 | 78.1° |
| ss_cold | 12 | 343 | 83.7° | 708 | 75.3° |
| ss_cold | 31 | 527 | 82.7° | 1078 | 71.6° |
| ff_hot | 0 | 219 | 83.0° | 430 | 75.9° |
| ff_hot | 12 | 354 | 82.4° | 695 | 73.1° |
| ff_hot | 31 | 529 | 81.3° | 1026 | 69.2° |

Requirement 55 degrees (architecture), limit 45 degrees: the smallest is 69.2° (loop 2, ff_hot,
code 31). Low-frequency loop gain at tt: 50 dB (loop 1) and 35 dB (loop 2; the second
integrator's outputs also move its own and the first OTA's pair sources, which lowers the CM
output resistance). tt_mm_seed2 (deck `signal_path_tt_mm_seed2.sp`): 83.2° and 74.4°.

CM offset: the outputs settle 3-17 mV above vcm (10 mV at tt, nominal code; decks cmfb_<corner>.sp print both), the steered sinks'
share of the PMOS/NMOS current mismatch divided by the sense transconductance. vcm's supply
gain passes to the output CM: 0.448 at 100 kHz (tt).

## Not run

Large-signal CM steps and start-up of the CM loops in transient; loop PM with the real bias core;
mismatch beyond tt seed 2; extracted layout.
