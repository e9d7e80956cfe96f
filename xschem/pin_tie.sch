v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pin_tie: the input pins' CM tie to vcm and the power-down clamps (architecture, "Power-down (en)"; design review H2).
en high: MSP/MSN on, so each input sees eight long pfets in series to vcm (~50 Mohm a side, 25 Mohm to the CM): the CM's
default when the source is off, high-impedance or AC-coupled. en low: MSP/MSN open, and outp, outn and vcm are pulled to vss
(MDP, MDN, MDV) so nothing floats into the ADC. No junction on inp or inn faces a node that en pulls low: the only devices on
the inputs are MSP/MSN, n+ in the p-substrate (vss); the tie's n-wells on vcm sit behind the open switch.} -400 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1250 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -800 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -120 0 1 {name=p4 lab=inp}
C {iopin.sym} -400 -60 0 1 {name=p5 lab=inn}
C {iopin.sym} 1960 -1180 0 0 {name=p6 lab=vcm}
C {iopin.sym} 1960 -380 0 0 {name=p7 lab=outp}
C {iopin.sym} 1960 -340 0 0 {name=p8 lab=outn}
N -400 -1250 -180 -1250 {lab=vdd}
N -180 -1250 120 -1250 {lab=vdd}
N -400 0 1420 0 {lab=vss}
N 1420 0 1620 0 {lab=vss}
N 1620 0 1820 0 {lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l1 lab=vss}
T {local inverters} -240 -1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -900 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -930 -180 -1250 {lab=vdd}
N -180 -900 -140 -900 {lab=vdd}
C {lab_pin.sym} -140 -900 0 1 {name=l2 lab=vdd}
N -180 -700 -140 -700 {lab=vss}
C {lab_pin.sym} -140 -700 0 1 {name=l3 lab=vss}
N -180 -670 -180 -620 {lab=vss}
C {lab_pin.sym} -180 -620 0 0 {name=l4 lab=vss}
N -400 -800 -220 -800 {lab=en}
N -220 -900 -220 -800 {lab=en}
N -220 -800 -220 -700 {lab=en}
N -180 -870 -180 -800 {lab=enb}
N -180 -800 -180 -730 {lab=enb}
N -180 -800 0 -800 {lab=enb}
N 0 -800 80 -800 {lab=enb}
C {lab_pin.sym} 0 -800 3 0 {name=l5 lab=enb}
T {MEP/MEN: en -> enb, minimum
size; en sits at a rail in both
states: no static current} -330 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -930 120 -1250 {lab=vdd}
N 120 -900 160 -900 {lab=vdd}
C {lab_pin.sym} 160 -900 0 1 {name=l6 lab=vdd}
N 120 -700 160 -700 {lab=vss}
C {lab_pin.sym} 160 -700 0 1 {name=l7 lab=vss}
N 120 -670 120 -620 {lab=vss}
C {lab_pin.sym} 120 -620 0 0 {name=l8 lab=vss}
N 80 -900 80 -800 {lab=enb}
N 80 -800 80 -700 {lab=enb}
N 120 -870 120 -800 {lab=enl}
N 120 -800 120 -730 {lab=enl}
N 120 -800 240 -800 {lab=enl}
C {lab_pin.sym} 240 -800 0 1 {name=l9 lab=enl}
T {MFP/MFN: enb -> enl, the
switches' gate: a full rail
from the cell's own supply} 60 -600 0 0 0.2 0.2 {}
T {input switches} 340 -480 0 0 0.35 0.35 {}
N -400 -120 420 -120 {lab=inp}
N 420 -120 420 -170 {lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MSP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -200 340 -200 {lab=enl}
C {lab_pin.sym} 340 -200 0 0 {name=l10 lab=enl}
N 420 -200 460 -200 {lab=vss}
C {lab_pin.sym} 460 -200 0 1 {name=l11 lab=vss}
N 420 -230 420 -300 {lab=sp}
N 420 -300 720 -300 {lab=sp}
N 720 -300 720 -370 {lab=sp}
C {lab_wire.sym} 560 -300 0 0 {name=l12 lab=sp}
T {MSP/MSN: nfet W=0.42 L=2, gate enl. On (Vgs ~1.2 V at
the CM) a few 100 kohm beside the tie's 50 Mohm; off with
en low whatever the source's CM (0 V to the supply): the
pin's only junction is n+ in the p-substrate, reverse
biased, and L=2 keeps the off leakage in the pA range} 240 -90 0 0 0.2 0.2 {}
N -400 -60 1020 -60 {lab=inn}
N 1020 -60 1020 -170 {lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MSN L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -200 940 -200 {lab=enl}
C {lab_pin.sym} 940 -200 0 0 {name=l13 lab=enl}
N 1020 -200 1060 -200 {lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l14 lab=vss}
N 1020 -230 1020 -300 {lab=sn}
N 1020 -300 1120 -300 {lab=sn}
N 1120 -300 1120 -370 {lab=sn}
C {lab_wire.sym} 1070 -300 0 0 {name=l15 lab=sn}
T {tie, inp side} 620 -1240 0 0 0.35 0.35 {}
T {tie, inn side} 1020 -1240 0 0 0.35 0.35 {}
N 720 -1130 720 -1180 {lab=vcm}
N 720 -1180 1120 -1180 {lab=vcm}
N 1120 -1130 1120 -1180 {lab=vcm}
N 1120 -1180 1960 -1180 {lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1100 0 0 {name=MTP1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -1100 640 -1100 {lab=vss}
C {lab_pin.sym} 640 -1100 0 0 {name=lgp1 lab=vss}
N 720 -1100 760 -1100 {lab=vcm}
C {lab_pin.sym} 760 -1100 0 1 {name=lbp1 lab=vcm}
N 720 -1070 720 -1030 {lab=tp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1000 0 0 {name=MTP2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -1000 640 -1000 {lab=vss}
C {lab_pin.sym} 640 -1000 0 0 {name=lgp2 lab=vss}
N 720 -1000 760 -1000 {lab=vcm}
C {lab_pin.sym} 760 -1000 0 1 {name=lbp2 lab=vcm}
N 720 -970 720 -930 {lab=tp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -900 0 0 {name=MTP3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -900 640 -900 {lab=vss}
C {lab_pin.sym} 640 -900 0 0 {name=lgp3 lab=vss}
N 720 -900 760 -900 {lab=vcm}
C {lab_pin.sym} 760 -900 0 1 {name=lbp3 lab=vcm}
N 720 -870 720 -830 {lab=tp3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=MTP4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -800 640 -800 {lab=vss}
C {lab_pin.sym} 640 -800 0 0 {name=lgp4 lab=vss}
N 720 -800 760 -800 {lab=vcm}
C {lab_pin.sym} 760 -800 0 1 {name=lbp4 lab=vcm}
N 720 -770 720 -730 {lab=tp4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -700 0 0 {name=MTP5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -700 640 -700 {lab=vss}
C {lab_pin.sym} 640 -700 0 0 {name=lgp5 lab=vss}
N 720 -700 760 -700 {lab=vcm}
C {lab_pin.sym} 760 -700 0 1 {name=lbp5 lab=vcm}
N 720 -670 720 -630 {lab=tp5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=MTP6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -600 640 -600 {lab=vss}
C {lab_pin.sym} 640 -600 0 0 {name=lgp6 lab=vss}
N 720 -600 760 -600 {lab=vcm}
C {lab_pin.sym} 760 -600 0 1 {name=lbp6 lab=vcm}
N 720 -570 720 -530 {lab=tp6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MTP7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -500 640 -500 {lab=vss}
C {lab_pin.sym} 640 -500 0 0 {name=lgp7 lab=vss}
N 720 -500 760 -500 {lab=vcm}
C {lab_pin.sym} 760 -500 0 1 {name=lbp7 lab=vcm}
N 720 -470 720 -430 {lab=tp7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MTP8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -400 640 -400 {lab=vss}
C {lab_pin.sym} 640 -400 0 0 {name=lgp8 lab=vss}
N 720 -400 760 -400 {lab=vcm}
C {lab_pin.sym} 760 -400 0 1 {name=lbp8 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1100 0 0 {name=MTN1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -1100 1040 -1100 {lab=vss}
C {lab_pin.sym} 1040 -1100 0 0 {name=lgn1 lab=vss}
N 1120 -1100 1160 -1100 {lab=vcm}
C {lab_pin.sym} 1160 -1100 0 1 {name=lbn1 lab=vcm}
N 1120 -1070 1120 -1030 {lab=tn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1000 0 0 {name=MTN2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -1000 1040 -1000 {lab=vss}
C {lab_pin.sym} 1040 -1000 0 0 {name=lgn2 lab=vss}
N 1120 -1000 1160 -1000 {lab=vcm}
C {lab_pin.sym} 1160 -1000 0 1 {name=lbn2 lab=vcm}
N 1120 -970 1120 -930 {lab=tn2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -900 0 0 {name=MTN3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -900 1040 -900 {lab=vss}
C {lab_pin.sym} 1040 -900 0 0 {name=lgn3 lab=vss}
N 1120 -900 1160 -900 {lab=vcm}
C {lab_pin.sym} 1160 -900 0 1 {name=lbn3 lab=vcm}
N 1120 -870 1120 -830 {lab=tn3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -800 0 0 {name=MTN4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -800 1040 -800 {lab=vss}
C {lab_pin.sym} 1040 -800 0 0 {name=lgn4 lab=vss}
N 1120 -800 1160 -800 {lab=vcm}
C {lab_pin.sym} 1160 -800 0 1 {name=lbn4 lab=vcm}
N 1120 -770 1120 -730 {lab=tn4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -700 0 0 {name=MTN5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -700 1040 -700 {lab=vss}
C {lab_pin.sym} 1040 -700 0 0 {name=lgn5 lab=vss}
N 1120 -700 1160 -700 {lab=vcm}
C {lab_pin.sym} 1160 -700 0 1 {name=lbn5 lab=vcm}
N 1120 -670 1120 -630 {lab=tn5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=MTN6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -600 1040 -600 {lab=vss}
C {lab_pin.sym} 1040 -600 0 0 {name=lgn6 lab=vss}
N 1120 -600 1160 -600 {lab=vcm}
C {lab_pin.sym} 1160 -600 0 1 {name=lbn6 lab=vcm}
N 1120 -570 1120 -530 {lab=tn6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -500 0 0 {name=MTN7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -500 1040 -500 {lab=vss}
C {lab_pin.sym} 1040 -500 0 0 {name=lgn7 lab=vss}
N 1120 -500 1160 -500 {lab=vcm}
C {lab_pin.sym} 1160 -500 0 1 {name=lbn7 lab=vcm}
N 1120 -470 1120 -430 {lab=tn7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MTN8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -400 1040 -400 {lab=vss}
C {lab_pin.sym} 1040 -400 0 0 {name=lgn8 lab=vss}
N 1120 -400 1160 -400 {lab=vcm}
C {lab_pin.sym} 1160 -400 0 1 {name=lbn8 lab=vcm}
T {MTP1-8, MTN1-8: the tie, eight pfet_01v8_lvt
W=0.42 L=20 in series a side (the longest
model bin), gates on vss (channel on, Vsg =
vcm), n-wells on vcm: ~45 Mohm a side at tt,
~20 Mohm (ff_hot) to Gohm (ss_cold); 67 um2 of
gate a side against 54 mm of res_high_po} 1200 -1100 0 0 0.2 0.2 {}
T {power-down clamps} 1380 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MDV L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -170 1420 0 {lab=vss}
N 1620 -170 1620 0 {lab=vss}
N 1820 -170 1820 0 {lab=vss}
N 1420 -200 1460 -200 {lab=vss}
C {lab_pin.sym} 1460 -200 0 1 {name=l16 lab=vss}
N 1620 -200 1660 -200 {lab=vss}
C {lab_pin.sym} 1660 -200 0 1 {name=l17 lab=vss}
N 1820 -200 1860 -200 {lab=vss}
C {lab_pin.sym} 1860 -200 0 1 {name=l18 lab=vss}
N 1380 -200 1360 -200 {lab=enb}
C {lab_pin.sym} 1360 -200 0 0 {name=l19 lab=enb}
N 1580 -200 1560 -200 {lab=enb}
C {lab_pin.sym} 1560 -200 0 0 {name=l20 lab=enb}
N 1780 -200 1760 -200 {lab=enb}
C {lab_pin.sym} 1760 -200 0 0 {name=l21 lab=enb}
N 1420 -230 1420 -380 {lab=outp}
N 1420 -380 1960 -380 {lab=outp}
N 1620 -230 1620 -340 {lab=outn}
N 1620 -340 1960 -340 {lab=outn}
N 1820 -230 1820 -280 {lab=vcm}
C {lab_pin.sym} 1820 -280 0 1 {name=l22 lab=vcm}
T {MDP, MDN, MDV: nfet W=0.42 L=0.5, gate enb: outp, outn
and vcm to vss with en low (~50 uA at Vgs 1.8 V: vcm's
~30 pF in under a microsecond); L=0.5, not minimum, so
their leakage with en high (Vgs 0) stays far below the
nA that would move vcm through its ~240 kohm} 1380 -130 0 0 0.2 0.2 {}
