* Redbiq restart bench: settling after en rises, a supply dip, or a slow supply ramp
* redbiq_core with ammeters in the trimmed bias current (ib_out -> ib_in) and the start-up
* leg (su_out -> su_in), the CMFB pairs joined, as in the startup bench. The event run
* starts from the operating point of its first state and applies whichever events its
* parameters set (benches/fixture.inc): en falling at en_t and rising back at en_t2 (or
* rising at en_t when en0 = 0), a dip of the rail to dip_v from dip_t for dip_w (1 us
* edges), or a supply ramp from ramp_v0 over sup_tr. The event time t_event is the latest
* of those that happen in the run: en's last rising edge, the rail's return from the dip,
* the end of the ramp. The run goes on for run_t after it. A second run of the same sample
* starts and stays on (no event) for run_t, for each signal's running value. The defaults are the
* en_start case: en low from 2 us to 42 us. Each run writes ib and ileg and vcm with both
* integrators' output CM, under the startup bench's file names (startup_ramp*.dat: the
* event run; startup_on*.dat: the running one), and t_event to event.txt; the post
* (redbiq.post startup --event-file event.txt) prints settle_us after t_event.
.param on=0 ramp_v0={vdd}
.param code=12 sup_ac=0 sup_v0={on > 0.5 ? vdd : ramp_v0} sup_tr=1u in_ac=0 in_amp=0 in_f=100k
.param cload=1p range=0 en0=1 en_t=2u en_t2=42u dip_t=1 dip_v=0 dip_w=20u run_t=40u
.include spice/redbiq_core.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en cm1 cm1 cm2 cm2 ibo ibi suo sui redbiq_core
vib ibo ibi dc 0
vsu suo sui dc 0
vcms cms vcm dc 0
* events: en's last rising edge (start of its 100 ns edge), the rail back (end of the dip's
* rising edge), the ramp's end; an event at 1 s or later is "never"
.param t_en={en0 > 0.5 ? en_t2 : en_t}
.param t_dip={dip_t + 2u + dip_w}
.param t_ramp={ramp_v0 < vdd ? sup_tr : 0}
.csparam t_event={max(t_ramp, max(t_en < 1 ? t_en : 0, dip_t < 1 ? t_dip : 0))}
.csparam t_stop={max(t_ramp, max(t_en < 1 ? t_en : 0, dip_t < 1 ? t_dip : 0)) + run_t}
* the longest step: 20 ns, 200 ns under a ramp longer than 100 us (the run's last run_t, where
* settling is read, is still resolved to 200 ns against 20 us)
.csparam t_max={t_ramp > 100u ? 200n : 20n}
.csparam t_on={run_t}
.options method=gear
.save i(vib) i(vsu) v(vcm) v(xdut.n1p) v(xdut.n1n) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
echo "$&t_event" > event.txt
set tstop = "$&t_stop"
set tmax = "$&t_max"
set ton = "$&t_on"
tran 20n $tstop 0 $tmax
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_ramp.dat ib ileg
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
wrdata startup_ramp_cm.dat vcm cm1 cm2
alterparam on=1
alterparam en0=1
alterparam en_t=1
alterparam en_t2=2
alterparam dip_t=1
reset
tran 20n $ton
let ib = i(vib)
let ileg = i(vsu)
wrdata startup_on.dat ib ileg
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
wrdata startup_on_cm.dat vcm cm1 cm2
.endc
.end
