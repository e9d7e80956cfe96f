#!/usr/bin/env python3
"""Writes xschem/ota.sch: fully differential PMOS-input folded cascode, error-fed pairs.

Usage, from anywhere: python3 xschem/gen/ota.py [OUTDIR]  (default: xschem/).
Sizes are (W, L, fingers) in um; Iu = ib = 3.1 uA at the nominal trim code.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, fet, wire, out_path  # noqa: E402

LVT, NF = 'pfet_01v8_lvt', 'nfet_01v8'
TAIL = (128, 4, 8)     # pair tails, 2 Iu: 2x the vbp unit (64/4); L = 4 for supply rejection
IN = (16, 1, 4)        # input devices = P1, the bias core's replica unit, at Iu
SINKF = (8, 8, 2)      # fixed sinks on vbn, 1 Iu (2x the tree's vbn unit 4/8)
SINKC = (12, 6, 4)     # CMFB-steered sinks, 2 Iu nominal: 4 fingers of the cmfb diode's 3/6
NCAS = (8, 1, 2)       # NMOS cascodes on vbnc, Iu
PCAS = (8, 1, 2)       # PMOS cascodes on vbpc, Iu
TOP = (64, 4, 4)       # top sources on vbp, Iu (the vbp unit, 64/4)

HEADER = ('ota: fully differential PMOS-input folded cascode with error-fed (differential-difference) '
          'pairs. i(op) = +gm/2 ((ap-bp)-(an-bn)), i(on) = -i(op); gm = gm of one input device. '
          'Unit current Iu = ib = 3.1 uA at the nominal code. Supply 6 Iu = 18.6 uA.')
PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('ap', 'ipin'), ('bp', 'ipin'), ('an', 'ipin'),
         ('bn', 'ipin'), ('op', 'opin'), ('on', 'opin'), ('vbp', 'ipin'), ('vbpc', 'ipin'),
         ('vbn', 'ipin'), ('vbnc', 'ipin'), ('cmc', 'ipin')]
DEVICES = [
    fet('MTP', LVT, 'sp', 'vbp', 'vdd', 'vdd', *TAIL, 'pair P tail 2 Iu = 2x vbp unit (W=64 L=4); Vdsat ~0.10 V at tt so 0.15 V headroom suffices; not cascoded, so its Vsd follows vdd by ~0.56 (vcm takes 0.44): L = 4, not 2, halves the drain-voltage error, f0 at code 12 moves -0.7/+0.6% over 1.62-1.98 V, not -1.5/+1.3% (ac bench, tt, schematic; with the tree\'s cascoded vbp pull). Every vbp device has L = 4'),
    fet('MTN', LVT, 'sn', 'vbp', 'vdd', 'vdd', *TAIL, 'pair N tail 2 Iu; separate instance from MTP'),
    fet('MPA', LVT, 'fn', 'ap', 'sp', 'sp', *IN, 'P1 input ap: drain folds to the on side; well on its source'),
    fet('MPB', LVT, 'fp', 'bp', 'sp', 'sp', *IN, 'P1 input bp (fed-back output): drain to the op side'),
    fet('MNA', LVT, 'fp', 'an', 'sn', 'sn', *IN, 'P1 input an: drain to the op side (opposite sense to ap)'),
    fet('MNB', LVT, 'fn', 'bn', 'sn', 'sn', *IN, 'P1 input bn: drain to the on side'),
    fet('MSFP', NF, 'fp', 'vbn', 'vss', 'vss', *SINKF, 'fixed sink 1 Iu on vbn. W/L=1 (Vdsat ~0.15 V): low gm, so low thermal noise; L=8 area for flicker (nfet noia ~8x pfet)'),
    fet('MSFN', NF, 'fn', 'vbn', 'vss', 'vss', *SINKF, 'fixed sink 1 Iu, on side'),
    fet('MSCP', NF, 'fp', 'cmc', 'vss', 'vss', *SINKC, 'CMFB-steered sink 2 Iu nominal: four 3/6 fingers, 4x the cmfb diode (2.94/6 at Iu/2), range 0-4 Iu. It carries the two tail halves (2 Iu), so the tails\' drift from 2 Iu cancels in the CM balance; L=6, not 8: sink gate area sets the CM loop\'s second pole'),
    fet('MSCN', NF, 'fn', 'cmc', 'vss', 'vss', *SINKC, 'CMFB-steered sink, on side'),
    fet('MNCP', NF, 'op', 'vbnc', 'fp', 'vss', *NCAS, 'NMOS cascode 1 Iu, weak inversion (gm ~58 uS); fold node at ~0.28 V keeps the sinks out of their high-Cgd edge: fp ~100 MHz'),
    fet('MNCN', NF, 'on', 'vbnc', 'fn', 'vss', *NCAS, 'NMOS cascode, on side'),
    fet('MPCP', LVT, 'op', 'vbpc', 'tp', 'vdd', *PCAS, 'PMOS cascode 1 Iu; output high side has >0.6 V spare at 1.62 V'),
    fet('MPCN', LVT, 'on', 'vbpc', 'tn', 'vdd', *PCAS, 'PMOS cascode, on side'),
    fet('MPTP', LVT, 'tp', 'vbp', 'vdd', 'vdd', *TOP, 'top source 1 Iu = vbp unit W=64 L=4 (Vsd ~0.24 V set by the tree replica); same L as the vbp diode'),
    fet('MPTN', LVT, 'tn', 'vbp', 'vdd', 'vdd', *TOP, 'top source, on side'),
    wire('CWSP', 'sp', 'vss', '4f'), wire('CWSN', 'sn', 'vss', '4f'),
    wire('CWFP', 'fp', 'vss', '5f'), wire('CWFN', 'fn', 'vss', '5f'),
    wire('CWTP', 'tp', 'vss', '2f'), wire('CWTN', 'tn', 'vss', '2f'),
    wire('CWOP', 'op', 'vss', '5f'), wire('CWON', 'on', 'vss', '5f'),
]

s = Sheet('ota', 'grid', gen_at=(-400, -620))
s.header(HEADER, -400, -560)
for i, (net, kind) in enumerate(PORTS):
    s.pin(kind, net, -400, -300 + 20 * i)
s.grid(DEVICES)
s.write(out_path('ota', sys.argv))
