v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=pc}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -580 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -560 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -540 0 0 {name=p9 lab=trim4}
C {opin.sym} -400 -520 0 0 {name=p10 lab=ib}
T {trim_array: ib = Iu (20 + code), code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4 (trimK at vdd adds 2^K units).} -400 -900 0 0 0.30 0.30 {}
T {Every unit is a separate pfet_01v8_lvt W=3.245 L=5 instance, source and well at vdd, gate on pg (the bias_core replica line):} -400 -870 0 0 0.30 0.30 {}
T {Iu = I(P1)/32 = 0.097 uA at tt, so ib = I(P1) = 3.1 uA at the nominal code 12; code 0 gives x20/32, code 31 x51/32. Each group drains into its own pfet_01v8 cascode (gate pc).} -400 -840 0 0 0.30 0.30 {}
T {A bit is off when its cascode gate is pulled to vdd; on, a transmission gate passes pc. No static current in the switches.} -400 -810 0 0 0.30 0.30 {}
T {Figures: benches/block/trim_array_*.sp, docs/blocks/trim_array.md (schematic).} -400 -780 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=UB1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=ub}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {unit: W=3.245 L=5 lvt, Iu = I(P1)/32 at tt: W tuned for ib = I(P1) at code 12 (3.46 by the W/L ratio gave 1.047: narrow-width effect); area 16.2 um2 gives sigma(Iu) ~3.2 pct (schematic, seeded mismatch), so the worst transition, 15 -> 16 (31 units, nominal step one unit), has sigma 0.18 unit} 90 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=UB2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=ub}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=UB3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=ub}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=UB4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=ub}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=UB5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=ub}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=UB6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=ub}
C {lab_pin.sym} 1480 0 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=UB7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=ub}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=UB8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l39 lab=ub}
C {lab_pin.sym} 2080 0 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 2120 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=UB9 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l43 lab=ub}
C {lab_pin.sym} 2380 0 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 2420 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=UB10 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l47 lab=ub}
C {lab_pin.sym} 2680 0 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=UB11 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l51 lab=ub}
C {lab_pin.sym} 2980 0 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 3020 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=UB12 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l55 lab=ub}
C {lab_pin.sym} 3280 0 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 3320 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=UB13 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l59 lab=ub}
C {lab_pin.sym} 3580 0 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 3620 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=UB14 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 30 0 1 {name=l63 lab=ub}
C {lab_pin.sym} 3880 0 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 3920 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3920 0 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=UB15 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l67 lab=ub}
C {lab_pin.sym} 4180 0 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 4220 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 4220 0 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=UB16 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 30 0 1 {name=l71 lab=ub}
C {lab_pin.sym} 4480 0 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 4520 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 4520 0 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=UB17 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l75 lab=ub}
C {lab_pin.sym} 4780 0 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 4820 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 4820 0 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=UB18 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 30 0 1 {name=l79 lab=ub}
C {lab_pin.sym} 5080 0 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 5120 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 5120 0 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 0 0 0 {name=UB19 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 30 0 1 {name=l83 lab=ub}
C {lab_pin.sym} 5380 0 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 5420 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 5420 0 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 0 0 0 {name=UB20 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 30 0 1 {name=l87 lab=ub}
C {lab_pin.sym} 5680 0 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 5720 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 5720 0 0 1 {name=l90 lab=vdd}
T {UB1-UB20: base, always on} 300 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=CB L=0.5 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l91 lab=ib}
C {lab_pin.sym} -20 250 0 0 {name=l92 lab=pc}
C {lab_pin.sym} 20 220 0 1 {name=l93 lab=ub}
C {lab_pin.sym} 20 250 0 1 {name=l94 lab=vdd}
T {base cascode, one W=2 L=0.5 per unit (mult): std-Vt keeps an off cascode at pA; ~0.1 V Vdsat leaves ib room to 1.0 V at 1.62 V} 90 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=U0_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l95 lab=u0}
C {lab_pin.sym} -20 700 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 20 670 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l98 lab=vdd}
T {U0_1-U0_1: 1 unit(s) of bit 0, same as UB1} 0 760 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=C0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l99 lab=ib}
C {lab_pin.sym} -20 950 0 0 {name=l100 lab=cg0}
C {lab_pin.sym} 20 920 0 1 {name=l101 lab=u0}
C {lab_pin.sym} 20 950 0 1 {name=l102 lab=vdd}
T {bit cascode, 1 x the base unit cascode; gate cg0 = pc (on) or vdd (off: its units fall to Vsd = 0)} 90 925 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 700 0 0 {name=IP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 730 0 1 {name=l103 lab=tb0}
C {lab_pin.sym} 5180 700 0 0 {name=l104 lab=trim0}
C {lab_pin.sym} 5220 670 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 5220 700 0 1 {name=l106 lab=vdd}
T {local inverter trim0 -> tb0; L=0.5 keeps its leakage low at ff_hot} 5290 675 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 950 0 0 {name=IN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 920 0 1 {name=l107 lab=tb0}
C {lab_pin.sym} 5180 950 0 0 {name=l108 lab=trim0}
C {lab_pin.sym} 5220 980 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 5220 950 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 950 0 0 {name=GN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 920 0 1 {name=l111 lab=cg0}
C {lab_pin.sym} 5880 950 0 0 {name=l112 lab=trim0}
C {lab_pin.sym} 5920 980 0 1 {name=l113 lab=pc}
C {lab_pin.sym} 5920 950 0 1 {name=l114 lab=vss}
T {transmission gate pc -> cg0: NMOS for low pc (ss, 1.62 V: 0.31 V), PMOS for high pc (ff: 0.64 V)} 5990 925 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 700 0 0 {name=GP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 730 0 1 {name=l115 lab=cg0}
C {lab_pin.sym} 5880 700 0 0 {name=l116 lab=tb0}
C {lab_pin.sym} 5920 670 0 1 {name=l117 lab=pc}
C {lab_pin.sym} 5920 700 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 700 0 0 {name=PU0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 730 0 1 {name=l119 lab=cg0}
C {lab_pin.sym} 6580 700 0 0 {name=l120 lab=trim0}
C {lab_pin.sym} 6620 670 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 6620 700 0 1 {name=l122 lab=vdd}
T {pull-up cg0 to vdd when trim0 is low; L=1: its off leakage into pc stays at pA (L=0.15 leaks ~20 nA at ff_hot)} 6690 675 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=U1_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l123 lab=u1}
C {lab_pin.sym} -20 1400 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 20 1370 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=U1_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l127 lab=u1}
C {lab_pin.sym} 280 1400 0 0 {name=l128 lab=pg}
C {lab_pin.sym} 320 1370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 320 1400 0 1 {name=l130 lab=vdd}
T {U1_1-U1_2: 2 unit(s) of bit 1, same as UB1} 0 1460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=C1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l131 lab=ib}
C {lab_pin.sym} -20 1650 0 0 {name=l132 lab=cg1}
C {lab_pin.sym} 20 1620 0 1 {name=l133 lab=u1}
C {lab_pin.sym} 20 1650 0 1 {name=l134 lab=vdd}
T {bit cascode, 2 x the base unit cascode; gate cg1 = pc (on) or vdd (off: its units fall to Vsd = 0)} 90 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1400 0 0 {name=IP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1430 0 1 {name=l135 lab=tb1}
C {lab_pin.sym} 5180 1400 0 0 {name=l136 lab=trim1}
C {lab_pin.sym} 5220 1370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 5220 1400 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1650 0 0 {name=IN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1620 0 1 {name=l139 lab=tb1}
C {lab_pin.sym} 5180 1650 0 0 {name=l140 lab=trim1}
C {lab_pin.sym} 5220 1680 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 5220 1650 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1650 0 0 {name=GN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 1620 0 1 {name=l143 lab=cg1}
C {lab_pin.sym} 5880 1650 0 0 {name=l144 lab=trim1}
C {lab_pin.sym} 5920 1680 0 1 {name=l145 lab=pc}
C {lab_pin.sym} 5920 1650 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 1400 0 0 {name=GP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 1430 0 1 {name=l147 lab=cg1}
C {lab_pin.sym} 5880 1400 0 0 {name=l148 lab=tb1}
C {lab_pin.sym} 5920 1370 0 1 {name=l149 lab=pc}
C {lab_pin.sym} 5920 1400 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 1400 0 0 {name=PU1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 1430 0 1 {name=l151 lab=cg1}
C {lab_pin.sym} 6580 1400 0 0 {name=l152 lab=trim1}
C {lab_pin.sym} 6620 1370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 6620 1400 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=U2_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l155 lab=u2}
C {lab_pin.sym} -20 2100 0 0 {name=l156 lab=pg}
C {lab_pin.sym} 20 2070 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2100 0 0 {name=U2_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l159 lab=u2}
C {lab_pin.sym} 280 2100 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 320 2070 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 320 2100 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2100 0 0 {name=U2_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l163 lab=u2}
C {lab_pin.sym} 580 2100 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 620 2070 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 620 2100 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2100 0 0 {name=U2_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2130 0 1 {name=l167 lab=u2}
C {lab_pin.sym} 880 2100 0 0 {name=l168 lab=pg}
C {lab_pin.sym} 920 2070 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 920 2100 0 1 {name=l170 lab=vdd}
T {U2_1-U2_4: 4 unit(s) of bit 2, same as UB1} 0 2160 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2350 0 0 {name=C2 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2380 0 1 {name=l171 lab=ib}
C {lab_pin.sym} -20 2350 0 0 {name=l172 lab=cg2}
C {lab_pin.sym} 20 2320 0 1 {name=l173 lab=u2}
C {lab_pin.sym} 20 2350 0 1 {name=l174 lab=vdd}
T {bit cascode, 4 x the base unit cascode; gate cg2 = pc (on) or vdd (off: its units fall to Vsd = 0)} 90 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2100 0 0 {name=IP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 2130 0 1 {name=l175 lab=tb2}
C {lab_pin.sym} 5180 2100 0 0 {name=l176 lab=trim2}
C {lab_pin.sym} 5220 2070 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 5220 2100 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2350 0 0 {name=IN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 2320 0 1 {name=l179 lab=tb2}
C {lab_pin.sym} 5180 2350 0 0 {name=l180 lab=trim2}
C {lab_pin.sym} 5220 2380 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 5220 2350 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 2350 0 0 {name=GN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 2320 0 1 {name=l183 lab=cg2}
C {lab_pin.sym} 5880 2350 0 0 {name=l184 lab=trim2}
C {lab_pin.sym} 5920 2380 0 1 {name=l185 lab=pc}
C {lab_pin.sym} 5920 2350 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2100 0 0 {name=GP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 2130 0 1 {name=l187 lab=cg2}
C {lab_pin.sym} 5880 2100 0 0 {name=l188 lab=tb2}
C {lab_pin.sym} 5920 2070 0 1 {name=l189 lab=pc}
C {lab_pin.sym} 5920 2100 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 2100 0 0 {name=PU2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 2130 0 1 {name=l191 lab=cg2}
C {lab_pin.sym} 6580 2100 0 0 {name=l192 lab=trim2}
C {lab_pin.sym} 6620 2070 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 6620 2100 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=U3_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l195 lab=u3}
C {lab_pin.sym} -20 2800 0 0 {name=l196 lab=pg}
C {lab_pin.sym} 20 2770 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2800 0 0 {name=U3_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l199 lab=u3}
C {lab_pin.sym} 280 2800 0 0 {name=l200 lab=pg}
C {lab_pin.sym} 320 2770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 320 2800 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2800 0 0 {name=U3_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l203 lab=u3}
C {lab_pin.sym} 580 2800 0 0 {name=l204 lab=pg}
C {lab_pin.sym} 620 2770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 620 2800 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2800 0 0 {name=U3_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l207 lab=u3}
C {lab_pin.sym} 880 2800 0 0 {name=l208 lab=pg}
C {lab_pin.sym} 920 2770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 920 2800 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2800 0 0 {name=U3_5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l211 lab=u3}
C {lab_pin.sym} 1180 2800 0 0 {name=l212 lab=pg}
C {lab_pin.sym} 1220 2770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 2800 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2800 0 0 {name=U3_6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l215 lab=u3}
C {lab_pin.sym} 1480 2800 0 0 {name=l216 lab=pg}
C {lab_pin.sym} 1520 2770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1520 2800 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2800 0 0 {name=U3_7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 1 {name=l219 lab=u3}
C {lab_pin.sym} 1780 2800 0 0 {name=l220 lab=pg}
C {lab_pin.sym} 1820 2770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1820 2800 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2800 0 0 {name=U3_8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l223 lab=u3}
C {lab_pin.sym} 2080 2800 0 0 {name=l224 lab=pg}
C {lab_pin.sym} 2120 2770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2120 2800 0 1 {name=l226 lab=vdd}
T {U3_1-U3_8: 8 unit(s) of bit 3, same as UB1} 0 2860 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3050 0 0 {name=C3 L=0.5 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3080 0 1 {name=l227 lab=ib}
C {lab_pin.sym} -20 3050 0 0 {name=l228 lab=cg3}
C {lab_pin.sym} 20 3020 0 1 {name=l229 lab=u3}
C {lab_pin.sym} 20 3050 0 1 {name=l230 lab=vdd}
T {bit cascode, 8 x the base unit cascode; gate cg3 = pc (on) or vdd (off: its units fall to Vsd = 0)} 90 3025 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2800 0 0 {name=IP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 2830 0 1 {name=l231 lab=tb3}
C {lab_pin.sym} 5180 2800 0 0 {name=l232 lab=trim3}
C {lab_pin.sym} 5220 2770 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 5220 2800 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 3050 0 0 {name=IN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 3020 0 1 {name=l235 lab=tb3}
C {lab_pin.sym} 5180 3050 0 0 {name=l236 lab=trim3}
C {lab_pin.sym} 5220 3080 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 5220 3050 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 3050 0 0 {name=GN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 3020 0 1 {name=l239 lab=cg3}
C {lab_pin.sym} 5880 3050 0 0 {name=l240 lab=trim3}
C {lab_pin.sym} 5920 3080 0 1 {name=l241 lab=pc}
C {lab_pin.sym} 5920 3050 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2800 0 0 {name=GP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 2830 0 1 {name=l243 lab=cg3}
C {lab_pin.sym} 5880 2800 0 0 {name=l244 lab=tb3}
C {lab_pin.sym} 5920 2770 0 1 {name=l245 lab=pc}
C {lab_pin.sym} 5920 2800 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 2800 0 0 {name=PU3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 2830 0 1 {name=l247 lab=cg3}
C {lab_pin.sym} 6580 2800 0 0 {name=l248 lab=trim3}
C {lab_pin.sym} 6620 2770 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 6620 2800 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3500 0 0 {name=U4_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l251 lab=u4}
C {lab_pin.sym} -20 3500 0 0 {name=l252 lab=pg}
C {lab_pin.sym} 20 3470 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 20 3500 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3500 0 0 {name=U4_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3530 0 1 {name=l255 lab=u4}
C {lab_pin.sym} 280 3500 0 0 {name=l256 lab=pg}
C {lab_pin.sym} 320 3470 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 320 3500 0 1 {name=l258 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3500 0 0 {name=U4_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3530 0 1 {name=l259 lab=u4}
C {lab_pin.sym} 580 3500 0 0 {name=l260 lab=pg}
C {lab_pin.sym} 620 3470 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 620 3500 0 1 {name=l262 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3500 0 0 {name=U4_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 3530 0 1 {name=l263 lab=u4}
C {lab_pin.sym} 880 3500 0 0 {name=l264 lab=pg}
C {lab_pin.sym} 920 3470 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 920 3500 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3500 0 0 {name=U4_5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3530 0 1 {name=l267 lab=u4}
C {lab_pin.sym} 1180 3500 0 0 {name=l268 lab=pg}
C {lab_pin.sym} 1220 3470 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1220 3500 0 1 {name=l270 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 3500 0 0 {name=U4_6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 3530 0 1 {name=l271 lab=u4}
C {lab_pin.sym} 1480 3500 0 0 {name=l272 lab=pg}
C {lab_pin.sym} 1520 3470 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1520 3500 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3500 0 0 {name=U4_7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3530 0 1 {name=l275 lab=u4}
C {lab_pin.sym} 1780 3500 0 0 {name=l276 lab=pg}
C {lab_pin.sym} 1820 3470 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1820 3500 0 1 {name=l278 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 3500 0 0 {name=U4_8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 3530 0 1 {name=l279 lab=u4}
C {lab_pin.sym} 2080 3500 0 0 {name=l280 lab=pg}
C {lab_pin.sym} 2120 3470 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2120 3500 0 1 {name=l282 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3500 0 0 {name=U4_9 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3530 0 1 {name=l283 lab=u4}
C {lab_pin.sym} 2380 3500 0 0 {name=l284 lab=pg}
C {lab_pin.sym} 2420 3470 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2420 3500 0 1 {name=l286 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 3500 0 0 {name=U4_10 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 3530 0 1 {name=l287 lab=u4}
C {lab_pin.sym} 2680 3500 0 0 {name=l288 lab=pg}
C {lab_pin.sym} 2720 3470 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 2720 3500 0 1 {name=l290 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 3500 0 0 {name=U4_11 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 3530 0 1 {name=l291 lab=u4}
C {lab_pin.sym} 2980 3500 0 0 {name=l292 lab=pg}
C {lab_pin.sym} 3020 3470 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 3020 3500 0 1 {name=l294 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 3500 0 0 {name=U4_12 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 3530 0 1 {name=l295 lab=u4}
C {lab_pin.sym} 3280 3500 0 0 {name=l296 lab=pg}
C {lab_pin.sym} 3320 3470 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3320 3500 0 1 {name=l298 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 3500 0 0 {name=U4_13 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 3530 0 1 {name=l299 lab=u4}
C {lab_pin.sym} 3580 3500 0 0 {name=l300 lab=pg}
C {lab_pin.sym} 3620 3470 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 3620 3500 0 1 {name=l302 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 3500 0 0 {name=U4_14 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 3530 0 1 {name=l303 lab=u4}
C {lab_pin.sym} 3880 3500 0 0 {name=l304 lab=pg}
C {lab_pin.sym} 3920 3470 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 3920 3500 0 1 {name=l306 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 3500 0 0 {name=U4_15 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 3530 0 1 {name=l307 lab=u4}
C {lab_pin.sym} 4180 3500 0 0 {name=l308 lab=pg}
C {lab_pin.sym} 4220 3470 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 4220 3500 0 1 {name=l310 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 3500 0 0 {name=U4_16 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 3530 0 1 {name=l311 lab=u4}
C {lab_pin.sym} 4480 3500 0 0 {name=l312 lab=pg}
C {lab_pin.sym} 4520 3470 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 4520 3500 0 1 {name=l314 lab=vdd}
T {U4_1-U4_16: 16 unit(s) of bit 4, same as UB1} 0 3560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3750 0 0 {name=C4 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3780 0 1 {name=l315 lab=ib}
C {lab_pin.sym} -20 3750 0 0 {name=l316 lab=cg4}
C {lab_pin.sym} 20 3720 0 1 {name=l317 lab=u4}
C {lab_pin.sym} 20 3750 0 1 {name=l318 lab=vdd}
T {bit cascode, 16 x the base unit cascode; gate cg4 = pc (on) or vdd (off: its units fall to Vsd = 0)} 90 3725 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 3500 0 0 {name=IP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 3530 0 1 {name=l319 lab=tb4}
C {lab_pin.sym} 5180 3500 0 0 {name=l320 lab=trim4}
C {lab_pin.sym} 5220 3470 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 5220 3500 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 3750 0 0 {name=IN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 3720 0 1 {name=l323 lab=tb4}
C {lab_pin.sym} 5180 3750 0 0 {name=l324 lab=trim4}
C {lab_pin.sym} 5220 3780 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 5220 3750 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 3750 0 0 {name=GN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 3720 0 1 {name=l327 lab=cg4}
C {lab_pin.sym} 5880 3750 0 0 {name=l328 lab=trim4}
C {lab_pin.sym} 5920 3780 0 1 {name=l329 lab=pc}
C {lab_pin.sym} 5920 3750 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 3500 0 0 {name=GP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 3530 0 1 {name=l331 lab=cg4}
C {lab_pin.sym} 5880 3500 0 0 {name=l332 lab=tb4}
C {lab_pin.sym} 5920 3470 0 1 {name=l333 lab=pc}
C {lab_pin.sym} 5920 3500 0 1 {name=l334 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 3500 0 0 {name=PU4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 3530 0 1 {name=l335 lab=cg4}
C {lab_pin.sym} 6580 3500 0 0 {name=l336 lab=trim4}
C {lab_pin.sym} 6620 3470 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 6620 3500 0 1 {name=l338 lab=vdd}
