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
TOPH = (32, 4, 2)      # half vbp unit (unit W=64 L=4 at Iu; L = 4 halves the tails' drain-voltage error)
SCASH = (20, 0.5, 2)   # ib-gated cascode (lvt, weak inversion) over a half sink unit, Iu/2 (MC2); MC0 at Iu is 40/0.5 nf=4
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
# vcm start-up path: a follower drives vcm (with MCV) to the divider midpoint vm, which is off
# vcm until a timer started by the bias current releases it (MSW joins vm to vcm, follower off)
QTAIL = (64, 2, 8)     # follower tail, 2 Iu (unit W=32 L=2 at Iu)
QEN = (4, 1, 1)        # follower tail switch (pfet_01v8, not lvt)
QIN = (16, 2, 2)       # follower input pair, each side
QLD = (4, 8, 1)        # follower mirror load
SW = (0.42, 0.15, 1)   # midpoint switch vm -> vcm
TSNK = (0.42, 16, 1)   # timer sink: ~Iu/35 from the ib diode (unit W=8 L=8 nf=2 at Iu)
TSW = (0.42, 1, 1)     # timer sink switch
TMIR = (1, 2, 1)       # timer PMOS mirror, 1:1
TCAP = (16, 16, 1, 1)  # timer capacitor: nfet_01v8_lvt gate, ~2 pF
INVP = (0.42, 1, 1)    # release inverters, PMOS
INVN = (0.42, 1, 1)    # release inverter 2, NMOS
INV1N = (0.42, 4, 1)   # release inverter 1, NMOS: weak, so its threshold sits near vdd/2

HEADER = ('mirror_tree: ib (3.1 uA nominal) -> vbp, vbpc, vbn, vbnc for both OTAs and CMFBs, and vcm. '
          'Every branch carries Iu/2 except the input. vcm = midpoint of a PMOS-ceiling replica and an '
          'NMOS-floor replica (supply gain 0.5), filtered by MCV. Start-up: the midpoint vm is held off '
          'vcm and a follower drives vcm (with MCV) to it until a timer started by the bias current '
          'releases it (rel high): then MSW joins vm to vcm and the follower and timer draw no current.')
PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('ib', 'ipin'), ('vbp', 'opin'), ('vbpc', 'opin'),
         ('vbn', 'opin'), ('vbnc', 'opin'), ('vcm', 'opin')]
