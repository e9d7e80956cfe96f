v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_tree: bias lines vbp, vbpc, vbn, vbnc of both OTAs and CMFBs, and the CM reference vcm} -700 -1560 0 0 0.5 0.5 {}
T {ib (3.1 uA nominal) -> vbp, vbpc, vbn, vbnc for both OTAs and CMFBs, and vcm. Every branch carries Iu/2 except the input. vcm = midpoint of a PMOS-ceiling replica and an NMOS-floor
replica (supply gain 0.5), filtered by MCV. Start-up (review of the first cut, F1): until release the divider midpoint vm (no MCV on it) settles in well under 1 us and the follower
MQ1-MQ4 drives vcm with MCV to it in 1-4 us; a timer started by the bias current then releases it (rel high): MSW joins vm to vcm and the follower and timer draw no current, so once
running vcm is the divider's midpoint filtered by MCV. Drawn block: its wire-load estimates left the cell; the lines' runs to the OTAs and CMFBs are estimated in spice/redbiq_core.spice.
The outputs vbp, vbpc, vbn, vbnc, vcm reach their pins on the right edge by name, as do the release lines rel, rlb, rld from the inverters and ib to the timer sink MTN.
Figures: docs/blocks/mirror_tree.md (schematic).} -700 -1490 0 0 0.25 0.25 {}
T {input} -40 -1260 0 0 0.35 0.35 {}
T {vbp} 460 -1260 0 0 0.35 0.35 {}
T {vbpc} 960 -1260 0 0 0.35 0.35 {}
T {vbn} 1460 -1260 0 0 0.35 0.35 {}
T {vbnc} 1960 -1260 0 0 0.35 0.35 {}
T {ceiling} 2460 -1260 0 0 0.35 0.35 {}
T {floor} 2960 -1260 0 0 0.35 0.35 {}
T {follower, vcm} 3500 -1260 0 0 0.35 0.35 {}
T {release timer} 4740 -1260 0 0 0.35 0.35 {}
T {release inverters} 5680 -1260 0 0 0.35 0.35 {}
C {iopin.sym} -700 -1200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -400 0 0 {name=p3 lab=ib}
C {opin.sym} 7000 -900 0 0 {name=p4 lab=vbp}
C {opin.sym} 7000 -850 0 0 {name=p5 lab=vbpc}
C {opin.sym} 7000 -800 0 0 {name=p6 lab=vbn}
C {opin.sym} 7000 -750 0 0 {name=p7 lab=vbnc}
C {opin.sym} 7000 -700 0 0 {name=p8 lab=vcm}
N 6900 -900 7000 -900 {lab=vbp}
C {lab_pin.sym} 6900 -900 0 0 {name=l1 lab=vbp}
N 6900 -850 7000 -850 {lab=vbpc}
C {lab_pin.sym} 6900 -850 0 0 {name=l2 lab=vbpc}
N 6900 -800 7000 -800 {lab=vbn}
C {lab_pin.sym} 6900 -800 0 0 {name=l3 lab=vbn}
N 6900 -750 7000 -750 {lab=vbnc}
C {lab_pin.sym} 6900 -750 0 0 {name=l4 lab=vbnc}
N 6900 -700 7000 -700 {lab=vcm}
C {lab_pin.sym} 6900 -700 0 0 {name=l5 lab=vcm}
N -700 -1200 7000 -1200 {lab=vdd}
C {lab_pin.sym} 7000 -1200 0 1 {name=l6 lab=vdd}
N -700 200 7000 200 {lab=vss}
C {lab_pin.sym} 7000 200 0 1 {name=l7 lab=vss}
N -700 -400 20 -400 {lab=ib}
N 20 -400 20 -330 {lab=ib}
N -100 -400 -100 80 {lab=ib}
N -100 -250 480 -250 {lab=ib}
N -100 80 980 80 {lab=ib}
C {lab_wire.sym} -400 -400 0 0 {name=l8 lab=ib}
T {ib: trimmed bias current from trim_array
(3.1 uA at the nominal code); its node is
the Vgs of the sink unit MS0} -680 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MC0 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 -300 -20 -250 {lab=ib}
N 20 -300 100 -300 {lab=vss}
C {lab_pin.sym} 100 -300 0 1 {name=l9 lab=vss}
N 20 -270 20 -30 {lab=n0}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=n0}
T {MC0: cascode of the input diode, gate on ib
(2x MC2): MS0 sits at Vds = n0 (~0.21 V tt),
which MC2 copies to MS2, so the vbp pull
matches MS0 at any supply} 40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -20 80 {lab=ib}
N 20 0 20 200 {lab=vss}
T {MS0: input diode = OTA sink unit (W=8 L=8
at Iu); ib node = Vgs: 0.78 V at ss, -40 C,
top code (limit 0.95 V)} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1080 0 0 {name=MP2 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 -1080 520 -1200 {lab=vdd}
N 480 -1130 480 -1020 {lab=vbp}
N 480 -1020 520 -1020 {lab=vbp}
N 520 -1050 520 -330 {lab=vbp}
C {lab_pin.sym} 520 -500 0 1 {name=l11 lab=vbp}
N 480 -1130 1980 -1130 {lab=vbp}
T {MP2: vbp diode, half unit (unit W=64 L=4 at
Iu); plain diode: Vsd = Vsg (0.52 V tt) is near
the tails' Vsd (0.6 V at 1.80 V, following vdd
by 0.56), so the tails copy 2 Iu within ~3%
over the corners. L = 4 as every vbp device} 560 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MC2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 480 -300 480 -250 {lab=ib}
N 520 -300 600 -300 {lab=vss}
C {lab_pin.sym} 600 -300 0 1 {name=l12 lab=vss}
N 520 -270 520 -30 {lab=m2}
C {lab_pin.sym} 520 -150 0 1 {name=l13 lab=m2}
T {MC2: cascode of the vbp pull, gate on ib like
MC0: m2 = n0, so MS2 copies MS0 at equal Vds.
Uncascoded, MS2's drain (vbp) followed vdd 1:1:
MS2/MS0 moved -0.5/+0.5% over 1.62-1.98 V and
ran 1.7-2.6% high; now -0.03/+0.03%, 0.496-0.504
at every corner and code (supply deck,
schematic). Gate on ib: no branch waits on another} 560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 0 480 80 {lab=ib}
N 520 0 520 200 {lab=vss}
T {MS2: Iu/2 pull for the vbp diode, gate on ib,
Vds = n0 as MS0's (self-cascode with MC2: no
branch waits on vbnc, no zero-current state)} 560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1080 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -1080 1020 -1200 {lab=vdd}
N 1020 -1050 1020 -970 {lab=z}
C {lab_pin.sym} 1020 -1010 0 0 {name=l14 lab=z}
T {MPB: triode, vdd - z =
top-source Vsd replica} 1130 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -940 0 0 {name=MPA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -940 1100 -940 {lab=vdd}
C {lab_pin.sym} 1100 -940 0 1 {name=l15 lab=vdd}
N 980 -1080 980 -880 {lab=vbpc}
N 980 -880 1020 -880 {lab=vbpc}
N 1020 -910 1020 -30 {lab=vbpc}
C {lab_pin.sym} 1020 -500 0 1 {name=l16 lab=vbpc}
N 980 -990 1980 -990 {lab=vbpc}
T {MPA: vbpc diode at the OTA
PMOS-cascode density} 1060 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 0 980 80 {lab=ib}
N 1020 0 1020 200 {lab=vss}
T {MS5: Iu/2 pull for the vbpc generator (ib-fed:
no zero state); not cascoded: at Vds = vbpc
(~0.96 V) against MS0's ~0.21 V it runs ~3%
above Iu/2, which moves vbpc by ~6 mV
(the cascode gate only)} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1080 0 0 {name=MP3 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1480 -1080 1480 -1130 {lab=vbp}
N 1520 -1080 1520 -1200 {lab=vdd}
N 1520 -1050 1520 -970 {lab=p3}
C {lab_pin.sym} 1520 -1020 0 0 {name=l17 lab=p3}
T {MP3: Iu/2 source for
the vbn diode} 1630 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -940 0 0 {name=MPC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1480 -940 1480 -990 {lab=vbpc}
N 1520 -940 1600 -940 {lab=vdd}
C {lab_pin.sym} 1600 -940 0 1 {name=l18 lab=vdd}
N 1520 -910 1520 -330 {lab=vbn}
C {lab_pin.sym} 1520 -600 0 1 {name=l19 lab=vbn}
T {MPC3: cascode} 1560 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 -300 1480 -250 {lab=vbnc}
N 1520 -300 1600 -300 {lab=vss}
C {lab_pin.sym} 1600 -300 0 1 {name=l20 lab=vss}
N 1520 -270 1520 -30 {lab=n3}
C {lab_pin.sym} 1520 -150 0 1 {name=l21 lab=n3}
N 1520 -400 1440 -400 {lab=vbn}
N 1440 -400 1440 50 {lab=vbn}
T {MC3: low-voltage cascode of the vbn diode;
MS3's drain sits at the fold-node voltage,
as the OTA sinks' do} 1560 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 0 1480 50 {lab=vbn}
N 1520 0 1520 200 {lab=vss}
N 1440 50 2980 50 {lab=vbn}
T {MS3: vbn diode, half
unit of the OTA sinks} 1560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1080 0 0 {name=MP4 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1980 -1080 1980 -1130 {lab=vbp}
N 2020 -1080 2020 -1200 {lab=vdd}
N 2020 -1050 2020 -970 {lab=p4}
C {lab_pin.sym} 2020 -1020 0 0 {name=l22 lab=p4}
T {MP4: Iu/2 source for
the vbnc generator} 2130 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -940 0 0 {name=MPC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1980 -940 1980 -990 {lab=vbpc}
N 2020 -940 2100 -940 {lab=vdd}
C {lab_pin.sym} 2100 -940 0 1 {name=l23 lab=vdd}
N 2020 -910 2020 -730 {lab=t4}
C {lab_pin.sym} 2020 -850 0 0 {name=l24 lab=t4}
T {MPC4: cascode} 2060 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 -700 0 0 {name=ROFF W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -700 0 0 {name=l25 lab=vss}
N 2020 -670 2020 -330 {lab=vbnc}
C {lab_pin.sym} 2020 -500 0 1 {name=l26 lab=vbnc}
T {ROFF, floor offset: t4 = vbnc + Iu/2 R
(~0.12 V: cascode Vdsat + 50 mV swing)} 2140 -770 0 0 0.2 0.2 {}
N 2020 -800 2980 -800 {lab=t4}
N 2980 -800 2980 -700 {lab=t4}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 -300 2100 -300 {lab=vss}
C {lab_pin.sym} 2100 -300 0 1 {name=l27 lab=vss}
N 1980 -360 1980 0 {lab=vbnc}
N 1980 -360 2020 -360 {lab=vbnc}
N 1480 -250 1980 -250 {lab=vbnc}
N 1980 -250 2480 -250 {lab=vbnc}
N 2020 -270 2020 -30 {lab=y}
C {lab_pin.sym} 2020 -150 0 1 {name=l28 lab=y}
T {MA: vbnc diode at the
OTA cascode density} 2060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 0 2020 200 {lab=vss}
T {MB, triode: y = vbnc - Vgs(cascode) = OTA
fold-node voltage (0.28 V tt); a MOS, not a
resistor, so it tracks Vdsat and not I R at
high codes} 2060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -1060 0 0 {name=RT W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
N 2520 -1120 2520 -1090 {lab=rs}
C {lab_wire.sym} 2520 -1100 0 0 {name=l106 lab=rs}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1150 0 0 {name=MXS L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 -1150 2520 -1200 {lab=vdd}
C {lab_pin.sym} 2480 -1150 0 0 {name=l60 lab=enb}
T {MXS, string switch: opens the
divider string (RT-MR-RM1-RM2)
with en low (2.1 uA from vdd into
the pulled-down vcm, review V2);
8/0.15: ~0.6 kohm on, 1.5 mV
on ceil against RT's 74 kohm} 2230 -1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -1060 0 0 {name=l29 lab=vss}
N 2520 -1030 2520 -940 {lab=a6}
C {lab_pin.sym} 2520 -1000 0 0 {name=l30 lab=a6}
T {RT, ceiling: tail headroom
replica Iu/2 R ~ 0.15 V} 2640 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -940 0 0 {name=MR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2480 -940 2480 -880 {lab=ceil}
N 2480 -880 2520 -880 {lab=ceil}
N 2520 -910 2520 -330 {lab=ceil}
C {lab_pin.sym} 2520 -500 0 0 {name=l31 lab=ceil}
T {MR, ceiling replica: half P1
(W=8 L=1 nf=2) at Iu/2, well on source:
ceil = vdd - Iu/2 RT - Vsg} 2640 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=MC6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 -300 2480 -250 {lab=vbnc}
N 2520 -300 2600 -300 {lab=vss}
C {lab_pin.sym} 2600 -300 0 1 {name=l32 lab=vss}
N 2520 -270 2520 -30 {lab=n6}
C {lab_pin.sym} 2520 -150 0 1 {name=l33 lab=n6}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MS6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 0 2480 50 {lab=vbn}
N 2520 0 2520 200 {lab=vss}
T {MC6: cascode; MS6: Iu/2 pull
for the ceiling replica} 2560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 -640 0 0 {name=RM1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2750 -480 0 0 {name=RM2 W=0.35 L=490 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2730 -640 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2730 -480 0 0 {name=l35 lab=vss}
N 2520 -700 2750 -700 {lab=ceil}
N 2750 -700 2750 -670 {lab=ceil}
N 2750 -610 2750 -510 {lab=vm}
N 2750 -450 2750 -400 {lab=flr}
N 2750 -400 3020 -400 {lab=flr}
N 2750 -560 3540 -560 {lab=vm}
C {lab_wire.sym} 3250 -560 0 0 {name=l36 lab=vm}
T {RM1, RM2: midpoint divider ceil -> vm -> flr;
RM2 10% shorter than RM1 so the supply
gain stays < 0.5} 2560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -700 0 0 {name=MF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 -730 3020 -1200 {lab=vdd}
N 3020 -700 3100 -700 {lab=vss}
C {lab_pin.sym} 3100 -700 0 1 {name=l37 lab=vss}
N 3020 -670 3020 -30 {lab=flr}
C {lab_pin.sym} 3020 -300 0 1 {name=l38 lab=flr}
T {MF, floor follower at cascode
density: flr = fold replica
+ Iu/2 ROFF} 3110 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MS7 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2980 0 2980 50 {lab=vbn}
N 3020 0 3020 200 {lab=vss}
T {MS7: Iu pull for the floor follower:
exceeds the divider current at 1.98 V} 3040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -460 0 0 {name=MSW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 -490 3420 -560 {lab=vm}
C {lab_pin.sym} 3380 -460 0 0 {name=l39 lab=rel}
N 3420 -460 3500 -460 {lab=vss}
C {lab_pin.sym} 3500 -460 0 1 {name=l40 lab=vss}
N 3420 -430 3420 -200 {lab=vcm}
N 3420 -200 4020 -200 {lab=vcm}
N 4020 -200 4330 -200 {lab=vcm}
N 4330 -200 4330 0 {lab=vcm}
T {MSW joins the divider midpoint vm
to vcm once released (rel = vdd); a
few kohm in series with ~250 kohm;
minimum size, little channel charge} 3040 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -1080 0 0 {name=MQT L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3780 -1080 3780 -1130 {lab=vbp}
C {lab_pin.sym} 3780 -1130 0 0 {name=l59 lab=vbp}
N 3820 -1080 3820 -1200 {lab=vdd}
N 3820 -1050 3820 -970 {lab=qt}
C {lab_pin.sym} 3820 -1010 0 0 {name=l41 lab=qt}
T {MQT, follower tail, 2 Iu: slews vcm with MCV (~30 pF) at
~0.2 V/us, above its 0.07-0.09 V/us during a 10 us ramp;
vcm within 1% 1-4 us after the bias runs} 3920 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -940 0 0 {name=MQE L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -940 0 0 {name=l42 lab=rld}
N 3820 -940 3900 -940 {lab=vdd}
C {lab_pin.sym} 3900 -940 0 1 {name=l43 lab=vdd}
N 3820 -910 3820 -790 {lab=qs}
N 3580 -790 4020 -790 {lab=qs}
C {lab_wire.sym} 3700 -790 0 0 {name=l44 lab=qs}
T {MQE, tail switch: off once released, so the follower
draws no current; regular Vt: an lvt 4/0.35 leaked
~0.2 uA into MCV through MQ2 at ff_hot and lifted
vcm 55 mV} 3960 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -700 0 0 {name=MQ1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3540 -560 3540 -700 {lab=vm}
N 3580 -700 3580 -790 {lab=qs}
N 3580 -670 3580 -30 {lab=qd}
C {lab_pin.sym} 3580 -400 0 0 {name=l45 lab=qd}
T {MQ1, follower input (+) on the divider
midpoint vm (~0.1 pF: settles in well
under 1 us); lvt, well on source: vcm
0.52 V at ss_cold leaves the tail ~0.3 V} 3680 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -700 0 0 {name=MQ2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4020 -700 4020 -790 {lab=qs}
N 3980 -700 3980 -640 {lab=vcm}
N 3980 -640 4020 -640 {lab=vcm}
N 4020 -670 4020 -30 {lab=vcm}
C {lab_pin.sym} 4020 -400 0 1 {name=l46 lab=vcm}
T {MQ2, follower input (-) on its
output vcm; 64 um2 per side: offset
sigma ~1 mV (0.2% of vcm)} 3680 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 1 {name=MQ3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3580 0 3580 200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MQ4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4020 0 4020 200 {lab=vss}
N 3620 0 3980 0 {lab=qd}
N 3700 0 3700 -80 {lab=qd}
N 3700 -80 3580 -80 {lab=qd}
T {MQ3/MQ4, mirror load: L = 8 keeps the
Vds error (qd ~0.7 V against vcm)
under 0.5 mV of offset} 3720 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MQC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=l47 lab=rld}
N 3420 0 3420 200 {lab=vss}
N 3420 -30 3420 -120 {lab=qd}
N 3420 -120 3580 -120 {lab=qd}
T {MQC clamps the mirror gate at
release: left to decay, MQ4 drew
~0.15 pC (-0.6% of vcm) from MCV} 3040 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4350 0 0 0 {name=MCV L=20 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4370 -30 4370 200 {lab=vss}
T {MCV, vcm filter: 10 x 20/20 nfet_01v8_lvt gate cap (~25 pF
at vcm ~0.6 V, ss cold) to vss; with the divider's ~250 kohm
it puts a ~25 kHz pole on vcm, so at 100 kHz vcm carries
~0.09 of the supply ripple, not 0.44. Without it a source
whose CM holds still (AC-coupled, biased from vcm) sees the
outputs' CM move, and OTA1's pair-to-pair gm mismatch turns
that into differential output: psrr 37.6 dB at ss_cold
mismatch sample 3 (psrr bench, held case); with it 52 dB.
Sits under the C1 MIM in layout (4000 um2). Until release
the divider (vm) is off vcm and the follower MQ1-MQ4
drives vcm and MCV to vm; then MSW joins them.} 4400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 0 0 0 {name=MTN L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 0 0 0 {name=l48 lab=ib}
N 4780 0 4780 200 {lab=vss}
N 4780 -270 4780 -30 {lab=tk}
C {lab_pin.sym} 4780 -150 0 1 {name=l49 lab=tk}
T {MTN, timer sink, ~0.1 uA (Iu/30-40)
from the ib diode: no current, so no
timing, until the bias chain runs} 4820 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 -300 0 0 {name=MTS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 -300 0 0 {name=l50 lab=rlb}
N 4780 -300 4860 -300 {lab=vss}
C {lab_pin.sym} 4860 -300 0 1 {name=l51 lab=vss}
T {MTS, timer switch: opens at
release, so the timer draws
no current after} 4820 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -1080 0 1 {name=MTD L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4780 -1080 4780 -1200 {lab=vdd}
N 4780 -1050 4780 -330 {lab=tp}
C {lab_pin.sym} 4780 -700 0 1 {name=l52 lab=tp}
N 4900 -1080 4900 -1020 {lab=tp}
N 4900 -1020 4780 -1020 {lab=tp}
T {MTD, timer mirror diode; its own
node is ~10 fF, so it follows the
supply ramp with a few nA} 4820 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -1080 0 0 {name=MTI L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4820 -1080 5080 -1080 {lab=tp}
N 5120 -1080 5120 -1200 {lab=vdd}
N 5120 -1050 5120 -1030 {lab=ti1}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1000 0 0 {name=MTW1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -1000 0 0 {name=l102 lab=wlo}
N 5120 -1000 5200 -1000 {lab=vdd}
C {lab_pin.sym} 5200 -1000 0 1 {name=l103 lab=vdd}
N 5120 -970 5120 -930 {lab=ti2}
C {lab_wire.sym} 5120 -950 0 0 {name=l110 lab=ti2}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -900 0 0 {name=MTW2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -900 0 0 {name=l104 lab=whb}
N 5120 -900 5200 -900 {lab=vdd}
C {lab_pin.sym} 5200 -900 0 1 {name=l105 lab=vdd}
N 5120 -870 5120 0 {lab=tn}
C {lab_wire.sym} 5120 -1040 0 0 {name=l111 lab=ti1}
T {MTW1 (wlo) / MTW2 (whb): the release
window's gates between the timer
mirror and MTC: no timer current into
tn while vcm is out of its window; the
sink MTN runs on (no step on ib)} 4560 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 5120 -700 0 1 {name=l53 lab=tn}
T {MTI, timer current ~0.1 uA (tt) into
MTC: release 8-10 us after the bias
chain runs (~2 pF at ~0.1 uA: +30 fF
of wiring moves it ~1.5%)} 5160 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1080 0 1 {name=MTF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -1080 0 1 {name=l54 lab=rlb}
N 5380 -1080 5380 -1200 {lab=vdd}
N 5380 -1050 5380 -800 {lab=tn}
N 5380 -800 5120 -800 {lab=tn}
T {MTF, positive feedback: once released
it pulls tn to vdd (a fast edge, and
tn held at vdd with no current)} 5160 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5140 0 0 0 {name=MTC L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 5160 -30 5160 200 {lab=vss}
T {MTC, timer capacitor: 16/16 nfet_01v8_lvt
gate, ~2 pF in inversion; with ~0.1 uA it
sets the release 8-10 us after the bias
chain runs: 17.6 / 19.9 / 15.8 us from the
start of a 10 us supply ramp at tt / ss_cold /
ff_hot (startup bench, schematic), after the
ramp has ended} 5200 -400 0 0 0.2 0.2 {}
N 5120 -480 5680 -480 {lab=tn}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -600 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -350 0 0 {name=MI1N L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5720 -600 5720 -1200 {lab=vdd}
N 5720 -350 5720 200 {lab=vss}
N 5720 -570 5720 -380 {lab=ra}
N 5680 -600 5680 -350 {lab=tn}
N 5720 -480 5980 -480 {lab=ra}
C {lab_wire.sym} 5850 -480 0 0 {name=l55 lab=ra}
T {MI1P/MI1N, release inverter 1
(tn -> ra); MI1N L=4: weak, so
its threshold sits near vdd/2} 5740 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -600 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -350 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6020 -600 6020 -1200 {lab=vdd}
N 6020 -350 6020 200 {lab=vss}
N 6020 -570 6020 -380 {lab=rel}
N 5980 -600 5980 -350 {lab=ra}
N 6020 -480 6280 -480 {lab=rel}
C {lab_wire.sym} 6150 -480 0 0 {name=l56 lab=rel}
T {MI2P/MI2N, release
inverter 2: rel = vdd
once released (MSW on)} 6040 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -600 0 0 {name=MI3P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -350 0 0 {name=MI3N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6320 -600 6320 -1200 {lab=vdd}
N 6320 -350 6320 200 {lab=vss}
N 6320 -570 6320 -380 {lab=rlb}
N 6280 -600 6280 -350 {lab=rel}
N 6320 -480 6580 -480 {lab=rlb}
C {lab_wire.sym} 6450 -480 0 0 {name=l57 lab=rlb}
T {MI3P/MI3N, release
inverter 3: rlb low once
released (timer off
and latched)} 6340 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -600 0 0 {name=MI4P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -350 0 0 {name=MI4N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6620 -600 6620 -1200 {lab=vdd}
N 6620 -350 6620 200 {lab=vss}
N 6620 -570 6620 -380 {lab=rld}
N 6580 -600 6580 -350 {lab=rlb}
N 6620 -480 6720 -480 {lab=rld}
C {lab_pin.sym} 6720 -480 0 1 {name=l58 lab=rld}
T {MI4P/MI4N, release inverter
4: rld turns the follower off
two gate delays after MSW is
on, so MQ1's gate charge (qs
falls) lands on MCV through
MSW, not on vm alone} 6640 -1000 0 0 0.2 0.2 {}
N 7000 -1200 12000 -1200 {lab=vdd}
N 7000 200 12000 200 {lab=vss}
T {power-down (en)} 7300 -1260 0 0 0.35 0.35 {}
T {lines off} 8180 -1260 0 0 0.35 0.35 {}
T {rising rail / collapse} 9360 -1260 0 0 0.35 0.35 {}
T {release window} 10780 -1260 0 0 0.35 0.35 {}

T {Power-down and re-arm (architecture, revision 2 "Power-down (en)", 2.1 "The release, a moving rail"; review V1, V2, R4): en low
pulls vbp, vbpc to vdd and vbn, vbnc, ib to vss, opens the string (MXS), and holds the timer node tn at vss (MRE), so the follower
is armed again (rel low: MSW open; rld low: follower on) when en rises. The timer only runs while vcm is inside its window
(MWP/MWN compare the follower's halves; MTW1/MTW2 pause the timer out of it), so the release comes a timer period (~9 us,
~25 follower time constants) of vcm inside its window after the re-arm. A rising rail (the edge of a dip coming back, or the
cold ramp) lifts rr through MRC and resets tn until the bias has drained rr again; with the core's current collapsed (vbn
gone) rr is not drained, so the reset holds until the bias runs again. Static current once released: leakage only.} 7300 -1560 0 0 0.25 0.25 {}
C {ipin.sym} 7300 -480 0 0 {name=p9 lab=en}
N 7300 -480 7480 -480 {lab=en}
T {en: CMOS level from the
pin through 1 kohm} 7250 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 -600 0 0 {name=MEI1P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -350 0 0 {name=MEI1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7520 -600 7520 -1200 {lab=vdd}
N 7520 -350 7520 200 {lab=vss}
N 7480 -600 7480 -350 {lab=en}
N 7520 -570 7520 -380 {lab=enb}
N 7520 -480 7780 -480 {lab=enb}
C {lab_wire.sym} 7650 -480 0 0 {name=l61 lab=enb}
T {MEI1P/N, en inverter
(enb high = powered
down); L = 0.5: the
pin's edge is slow} 7540 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -600 0 0 {name=MEI2P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -350 0 0 {name=MEI2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7820 -600 7820 -1200 {lab=vdd}
N 7820 -350 7820 200 {lab=vss}
N 7780 -600 7780 -350 {lab=enb}
N 7820 -570 7820 -380 {lab=ena}
N 7820 -480 7980 -480 {lab=ena}
C {lab_pin.sym} 7980 -480 0 1 {name=l62 lab=ena}
T {MEI2P/N: ena, en
restored (low =
powered down)} 7840 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8200 -1080 0 0 {name=MXP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 -1080 0 0 {name=l63 lab=ena}
N 8220 -1080 8220 -1200 {lab=vdd}
N 8220 -1050 8220 -980 {lab=vbp}
C {lab_pin.sym} 8220 -980 0 1 {name=l64 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -1080 0 0 {name=MXP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8480 -1080 0 0 {name=l65 lab=ena}
N 8520 -1080 8520 -1200 {lab=vdd}
N 8520 -1050 8520 -980 {lab=vbpc}
C {lab_pin.sym} 8520 -980 0 1 {name=l66 lab=vbpc}
T {MXP1/MXP2 pull vbp and
vbpc to vdd with en low:
every PMOS source, cascode,
the follower's tail and the
window's references off.
Regular Vt, 0.42/0.5: off
they leak pA into lines
that carry uA} 8180 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8200 0 0 0 {name=MXN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 0 0 0 {name=l67 lab=enb}
N 8220 0 8220 200 {lab=vss}
N 8220 -30 8220 -100 {lab=vbn}
C {lab_pin.sym} 8220 -100 0 1 {name=l68 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 8500 0 0 0 {name=MXN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8480 0 0 0 {name=l69 lab=enb}
N 8520 0 8520 200 {lab=vss}
N 8520 -30 8520 -100 {lab=vbnc}
C {lab_pin.sym} 8520 -100 0 1 {name=l70 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 8800 0 0 0 {name=MXN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8780 0 0 0 {name=l71 lab=enb}
N 8820 0 8820 200 {lab=vss}
N 8820 -30 8820 -100 {lab=ib}
C {lab_pin.sym} 8820 -100 0 1 {name=l72 lab=ib}
T {MXN1-MXN3 pull vbn, vbnc
and ib to vss with en low:
sinks, cascodes, the timer
sink MTN and the rail
detector's drain MRK off} 8180 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 0 0 0 {name=MRE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9080 0 0 0 {name=l73 lab=enb}
N 9120 0 9120 200 {lab=vss}
N 9120 -30 9120 -100 {lab=tn}
C {lab_pin.sym} 9120 -100 0 1 {name=l74 lab=tn}
T {MRE: en low holds tn at vss
(MTF overpowered: ~0.2 mA
against its ~7 uA), so the
release is re-armed as by a
cold supply (review V1)} 8900 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9400 -1080 0 0 {name=MRC L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 9420 -1050 9420 -1200 {lab=vdd}
N 9380 -1080 9380 -500 {lab=rr}
N 9380 -500 9880 -500 {lab=rr}
C {lab_wire.sym} 9650 -500 0 0 {name=l75 lab=rr}
T {MRC, rail coupling: 8/8 lvt
gate on rr, channel and well on
vdd, ~0.5 pF while vdd - rr > Vt.
A rising rail drives C dV/dt
into rr: 0.6 V in 1 us is
~0.3 uA against MRK's ~80 nA,
so rr rises ~0.45 V; ripple
and a 1 ms ramp (~1 nA) do not} 9460 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9400 0 0 0 {name=MRK L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9380 0 0 0 {name=l76 lab=vbn}
N 9420 0 9420 200 {lab=vss}
N 9420 -30 9420 -500 {lab=rr}
T {MRK, rr drain: ~Iu/40 from vbn
(0.42/16 against MS3's 4/8 at Iu/2);
sets the slope that trips (~0.15 V/us)
and drains rr after the edge (~1-5 us).
With the core's current collapsed
vbn is gone and rr stays up, so the
reset holds until the bias runs again} 9440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 0 0 0 {name=MRX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9580 0 0 0 {name=l77 lab=enb}
N 9620 0 9620 200 {lab=vss}
N 9620 -30 9620 -500 {lab=rr}
T {MRX: rr at vss with en
low (MRK is off then):
no floating inverter input} 9640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9900 -600 0 0 {name=MRI1P L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9900 -350 0 0 {name=MRI1N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 9920 -600 9920 -1000 {lab=vdd}
C {lab_pin.sym} 9920 -1000 0 1 {name=l78 lab=vdd}
N 9920 -350 9920 200 {lab=vss}
N 9880 -600 9880 -350 {lab=rr}
N 9920 -570 9920 -380 {lab=rrb}
N 9920 -480 10180 -480 {lab=rrb}
C {lab_wire.sym} 10050 -480 0 0 {name=l79 lab=rrb}
T {MRI1P/N: rr inverter, threshold
~0.35 V (lvt NMOS 1/0.5 against a
weak 0.42/4 PMOS): rr sits at vss
when nothing moves, so no current} 9940 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10200 -600 0 0 {name=MRI2P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10200 -350 0 0 {name=MRI2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 10220 -600 10220 -1000 {lab=vdd}
C {lab_pin.sym} 10220 -1000 0 1 {name=l80 lab=vdd}
N 10220 -350 10220 200 {lab=vss}
N 10180 -600 10180 -350 {lab=rrb}
N 10220 -570 10220 -380 {lab=rrt}
N 10220 -480 10480 -480 {lab=rrt}
N 10480 -480 10480 0 {lab=rrt}
C {lab_wire.sym} 10350 -480 0 0 {name=l81 lab=rrt}
C {sky130_fd_pr/nfet_01v8.sym} 10500 0 0 0 {name=MRR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 10520 0 10520 200 {lab=vss}
N 10520 -30 10520 -100 {lab=tn}
C {lab_pin.sym} 10520 -100 0 1 {name=l82 lab=tn}
T {MRI2P/N, MRR: rrt high
while the rail rises: tn to
vss, MTF overpowered} 10240 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10800 -1080 0 0 {name=MWP1 L=2 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10780 -1080 0 0 {name=l83 lab=vbp}
N 10820 -1080 10820 -1200 {lab=vdd}
N 10820 -1050 10820 -970 {lab=wd1}
C {lab_pin.sym} 10820 -1010 0 0 {name=l84 lab=wd1}
C {sky130_fd_pr/pfet_01v8.sym} 10800 -940 0 0 {name=MWE1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10780 -940 0 0 {name=l85 lab=rld}
N 10820 -940 10900 -940 {lab=vdd}
C {lab_pin.sym} 10900 -940 0 1 {name=l86 lab=vdd}
N 10820 -910 10820 -30 {lab=wlo}
C {lab_pin.sym} 10820 -480 0 1 {name=l87 lab=wlo}
C {sky130_fd_pr/nfet_01v8.sym} 10800 0 0 0 {name=MWN1 L=8 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10780 0 0 0 {name=l88 lab=qd}
N 10820 0 10820 200 {lab=vss}
T {MWP1: 3 fingers of MQT's own 8/2 (3/8 of the tail)
against MWN1 (3.4/8 on qd: 0.85 of MQ1's current, beside
MQ3 4/8): wlo high while MQ1 carries less than 0.88 of
half the tail, i.e. vcm more than ~9 mV (~1.3%) below vm
(follower slewing up). Same fingers as MQT: 2 um ones ran
7% strong and held wlo high with vcm settled (failure
note). ~2.2 uA while armed; MWE1 (gate rld) cuts it
once released} 10860 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11300 -1080 0 0 {name=MWP2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11280 -1080 0 0 {name=l89 lab=vbp}
N 11320 -1080 11320 -1200 {lab=vdd}
N 11320 -1050 11320 -970 {lab=wd2}
C {lab_pin.sym} 11320 -1010 0 0 {name=l90 lab=wd2}
C {sky130_fd_pr/pfet_01v8.sym} 11300 -940 0 0 {name=MWE2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11280 -940 0 0 {name=l91 lab=rld}
N 11320 -940 11400 -940 {lab=vdd}
C {lab_pin.sym} 11400 -940 0 1 {name=l92 lab=vdd}
N 11320 -910 11320 -30 {lab=whi}
N 11320 -480 11560 -480 {lab=whi}
C {lab_wire.sym} 11400 -480 0 0 {name=l93 lab=whi}
C {sky130_fd_pr/nfet_01v8.sym} 11300 0 0 0 {name=MWN2 L=8 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11280 0 0 0 {name=l94 lab=qd}
N 11320 0 11320 200 {lab=vss}
T {MWP2 (4 fingers: 1/2 of
the tail) against MWN2: whi
low while MQ1 carries more
than 1.18 of half the tail
(vcm ~12 mV above vm: the
rail fell)} 11340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11500 -760 0 1 {name=MWCH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11520 -760 0 1 {name=l95 lab=ena}
N 11480 -760 11480 -1200 {lab=vdd}
N 11480 -730 11480 -480 {lab=whi}
C {sky130_fd_pr/pfet_01v8.sym} 11580 -760 0 1 {name=MWCR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11600 -760 0 1 {name=l96 lab=rlb}
N 11560 -760 11560 -1200 {lab=vdd}
N 11560 -730 11560 -480 {lab=whi}
T {MWCH/MWCR hold whi at vdd
when its comparison is off (en
low; released: rlb low), so
MWI never idles mid-rail} 11340 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10900 0 0 0 {name=MWCW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10880 0 0 0 {name=l108 lab=rld}
N 10920 0 10920 200 {lab=vss}
N 10920 -30 10920 -200 {lab=wlo}
C {lab_pin.sym} 10920 -200 0 1 {name=l109 lab=wlo}
T {MWCW/MWCX: wlo at vss
once released or with en
low (MTW1 on, no floating
gate)} 10940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11100 0 0 0 {name=MWCX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11080 0 0 0 {name=l97 lab=enb}
N 11120 0 11120 200 {lab=vss}
N 11120 -30 11120 -200 {lab=wlo}
C {lab_pin.sym} 11120 -200 0 1 {name=l98 lab=wlo}
C {sky130_fd_pr/pfet_01v8.sym} 11700 -600 0 0 {name=MWIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 11700 -350 0 0 {name=MWIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 11720 -600 11720 -1000 {lab=vdd}
C {lab_pin.sym} 11720 -1000 0 1 {name=l99 lab=vdd}
N 11720 -350 11720 200 {lab=vss}
N 11680 -600 11680 -350 {lab=whi}
N 11620 -480 11680 -480 {lab=whi}
C {lab_pin.sym} 11620 -480 0 0 {name=l100 lab=whi}
N 11720 -570 11720 -380 {lab=whb}
N 11720 -480 11900 -480 {lab=whb}
C {lab_pin.sym} 11900 -480 0 1 {name=l101 lab=whb}
T {MWIP/N: whb high
while vcm is above
its window} 11740 -820 0 0 0.2 0.2 {}
T {The window pauses the timer: MTW1 (wlo) and MTW2 (whb)
between the timer mirror MTI and MTC (release timer, left)
stop its current while vcm is out of its window (in the sink's
path they stepped ib 5% for 5 ns), so tn only climbs while the
follower is balanced. The window never sinks tn itself: a
sink on tn gated by the release chain gave the operating
point a mid-rail equilibrium (failure note); with only
sources on tn the released state is the only DC state} 11940 -400 0 0 0.2 0.2 {}
