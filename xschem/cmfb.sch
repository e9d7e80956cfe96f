v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time CM sense for one integrator: two PMOS pairs against vcm (M1|M2 on op, M3|M4 on on), tails Iu/2 each from vbp,
each pair's n-well on its common source. The vcm-side drains feed the diode MD, whose gate cm_drv steers the OTA sinks (cmc; W=12 L=6 nf=4,
4x MD): output CM up -> M2, M4 take more of their tails -> cm_drv up -> more sink current -> output CM down. The op/on-side drains feed
the dummy diode MDD. Supply Iu = 3.1 uA. CW*: wire load estimates to vss. Figures: docs/blocks/cmfb.md (schematic).} -200 -780 0 0 0.3 0.3 {}
C {iopin.sym} -200 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=op}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=on}
C {ipin.sym} -200 -450 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} 1360 -200 0 0 {name=p7 lab=cm_drv}
N -200 -640 160 -640 {lab=vdd}
N 160 -640 680 -640 {lab=vdd}
N 680 -640 1360 -640 {lab=vdd}
C {lab_pin.sym} 1360 -640 0 1 {name=l1 lab=vdd}
N -200 0 120 0 {lab=vss}
N 120 0 1000 0 {lab=vss}
N 1000 0 1360 0 {lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -540 0 0 {name=MTA L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 160 -640 160 -570 {lab=vdd}
N 160 -570 160 -540 {lab=vdd}
N 120 -540 80 -540 {lab=vbp}
C {lab_pin.sym} 80 -540 0 0 {name=l3 lab=vbp}
N 160 -510 160 -410 {lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -540 0 0 {name=MTB L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -640 680 -570 {lab=vdd}
N 680 -570 680 -540 {lab=vdd}
N 640 -540 600 -540 {lab=vbp}
C {lab_pin.sym} 600 -540 0 0 {name=l4 lab=vbp}
N 680 -510 680 -410 {lab=tb}
T {MTA, MTB: tails Iu/2 each, half the vbp
unit (W=64 L=4): the same L as the vbp
diode, as every vbp device.} 270 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -380 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -380 0 1 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -410 160 -410 {lab=ta}
N 160 -410 300 -410 {lab=ta}
C {lab_wire.sym} 90 -410 0 0 {name=l5 lab=ta}
N 20 -410 20 -380 {lab=ta}
N 300 -410 300 -380 {lab=ta}
N 160 -410 160 -340 {lab=ta}
C {capa.sym} 160 -310 0 0 {name=CWTA m=1 value=3f footprint=1206 device="wire load"}
N 160 -280 160 -260 {lab=vss}
C {lab_pin.sym} 160 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -380 0 1 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -380 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 540 -410 680 -410 {lab=tb}
N 680 -410 820 -410 {lab=tb}
C {lab_wire.sym} 610 -410 0 0 {name=l7 lab=tb}
N 540 -410 540 -380 {lab=tb}
N 820 -410 820 -380 {lab=tb}
N 680 -410 680 -340 {lab=tb}
C {capa.sym} 680 -310 0 0 {name=CWTB m=1 value=3f footprint=1206 device="wire load"}
N 680 -280 680 -260 {lab=vss}
C {lab_pin.sym} 680 -260 0 1 {name=l8 lab=vss}
N -200 -380 -20 -380 {lab=op}
N -200 -480 900 -480 {lab=on}
N 900 -480 900 -380 {lab=on}
N 900 -380 860 -380 {lab=on}
N -200 -450 420 -450 {lab=vcm}
N 420 -450 420 -380 {lab=vcm}
N 340 -380 420 -380 {lab=vcm}
N 420 -380 500 -380 {lab=vcm}
T {M1-M4: W=4 L=1, P1's density
at Iu/4: the same Vsg, so the
same tail headroom as the OTA's
pairs. M1 senses op, M3 senses
on; M2, M4: the reference (vcm)
side.} 320 -335 0 0 0.2 0.2 {}
N 20 -350 20 -160 {lab=dd}
N 820 -350 820 -160 {lab=dd}
N 20 -160 120 -160 {lab=dd}
N 120 -160 240 -160 {lab=dd}
N 240 -160 820 -160 {lab=dd}
C {lab_wire.sym} 720 -160 0 0 {name=l9 lab=dd}
N 300 -350 300 -200 {lab=cm_drv}
N 540 -350 540 -200 {lab=cm_drv}
N 300 -200 540 -200 {lab=cm_drv}
N 540 -200 1000 -200 {lab=cm_drv}
N 1000 -200 1160 -200 {lab=cm_drv}
N 1160 -200 1360 -200 {lab=cm_drv}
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -80 0 0 {name=MD L=6 W=2.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -200 1000 -130 {lab=cm_drv}
N 1000 -130 1000 -110 {lab=cm_drv}
N 960 -80 940 -80 {lab=cm_drv}
N 940 -80 940 -130 {lab=cm_drv}
N 940 -130 1000 -130 {lab=cm_drv}
N 1000 -80 1000 -50 {lab=vss}
N 1000 -50 1000 0 {lab=vss}
T {MD: diode Iu/2 -> OTA steered sink 2 Iu (4 fingers 3/6, ratio 4). W=2.94
not 3: at Vds ~0.28 V the sink gives 2.4% less than 4x a 3/6 diode, which
left the output CM +2 to +5 mV; 2.94 centres it within 1.3 mV. Its gate
node cm_drv is the CM loop's non-dominant pole.} 330 -140 0 0 0.2 0.2 {}
N 1160 -200 1160 -180 {lab=cm_drv}
C {capa.sym} 1160 -150 0 0 {name=CWD m=1 value=10f footprint=1206 device="wire load"}
N 1160 -120 1160 -100 {lab=vss}
C {lab_pin.sym} 1160 -100 0 1 {name=l11 lab=vss}
T {CWD: cm_drv runs to both
OTA sinks} 1180 -80 0 0 0.2 0.2 {}
