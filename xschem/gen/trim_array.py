#!/usr/bin/env python3
"""Writes xschem/trim_array.sch: BASE always-on units plus binary bits of 1, 2, 4, 8, 16 units.

Usage, from anywhere: python3 xschem/gen/trim_array.py [OUTDIR]  (default: xschem/).
ib = Iu (BASE + code); Iu = I(P1)/DIV so that the nominal code NOM gives ib = I(P1).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, fet, out_path  # noqa: E402

BASE = 20              # always-on units
BITS = 5               # trim0..trim4
UW = 3.245             # unit pfet_01v8_lvt W (um): the same constant as bias_core's pg diode units (TU)
UL = 5                 # unit L (um)
CAS = (2, 0.5)         # unit cascode pfet_01v8 W, L (one per unit, by mult)
SW = 0.42              # switch and inverter W (um)
NOM = 32 - BASE        # nominal code: Iu (BASE + NOM) = I(P1) with Iu = I(P1)/32
DIV = BASE + 12
LVT, PSTD, NF = 'pfet_01v8_lvt', 'pfet_01v8', 'nfet_01v8'

s = Sheet('trim_array', 'rows')
pins = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'pg'), ('ipin', 'pc')] + \
       [('ipin', 'trim%d' % k) for k in range(BITS)] + [('opin', 'ib')]
for i, (kind, net) in enumerate(pins):
    s.pin(kind, net, -400, -700 + 20 * i)

for i, line in enumerate([
        f"trim_array: ib = Iu ({BASE} + code), code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4 "
        "(trimK at vdd adds 2^K units).",
        f"Every unit is a separate pfet_01v8_lvt W={UW} L={UL} instance, source and well at vdd, gate on pg: "
        "bias_core's diode of 16 identical units, each at I(P1)/32, so the ratio is same-L and geometric:",
        f"Iu = I(P1)/{DIV} = 0.097 uA at tt, so ib = I(P1) = 3.1 uA at the nominal code {NOM}; code 0 gives "
        f"x{BASE}/{DIV}, code 31 x{BASE + 31}/{DIV}. Each group drains into its own pfet_01v8 cascode (gate pc).",
        "A bit is off when its cascode gate is pulled to vdd; on, a transmission gate passes pc. "
        "No static current in the switches.",
        "Figures: benches/block/trim_array_*.sp, docs/blocks/trim_array.md (schematic)."]):
    s.header(line, -400, -900 + 30 * i)

unit_note = (f"unit: W={UW} L={UL} lvt, Iu = I(P1)/{DIV}: a copy of bias_core's pg diode unit (same W, L, well, "
             "and Vsd through the cascode), so ib(12)/I(P1) = 0.999 / 0.988 / 0.998 at tt / ss_cold / ff_hot "
             "(benches/block/bias_ratio.sp, schematic; 1.000 / 0.964 / 1.043 from the L=1 P1 before); area "
             f"{UW * UL:.1f} um2 gives sigma(Iu) ~3.2 pct (schematic, seeded mismatch), "
             "so the worst transition, 15 -> 16 (31 units, nominal step one unit), has sigma 0.18 unit")

# base units, one row, and their cascode
for i in range(BASE):
    s.add(fet(f"UB{i + 1}", LVT, 'ub', 'pg', 'vdd', 'vdd', UW, UL,
              note=unit_note if i == 0 else None), 300 * i, 0)
s.text(f"UB1-UB{BASE}: base, always on", 300, 60, 0.16)
s.add(fet('CB', PSTD, 'ib', 'pc', 'ub', 'vdd', *CAS, mult=BASE,
          note="base cascode, one W=2 L=0.5 per unit (mult): std-Vt keeps an off cascode at pA; "
               "~0.1 V Vdsat leaves ib room to 1.0 V at 1.62 V"), 0, 250)

# bits: 2^k units, their cascode, and the switch that gives the cascode pc or vdd
for k in range(BITS):
    y0 = 700 + 700 * k
    n = 2 ** k
    for j in range(n):
        s.add(fet(f"U{k}_{j + 1}", LVT, f"u{k}", 'pg', 'vdd', 'vdd', UW, UL), 300 * j, y0)
    s.text(f"U{k}_1-U{k}_{n}: {n} unit(s) of bit {k}, same as UB1", 0, y0 + 60, 0.16)
    s.add(fet(f"C{k}", PSTD, 'ib', f"cg{k}", f"u{k}", 'vdd', *CAS, mult=n,
              note=f"bit cascode, {n} x the base unit cascode; gate cg{k} = pc (on) or vdd "
                   "(off: its units fall to Vsd = 0)"), 0, y0 + 250)
    s.add(fet(f"IP{k}", PSTD, f"tb{k}", f"trim{k}", 'vdd', 'vdd', SW, 0.5,
              note="local inverter trim0 -> tb0; L=0.5 keeps its leakage low at ff_hot" if k == 0 else None),
          5200, y0)
    s.add(fet(f"IN{k}", NF, f"tb{k}", f"trim{k}", 'vss', 'vss', SW, 0.5), 5200, y0 + 250)
    s.add(fet(f"GN{k}", NF, f"cg{k}", f"trim{k}", 'pc', 'vss', SW, 0.5,
              note="transmission gate pc -> cg0: NMOS for low pc (ss, 1.62 V: 0.31 V), PMOS for high pc "
                   "(ff: 0.64 V)" if k == 0 else None), 5900, y0 + 250)
    s.add(fet(f"GP{k}", PSTD, f"cg{k}", f"tb{k}", 'pc', 'vdd', SW, 1), 5900, y0)
    s.add(fet(f"PU{k}", PSTD, f"cg{k}", f"trim{k}", 'vdd', 'vdd', SW, 1,
              note="pull-up cg0 to vdd when trim0 is low; L=1: its off leakage into pc stays at pA "
                   "(L=0.15 leaks ~20 nA at ff_hot)" if k == 0 else None), 6600, y0)

s.write(out_path('trim_array', sys.argv))
