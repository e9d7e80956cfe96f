* Redbiq hd3 bench: 200 mVpp differential 100 kHz input, nominal code
* Each side of the source swings +-50 mV about the vcm pin. The run starts from the operating
* point, settles for two periods, and the post script takes the DFT of the last four whole
* periods of the differential output: hd3_dbc (and hd2_dbc).
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0.05 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc 0
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
tran 20n 60u 0 20n
let vod = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.dat vod
.endc
.end
