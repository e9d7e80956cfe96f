v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential PMOS-input folded cascode with error-fed (differential-difference)
pairs. i(op) = +gm/2 ((ap-bp)-(an-bn)), i(on) = -i(op); gm = gm of one input device. Unit
current Iu = ib = 3.1 uA at the nominal code. Supply 6 Iu = 18.6 uA.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ap}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=bp}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=an}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=bn}
C {opin.sym} -400 -180 0 0 {name=p7 lab=op}
C {opin.sym} -400 -160 0 0 {name=p8 lab=on}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=vbp}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=vbn}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=cmc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTP L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pair P tail 2 Iu = 2x vbp unit (W=32 L=2); Vdsat
~0.10 V at tt so 0.15 V headroom suffices; not
cascoded} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MTN L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=sn}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
T {pair N tail 2 Iu; separate instance from MTP} 630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MPA L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=fn}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=sp}
T {P1 input ap: drain folds to the on side; well on
its source} 1190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MPB L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=fp}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=sp}
T {P1 input bp (fed-back output): drain to the op
side} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MNA L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=fp}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=an}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=sn}
T {P1 input an: drain to the op side (opposite
sense to ap)} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 320 0 0 {name=MNB L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l21 lab=fn}
C {lab_pin.sym} 540 320 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 580 290 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 580 320 0 1 {name=l24 lab=sn}
T {P1 input bn: drain to the on side} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MSFP L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l25 lab=fp}
C {lab_pin.sym} 1100 320 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1140 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l28 lab=vss}
T {fixed sink 2 Iu on vbn. W/L=1 (Vdsat ~0.15 V):
low gm, so low thermal noise; L=8 area for
flicker (nfet noia ~8x pfet)} 1190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MSFN L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l29 lab=fn}
C {lab_pin.sym} 1660 320 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1700 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l32 lab=vss}
T {fixed sink 2 Iu, on side} 1750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MSCP L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l33 lab=fp}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=cmc}
C {lab_pin.sym} 20 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l36 lab=vss}
T {CMFB-steered sink 1 Iu nominal = 2x the cmfb
diode (W=4 L=8 at Iu/2); range 0-2 Iu} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 640 0 0 {name=MSCN L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l37 lab=fn}
C {lab_pin.sym} 540 640 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 580 670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 640 0 1 {name=l40 lab=vss}
T {CMFB-steered sink, on side} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=MNCP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l41 lab=op}
C {lab_pin.sym} 1100 640 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 1140 670 0 1 {name=l43 lab=fp}
C {lab_pin.sym} 1140 640 0 1 {name=l44 lab=vss}
T {NMOS cascode 1 Iu, weak inversion (gm ~58 uS);
fold node at ~0.28 V keeps the L=8 sinks out of
their high-Cgd edge: fp ~85 MHz} 1190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MNCN L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l45 lab=on}
C {lab_pin.sym} 1660 640 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1700 670 0 1 {name=l47 lab=fn}
C {lab_pin.sym} 1700 640 0 1 {name=l48 lab=vss}
T {NMOS cascode, on side} 1750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPCP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l49 lab=op}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=tp}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=vdd}
T {PMOS cascode 1 Iu; output high side has >0.6 V
spare at 1.62 V} 70 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 960 0 0 {name=MPCN L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 990 0 1 {name=l53 lab=on}
C {lab_pin.sym} 540 960 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 580 930 0 1 {name=l55 lab=tn}
C {lab_pin.sym} 580 960 0 1 {name=l56 lab=vdd}
T {PMOS cascode, on side} 630 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 960 0 0 {name=MPTP L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 990 0 1 {name=l57 lab=tp}
C {lab_pin.sym} 1100 960 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1140 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1140 960 0 1 {name=l60 lab=vdd}
T {top source 1 Iu = vbp unit W=32 L=2 (Vsd ~0.24 V
set by the tree replica)} 1190 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 960 0 0 {name=MPTN L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l61 lab=tn}
C {lab_pin.sym} 1660 960 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1700 930 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1700 960 0 1 {name=l64 lab=vdd}
T {top source, on side} 1750 900 0 0 0.2 0.2 {}
C {capa.sym} 0 1280 0 0 {name=CWSP m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1250 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 0 1310 0 1 {name=l66 lab=vss}
T {wire load estimate} 70 1220 0 0 0.2 0.2 {}
C {capa.sym} 560 1280 0 0 {name=CWSN m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1250 0 1 {name=l67 lab=sn}
C {lab_pin.sym} 560 1310 0 1 {name=l68 lab=vss}
T {wire load estimate} 630 1220 0 0 0.2 0.2 {}
C {capa.sym} 1120 1280 0 0 {name=CWFP m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1250 0 1 {name=l69 lab=fp}
C {lab_pin.sym} 1120 1310 0 1 {name=l70 lab=vss}
T {wire load estimate} 1190 1220 0 0 0.2 0.2 {}
C {capa.sym} 1680 1280 0 0 {name=CWFN m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1250 0 1 {name=l71 lab=fn}
C {lab_pin.sym} 1680 1310 0 1 {name=l72 lab=vss}
T {wire load estimate} 1750 1220 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CWTP m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1570 0 1 {name=l73 lab=tp}
C {lab_pin.sym} 0 1630 0 1 {name=l74 lab=vss}
T {wire load estimate} 70 1540 0 0 0.2 0.2 {}
C {capa.sym} 560 1600 0 0 {name=CWTN m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1570 0 1 {name=l75 lab=tn}
C {lab_pin.sym} 560 1630 0 1 {name=l76 lab=vss}
T {wire load estimate} 630 1540 0 0 0.2 0.2 {}
C {capa.sym} 1120 1600 0 0 {name=CWOP m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1570 0 1 {name=l77 lab=op}
C {lab_pin.sym} 1120 1630 0 1 {name=l78 lab=vss}
T {wire load estimate} 1190 1540 0 0 0.2 0.2 {}
C {capa.sym} 1680 1600 0 0 {name=CWON m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1570 0 1 {name=l79 lab=on}
C {lab_pin.sym} 1680 1630 0 1 {name=l80 lab=vss}
T {wire load estimate} 1750 1540 0 0 0.2 0.2 {}
