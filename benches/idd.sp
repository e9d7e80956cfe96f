* Redbiq idd bench: mean supply current, idle, after start-up, nominal code
* The supply ramps from 0 V to {vdd} in 10 us (uic: no operating point is assumed); the
* inputs rest at vcm; the mean is taken over 40-60 us.
.param code=12 sup_ac=0 sup_v0=0 sup_tr=10u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc 0
* gear integration: trapezoidal integration rings on the start-up leg's gate node after a
* uic start (the leg ammeter alternates +-15 nA point to point), which reads as a leg still on
.options method=gear
.control
tran 50n 60u uic
meas tran idd_avg avg i(vsup) from=40u to=60u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
