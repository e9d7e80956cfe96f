v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time CM sense, two PMOS pairs against vcm, tails Iu/2 each from vbp. The vcm-
side drains feed the diode MD whose gate cm_drv steers the OTA sinks (W=8 L=4, 2x MD): output
CM up -> cm_drv up -> more sink current. Supply Iu = 3.1 uA.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=op}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -180 0 0 {name=p7 lab=cm_drv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTA L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ta}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail Iu/2 (half of vbp unit)} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MTB L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=tb}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
T {tail Iu/2, second pair} 630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=dd}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=op}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=ta}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=ta}
T {senses op; W=4 L=1 = P1 density at Iu/4: same
Vsg, same tail headroom} 1190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=cm_drv}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=ta}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=ta}
T {reference side} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=dd}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=on}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=tb}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=tb}
T {senses on} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 320 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l21 lab=cm_drv}
C {lab_pin.sym} 540 320 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 580 290 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 580 320 0 1 {name=l24 lab=tb}
T {reference side} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MD L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l25 lab=cm_drv}
C {lab_pin.sym} 1100 320 0 0 {name=l26 lab=cm_drv}
C {lab_pin.sym} 1140 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l28 lab=vss}
T {diode Iu/2 -> OTA steered sink 1 Iu (W=8 L=8,
ratio 2); its gate node is the only non-dominant
pole of the CM loop} 1190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MDD L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l29 lab=dd}
C {lab_pin.sym} 1660 320 0 0 {name=l30 lab=dd}
C {lab_pin.sym} 1700 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l32 lab=vss}
T {dummy diode: equal drain voltage on both sides
of each pair} 1750 260 0 0 0.2 0.2 {}
C {capa.sym} 0 640 0 0 {name=CWTA m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 610 0 1 {name=l33 lab=ta}
C {lab_pin.sym} 0 670 0 1 {name=l34 lab=vss}
T {wire load estimate} 70 580 0 0 0.2 0.2 {}
C {capa.sym} 560 640 0 0 {name=CWTB m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 610 0 1 {name=l35 lab=tb}
C {lab_pin.sym} 560 670 0 1 {name=l36 lab=vss}
T {wire load estimate} 630 580 0 0 0.2 0.2 {}
C {capa.sym} 1120 640 0 0 {name=CWD m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 610 0 1 {name=l37 lab=cm_drv}
C {lab_pin.sym} 1120 670 0 1 {name=l38 lab=vss}
T {wire load estimate (runs to both OTA sinks)} 1190 580 0 0 0.2 0.2 {}
C {capa.sym} 1680 640 0 0 {name=CWDD m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 610 0 1 {name=l39 lab=dd}
C {lab_pin.sym} 1680 670 0 1 {name=l40 lab=vss}
T {wire load estimate} 1750 580 0 0 0.2 0.2 {}