DEVICES = [
    fet('MC0', NLVT, 'ib', 'ib', 'n0', 'vss', 2 * SCASH[0], SCASH[1], 2 * SCASH[2], 'cascode of the input diode, gate on ib (2x MC2): MS0 sits at Vds = n0 (~0.21 V tt), which MC2 copies to MS2, so the vbp pull matches MS0 at any supply'),
    fet('MS0', NF, 'n0', 'ib', 'vss', 'vss', *SINKU, 'input diode = OTA sink unit (W=8 L=8 at Iu); ib node = Vgs: 0.78 V at ss, -40 C, top code (limit 0.95 V)'),
    fet('MC2', NLVT, 'vbp', 'ib', 'm2', 'vss', *SCASH, 'cascode of the vbp pull, gate on ib like MC0: m2 = n0, so MS2 copies MS0 at equal Vds. Uncascoded, MS2\'s drain (vbp) followed vdd 1:1: MS2/MS0 moved -0.5/+0.5% over 1.62-1.98 V and ran 1.7-2.6% high; now -0.03/+0.03%, 0.496-0.504 at every corner and code (supply deck, schematic). Gate on ib: no branch waits on another'),
    fet('MS2', NF, 'm2', 'ib', 'vss', 'vss', *SINKH, 'Iu/2 pull for the vbp diode, gate on ib, Vds = n0 as MS0\'s (self-cascode with MC2: no branch waits on vbnc, no zero-current state)'),
    fet('MP2', LVT, 'vbp', 'vbp', 'vdd', 'vdd', *TOPH, 'vbp diode, half unit (unit W=64 L=4 at Iu); plain diode: Vsd = Vsg (0.52 V tt) is near the tails Vsd (0.6 V at 1.80 V, following vdd by 0.56), so the tails copy 2 Iu within ~3% over the corners. L = 4 as every vbp device'),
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
    fet('MS5', NF, 'vbpc', 'ib', 'vss', 'vss', *SINKH, 'Iu/2 pull for the vbpc generator (ib-fed: no zero state); not cascoded: at Vds = vbpc (~0.96 V) against MS0\'s ~0.21 V it runs ~3% above Iu/2, which moves vbpc by ~6 mV (the cascode gate only)'),
    res('RT', 'vdd', 'a6', 'vss', *RT, 'ceiling: tail headroom replica Iu/2 R ~ 0.15 V'),
    fet('MR', LVT, 'ceil', 'ceil', 'a6', 'a6', *INH, 'ceiling replica: half P1 (W=8 L=1 nf=2) at Iu/2, well on source'),
    fet('MC6', NF, 'ceil', 'vbnc', 'n6', 'vss', *NCASH, 'cascode'),
    fet('MS6', NF, 'n6', 'vbn', 'vss', 'vss', *SINKH, 'Iu/2 pull for the ceiling replica'),
    fet('MF', NF, 'vdd', 't4', 'flr', 'vss', *NCASH, 'floor follower at cascode density: flr = fold replica + Iu/2 ROFF'),
    fet('MS7', NF, 'flr', 'vbn', 'vss', 'vss', *SINKU, 'Iu pull for the floor follower: exceeds the divider current at 1.98 V'),
    res('RM1', 'ceil', 'vm', 'vss', *RM1, 'midpoint divider, upper half'),
    res('RM2', 'vm', 'flr', 'vss', *RM2, 'midpoint divider, lower half; 10% shorter than RM1 so the supply gain stays < 0.5'),
    # (drawn block: its wire-load estimates CWBP, CWBN, CWBPC, CWBNC, CWCM left the cell;
    #  the lines' runs to the OTAs and CMFBs are estimated in spice/redbiq_core.spice)
]
# vcm start-up path (design review of the first cut, F1): until release the divider midpoint vm
# (no MCV on it) settles in well under 1 us and a follower drives vcm with MCV to it in 1-4 us;
# at release MSW joins vm to vcm and the follower turns off, so once running vcm is the
# divider's midpoint filtered by MCV, as before.
START = [
    fet('MSW', NF, 'vm', 'rel', 'vcm', 'vss', *SW, 'joins the divider midpoint vm to vcm once released (rel = vdd); a few kohm in series with ~250 kohm; minimum size, little channel charge'),
    fet('MQT', LVT, 'qt', 'vbp', 'vdd', 'vdd', *QTAIL, 'follower tail, 2 Iu: slews vcm with MCV (~30 pF) at ~0.2 V/us, above its 0.07-0.09 V/us during a 10 us ramp; vcm within 1% 1-4 us after the bias runs'),
    fet('MQE', 'pfet_01v8', 'qs', 'rld', 'qt', 'vdd', *QEN, 'tail switch: off once released, so the follower draws no current; regular Vt: an lvt 4/0.35 leaked ~0.2 uA into MCV through MQ2 at ff_hot and lifted vcm 55 mV'),
    fet('MQ1', LVT, 'qd', 'vm', 'qs', 'qs', *QIN, 'follower input (+) on the divider midpoint vm (~0.1 pF: settles in well under 1 us); lvt, well on source: vcm 0.52 V at ss_cold leaves the tail ~0.3 V'),
    fet('MQ2', LVT, 'vcm', 'vcm', 'qs', 'qs', *QIN, 'follower input (-) on its output vcm; 64 um2 per side: offset sigma ~1 mV (0.2% of vcm)'),
    fet('MQ3', NF, 'qd', 'qd', 'vss', 'vss', *QLD, 'mirror load diode; L = 8 keeps the Vds error (qd ~0.7 V against vcm) under 0.5 mV of offset'),
    fet('MQ4', NF, 'vcm', 'qd', 'vss', 'vss', *QLD, 'mirror load output'),
    fet('MQC', NF, 'qd', 'rld', 'vss', 'vss', *TSW, 'clamps the mirror gate at release: left to decay, MQ4 drew ~0.15 pC (-0.6% of vcm) from MCV'),
    fet('MTN', NF, 'tk', 'ib', 'vss', 'vss', *TSNK, 'timer sink, ~0.1 uA (Iu/30-40) from the ib diode: no current, so no timing, until the bias chain runs'),
    fet('MTS', NF, 'tp', 'rlb', 'tk', 'vss', *TSW, 'timer switch: opens at release, so the timer draws no current after'),
    fet('MTD', LVT, 'tp', 'tp', 'vdd', 'vdd', *TMIR, 'timer mirror diode; its own node is ~10 fF, so it follows the supply ramp with a few nA'),
    fet('MTI', LVT, 'tn', 'tp', 'vdd', 'vdd', *TMIR, 'timer current ~0.1 uA (tt) into MTC: release 8-10 us after the bias chain runs (~2 pF at ~0.1 uA: +30 fF of wiring moves it ~1.5%)'),
    fet('MTF', 'pfet_01v8', 'tn', 'rlb', 'vdd', 'vdd', *INVP, 'positive feedback: once released it pulls tn to vdd (a fast edge, and tn held at vdd with no current)'),
    fet('MI1P', 'pfet_01v8', 'ra', 'tn', 'vdd', 'vdd', *INVP, 'release inverter 1 (tn -> ra)'),
    fet('MI1N', NF, 'ra', 'tn', 'vss', 'vss', *INV1N, 'release inverter 1'),
    fet('MI2P', 'pfet_01v8', 'rel', 'ra', 'vdd', 'vdd', *INVP, 'release inverter 2: rel = vdd once released (MSW on)'),
    fet('MI2N', NF, 'rel', 'ra', 'vss', 'vss', *INVN, 'release inverter 2'),
    fet('MI3P', 'pfet_01v8', 'rlb', 'rel', 'vdd', 'vdd', *INVP, 'release inverter 3: rlb low once released (timer off and latched)'),
    fet('MI3N', NF, 'rlb', 'rel', 'vss', 'vss', *INVN, 'release inverter 3'),
    fet('MI4P', 'pfet_01v8', 'rld', 'rlb', 'vdd', 'vdd', *INVP, 'release inverter 4: rld turns the follower off two gate delays after MSW is on, so MQ1\'s gate charge (qs falls) lands on MCV through MSW, not on vm alone'),
    fet('MI4N', NF, 'rld', 'rlb', 'vss', 'vss', *INVN, 'release inverter 4'),
]
# vcm filter capacitor, below the table; its note keeps its own line breaks
W, L, NFING, M = MCV
VCM_FILTER = fet('MCV', NLVT, 'vss', 'vcm', 'vss', 'vss', W, L, NFING, mult=M, order='GDSB', note=[
    "vcm filter: 10 x 20/20 nfet_01v8_lvt gate cap (~25 pF at vcm ~0.6 V, ss cold) to vss; with the",
    "divider's ~250 kohm it puts a ~25 kHz pole on vcm, so at 100 kHz vcm carries ~0.09 of the",
    "supply ripple, not 0.44. Without it a source whose CM holds still (AC-coupled, biased from",
    "vcm) sees the outputs' CM move, and OTA1's pair-to-pair gm mismatch turns that into",
    "differential output: psrr 37.6 dB at ss_cold mismatch sample 3 (psrr bench, held case);",
    "with it 52 dB. Sits under the C1 MIM in layout (4000 um2). Until release the divider",
    "(vm) is off vcm and the follower MQ1-MQ4 drives vcm and MCV to vm; then MSW joins them."])
W, L, NFING, M = TCAP
TIMER_CAP = fet('MTC', NLVT, 'vss', 'tn', 'vss', 'vss', W, L, NFING, mult=M, order='GDSB', note=[
    "timer capacitor: 16/16 nfet_01v8_lvt gate, ~2 pF in inversion; with ~0.1 uA it sets the",
    "release 8-10 us after the bias chain runs: 17.6 / 19.9 / 15.8 us from the start of a 10 us",
    "supply ramp at tt / ss_cold / ff_hot (startup bench, schematic), after the ramp has ended."])

s = Sheet('mirror_tree', 'grid', gen_at=(-400, -620))
s.header(HEADER, -400, -560)
for i, (net, kind) in enumerate(PORTS):
    s.pin(kind, net, -400, -300 + 20 * i)
s.grid(DEVICES + START)
s.add(VCM_FILTER, 40, 320 * ((len(DEVICES + START) + 3) // 4) + 320)
s.add(TIMER_CAP, 1160, 320 * ((len(DEVICES + START) + 3) // 4) + 320)
s.write(out_path('mirror_tree', sys.argv))
