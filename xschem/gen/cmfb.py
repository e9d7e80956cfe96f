#!/usr/bin/env python3
"""Writes xschem/cmfb.sch: continuous-time CM feedback for one integrator.

Usage, from anywhere: python3 xschem/gen/cmfb.py [OUTDIR]  (default: xschem/).
Sizes are (W, L, fingers) in um; Iu = ib = 3.1 uA at the nominal trim code.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, fet, wire, out_path  # noqa: E402

LVT, NF = 'pfet_01v8_lvt', 'nfet_01v8'
CTAIL = (32, 4, 2)     # tails, Iu/2 each: half the vbp unit (64/4), same L as the vbp diode
SENSE = (4, 1, 1)      # sense pairs, Iu/4: P1's current density
CDIODE = (2.94, 6, 1)  # cm_drv diode and its dummy, Iu/2: a quarter of the OTA's steered sink
                       # (4 fingers of 3/6); 2% narrower than a sink finger, for the sink's lower Vds

HEADER = ('cmfb: continuous-time CM sense, two PMOS pairs against vcm, tails Iu/2 each from vbp. '
          'The vcm-side drains feed the diode MD whose gate cm_drv steers the OTA sinks (W=12 L=6 nf=4, 4x MD): '
          'output CM up -> cm_drv up -> more sink current. Supply Iu = 3.1 uA.')
PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('op', 'ipin'), ('on', 'ipin'), ('vcm', 'ipin'),
         ('vbp', 'ipin'), ('cm_drv', 'opin')]
DEVICES = [
    fet('MTA', LVT, 'ta', 'vbp', 'vdd', 'vdd', *CTAIL, 'tail Iu/2 (half of the vbp unit W=64 L=4): same L as the vbp diode, as every vbp device'),
    fet('MTB', LVT, 'tb', 'vbp', 'vdd', 'vdd', *CTAIL, 'tail Iu/2, second pair'),
    fet('M1', LVT, 'dd', 'op', 'ta', 'ta', *SENSE, 'senses op; W=4 L=1 = P1 density at Iu/4: same Vsg, same tail headroom'),
    fet('M2', LVT, 'cm_drv', 'vcm', 'ta', 'ta', *SENSE, 'reference side'),
    fet('M3', LVT, 'dd', 'on', 'tb', 'tb', *SENSE, 'senses on'),
    fet('M4', LVT, 'cm_drv', 'vcm', 'tb', 'tb', *SENSE, 'reference side'),
    fet('MD', NF, 'cm_drv', 'cm_drv', 'vss', 'vss', *CDIODE, 'diode Iu/2 -> OTA steered sink 2 Iu (4 fingers 3/6, ratio 4). W=2.94 not 3: at Vds ~0.28 V the sink gives 2.4% less than 4x a 3/6 diode, which left the output CM +2 to +5 mV; 2.94 centres it within 1.3 mV. Its gate node is the CM loop\'s non-dominant pole'),
    fet('MDD', NF, 'dd', 'dd', 'vss', 'vss', *CDIODE, 'dummy diode: equal drain voltage on both sides of each pair'),
    wire('CWTA', 'ta', 'vss', '3f'), wire('CWTB', 'tb', 'vss', '3f'),
    wire('CWD', 'cm_drv', 'vss', '10f', 'wire load estimate (runs to both OTA sinks)'),
    wire('CWDD', 'dd', 'vss', '3f'),
]

s = Sheet('cmfb', 'grid', gen_at=(-400, -620))
s.header(HEADER, -400, -560)
for i, (net, kind) in enumerate(PORTS):
    s.pin(kind, net, -400, -300 + 20 * i)
s.grid(DEVICES)
s.write(out_path('cmfb', sys.argv))
