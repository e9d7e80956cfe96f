* Redbiq rail-noise bench: f0 with CPU-clock noise on the shared rail
* The rail (the trim and en drivers' too) carries a square of rip_vpp at rip_f with 1 ns
* edges, placed inside 1.62-1.98 V about the corner's supply: tt 1.70-1.90 V, ss_cold
* 1.62-1.82 V, ff_hot 1.78-1.98 V. A 100 mVpp differential tone at in_f through the 1 kohm
* sources, CM on the vcm pin; 1 pF ADC load a side. Three runs at the row's code: ac with the
* rail at the square's mean (rn_ac.dat), then two transients of t_run from the operating
* point, with the square (rn_noisy.dat) and with the rail held at its mean (rn_quiet.dat),
* each with the differential output and the trimmed bias current (redbiq_core's ib probe
* pair). The post (redbiq.post rail_noise) reads f0 from the tone's gain (docs/rail_noise.md).
.param code=12 in_ac=1 in_amp=0.025 in_f=1meg cload=1p range=0 en0=1 en_t=1 en_t2=2
.param rip_vpp=0.2 rip_f=48meg rip_tr=1n rip_on=1 t_run=12u
.param rail_lo={min(max(vdd - rip_vpp/2, 1.62), 1.98 - rip_vpp)}
.param rail_mid={rail_lo + rip_vpp/2}
* 50% of the period at each level, edges counted half: the mean is rail_mid
vsup vsup 0 dc {rail_mid} pulse({rail_mid - rip_on*rip_vpp/2} {rail_mid + rip_on*rip_vpp/2}
+ 0 {rip_tr} {rip_tr} {0.5/rip_f - rip_tr} {1/rip_f})
rsup vsup vdd 1
.include spice/redbiq_core.spice
.include benches/fixture_io.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en cm1 cm1 cm2 cm2 ibo ibi su su redbiq_core
vib ibo ibi dc 0
vcms cms vcm dc 0
.csparam t_stop={t_run}
.save v(outp) v(outn) i(vib)
.control
set wr_singlescale
set wr_vecnames
set tstop = "$&t_stop"
ac dec 40 1k 10Meg
let h = v(outp)-v(outn)
let hre = real(h)
let him = imag(h)
wrdata rn_ac.dat hre him
tran 1n $tstop 0 1n
let vod = v(outp)-v(outn)
let ib = i(vib)
wrdata rn_noisy.dat vod ib
alterparam rip_on=0
reset
tran 1n $tstop 0 1n
let vod = v(outp)-v(outn)
let ib = i(vib)
wrdata rn_quiet.dat vod ib
.endc
.end
