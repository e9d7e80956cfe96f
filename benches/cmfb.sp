* Redbiq cmfb bench (design review R3): phase margin of each integrator's CM feedback loop
* redbiq_core with Tian's probe broken into each CMFB wire (cmK_drv -> cmK_ctl): a series
* voltage source and a shunt current source. Four AC runs of the same sample: loop 1 with
* voltage then current injection, then loop 2; the probe of the loop not being measured
* has both AC magnitudes at 0, so that loop stays closed. The post script computes the loop
* gain T = (Tv Ti - 1)/(Tv + Ti + 2) and prints pmK_deg and ugfK_khz.
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq_core.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en cmd1 cmc1 cmd2 cmc2 ib ib su su redbiq_core
vcms cms vcm dc 0
vtian1 cmd1 cmc1 dc 0 ac 0
itian1 0 cmc1 dc 0 ac 0
vtian2 cmd2 cmc2 dc 0 ac 0
itian2 0 cmc2 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
* loop 1
alter @vtian1[acmag] = 1
alter @itian1[acmag] = 0
ac dec 40 1k 1G
let drv_re = real(v(cmd1))
let drv_im = imag(v(cmd1))
let ctl_re = real(v(cmc1))
let ctl_im = imag(v(cmc1))
wrdata cmfb1_v.dat drv_re drv_im ctl_re ctl_im
alter @vtian1[acmag] = 0
alter @itian1[acmag] = 1
ac dec 40 1k 1G
let ip_re = real(i(vtian1))
let ip_im = imag(i(vtian1))
wrdata cmfb1_i.dat ip_re ip_im
alter @itian1[acmag] = 0
* loop 2
alter @vtian2[acmag] = 1
alter @itian2[acmag] = 0
ac dec 40 1k 1G
let drv_re = real(v(cmd2))
let drv_im = imag(v(cmd2))
let ctl_re = real(v(cmc2))
let ctl_im = imag(v(cmc2))
wrdata cmfb2_v.dat drv_re drv_im ctl_re ctl_im
alter @vtian2[acmag] = 0
alter @itian2[acmag] = 1
ac dec 40 1k 1G
let ip_re = real(i(vtian2))
let ip_im = imag(i(vtian2))
wrdata cmfb2_i.dat ip_re ip_im
.endc
.end
