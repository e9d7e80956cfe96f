* Redbiq ac bench: differential low-pass response at the nominal code
* Prints idd_op_ua (supply current at the operating point, the bias's health), then the post
* script prints dc_gain_db, f0_khz (-3 dB) and q (pole Q from a fit over 0.3-3 f0, review L1).
* cm_err (0 here) offsets the source CM from the vcm pin: make cm-curve sweeps it (review R4, L5).
* Also printed at the operating point (make mc): out_cm_mv, the outputs' CM against the vcm
* pin, and out_offset_mv, the differential output offset (both in mV).
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=1 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u cm_err=0
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc {cm_err}
.control
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
let out_cm_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm))
let out_offset_mv = 1e3*(v(outp)-v(outn))
print out_cm_mv
print out_offset_mv
ac dec 40 1k 100Meg
let h = v(outp)-v(outn)
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata ac.dat hre him
.endc
.end
