* Redbiq cm_window bench: f0 against the source's CM, nominal code
* Three ac sweeps of the same sample with the source CM at the vcm pin, then 25 mV below and
* 25 mV above it (cm_err, altered between the sweeps with a reset); each writes its response
* (cm_0.dat, cm_lo.dat, cm_hi.dat: frequency hre him) and the post script prints f0 of each and
* the moves of the two offset runs against the centred one (redbiq.post cm_window).
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=1 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u cm_err=0
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc {cm_err}
.control
set wr_singlescale
set wr_vecnames
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
ac dec 40 1k 100Meg
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata cm_0.dat hre him
alterparam cm_err = -0.025
reset
ac dec 40 1k 100Meg
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata cm_lo.dat hre him
alterparam cm_err = 0.025
reset
ac dec 40 1k 100Meg
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata cm_hi.dat hre him
.endc
.end
