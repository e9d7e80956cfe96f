* Redbiq noise bench: differential output noise from 10 kHz to 2 MHz, nominal code
* .noise with the default sparse solver (KLU breaks .noise); the 1 kohm source resistors
* and every device and poly resistor of the macro contribute. Writes noise.dat (density).
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=1 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc 0
.control
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
noise v(outp,outn) vsp dec 40 10k 2Meg
* the output noise density, for the datasheet's plot (docs/plots.py)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot noise2
let vn_out_uvrms = onoise_total*1e6
print vn_out_uvrms
.endc
.end
