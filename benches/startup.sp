* Redbiq startup bench (design review R1, review of the first cut F1): settling after a 10 us
* supply ramp. redbiq_core with an ammeter between ib_out and ib_in (the trimmed bias current)
* and one between su_out and su_in (the start-up leg); the CMFB pairs are joined. Run 1 ramps
* the supply from 0 V in 10 us with uic (nothing assumed running); run 2, of the same sample,
* starts on, from the operating point at full supply. Each run writes ib and ileg
* (startup_*.dat) and vcm with both integrators' output CM (startup_*_cm.dat: cm1 of n1p/n1n
* inside redbiq_core, cm2 of outp/outn). The post script prints settle_us: the latest of the
* four times after the ramp at which each leaves +-1% of its running value for good, or the
* whole run length if a final value is off by more than 1%, the leg still conducts, or the
* running value is not live; and each one's own time (settle_ib_us ... settle_cm2_us).
.param on=0
.param code=12 sup_ac=0 sup_v0={on*vdd} sup_tr=10u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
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
tran 20n 40u uic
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
