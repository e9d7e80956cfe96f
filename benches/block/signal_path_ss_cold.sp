* signal path block bench, corner ss_cold, schematic: mirror tree, two OTAs, two CMFBs and the four
* MIM capacitors wired as in spice/redbiq_core.spice, ib from an ideal 3.1 uA source (nominal code).
* Prints: idd; f0_khz (-3 dB), q (pole-pair fit over 0.3-3 f0 with one extra real pole), dc_gain_db;
* each CMFB loop's gain crossover and phase margin (probe in the cmK_drv -> cmK_ctl wire);
* psrr_100k_db (1 V ac on the supply source; differential output); vcm and output CM supply gain;
* vn_out_uvrms (.noise of the differential output, 10 kHz - 2 MHz, default solver);
* hd3_dbc (200 mVpp differential at 100 kHz; DFT of the last 4 of 6 periods).
* Run from the project root after `make netlists`, with `set ngbehavior=hsa` in .spiceinit
* (as signoff writes for this kit; without it the nf devices run ~6% off): ngspice -b benches/block/signal_path_ss_cold.sp
.include benches/block/corner_headers/ss_cold.spice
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
op
let idd_ua = -i(vsup)*1e6
let idd_blocks_ua = idd_ua - 3.1
print idd_ua idd_blocks_ua v(ib_in) v(vcm) v(outp) v(outn) v(n1p) v(n1n) v(cm1_drv) v(cm2_drv)
* ---- response
ac dec 40 1k 100meg
let hd = v(outp)-v(outn)
let hm = mag(hd)
meas ac h0 find hm at=1k
let hn = hm/h0
meas ac f3db when hn=0.7071068 fall=1
* pole pair with one extra real pole, fitted over 0.3-3 f3db:
*   H0/H = (1 + a1 s + a2 s^2)(1 + tau s), s in units of 2 pi 1 MHz,
*   Re(H0/H) = b0 - b2 w^2 and Im(H0/H)/w = b1 - b3 w^2 by least squares weighted by |H|^2
*   (the relative error of H), then a1, a2, tau by three fixed-point steps
let g = h0/hd
let w = real(frequency/1e6)
let m = (frequency ge 0.3*f3db) * (frequency le 3*f3db) / (mag(g)*mag(g))
let x = w*w
let yr = real(g)
let yi = imag(g)/w
let n = mean(m)
let sx = mean(m*x)
let sxx = mean(m*x*x)
let sr = mean(m*yr)
let sxr = mean(m*x*yr)
let si = mean(m*yi)
let sxi = mean(m*x*yi)
let den = n*sxx - sx*sx
let b2 = -(n*sxr - sx*sr)/den
let b0 = (sr + b2*sx)/n
let b3 = -(n*sxi - sx*si)/den
let b1 = (si + b3*sx)/n
let tau = b3/b2
let a1 = b1/b0 - tau
let a2 = b2/b0 - a1*tau
let tau = b3/(b0*a2)
let a1 = b1/b0 - tau
let a2 = b2/b0 - a1*tau
let tau = b3/(b0*a2)
let a1 = b1/b0 - tau
let a2 = b2/b0 - a1*tau
let f0_khz = f3db/1e3
let fpole_khz = 1e3/sqrt(a2)
let q = sqrt(a2)/a1
let fextra_mhz = 1/tau
let dc_gain_db = db(h0)
print f0_khz q dc_gain_db fpole_khz fextra_mhz
alter vsp acmag=0
alter vsn acmag=0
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
let pm1_deg = 180 + ph1
let ugf1_khz = ugf1/1e3
print t1dc ugf1_khz pm1_deg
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
let pm2_deg = 180 + ph2
let ugf2_khz = ugf2/1e3
print t2dc ugf2_khz pm2_deg
alter ipr2 acmag=0
* ---- supply rejection at 100 kHz
alter vsup acmag=1
ac dec 10 10k 1meg
let hps = mag(v(outp)-v(outn))
meas ac adiff find hps at=100k
let psrr_100k_db = -db(adiff)
let hcm = mag(0.5*(v(outp)+v(outn)))
meas ac out_cm_supply_gain find hcm at=100k
let hvcm = mag(v(vcm))
meas ac vcm_supply_gain find hvcm at=100k
print psrr_100k_db out_cm_supply_gain vcm_supply_gain
alter vsup acmag=0
* ---- noise, default solver
noise v(outp,outn) vsp dec 20 10k 2meg
let vn_out_uvrms = onoise_total*1e6
print vn_out_uvrms
* ---- HD3: 6 periods, DFT of the last 4 whole periods (10 ns grid)
save v(outp) v(outn)
tran 10n 60u 20u
linearize v(outp) v(outn)
let vd = v(outp)-v(outn)
let w1 = 2*pi*100e3*time
let c1 = 2*mean(vd*cos(w1))
let s1 = 2*mean(vd*sin(w1))
let c3 = 2*mean(vd*cos(3*w1))
let s3 = 2*mean(vd*sin(3*w1))
let a1 = sqrt(c1*c1 + s1*s1)
let a3 = sqrt(c3*c3 + s3*s3)
let hd3_dbc = db(a3/a1)
print a1 hd3_dbc
.endc
.end
