v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_tree: ib (3.1 uA nominal) -> vbp, vbpc, vbn, vbnc for both OTAs and CMFBs, and vcm.
Every branch carries Iu/2 except the input. vcm = midpoint of a PMOS-ceiling replica and an
NMOS-floor replica (supply gain 0.5).} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ib}
C {opin.sym} -400 -240 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -220 0 0 {name=p5 lab=vbpc}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -180 0 0 {name=p7 lab=vbnc}
C {opin.sym} -400 -160 0 0 {name=p8 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode = OTA sink unit (W=8 L=8 at Iu); ib
node = Vgs: 0.78 V at ss, -40 C, top code (limit
0.95 V)} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MS2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {Iu/2 pull for the vbp diode, gate on ib: not
cascoded, so no branch waits on vbnc (no zero-
current state)} 630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MP2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vdd}
T {vbp diode, half unit (unit W=32 L=2 at Iu);
plain diode: Vsd = Vsg (0.53 V tt) is near the
tails Vsd (0.6 V), so the tails copy Iu within
~4%} 1190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MP3 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=p3}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vdd}
T {Iu/2 source for the vbn diode} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MPC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=p3}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {cascode} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 540 320 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 580 350 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 580 320 0 1 {name=l24 lab=vss}
T {low-voltage cascode of the vbn diode} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MS3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 1100 320 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1140 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l28 lab=vss}
T {vbn diode: half unit of the OTA sinks} 1190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MP4 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l29 lab=p4}
C {lab_pin.sym} 1660 320 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1700 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 320 0 1 {name=l32 lab=vdd}
T {Iu/2 source for the vbnc generator} 1750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=t4}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 20 610 0 1 {name=l35 lab=p4}
C {lab_pin.sym} 20 640 0 1 {name=l36 lab=vdd}
T {cascode} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=ROFF W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 610 0 1 {name=l37 lab=t4}
C {lab_pin.sym} 560 670 0 1 {name=l38 lab=vbnc}
C {lab_pin.sym} 540 640 0 0 {name=l39 lab=vss}
T {floor offset: t4 = vbnc + Iu/2 R (~0.12 V:
cascode Vdsat + 50 mV swing)} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=MA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l40 lab=vbnc}
C {lab_pin.sym} 1100 640 0 0 {name=l41 lab=vbnc}
C {lab_pin.sym} 1140 670 0 1 {name=l42 lab=y}
C {lab_pin.sym} 1140 640 0 1 {name=l43 lab=vss}
T {vbnc diode at the OTA cascode density} 1190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l44 lab=y}
C {lab_pin.sym} 1660 640 0 0 {name=l45 lab=vbnc}
C {lab_pin.sym} 1700 670 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 640 0 1 {name=l47 lab=vss}
T {triode: y = vbnc - Vgs(cascode) = OTA fold-node
voltage (0.28 V tt); a MOS, not a resistor, so
it tracks Vdsat and not I R at high codes} 1750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l48 lab=z}
C {lab_pin.sym} -20 960 0 0 {name=l49 lab=vbpc}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l51 lab=vdd}
T {triode: vdd - z = top-source Vsd replica} 70 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 960 0 0 {name=MPA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 990 0 1 {name=l52 lab=vbpc}
C {lab_pin.sym} 540 960 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 580 930 0 1 {name=l54 lab=z}
C {lab_pin.sym} 580 960 0 1 {name=l55 lab=vdd}
T {vbpc diode at the OTA PMOS-cascode density} 630 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=MS5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l56 lab=vbpc}
C {lab_pin.sym} 1100 960 0 0 {name=l57 lab=ib}
C {lab_pin.sym} 1140 990 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1140 960 0 1 {name=l59 lab=vss}
T {Iu/2 pull for the vbpc generator (ib-fed: no
zero state)} 1190 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 960 0 0 {name=RT W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 930 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1680 990 0 1 {name=l61 lab=a6}
C {lab_pin.sym} 1660 960 0 0 {name=l62 lab=vss}
T {ceiling: tail headroom replica Iu/2 R ~ 0.15 V} 1750 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l63 lab=ceil}
C {lab_pin.sym} -20 1280 0 0 {name=l64 lab=ceil}
C {lab_pin.sym} 20 1250 0 1 {name=l65 lab=a6}
C {lab_pin.sym} 20 1280 0 1 {name=l66 lab=a6}
T {ceiling replica: half P1 (W=8 L=1 nf=2) at Iu/2,
well on source} 70 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1280 0 0 {name=MC6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l67 lab=ceil}
C {lab_pin.sym} 540 1280 0 0 {name=l68 lab=vbnc}
C {lab_pin.sym} 580 1310 0 1 {name=l69 lab=n6}
C {lab_pin.sym} 580 1280 0 1 {name=l70 lab=vss}
T {cascode} 630 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=MS6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l71 lab=n6}
C {lab_pin.sym} 1100 1280 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1140 1310 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1140 1280 0 1 {name=l74 lab=vss}
T {Iu/2 pull for the ceiling replica} 1190 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=MF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l76 lab=t4}
C {lab_pin.sym} 1700 1310 0 1 {name=l77 lab=flr}
C {lab_pin.sym} 1700 1280 0 1 {name=l78 lab=vss}
T {floor follower at cascode density: flr = fold
replica + Iu/2 ROFF} 1750 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MS7 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l79 lab=flr}
C {lab_pin.sym} -20 1600 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 20 1630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l82 lab=vss}
T {Iu pull for the floor follower: exceeds the
divider current at 1.98 V} 70 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1600 0 0 {name=RM1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1570 0 1 {name=l83 lab=ceil}
C {lab_pin.sym} 560 1630 0 1 {name=l84 lab=vcm}
C {lab_pin.sym} 540 1600 0 0 {name=l85 lab=vss}
T {midpoint divider, upper half} 630 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1600 0 0 {name=RM2 W=0.35 L=490 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1570 0 1 {name=l86 lab=vcm}
C {lab_pin.sym} 1120 1630 0 1 {name=l87 lab=flr}
C {lab_pin.sym} 1100 1600 0 0 {name=l88 lab=vss}
T {midpoint divider, lower half; 10% shorter than
RM1 so the supply gain stays < 0.5} 1190 1540 0 0 0.2 0.2 {}
C {capa.sym} 1680 1600 0 0 {name=CWBP m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1570 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 1680 1630 0 1 {name=l90 lab=vss}
T {wire load estimate (bias line to both OTAs)} 1750 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1920 0 0 {name=CWBN m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1890 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 0 1950 0 1 {name=l92 lab=vss}
T {wire load estimate (bias line to both OTAs)} 70 1860 0 0 0.2 0.2 {}
C {capa.sym} 560 1920 0 0 {name=CWBPC m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1890 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 560 1950 0 1 {name=l94 lab=vss}
T {wire load estimate} 630 1860 0 0 0.2 0.2 {}
C {capa.sym} 1120 1920 0 0 {name=CWBNC m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1890 0 1 {name=l95 lab=vbnc}
C {lab_pin.sym} 1120 1950 0 1 {name=l96 lab=vss}
T {wire load estimate} 1190 1860 0 0 0.2 0.2 {}
C {capa.sym} 1680 1920 0 0 {name=CWCM m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1890 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 1680 1950 0 1 {name=l98 lab=vss}
T {wire load estimate (to both CMFBs and the pin)} 1750 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 2240 0 0 {name=MCV L=20 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2240 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 60 2210 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 60 2270 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 60 2240 0 1 {name=l102 lab=vss}
T {vcm filter: 10 x 20/20 nfet_01v8_lvt gate cap (~25 pF at vcm ~0.6 V, ss cold) to vss; with the
divider's ~250 kohm it puts a ~25 kHz pole on vcm, so at 100 kHz vcm carries ~0.09 of the
supply ripple, not 0.44. Without it a source whose CM holds still (AC-coupled, biased from
vcm) sees the outputs' CM move, and OTA1's pair-to-pair gm mismatch turns that into
differential output: psrr 37.6 dB at ss_cold mismatch sample 3 (psrr bench, held case);
with it 52 dB. Sits under the C1 MIM in layout (4000 um2).} 110 2180 0 0 0.2 0.2 {}
