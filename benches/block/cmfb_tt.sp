* cmfb block bench, corner tt, schematic: phase margin and gain crossover of both CM loops
* (C1 loop: cmfb on n1p/n1n with 9.7 pF per side; C2 loop: on outp/outn with 3.6 pF MIM + 1 pF ADC
* per side) in the signal path wired as in spice/redbiq_core.spice, at trim codes 0, 12 and 31
* (ib = 3.1 uA x 15/27, x1, x46/27). Probe: series source cmK_drv -> cmK_ctl and shunt current
* into cmK_drv (Tian / Middlebrook double injection); one loop broken at a time.
* Run from the project root after `make netlists`, with `set ngbehavior=hsa` in .spiceinit
* (as signoff writes for this kit; without it the nf devices run ~6% off): ngspice -b benches/block/cmfb_tt.sp
.include benches/block/corner_headers/tt.spice
.include build/xschem/mirror_tree.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
* bench: supply through 1 ohm, ideal ib, source 1 kohm per side with CM at the vcm pin, ADC 1 pF
vsup vdd0 0 {vdd}
rsup vdd0 vdd 1
vgnd vss 0 0
iib vdd ib_in 3.1u
* --- copied from spice/redbiq_core.spice (tree, two integrators), MIM sizes from this bench
xtree vdd vss ib_in vbp vbpc vbn vbnc vcm mirror_tree
xota1 vdd vss inp outp inn outn n1p n1n vbp vbpc vbn vbnc cm1_ctl ota
xcm1  vdd vss n1p n1n vcm vbp cm1_drv cmfb
xota2 vdd vss n1p outp n1n outn outp outn vbp vbpc vbn vbnc cm2_ctl ota
xcm2  vdd vss outp outn vcm vbp cm2_drv cmfb
* C1 = 2 fF/um2 x (69.59+0.15)^2 = 9.73 pF per side; C2 MIM 3.63 pF (+1 pF ADC + node = ~4.9 pF)
xc1p n1p  vss sky130_fd_pr__cap_mim_m3_1 W=69.59 L=69.59 MF=1 m=1
xc1n n1n  vss sky130_fd_pr__cap_mim_m3_1 W=69.59 L=69.59 MF=1 m=1
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 W=42.47 L=42.47 MF=1 m=1
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 W=42.47 L=42.47 MF=1 m=1
* --- CM loop probes (Tian): series source cmK_drv -> cmK_ctl, shunt current into cmK_drv;
* both zero at DC, so the wire cmK_drv -> cmK_ctl is closed for the operating point
vpr1 cm1_ctl cm1_drv dc 0 ac 0
ipr1 0 cm1_drv dc 0 ac 0
vpr2 cm2_ctl cm2_drv dc 0 ac 0
ipr2 0 cm2_drv dc 0 ac 0
vsp sp vcm dc 0 ac 0.5 sin(0 0.05 100k)
vsn sn vcm dc 0 ac 0.5 180 sin(0 -0.05 100k)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
alter vsp acmag=0
alter vsn acmag=0
* ---- trim code 0: ib = 1.7222u
alter iib dc=1.7222u
op
echo "code 0"
print v(vcm) v(outp) v(n1p) v(cm1_drv) v(cm2_drv)
* CM loop 1: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr1 acmag=1
ac dec 20 1k 1g
let vb = v(cm1_ctl)
let va = v(cm1_drv)
set pv = $curplot
alter vpr1 acmag=0
alter ipr1 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr1)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t1dc find tlm at=1k
meas ac ugf1 when tlm=1 fall=1
meas ac ph1 find tlp when tlm=1 fall=1
let pm1_deg_c0 = 180 + ph1
let ugf1_khz_c0 = ugf1/1e3
print t1dc ugf1_khz_c0 pm1_deg_c0
alter ipr1 acmag=0
* CM loop 2: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr2 acmag=1
ac dec 20 1k 1g
let vb = v(cm2_ctl)
let va = v(cm2_drv)
set pv = $curplot
alter vpr2 acmag=0
alter ipr2 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr2)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t2dc find tlm at=1k
meas ac ugf2 when tlm=1 fall=1
meas ac ph2 find tlp when tlm=1 fall=1
let pm2_deg_c0 = 180 + ph2
let ugf2_khz_c0 = ugf2/1e3
print t2dc ugf2_khz_c0 pm2_deg_c0
alter ipr2 acmag=0
* ---- trim code 12: ib = 3.1u
alter iib dc=3.1u
op
echo "code 12"
print v(vcm) v(outp) v(n1p) v(cm1_drv) v(cm2_drv)
* CM loop 1: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr1 acmag=1
ac dec 20 1k 1g
let vb = v(cm1_ctl)
let va = v(cm1_drv)
set pv = $curplot
alter vpr1 acmag=0
alter ipr1 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr1)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t1dc find tlm at=1k
meas ac ugf1 when tlm=1 fall=1
meas ac ph1 find tlp when tlm=1 fall=1
let pm1_deg_c12 = 180 + ph1
let ugf1_khz_c12 = ugf1/1e3
print t1dc ugf1_khz_c12 pm1_deg_c12
alter ipr1 acmag=0
* CM loop 2: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr2 acmag=1
ac dec 20 1k 1g
let vb = v(cm2_ctl)
let va = v(cm2_drv)
set pv = $curplot
alter vpr2 acmag=0
alter ipr2 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr2)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t2dc find tlm at=1k
meas ac ugf2 when tlm=1 fall=1
meas ac ph2 find tlp when tlm=1 fall=1
let pm2_deg_c12 = 180 + ph2
let ugf2_khz_c12 = ugf2/1e3
print t2dc ugf2_khz_c12 pm2_deg_c12
alter ipr2 acmag=0
* ---- trim code 31: ib = 5.2815u
alter iib dc=5.2815u
op
echo "code 31"
print v(vcm) v(outp) v(n1p) v(cm1_drv) v(cm2_drv)
* CM loop 1: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr1 acmag=1
ac dec 20 1k 1g
let vb = v(cm1_ctl)
let va = v(cm1_drv)
set pv = $curplot
alter vpr1 acmag=0
alter ipr1 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr1)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t1dc find tlm at=1k
meas ac ugf1 when tlm=1 fall=1
meas ac ph1 find tlp when tlm=1 fall=1
let pm1_deg_c31 = 180 + ph1
let ugf1_khz_c31 = ugf1/1e3
print t1dc ugf1_khz_c31 pm1_deg_c31
alter ipr1 acmag=0
* CM loop 2: Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vpr2 acmag=1
ac dec 20 1k 1g
let vb = v(cm2_ctl)
let va = v(cm2_drv)
set pv = $curplot
alter vpr2 acmag=0
alter ipr2 acmag=1
ac dec 20 1k 1g
let ip = -i(vpr2)
let tv = -{$pv}.va/{$pv}.vb
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180/pi*cph(tl)
meas ac t2dc find tlm at=1k
meas ac ugf2 when tlm=1 fall=1
meas ac ph2 find tlp when tlm=1 fall=1
let pm2_deg_c31 = 180 + ph2
let ugf2_khz_c31 = ugf2/1e3
print t2dc ugf2_khz_c31 pm2_deg_c31
alter ipr2 acmag=0
.endc
.end
