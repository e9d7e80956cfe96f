v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time CM sense for one integrator against the SOURCE's CM. Two PMOS pairs, tails Iu/2 each from vbp, each pair's
n-well on its common source. Pair A: M1A, M1B (gates op) against M2A, M2B (gates inp); pair B: M3A, M3B (on) against M4A, M4B
(inn). Each output is compared with its own input. The reference side (M2*, M4*) feeds the diode MD, whose gate cm_drv steers the OTA sinks (cmc; W=12 L=6 nf=4, 4x MD):
output CM above the input CM -> M2*, M4* take more of their tails -> cm_drv up -> more sink current -> output CM down. A differential
signal gives op-inp = -(on-inn): pair A's reference current moves by an odd function of it and pair B's by the same with the sign
turned, so their sum on MD holds still at any level (the earlier split reference put inp and inn on one side and bent with level). The op/on-side drains feed the
dummy diode MDD. Supply Iu = 3.1 uA. CW*: wire load estimates to vss. Figures: docs/blocks/cmfb.md (schematic).} -200 -860 0 0 0.3 0.3 {}
C {iopin.sym} -200 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=op}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=on}
C {ipin.sym} -200 -450 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -420 0 0 {name=p8 lab=inn}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} 1560 -200 0 0 {name=p7 lab=cm_drv}
N -200 -640 160 -640 {lab=vdd}
N 160 -640 780 -640 {lab=vdd}
N 780 -640 1560 -640 {lab=vdd}
C {lab_pin.sym} 1560 -640 0 1 {name=l1 lab=vdd}
N -200 0 120 0 {lab=vss}
N 120 0 1200 0 {lab=vss}
N 1200 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l2 lab=vss}
N -200 -480 -160 -480 {lab=on}
C {lab_pin.sym} -160 -480 0 1 {name=l12 lab=on}
N -200 -450 -160 -450 {lab=inp}
C {lab_pin.sym} -160 -450 0 1 {name=l13 lab=inp}
N -200 -420 -160 -420 {lab=inn}
C {lab_pin.sym} -160 -420 0 1 {name=l14 lab=inn}
N -200 -300 -160 -300 {lab=vbp}
C {lab_pin.sym} -160 -300 0 1 {name=l15 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -540 0 0 {name=MTA L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 160 -640 160 -570 {lab=vdd}
N 160 -570 160 -540 {lab=vdd}
N 120 -540 80 -540 {lab=vbp}
C {lab_pin.sym} 80 -540 0 0 {name=l3 lab=vbp}
N 160 -510 160 -410 {lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -540 0 0 {name=MTB L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 -640 780 -570 {lab=vdd}
N 780 -570 780 -540 {lab=vdd}
N 740 -540 700 -540 {lab=vbp}
C {lab_pin.sym} 700 -540 0 0 {name=l4 lab=vbp}
N 780 -510 780 -410 {lab=tb}
T {MTA, MTB: tails Iu/2 each, half the vbp
unit (W=64 L=4): the same L as the vbp
diode, as every vbp device.} 270 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -380 0 0 {name=M1A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -380 0 0 {name=M1B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 1 {name=M2A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 1 {name=M2B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -200 -380 -80 -380 {lab=op}
N 20 -380 0 -380 {lab=op}
C {lab_pin.sym} 0 -380 0 0 {name=l16 lab=op}
N 320 -380 340 -380 {lab=inp}
C {lab_pin.sym} 340 -380 0 1 {name=l17 lab=inp}
N 420 -380 440 -380 {lab=inp}
C {lab_pin.sym} 440 -380 0 1 {name=l18 lab=inp}
N -40 -410 60 -410 {lab=ta}
N 60 -410 160 -410 {lab=ta}
N 160 -410 280 -410 {lab=ta}
N 280 -410 380 -410 {lab=ta}
C {lab_wire.sym} 220 -410 0 0 {name=l5 lab=ta}
N -40 -410 -40 -380 {lab=ta}
N 60 -410 60 -380 {lab=ta}
N 280 -410 280 -380 {lab=ta}
N 380 -410 380 -380 {lab=ta}
N 160 -410 160 -340 {lab=ta}
C {capa.sym} 160 -310 0 0 {name=CWTA m=1 value=3f footprint=1206 device="wire load"}
N 160 -280 160 -260 {lab=vss}
C {lab_pin.sym} 160 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -380 0 0 {name=M4A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -380 0 0 {name=M4B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -380 0 1 {name=M3A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -380 0 1 {name=M3B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 540 -380 520 -380 {lab=inn}
C {lab_pin.sym} 520 -380 0 0 {name=l19 lab=inn}
N 640 -380 620 -380 {lab=inn}
C {lab_pin.sym} 620 -380 0 0 {name=l20 lab=inn}
N 940 -380 960 -380 {lab=on}
C {lab_pin.sym} 960 -380 0 1 {name=l21 lab=on}
N 1040 -380 1060 -380 {lab=on}
C {lab_pin.sym} 1060 -380 0 1 {name=l22 lab=on}
N 580 -410 680 -410 {lab=tb}
N 680 -410 780 -410 {lab=tb}
N 780 -410 900 -410 {lab=tb}
N 900 -410 1000 -410 {lab=tb}
C {lab_wire.sym} 840 -410 0 0 {name=l7 lab=tb}
N 580 -410 580 -380 {lab=tb}
N 680 -410 680 -380 {lab=tb}
N 900 -410 900 -380 {lab=tb}
N 1000 -410 1000 -380 {lab=tb}
N 780 -410 780 -340 {lab=tb}
C {capa.sym} 780 -310 0 0 {name=CWTB m=1 value=3f footprint=1206 device="wire load"}
N 780 -280 780 -260 {lab=vss}
C {lab_pin.sym} 780 -260 0 1 {name=l8 lab=vss}
T {M1A-M4B: eight equal units W=2 L=1, Iu/8 each: P1's density
(16/1 at Iu), so the same Vsg and tail headroom as the OTA's
pairs. 2 um, not the earlier 4 um sense devices split in two:
1-3 um is one model bin, so sense and reference sides are the
same device. Each pair compares its output (two units) with
its own input (op against two units on inp, on against two
on inn), so a differential signal steers pairs A and B equal
and opposite and their reference sum stays flat. inp and inn each carry 4 gates of 2/1 over both
CMFBs (~45 fF, across the quiet tail).} 1100 -600 0 0 0.2 0.2 {}
N -40 -350 -40 -160 {lab=dd}
N 60 -350 60 -160 {lab=dd}
N 900 -350 900 -160 {lab=dd}
N 1000 -350 1000 -160 {lab=dd}
N -40 -160 60 -160 {lab=dd}
N 60 -160 120 -160 {lab=dd}
N 120 -160 240 -160 {lab=dd}
N 240 -160 900 -160 {lab=dd}
N 900 -160 1000 -160 {lab=dd}
C {lab_wire.sym} 720 -160 0 0 {name=l9 lab=dd}
N 280 -350 280 -200 {lab=cm_drv}
N 380 -350 380 -200 {lab=cm_drv}
N 580 -350 580 -200 {lab=cm_drv}
N 680 -350 680 -200 {lab=cm_drv}
N 280 -200 380 -200 {lab=cm_drv}
N 380 -200 580 -200 {lab=cm_drv}
N 580 -200 680 -200 {lab=cm_drv}
N 680 -200 1200 -200 {lab=cm_drv}
N 1200 -200 1360 -200 {lab=cm_drv}
N 1360 -200 1560 -200 {lab=cm_drv}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MDD L=6 W=2.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -160 120 -130 {lab=dd}
N 120 -130 120 -110 {lab=dd}
N 80 -80 60 -80 {lab=dd}
N 60 -80 60 -130 {lab=dd}
N 60 -130 120 -130 {lab=dd}
N 120 -80 120 -50 {lab=vss}
N 120 -50 120 0 {lab=vss}
T {MDD: dummy diode, equal drain voltage on both sides of each pair} 140 -40 0 0 0.2 0.2 {}
N 240 -160 240 -140 {lab=dd}
C {capa.sym} 240 -110 0 0 {name=CWDD m=1 value=3f footprint=1206 device="wire load"}
N 240 -80 240 -60 {lab=vss}
C {lab_pin.sym} 240 -60 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -80 0 0 {name=MD L=6 W=2.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -200 1200 -130 {lab=cm_drv}
N 1200 -130 1200 -110 {lab=cm_drv}
N 1160 -80 1140 -80 {lab=cm_drv}
N 1140 -80 1140 -130 {lab=cm_drv}
N 1140 -130 1200 -130 {lab=cm_drv}
N 1200 -80 1200 -50 {lab=vss}
N 1200 -50 1200 0 {lab=vss}
T {MD: diode Iu/2 -> OTA steered sink 2 Iu (4 fingers 3/6, ratio 4). W=2.94
not 3: at Vds ~0.28 V the sink gives 2.4% less than 4x a 3/6 diode, which
left the output CM +2 to +5 mV; 2.94 centres it within 1.3 mV. Its gate
node cm_drv is the CM loop's non-dominant pole.} 420 -140 0 0 0.2 0.2 {}
N 1360 -200 1360 -180 {lab=cm_drv}
C {capa.sym} 1360 -150 0 0 {name=CWD m=1 value=10f footprint=1206 device="wire load"}
N 1360 -120 1360 -100 {lab=vss}
C {lab_pin.sym} 1360 -100 0 1 {name=l11 lab=vss}
T {CWD: cm_drv runs to both
OTA sinks} 1380 -80 0 0 0.2 0.2 {}
