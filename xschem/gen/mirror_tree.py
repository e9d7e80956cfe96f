#!/usr/bin/env python3
"""Writes xschem/mirror_tree.sch: ib -> the four bias lines of both OTAs and CMFBs, and vcm.

Usage, from anywhere: python3 xschem/gen/mirror_tree.py [OUTDIR]  (default: xschem/).
Sizes are (W, L, fingers) in um, resistors (W, L); Iu = ib = 3.1 uA at the nominal trim code.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, fet, res, wire, out_path  # noqa: E402

LVT, NF, NLVT = 'pfet_01v8_lvt', 'nfet_01v8', 'nfet_01v8_lvt'
SINKU = (8, 8, 2)      # OTA sink unit at Iu (input diode, floor pull)
SINKH = (4, 8, 1)      # half sink unit, Iu/2
TOPH = (16, 2, 2)      # half vbp unit (unit W=32 L=2 at Iu)
PCASH = (4, 1, 1)      # PMOS cascode at the OTA cascode density, Iu/2
NCASH = (4, 1, 1)      # NMOS cascode at the OTA cascode density, Iu/2
INH = (8, 1, 2)        # half P1 (ceiling replica)
MB = (0.42, 4, 1)      # triode replica of the fold-node voltage
MPB = (1, 2, 1)        # triode replica of the top sources' Vsd
ROFF = (0.35, 80)      # res_high_po W, L: floor offset Iu/2 R ~0.12 V
RT = (0.35, 80)        # ceiling: tail headroom Iu/2 R ~0.15 V
RM1 = (0.35, 540)      # vcm divider, upper half
RM2 = (0.35, 490)      # vcm divider, lower half: 10% shorter than RM1
MCV = (20, 20, 1, 10)  # vcm filter capacitor: nfet_01v8_lvt gate, W, L, fingers, mult

HEADER = ('mirror_tree: ib (3.1 uA nominal) -> vbp, vbpc, vbn, vbnc for both OTAs and CMFBs, and vcm. '
          'Every branch carries Iu/2 except the input. vcm = midpoint of a PMOS-ceiling replica and an '
          'NMOS-floor replica (supply gain 0.5).')
PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('ib', 'ipin'), ('vbp', 'opin'), ('vbpc', 'opin'),
         ('vbn', 'opin'), ('vbnc', 'opin'), ('vcm', 'opin')]
DEVICES = [
    fet('MS0', NF, 'ib', 'ib', 'vss', 'vss', *SINKU, 'input diode = OTA sink unit (W=8 L=8 at Iu); ib node = Vgs: 0.78 V at ss, -40 C, top code (limit 0.95 V)'),
    fet('MS2', NF, 'vbp', 'ib', 'vss', 'vss', *SINKH, 'Iu/2 pull for the vbp diode, gate on ib: not cascoded, so no branch waits on vbnc (no zero-current state)'),
    fet('MP2', LVT, 'vbp', 'vbp', 'vdd', 'vdd', *TOPH, 'vbp diode, half unit (unit W=32 L=2 at Iu); plain diode: Vsd = Vsg (0.53 V tt) is near the tails Vsd (0.6 V), so the tails copy Iu within ~4%'),
    fet('MP3', LVT, 'p3', 'vbp', 'vdd', 'vdd', *TOPH, 'Iu/2 source for the vbn diode'),
    fet('MPC3', LVT, 'vbn', 'vbpc', 'p3', 'vdd', *PCASH, 'cascode'),
    fet('MC3', NF, 'vbn', 'vbnc', 'n3', 'vss', *NCASH, 'low-voltage cascode of the vbn diode'),
    fet('MS3', NF, 'n3', 'vbn', 'vss', 'vss', *SINKH, 'vbn diode: half unit of the OTA sinks'),
    fet('MP4', LVT, 'p4', 'vbp', 'vdd', 'vdd', *TOPH, 'Iu/2 source for the vbnc generator'),
    fet('MPC4', LVT, 't4', 'vbpc', 'p4', 'vdd', *PCASH, 'cascode'),
    res('ROFF', 't4', 'vbnc', 'vss', *ROFF, 'floor offset: t4 = vbnc + Iu/2 R (~0.12 V: cascode Vdsat + 50 mV swing)'),
    fet('MA', NF, 'vbnc', 'vbnc', 'y', 'vss', *NCASH, 'vbnc diode at the OTA cascode density'),
    fet('MB', NF, 'y', 'vbnc', 'vss', 'vss', *MB, 'triode: y = vbnc - Vgs(cascode) = OTA fold-node voltage (0.28 V tt); a MOS, not a resistor, so it tracks Vdsat and not I R at high codes'),
    fet('MPB', LVT, 'z', 'vbpc', 'vdd', 'vdd', *MPB, 'triode: vdd - z = top-source Vsd replica'),
    fet('MPA', LVT, 'vbpc', 'vbpc', 'z', 'vdd', *PCASH, 'vbpc diode at the OTA PMOS-cascode density'),
    fet('MS5', NF, 'vbpc', 'ib', 'vss', 'vss', *SINKH, 'Iu/2 pull for the vbpc generator (ib-fed: no zero state)'),
    res('RT', 'vdd', 'a6', 'vss', *RT, 'ceiling: tail headroom replica Iu/2 R ~ 0.15 V'),
    fet('MR', LVT, 'ceil', 'ceil', 'a6', 'a6', *INH, 'ceiling replica: half P1 (W=8 L=1 nf=2) at Iu/2, well on source'),
    fet('MC6', NF, 'ceil', 'vbnc', 'n6', 'vss', *NCASH, 'cascode'),
    fet('MS6', NF, 'n6', 'vbn', 'vss', 'vss', *SINKH, 'Iu/2 pull for the ceiling replica'),
    fet('MF', NF, 'vdd', 't4', 'flr', 'vss', *NCASH, 'floor follower at cascode density: flr = fold replica + Iu/2 ROFF'),
    fet('MS7', NF, 'flr', 'vbn', 'vss', 'vss', *SINKU, 'Iu pull for the floor follower: exceeds the divider current at 1.98 V'),
    res('RM1', 'ceil', 'vcm', 'vss', *RM1, 'midpoint divider, upper half'),
    res('RM2', 'vcm', 'flr', 'vss', *RM2, 'midpoint divider, lower half; 10% shorter than RM1 so the supply gain stays < 0.5'),
    wire('CWBP', 'vbp', 'vss', '20f', 'wire load estimate (bias line to both OTAs)'),
    wire('CWBN', 'vbn', 'vss', '20f', 'wire load estimate (bias line to both OTAs)'),
    wire('CWBPC', 'vbpc', 'vss', '15f'), wire('CWBNC', 'vbnc', 'vss', '15f'),
    wire('CWCM', 'vcm', 'vss', '20f', 'wire load estimate (to both CMFBs and the pin)'),
]
# vcm filter capacitor, below the table; its note keeps its own line breaks
W, L, NFING, M = MCV
VCM_FILTER = fet('MCV', NLVT, 'vss', 'vcm', 'vss', 'vss', W, L, NFING, mult=M, order='GDSB', note=[
    "vcm filter: 10 x 20/20 nfet_01v8_lvt gate cap (~25 pF at vcm ~0.6 V, ss cold) to vss; with the",
    "divider's ~250 kohm it puts a ~25 kHz pole on vcm, so at 100 kHz vcm carries ~0.09 of the",
    "supply ripple, not 0.44. Without it a source whose CM holds still (AC-coupled, biased from",
    "vcm) sees the outputs' CM move, and OTA1's pair-to-pair gm mismatch turns that into",
    "differential output: psrr 37.6 dB at ss_cold mismatch sample 3 (psrr bench, held case);",
    "with it 52 dB. Sits under the C1 MIM in layout (4000 um2)."])

s = Sheet('mirror_tree', 'grid', gen_at=(-400, -620))
s.header(HEADER, -400, -560)
for i, (net, kind) in enumerate(PORTS):
    s.pin(kind, net, -400, -300 + 20 * i)
s.grid(DEVICES)
s.add(VCM_FILTER, 40, 2240)
s.write(out_path('mirror_tree', sys.argv))
