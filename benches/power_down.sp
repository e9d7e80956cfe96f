* Redbiq power-down bench: supply and input-pin currents with en low
* The product top from its operating point with en high; en falls at 2 us and stays low. The
* source is not the vcm pin: its CM holds at cm_frac times the supply (0: vss, 0.5: mid-rail,
* 1: the supply), each side through its 1 kohm. Means over 50-60 us, when every clamp has
* pulled its node down and the core's nodes have decayed:
*   idd_pd_ua   the supply current
*   iinp_ua iinn_ua   each input pin's current, from the source into the pin
*   iin_pd_ua   the larger of the two magnitudes
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0 in_f=100k cload=1p range=0
.param en0=1 en_t=2u en_t2=1 dip_t=1 dip_v=0 dip_w=1u cm_frac=0.5
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
bcms cms 0 v = {cm_frac} * v(vsup)
.options method=gear
.control
tran 50n 60u
meas tran idd_avg avg i(vsup) from=50u to=60u
meas tran ip_avg avg i(vsp) from=50u to=60u
meas tran in_avg avg i(vsn) from=50u to=60u
let idd_pd_ua = -idd_avg*1e6
let iinp_ua = -ip_avg*1e6
let iinn_ua = -in_avg*1e6
let iin_pd_ua = (abs(iinp_ua) + abs(iinn_ua) + abs(abs(iinp_ua) - abs(iinn_ua))) / 2
print idd_pd_ua iinp_ua iinn_ua iin_pd_ua
.endc
.end
