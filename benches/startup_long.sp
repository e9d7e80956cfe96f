* Redbiq startup bench, 1 ms supply ramp (design review R1's owed run; make startup-long)
* As benches/startup.sp (ib, the leg, vcm and both integrators' output CM), with the supply
* ramping from 0 V to {vdd} in 1 ms (uic), then a run of
* the same sample started on. The post script prints settle_us from the end of the ramp.
.param on=0
.param code=12 sup_ac=0 sup_v0={on*vdd} sup_tr=1m in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq_core.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en cm1 cm1 cm2 cm2 ibo ibi suo sui redbiq_core
vib ibo ibi dc 0
vsu suo sui dc 0
vcms cms vcm dc 0
* gear integration: trapezoidal integration rings on the start-up leg's gate node after a
* uic start (the leg ammeter alternates +-15 nA point to point), which reads as a leg still on
.options method=gear
* saved: the two ammeters, vcm and both integrators' outputs (for their CM)
.save i(vib) i(vsu) v(vcm) v(xdut.n1p) v(xdut.n1n) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 200n 1.1m uic
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_ramp.dat ib ileg
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
wrdata startup_ramp_cm.dat vcm cm1 cm2
alterparam on=1
reset
tran 20n 40u
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_on.dat ib ileg
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
wrdata startup_on_cm.dat vcm cm1 cm2
.endc
.end
