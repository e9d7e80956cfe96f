v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential PMOS-input folded cascode with error-fed (differential-difference) pairs
i(op) = +gm/2 ((ap-bp)-(an-bn)), i(on) = -i(op); gm = gm of one input device. Pair P (MPA, MPB) and pair N (MNA, MNB) fold into fp / fn;
PMOS cascodes (vbpc) under the top sources (vbp) and NMOS cascodes (vbnc) over the fold nodes give the outputs op / on; the sinks MSCP, MSCN are steered by the CMFB (cmc).
Unit current Iu = ib = 3.1 uA at the nominal code; supply 6 Iu = 18.6 uA. All PMOS are pfet_01v8_lvt (pfet_01v8's |Vt| ~1.0 V leaves no headroom
at 1.62 V). CW*: wire load estimates to vss beside the nodes they load. Figures: docs/blocks/ota.md (schematic).} -200 -1050 0 0 0.3 0.3 {}
C {iopin.sym} -200 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -620 0 0 {name=p3 lab=ap}
C {ipin.sym} -200 -680 0 0 {name=p4 lab=bp}
C {ipin.sym} -200 -710 0 0 {name=p5 lab=an}
C {ipin.sym} -200 -740 0 0 {name=p6 lab=bn}
C {opin.sym} 1960 -500 0 0 {name=p7 lab=op}
C {opin.sym} 1960 -450 0 0 {name=p8 lab=on}
C {ipin.sym} -200 -540 0 0 {name=p9 lab=vbp}
C {ipin.sym} -200 -500 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -200 -460 0 0 {name=p11 lab=vbn}
C {ipin.sym} -200 -420 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -200 -380 0 0 {name=p13 lab=cmc}
N -200 -900 180 -900 {lab=vdd}
N 180 -900 780 -900 {lab=vdd}
N 780 -900 1200 -900 {lab=vdd}
N 1200 -900 1600 -900 {lab=vdd}
N 1600 -900 1960 -900 {lab=vdd}
C {lab_pin.sym} 1960 -900 0 1 {name=l1 lab=vdd}
N -200 0 1000 0 {lab=vss}
N 1000 0 1200 0 {lab=vss}
N 1200 0 1600 0 {lab=vss}
N 1600 0 1800 0 {lab=vss}
N 1800 0 1960 0 {lab=vss}
C {lab_pin.sym} 1960 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -800 0 0 {name=MTP L=4 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 180 -900 180 -830 {lab=vdd}
N 180 -830 180 -800 {lab=vdd}
N 140 -800 100 -800 {lab=vbp}
C {lab_pin.sym} 100 -800 0 0 {name=l3 lab=vbp}
N 180 -770 180 -650 {lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -800 0 0 {name=MTN L=4 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 -900 780 -830 {lab=vdd}
N 780 -830 780 -800 {lab=vdd}
N 740 -800 700 -800 {lab=vbp}
C {lab_pin.sym} 700 -800 0 0 {name=l4 lab=vbp}
N 780 -770 780 -650 {lab=sn}
T {MTP, MTN: pair tails, 2 Iu = 2x the vbp unit (64/4),
separate instances. Vdsat ~0.10 V at tt: 0.15 V of
headroom suffices. Not cascoded, so Vsd follows vdd by
~0.56 (vcm takes 0.44): L = 4, not 2, halves the
drain-voltage error; f0 at code 12 moves -0.7/+0.6% over
1.62-1.98 V, not -1.5/+1.3% (ac bench, tt, schematic;
with the tree's cascoded vbp pull). Every vbp device
has L = 4.} 290 -885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -620 0 0 {name=MPA L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -620 0 1 {name=MPB L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -650 180 -650 {lab=sp}
N 180 -650 340 -650 {lab=sp}
C {lab_wire.sym} 100 -650 0 0 {name=l23 lab=sp}
N 20 -650 20 -620 {lab=sp}
N 340 -650 340 -620 {lab=sp}
N 180 -650 180 -600 {lab=sp}
C {capa.sym} 180 -570 0 0 {name=CWSP m=1 value=4f footprint=1206 device="wire load"}
N 180 -540 180 -520 {lab=vss}
C {lab_pin.sym} 180 -520 0 1 {name=l5 lab=vss}
N -200 -620 -20 -620 {lab=ap}
N -200 -680 420 -680 {lab=bp}
N 420 -680 420 -620 {lab=bp}
N 420 -620 380 -620 {lab=bp}
T {MPA, MPB (pair P) = P1, the bias core's
replica unit (16/1, nf=4) at Iu: gm = k/R.
Well on the pair's common source sp: no
body effect, lower CM window floor.
ap: drain folds to the on side (fn).
bp (fed-back output): drain to the op
side (fp).} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -620 0 0 {name=MNA L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -620 0 1 {name=MNB L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -650 780 -650 {lab=sn}
N 780 -650 940 -650 {lab=sn}
C {lab_wire.sym} 700 -650 0 0 {name=l24 lab=sn}
N 620 -650 620 -620 {lab=sn}
N 940 -650 940 -620 {lab=sn}
N 780 -650 780 -600 {lab=sn}
C {capa.sym} 780 -570 0 0 {name=CWSN m=1 value=4f footprint=1206 device="wire load"}
N 780 -540 780 -520 {lab=vss}
C {lab_pin.sym} 780 -520 0 1 {name=l6 lab=vss}
N -200 -710 540 -710 {lab=an}
N 540 -710 540 -620 {lab=an}
N 540 -620 580 -620 {lab=an}
N -200 -740 1020 -740 {lab=bn}
N 1020 -740 1020 -620 {lab=bn}
N 1020 -620 980 -620 {lab=bn}
T {MNA, MNB (pair N): P1 units as in pair P,
well on sn. an: drain to the op side (fp),
the opposite sense to ap. bn: drain to the
on side (fn).} 640 -490 0 0 0.2 0.2 {}
N 20 -590 20 -230 {lab=fn}
N 340 -590 340 -270 {lab=fp}
N 620 -590 620 -270 {lab=fp}
N 940 -590 940 -230 {lab=fn}
N 340 -270 620 -270 {lab=fp}
N 620 -270 1200 -270 {lab=fp}
N 20 -230 940 -230 {lab=fn}
N 940 -230 1600 -230 {lab=fn}
C {lab_wire.sym} 480 -270 0 0 {name=l25 lab=fp}
C {lab_wire.sym} 1100 -270 0 0 {name=l26 lab=fp}
C {lab_wire.sym} 480 -230 0 0 {name=l27 lab=fn}
C {lab_wire.sym} 1500 -230 0 0 {name=l28 lab=fn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -800 0 1 {name=MPTP L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -800 0 0 {name=MPTN L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1200 -900 1200 -830 {lab=vdd}
N 1200 -830 1200 -800 {lab=vdd}
N 1600 -900 1600 -830 {lab=vdd}
N 1600 -830 1600 -800 {lab=vdd}
N 1240 -800 1400 -800 {lab=vbp}
N 1400 -800 1560 -800 {lab=vbp}
C {lab_pin.sym} 1400 -800 0 0 {name=l7 lab=vbp}
T {MPTP, MPTN: top sources 1 Iu = the vbp unit
W=64 L=4 (Vsd ~0.24 V set by the tree
replica); same L as the vbp diode.} 1250 -780 0 0 0.2 0.2 {}
N 1200 -770 1200 -720 {lab=tp}
N 1200 -720 1200 -630 {lab=tp}
N 1200 -720 1100 -720 {lab=tp}
C {lab_wire.sym} 1160 -720 0 0 {name=l29 lab=tp}
C {capa.sym} 1100 -690 0 0 {name=CWTP m=1 value=2f footprint=1206 device="wire load"}
N 1100 -660 1100 -640 {lab=vss}
C {lab_pin.sym} 1100 -640 0 0 {name=l8 lab=vss}
N 1600 -770 1600 -720 {lab=tn}
N 1600 -720 1600 -630 {lab=tn}
N 1600 -720 1700 -720 {lab=tn}
C {lab_wire.sym} 1660 -720 0 0 {name=l30 lab=tn}
C {capa.sym} 1700 -690 0 0 {name=CWTN m=1 value=2f footprint=1206 device="wire load"}
N 1700 -660 1700 -640 {lab=vss}
C {lab_pin.sym} 1700 -640 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -600 0 1 {name=MPCP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -600 0 0 {name=MPCN L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1240 -600 1400 -600 {lab=vbpc}
N 1400 -600 1560 -600 {lab=vbpc}
C {lab_pin.sym} 1400 -600 0 0 {name=l10 lab=vbpc}
N 1200 -600 1080 -600 {lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l11 lab=vdd}
N 1600 -600 1720 -600 {lab=vdd}
C {lab_pin.sym} 1720 -600 0 1 {name=l12 lab=vdd}
T {MPCP, MPCN: PMOS cascodes 1 Iu; the output
high side has >0.6 V spare at 1.62 V.} 1250 -585 0 0 0.2 0.2 {}
N 1200 -570 1200 -500 {lab=op}
N 1200 -500 1200 -370 {lab=op}
N 1200 -500 1300 -500 {lab=op}
N 1300 -500 1960 -500 {lab=op}
N 1300 -500 1300 -480 {lab=op}
C {capa.sym} 1300 -450 0 0 {name=CWOP m=1 value=5f footprint=1206 device="wire load"}
N 1300 -420 1300 -400 {lab=vss}
C {lab_pin.sym} 1300 -400 0 1 {name=l13 lab=vss}
N 1600 -570 1600 -450 {lab=on}
N 1600 -450 1600 -370 {lab=on}
N 1600 -450 1780 -450 {lab=on}
N 1780 -450 1960 -450 {lab=on}
N 1780 -450 1780 -430 {lab=on}
C {capa.sym} 1780 -400 0 0 {name=CWON m=1 value=5f footprint=1206 device="wire load"}
N 1780 -370 1780 -350 {lab=vss}
C {lab_pin.sym} 1780 -350 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -340 0 1 {name=MNCP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -340 0 0 {name=MNCN L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 -340 1400 -340 {lab=vbnc}
N 1400 -340 1560 -340 {lab=vbnc}
C {lab_pin.sym} 1400 -340 0 0 {name=l15 lab=vbnc}
N 1200 -340 1080 -340 {lab=vss}
C {lab_pin.sym} 1080 -340 0 0 {name=l16 lab=vss}
N 1600 -340 1720 -340 {lab=vss}
C {lab_pin.sym} 1720 -340 0 1 {name=l17 lab=vss}
T {MNCP, MNCN: NMOS cascodes 1 Iu, weak
inversion (gm ~58 uS). The fold node at
~0.28 V keeps the sinks out of their
high-Cgd edge: fp ~100 MHz.} 1250 -325 0 0 0.2 0.2 {}
N 1200 -310 1200 -270 {lab=fp}
N 1200 -270 1200 -200 {lab=fp}
N 1200 -200 1200 -90 {lab=fp}
N 1200 -200 1100 -200 {lab=fp}
C {capa.sym} 1100 -170 0 0 {name=CWFP m=1 value=5f footprint=1206 device="wire load"}
N 1100 -140 1100 -120 {lab=vss}
C {lab_pin.sym} 1100 -120 0 0 {name=l18 lab=vss}
N 1600 -310 1600 -230 {lab=fn}
N 1600 -230 1600 -200 {lab=fn}
N 1600 -200 1600 -90 {lab=fn}
N 1600 -200 1700 -200 {lab=fn}
C {capa.sym} 1700 -170 0 0 {name=CWFN m=1 value=5f footprint=1206 device="wire load"}
N 1700 -140 1700 -120 {lab=vss}
C {lab_pin.sym} 1700 -120 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -60 0 1 {name=MSFP L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -60 0 0 {name=MSFN L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 -60 1400 -60 {lab=vbn}
N 1400 -60 1560 -60 {lab=vbn}
C {lab_pin.sym} 1400 -60 0 0 {name=l20 lab=vbn}
N 1200 -60 1200 -30 {lab=vss}
N 1200 -30 1200 0 {lab=vss}
N 1600 -60 1600 -30 {lab=vss}
N 1600 -30 1600 0 {lab=vss}
T {MSFP, MSFN: fixed sinks 1 Iu on vbn (2x the
tree's vbn unit 4/8). W/L = 1 (Vdsat ~0.15 V):
low gm, so low thermal noise; L = 8 area for
flicker (nfet noia ~8x pfet).} 1250 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=MSCP L=6 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -60 0 1 {name=MSCN L=6 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -90 1200 -90 {lab=fp}
N 1600 -90 1800 -90 {lab=fn}
N 1000 -60 1000 -30 {lab=vss}
N 1000 -30 1000 0 {lab=vss}
N 1800 -60 1800 -30 {lab=vss}
N 1800 -30 1800 0 {lab=vss}
N 960 -60 920 -60 {lab=cmc}
C {lab_pin.sym} 920 -60 0 0 {name=l21 lab=cmc}
N 1840 -60 1880 -60 {lab=cmc}
C {lab_pin.sym} 1880 -60 0 1 {name=l22 lab=cmc}
T {MSCP, MSCN: CMFB-steered sinks on cmc, 2 Iu nominal, range 0-4 Iu:
four 3/6 fingers, 4x the cmfb diode (2.94/6 at Iu/2). They carry the
two tail halves (2 Iu), so the tails' drift from 2 Iu cancels in the
CM balance. L = 6, not 8: the sink gate area sets the CM loop's
second pole.} 420 -190 0 0 0.2 0.2 {}
