v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_array: 5-bit binary current trim of the bias, ib = Iu (20 + code)} -400 -1400 0 0 0.5 0.5 {}
T {ib = Iu (20 + code), code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4 (trimK at vdd adds 2^K units).
Every unit is a separate pfet_01v8_lvt W=3.245 L=5 instance, source and well at vdd, gate on pg: bias_core's diode of 16 identical units, each at I(P1)/32, so the ratio is same-L and geometric:
Iu = I(P1)/32 = 0.097 uA at tt, so ib = I(P1) = 3.1 uA at the nominal code 12; code 0 gives x20/32, code 31 x51/32. Each group drains into its own pfet_01v8 cascode (gate pc).
A bit is off when its cascode gate is pulled to vdd; on, a transmission gate passes pc. No static current in the switches.
Figures: benches/block/trim_array_*.sp, docs/blocks/trim_array.md (schematic).} -400 -1330 0 0 0.25 0.25 {}
T {base: UB1-UB20, always on} 40 -1060 0 0 0.35 0.35 {}
T {bit 0: U0_1} 3340 -1060 0 0 0.35 0.35 {}
T {bit 1: U1_1-U1_2} 4690 -1060 0 0 0.35 0.35 {}
T {bit 2: U2_1-U2_4} 6040 -1060 0 0 0.35 0.35 {}
T {bit 3: U3_1-U3_8} 7390 -1060 0 0 0.35 0.35 {}
T {bit 4: U4_1-U4_16} 8740 -1060 0 0 0.35 0.35 {}
C {iopin.sym} -400 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -930 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=pc}
C {ipin.sym} -400 0 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 40 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 80 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 160 0 0 {name=p9 lab=trim4}
C {opin.sym} 11400 -600 0 0 {name=p10 lab=ib}
N -400 -1000 11400 -1000 {lab=vdd}
C {lab_pin.sym} 11400 -1000 0 1 {name=l1 lab=vdd}
N -400 240 11400 240 {lab=vss}
C {lab_pin.sym} 11400 240 0 1 {name=l2 lab=vss}
N -400 -930 11120 -930 {lab=pg}
C {lab_wire.sym} -200 -930 0 0 {name=l3 lab=pg}
N -400 -520 9320 -520 {lab=pc}
C {lab_wire.sym} -200 -520 0 0 {name=l4 lab=pc}
T {pc: cascode gate from bias_core: CB's
directly, each bit's through its switch} -380 -500 0 0 0.2 0.2 {}
N 1590 -600 11400 -600 {lab=ib}
C {lab_wire.sym} 11200 -600 0 0 {name=l5 lab=ib}
T {ib: sourced into mirror_tree's input (0.3-1.0 V)} 10900 -580 0 0 0.2 0.2 {}
N -400 0 4520 0 {lab=trim0}
N -400 40 5870 40 {lab=trim1}
N -400 80 7220 80 {lab=trim2}
N -400 120 8570 120 {lab=trim3}
N -400 160 9920 160 {lab=trim4}
T {trimK: static 1.8 V CMOS bits, high = on} -380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -880 0 0 {name=UB1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -880 0 0 {name=UB2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -880 0 0 {name=UB3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -880 0 0 {name=UB4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -880 0 0 {name=UB5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -880 0 0 {name=UB6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -880 0 0 {name=UB7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -880 0 0 {name=UB8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -880 0 0 {name=UB9 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -880 0 0 {name=UB10 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -880 0 0 {name=UB11 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -880 0 0 {name=UB12 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -880 0 0 {name=UB13 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -880 0 0 {name=UB14 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -880 0 0 {name=UB15 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -880 0 0 {name=UB16 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -880 0 0 {name=UB17 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -880 0 0 {name=UB18 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -880 0 0 {name=UB19 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -880 0 0 {name=UB20 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 60 -880 60 -1000 {lab=vdd}
N 220 -880 220 -1000 {lab=vdd}
N 380 -880 380 -1000 {lab=vdd}
N 540 -880 540 -1000 {lab=vdd}
N 700 -880 700 -1000 {lab=vdd}
N 860 -880 860 -1000 {lab=vdd}
N 1020 -880 1020 -1000 {lab=vdd}
N 1180 -880 1180 -1000 {lab=vdd}
N 1340 -880 1340 -1000 {lab=vdd}
N 1500 -880 1500 -1000 {lab=vdd}
N 1660 -880 1660 -1000 {lab=vdd}
N 1820 -880 1820 -1000 {lab=vdd}
N 1980 -880 1980 -1000 {lab=vdd}
N 2140 -880 2140 -1000 {lab=vdd}
N 2300 -880 2300 -1000 {lab=vdd}
N 2460 -880 2460 -1000 {lab=vdd}
N 2620 -880 2620 -1000 {lab=vdd}
N 2780 -880 2780 -1000 {lab=vdd}
N 2940 -880 2940 -1000 {lab=vdd}
N 3100 -880 3100 -1000 {lab=vdd}
N 20 -880 20 -930 {lab=pg}
N 180 -880 180 -930 {lab=pg}
N 340 -880 340 -930 {lab=pg}
N 500 -880 500 -930 {lab=pg}
N 660 -880 660 -930 {lab=pg}
N 820 -880 820 -930 {lab=pg}
N 980 -880 980 -930 {lab=pg}
N 1140 -880 1140 -930 {lab=pg}
N 1300 -880 1300 -930 {lab=pg}
N 1460 -880 1460 -930 {lab=pg}
N 1620 -880 1620 -930 {lab=pg}
N 1780 -880 1780 -930 {lab=pg}
N 1940 -880 1940 -930 {lab=pg}
N 2100 -880 2100 -930 {lab=pg}
N 2260 -880 2260 -930 {lab=pg}
N 2420 -880 2420 -930 {lab=pg}
N 2580 -880 2580 -930 {lab=pg}
N 2740 -880 2740 -930 {lab=pg}
N 2900 -880 2900 -930 {lab=pg}
N 3060 -880 3060 -930 {lab=pg}
N 60 -850 60 -800 {lab=ub}
N 220 -850 220 -800 {lab=ub}
N 380 -850 380 -800 {lab=ub}
N 540 -850 540 -800 {lab=ub}
N 700 -850 700 -800 {lab=ub}
N 860 -850 860 -800 {lab=ub}
N 1020 -850 1020 -800 {lab=ub}
N 1180 -850 1180 -800 {lab=ub}
N 1340 -850 1340 -800 {lab=ub}
N 1500 -850 1500 -800 {lab=ub}
N 1660 -850 1660 -800 {lab=ub}
N 1820 -850 1820 -800 {lab=ub}
N 1980 -850 1980 -800 {lab=ub}
N 2140 -850 2140 -800 {lab=ub}
N 2300 -850 2300 -800 {lab=ub}
N 2460 -850 2460 -800 {lab=ub}
N 2620 -850 2620 -800 {lab=ub}
N 2780 -850 2780 -800 {lab=ub}
N 2940 -850 2940 -800 {lab=ub}
N 3100 -850 3100 -800 {lab=ub}
N 60 -800 3100 -800 {lab=ub}
C {lab_wire.sym} 2700 -800 0 0 {name=l6 lab=ub}
T {unit (UB1 and every U): W=3.245 L=5 lvt, Iu = I(P1)/32, a copy of bias_core's pg diode unit (same W, L, well, and Vsd
through the cascode), so ib(12)/I(P1) = 0.999 / 0.988 / 0.998 at tt / ss_cold / ff_hot (benches/block/bias_ratio.sp,
schematic; 1.000 / 0.964 / 1.043 from the L=1 P1 before); area 16.2 um2 gives sigma(Iu) ~3.2% (schematic, seeded
mismatch), so the worst transition, 15 -> 16 (31 units, nominal step one unit), has sigma 0.18 unit} 60 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1570 -700 0 0 {name=CB L=0.5 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1590 -730 1590 -800 {lab=ub}
N 1590 -670 1590 -600 {lab=ib}
N 1550 -520 1550 -700 {lab=pc}
N 1590 -700 1690 -700 {lab=vdd}
C {lab_pin.sym} 1690 -700 0 1 {name=l7 lab=vdd}
T {CB, base cascode: one W=2 L=0.5 per unit (mult 20); std-Vt keeps an off
cascode at pA; ~0.1 V Vdsat leaves ib room to 1.0 V at 1.62 V} 1760 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 -880 0 0 {name=U0_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3360 -880 3360 -1000 {lab=vdd}
N 3320 -880 3320 -930 {lab=pg}
N 3360 -850 3360 -800 {lab=u0}
N 3360 -800 4290 -800 {lab=u0}
C {lab_wire.sym} 3700 -800 0 0 {name=l8 lab=u0}
C {sky130_fd_pr/pfet_01v8.sym} 4270 -700 0 0 {name=C0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4290 -730 4290 -800 {lab=u0}
N 4290 -670 4290 -600 {lab=ib}
N 4290 -700 4390 -700 {lab=vdd}
C {lab_pin.sym} 4390 -700 0 1 {name=l9 lab=vdd}
T {C0, bit cascode: 1 x the base unit cascode;
gate cg0 = pc (on) or vdd (off: its unit
falls to Vsd = 0)} 3360 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=IP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -120 0 0 {name=IN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=GP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -300 2 1 {name=GN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -300 0 1 {name=PU0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 -300 3420 -400 {lab=vdd}
C {lab_pin.sym} 3420 -400 0 0 {name=l10 lab=vdd}
N 3420 -120 3420 240 {lab=vss}
N 3420 -270 3420 -150 {lab=tb0}
N 3420 -210 3780 -210 {lab=tb0}
N 3780 -210 3780 -300 {lab=tb0}
C {lab_wire.sym} 3600 -210 0 0 {name=l11 lab=tb0}
N 3380 -300 3380 0 {lab=trim0}
N 3820 -300 3900 -300 {lab=vdd}
C {lab_pin.sym} 3900 -300 0 1 {name=l12 lab=vdd}
N 4040 -300 4120 -300 {lab=vss}
C {lab_pin.sym} 4120 -300 0 1 {name=l13 lab=vss}
N 4000 -300 4000 0 {lab=trim0}
N 3820 -330 3820 -360 {lab=pc}
N 4040 -330 4040 -360 {lab=pc}
N 3820 -360 4040 -360 {lab=pc}
N 3920 -520 3920 -360 {lab=pc}
N 3820 -270 3820 -240 {lab=cg0}
N 4040 -270 4040 -240 {lab=cg0}
N 3820 -240 4480 -240 {lab=cg0}
C {lab_wire.sym} 4350 -240 0 0 {name=l14 lab=cg0}
N 4250 -240 4250 -700 {lab=cg0}
N 4480 -270 4480 -240 {lab=cg0}
N 4480 -300 4480 -400 {lab=vdd}
C {lab_pin.sym} 4480 -400 0 1 {name=l15 lab=vdd}
N 4520 -300 4520 0 {lab=trim0}
T {IP0/IN0: local inverter trim0 -> tb0;
L=0.5 keeps its leakage low at ff_hot} 3530 -180 0 0 0.2 0.2 {}
T {GN0/GP0: transmission gate pc -> cg0:
NMOS for low pc (ss, 1.62 V: 0.31 V),
PMOS for high pc (ff: 0.64 V)} 3530 -120 0 0 0.2 0.2 {}
T {PU0: pulls cg0 to vdd when
trim0 is low; L=1: its off
leakage into pc stays at pA
(L=0.15 leaks ~20 nA at ff_hot)} 4040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4690 -880 0 0 {name=U1_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4850 -880 0 0 {name=U1_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4710 -880 4710 -1000 {lab=vdd}
N 4870 -880 4870 -1000 {lab=vdd}
N 4670 -880 4670 -930 {lab=pg}
N 4830 -880 4830 -930 {lab=pg}
N 4710 -850 4710 -800 {lab=u1}
N 4870 -850 4870 -800 {lab=u1}
N 4710 -800 5640 -800 {lab=u1}
C {lab_wire.sym} 5100 -800 0 0 {name=l16 lab=u1}
C {sky130_fd_pr/pfet_01v8.sym} 5620 -700 0 0 {name=C1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5640 -730 5640 -800 {lab=u1}
N 5640 -670 5640 -600 {lab=ib}
N 5640 -700 5740 -700 {lab=vdd}
C {lab_pin.sym} 5740 -700 0 1 {name=l17 lab=vdd}
T {C1, bit cascode: 2 x the base unit cascode;
gate cg1 = pc (on) or vdd (off: its units
fall to Vsd = 0)} 4710 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -300 0 0 {name=IP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4750 -120 0 0 {name=IN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5150 -300 0 0 {name=GP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5370 -300 2 1 {name=GN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 -300 0 1 {name=PU1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4770 -300 4770 -400 {lab=vdd}
C {lab_pin.sym} 4770 -400 0 0 {name=l18 lab=vdd}
N 4770 -120 4770 240 {lab=vss}
N 4770 -270 4770 -150 {lab=tb1}
N 4770 -210 5130 -210 {lab=tb1}
N 5130 -210 5130 -300 {lab=tb1}
C {lab_wire.sym} 4950 -210 0 0 {name=l19 lab=tb1}
N 4730 -300 4730 40 {lab=trim1}
N 5170 -300 5250 -300 {lab=vdd}
C {lab_pin.sym} 5250 -300 0 1 {name=l20 lab=vdd}
N 5390 -300 5470 -300 {lab=vss}
C {lab_pin.sym} 5470 -300 0 1 {name=l21 lab=vss}
N 5350 -300 5350 40 {lab=trim1}
N 5170 -330 5170 -360 {lab=pc}
N 5390 -330 5390 -360 {lab=pc}
N 5170 -360 5390 -360 {lab=pc}
N 5270 -520 5270 -360 {lab=pc}
N 5170 -270 5170 -240 {lab=cg1}
N 5390 -270 5390 -240 {lab=cg1}
N 5170 -240 5830 -240 {lab=cg1}
C {lab_wire.sym} 5700 -240 0 0 {name=l22 lab=cg1}
N 5600 -240 5600 -700 {lab=cg1}
N 5830 -270 5830 -240 {lab=cg1}
N 5830 -300 5830 -400 {lab=vdd}
C {lab_pin.sym} 5830 -400 0 1 {name=l23 lab=vdd}
N 5870 -300 5870 40 {lab=trim1}
T {IP1-PU1: switch as bit 0} 4800 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6040 -880 0 0 {name=U2_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 -880 0 0 {name=U2_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6360 -880 0 0 {name=U2_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6520 -880 0 0 {name=U2_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 6060 -880 6060 -1000 {lab=vdd}
N 6220 -880 6220 -1000 {lab=vdd}
N 6380 -880 6380 -1000 {lab=vdd}
N 6540 -880 6540 -1000 {lab=vdd}
N 6020 -880 6020 -930 {lab=pg}
N 6180 -880 6180 -930 {lab=pg}
N 6340 -880 6340 -930 {lab=pg}
N 6500 -880 6500 -930 {lab=pg}
N 6060 -850 6060 -800 {lab=u2}
N 6220 -850 6220 -800 {lab=u2}
N 6380 -850 6380 -800 {lab=u2}
N 6540 -850 6540 -800 {lab=u2}
N 6060 -800 6990 -800 {lab=u2}
C {lab_wire.sym} 6800 -800 0 0 {name=l24 lab=u2}
C {sky130_fd_pr/pfet_01v8.sym} 6970 -700 0 0 {name=C2 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 6990 -730 6990 -800 {lab=u2}
N 6990 -670 6990 -600 {lab=ib}
N 6990 -700 7090 -700 {lab=vdd}
C {lab_pin.sym} 7090 -700 0 1 {name=l25 lab=vdd}
T {C2, bit cascode: 4 x the base unit cascode;
gate cg2 = pc (on) or vdd (off: its units
fall to Vsd = 0)} 6060 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -300 0 0 {name=IP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -120 0 0 {name=IN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=GP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6720 -300 2 1 {name=GN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -300 0 1 {name=PU2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 6120 -300 6120 -400 {lab=vdd}
C {lab_pin.sym} 6120 -400 0 0 {name=l26 lab=vdd}
N 6120 -120 6120 240 {lab=vss}
N 6120 -270 6120 -150 {lab=tb2}
N 6120 -210 6480 -210 {lab=tb2}
N 6480 -210 6480 -300 {lab=tb2}
C {lab_wire.sym} 6300 -210 0 0 {name=l27 lab=tb2}
N 6080 -300 6080 80 {lab=trim2}
N 6520 -300 6600 -300 {lab=vdd}
C {lab_pin.sym} 6600 -300 0 1 {name=l28 lab=vdd}
N 6740 -300 6820 -300 {lab=vss}
C {lab_pin.sym} 6820 -300 0 1 {name=l29 lab=vss}
N 6700 -300 6700 80 {lab=trim2}
N 6520 -330 6520 -360 {lab=pc}
N 6740 -330 6740 -360 {lab=pc}
N 6520 -360 6740 -360 {lab=pc}
N 6620 -520 6620 -360 {lab=pc}
N 6520 -270 6520 -240 {lab=cg2}
N 6740 -270 6740 -240 {lab=cg2}
N 6520 -240 7180 -240 {lab=cg2}
C {lab_wire.sym} 7050 -240 0 0 {name=l30 lab=cg2}
N 6950 -240 6950 -700 {lab=cg2}
N 7180 -270 7180 -240 {lab=cg2}
N 7180 -300 7180 -400 {lab=vdd}
C {lab_pin.sym} 7180 -400 0 1 {name=l31 lab=vdd}
N 7220 -300 7220 80 {lab=trim2}
T {IP2-PU2: switch as bit 0} 6150 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7390 -880 0 0 {name=U3_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7550 -880 0 0 {name=U3_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7710 -880 0 0 {name=U3_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7870 -880 0 0 {name=U3_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8030 -880 0 0 {name=U3_5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8190 -880 0 0 {name=U3_6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8350 -880 0 0 {name=U3_7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8510 -880 0 0 {name=U3_8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 7410 -880 7410 -1000 {lab=vdd}
N 7570 -880 7570 -1000 {lab=vdd}
N 7730 -880 7730 -1000 {lab=vdd}
N 7890 -880 7890 -1000 {lab=vdd}
N 8050 -880 8050 -1000 {lab=vdd}
N 8210 -880 8210 -1000 {lab=vdd}
N 8370 -880 8370 -1000 {lab=vdd}
N 8530 -880 8530 -1000 {lab=vdd}
N 7370 -880 7370 -930 {lab=pg}
N 7530 -880 7530 -930 {lab=pg}
N 7690 -880 7690 -930 {lab=pg}
N 7850 -880 7850 -930 {lab=pg}
N 8010 -880 8010 -930 {lab=pg}
N 8170 -880 8170 -930 {lab=pg}
N 8330 -880 8330 -930 {lab=pg}
N 8490 -880 8490 -930 {lab=pg}
N 7410 -850 7410 -800 {lab=u3}
N 7570 -850 7570 -800 {lab=u3}
N 7730 -850 7730 -800 {lab=u3}
N 7890 -850 7890 -800 {lab=u3}
N 8050 -850 8050 -800 {lab=u3}
N 8210 -850 8210 -800 {lab=u3}
N 8370 -850 8370 -800 {lab=u3}
N 8530 -850 8530 -800 {lab=u3}
N 7410 -800 8530 -800 {lab=u3}
C {lab_wire.sym} 8460 -800 0 0 {name=l32 lab=u3}
C {sky130_fd_pr/pfet_01v8.sym} 8320 -700 0 0 {name=C3 L=0.5 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8340 -730 8340 -800 {lab=u3}
N 8340 -670 8340 -600 {lab=ib}
N 8340 -700 8440 -700 {lab=vdd}
C {lab_pin.sym} 8440 -700 0 1 {name=l33 lab=vdd}
T {C3, bit cascode: 8 x the base unit cascode;
gate cg3 = pc (on) or vdd (off: its units
fall to Vsd = 0)} 7410 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7450 -300 0 0 {name=IP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7450 -120 0 0 {name=IN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7850 -300 0 0 {name=GP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8070 -300 2 1 {name=GN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8550 -300 0 1 {name=PU3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7470 -300 7470 -400 {lab=vdd}
C {lab_pin.sym} 7470 -400 0 0 {name=l34 lab=vdd}
N 7470 -120 7470 240 {lab=vss}
N 7470 -270 7470 -150 {lab=tb3}
N 7470 -210 7830 -210 {lab=tb3}
N 7830 -210 7830 -300 {lab=tb3}
C {lab_wire.sym} 7650 -210 0 0 {name=l35 lab=tb3}
N 7430 -300 7430 120 {lab=trim3}
N 7870 -300 7950 -300 {lab=vdd}
C {lab_pin.sym} 7950 -300 0 1 {name=l36 lab=vdd}
N 8090 -300 8170 -300 {lab=vss}
C {lab_pin.sym} 8170 -300 0 1 {name=l37 lab=vss}
N 8050 -300 8050 120 {lab=trim3}
N 7870 -330 7870 -360 {lab=pc}
N 8090 -330 8090 -360 {lab=pc}
N 7870 -360 8090 -360 {lab=pc}
N 7970 -520 7970 -360 {lab=pc}
N 7870 -270 7870 -240 {lab=cg3}
N 8090 -270 8090 -240 {lab=cg3}
N 7870 -240 8530 -240 {lab=cg3}
C {lab_wire.sym} 8400 -240 0 0 {name=l38 lab=cg3}
N 8300 -240 8300 -700 {lab=cg3}
N 8530 -270 8530 -240 {lab=cg3}
N 8530 -300 8530 -400 {lab=vdd}
C {lab_pin.sym} 8530 -400 0 1 {name=l39 lab=vdd}
N 8570 -300 8570 120 {lab=trim3}
T {IP3-PU3: switch as bit 0} 7500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8740 -880 0 0 {name=U4_1 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8900 -880 0 0 {name=U4_2 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9060 -880 0 0 {name=U4_3 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9220 -880 0 0 {name=U4_4 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9380 -880 0 0 {name=U4_5 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9540 -880 0 0 {name=U4_6 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9700 -880 0 0 {name=U4_7 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9860 -880 0 0 {name=U4_8 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10020 -880 0 0 {name=U4_9 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10180 -880 0 0 {name=U4_10 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10340 -880 0 0 {name=U4_11 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10500 -880 0 0 {name=U4_12 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10660 -880 0 0 {name=U4_13 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10820 -880 0 0 {name=U4_14 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10980 -880 0 0 {name=U4_15 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11140 -880 0 0 {name=U4_16 L=5 W=3.245 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 8760 -880 8760 -1000 {lab=vdd}
N 8920 -880 8920 -1000 {lab=vdd}
N 9080 -880 9080 -1000 {lab=vdd}
N 9240 -880 9240 -1000 {lab=vdd}
N 9400 -880 9400 -1000 {lab=vdd}
N 9560 -880 9560 -1000 {lab=vdd}
N 9720 -880 9720 -1000 {lab=vdd}
N 9880 -880 9880 -1000 {lab=vdd}
N 10040 -880 10040 -1000 {lab=vdd}
N 10200 -880 10200 -1000 {lab=vdd}
N 10360 -880 10360 -1000 {lab=vdd}
N 10520 -880 10520 -1000 {lab=vdd}
N 10680 -880 10680 -1000 {lab=vdd}
N 10840 -880 10840 -1000 {lab=vdd}
N 11000 -880 11000 -1000 {lab=vdd}
N 11160 -880 11160 -1000 {lab=vdd}
N 8720 -880 8720 -930 {lab=pg}
N 8880 -880 8880 -930 {lab=pg}
N 9040 -880 9040 -930 {lab=pg}
N 9200 -880 9200 -930 {lab=pg}
N 9360 -880 9360 -930 {lab=pg}
N 9520 -880 9520 -930 {lab=pg}
N 9680 -880 9680 -930 {lab=pg}
N 9840 -880 9840 -930 {lab=pg}
N 10000 -880 10000 -930 {lab=pg}
N 10160 -880 10160 -930 {lab=pg}
N 10320 -880 10320 -930 {lab=pg}
N 10480 -880 10480 -930 {lab=pg}
N 10640 -880 10640 -930 {lab=pg}
N 10800 -880 10800 -930 {lab=pg}
N 10960 -880 10960 -930 {lab=pg}
N 11120 -880 11120 -930 {lab=pg}
N 8760 -850 8760 -800 {lab=u4}
N 8920 -850 8920 -800 {lab=u4}
N 9080 -850 9080 -800 {lab=u4}
N 9240 -850 9240 -800 {lab=u4}
N 9400 -850 9400 -800 {lab=u4}
N 9560 -850 9560 -800 {lab=u4}
N 9720 -850 9720 -800 {lab=u4}
N 9880 -850 9880 -800 {lab=u4}
N 10040 -850 10040 -800 {lab=u4}
N 10200 -850 10200 -800 {lab=u4}
N 10360 -850 10360 -800 {lab=u4}
N 10520 -850 10520 -800 {lab=u4}
N 10680 -850 10680 -800 {lab=u4}
N 10840 -850 10840 -800 {lab=u4}
N 11000 -850 11000 -800 {lab=u4}
N 11160 -850 11160 -800 {lab=u4}
N 8760 -800 11160 -800 {lab=u4}
C {lab_wire.sym} 10800 -800 0 0 {name=l40 lab=u4}
C {sky130_fd_pr/pfet_01v8.sym} 9670 -700 0 0 {name=C4 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 9690 -730 9690 -800 {lab=u4}
N 9690 -670 9690 -600 {lab=ib}
N 9690 -700 9790 -700 {lab=vdd}
C {lab_pin.sym} 9790 -700 0 1 {name=l41 lab=vdd}
T {C4, bit cascode: 16 x the base unit cascode;
gate cg4 = pc (on) or vdd (off: its units
fall to Vsd = 0)} 8760 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 -300 0 0 {name=IP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8800 -120 0 0 {name=IN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 9200 -300 0 0 {name=GP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9420 -300 2 1 {name=GN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 9900 -300 0 1 {name=PU4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8820 -300 8820 -400 {lab=vdd}
C {lab_pin.sym} 8820 -400 0 0 {name=l42 lab=vdd}
N 8820 -120 8820 240 {lab=vss}
N 8820 -270 8820 -150 {lab=tb4}
N 8820 -210 9180 -210 {lab=tb4}
N 9180 -210 9180 -300 {lab=tb4}
C {lab_wire.sym} 9000 -210 0 0 {name=l43 lab=tb4}
N 8780 -300 8780 160 {lab=trim4}
N 9220 -300 9300 -300 {lab=vdd}
C {lab_pin.sym} 9300 -300 0 1 {name=l44 lab=vdd}
N 9440 -300 9520 -300 {lab=vss}
C {lab_pin.sym} 9520 -300 0 1 {name=l45 lab=vss}
N 9400 -300 9400 160 {lab=trim4}
N 9220 -330 9220 -360 {lab=pc}
N 9440 -330 9440 -360 {lab=pc}
N 9220 -360 9440 -360 {lab=pc}
N 9320 -520 9320 -360 {lab=pc}
N 9220 -270 9220 -240 {lab=cg4}
N 9440 -270 9440 -240 {lab=cg4}
N 9220 -240 9880 -240 {lab=cg4}
C {lab_wire.sym} 9750 -240 0 0 {name=l46 lab=cg4}
N 9650 -240 9650 -700 {lab=cg4}
N 9880 -270 9880 -240 {lab=cg4}
N 9880 -300 9880 -400 {lab=vdd}
C {lab_pin.sym} 9880 -400 0 1 {name=l47 lab=vdd}
N 9920 -300 9920 160 {lab=trim4}
T {IP4-PU4: switch as bit 0} 8850 -180 0 0 0.2 0.2 {}
