* Redbiq AC-coupled source: the inputs' and outputs' CM after power-up
* Design review H3: the source drives each input through 1 kohm and 10 pF, so nothing but
* the tie in pin_tie (tens of Mohm to Gohm) sets the inputs' DC. The source's own CM is 0 V;
* the supply ramps from 0 V in 10 us from the all-zero operating point; 5 ms are run. The
* deck writes ac_coupled.dat (time, vcm, the inputs' CM, the outputs' CM) and prints each
* CM's offset from vcm at 20 us, 100 us, 1 ms and 5 ms (mV): incm_*_mv, outcm_*_mv.
.param code=12 sup_ac=0 sup_v0=0 sup_tr=10u in_ac=0 in_amp=0 in_f=100k cload=1p range=0
.param en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u ccouple=10p
.include spice/redbiq.spice
.include benches/fixture.inc
* the fixture's 1 kohm source resistors end on sp/sn; here they reach the pins through ccouple
xdut vdd 0 inp_c inn_c outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
ccp inp inp_c {ccouple}
ccn inn inn_c {ccouple}
vcms cms 0 dc 0
.options method=gear
.save v(vcm) v(inp_c) v(inn_c) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 1u 5m
let incm = (v(inp_c) + v(inn_c)) / 2 - v(vcm)
let outcm = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata ac_coupled.dat vcm incm outcm
meas tran in20 find incm at=20u
meas tran in100 find incm at=100u
meas tran in1m find incm at=1m
meas tran in5m find incm at=4.999m
meas tran out20 find outcm at=20u
meas tran out100 find outcm at=100u
meas tran out1m find outcm at=1m
meas tran out5m find outcm at=4.999m
let incm_20us_mv = in20*1e3
let incm_100us_mv = in100*1e3
let incm_1ms_mv = in1m*1e3
let incm_5ms_mv = in5m*1e3
let outcm_20us_mv = out20*1e3
let outcm_100us_mv = out100*1e3
let outcm_1ms_mv = out1m*1e3
let outcm_5ms_mv = out5m*1e3
print incm_20us_mv incm_100us_mv incm_1ms_mv incm_5ms_mv outcm_20us_mv outcm_100us_mv outcm_1ms_mv outcm_5ms_mv
.endc
.end
