* Redbiq startup bench (design review R1): bias settling after a 10 us supply ramp
* redbiq_core with an ammeter between ib_out and ib_in (the trimmed bias current) and one
* between su_out and su_in (the start-up leg); the CMFB pairs are joined. Run 1 ramps the
* supply from 0 V in 10 us with uic (nothing assumed running); run 2, of the same sample,
* starts on, from the operating point at full supply. The post script prints settle_us: the
* last time after the ramp at which ib is outside +-1% of its running value, or the whole run
* length if the final current is off by more than 1%, the leg still conducts, or the
* running value is not a live current.
.param on=0
.param code=12 sup_ac=0 sup_v0={on*vdd} sup_tr=10u in_ac=0 in_amp=0 in_f=100k cload=1p
.include spice/redbiq_core.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 cm1 cm1 cm2 cm2 ibo ibi suo sui redbiq_core
vib ibo ibi dc 0
vsu suo sui dc 0
vcms cms vcm dc 0
* gear integration: trapezoidal integration rings on the start-up leg's gate node after a
* uic start (the leg ammeter alternates +-15 nA point to point), which reads as a leg still on
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 20n 40u uic
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_ramp.dat ib ileg
alterparam on=1
reset
tran 20n 40u
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_on.dat ib ileg
.endc
.end
