* ota block bench: one OTA at the bias of the filter's own chain (the model's parameters)
* Plain deck for any corner: signoff supplies models, temperature, supply {vdd} and the five
* cells (`signoff sim signoff/redbiq.toml ota_block --corner C`); redbiq.model runs it the same
* way with the sign-off header and netlist in front (python3 -m redbiq.model).
*
* The bias chain is the product's (bias_core -> trim_array at the code -> mirror_tree, wired as
* in spice/redbiq_core.spice), and the tree carries the filter's load: the OTA under test (xo1)
* with its CMFB, and a second OTA (xo2) wired as the filter's second integrator at DC (a
* follower of vcm) with its CMFB. xo1's outputs are held at vcm by the sources vop/von, so
* i(vop) is its short-circuit output current; its inputs sit at vcm and carry the test signal.
*
* Figures (gm is that of one input device: i(op) = gm/2 ((ap - bp) - (an - bn)), so in the
* filter C1 s v1 = gm (vin - vout) per differential quantity):
*   gm_us       2 i(op) at 1 kHz for a 1 V differential error (pairs driven +-0.25 V each side)
*   fp_mhz      the excess-phase pole: 1 MHz / tan(-phase of that transconductance at 1 MHz)
*   a0_db       gm / go, go = the output conductance per side (outputs driven +-0.5 V, inputs held)
*   vn_in_nv    input-referred noise density at 10 kHz, 100 kHz and 1 MHz (nV/rtHz), referred to
*               the differential error (ap - bp) - (an - bn); outputs into noiseless 10 kohm
*               loads to vcm (noisy=0), so only the OTA, its CMFB and the bias chain contribute
*   gm_c0_us, gm_c31_us   gm at the trim range's ends
*   id_in_ua, gm_dev_us   operating point of input device MPA (names hold: ota is schematic)
* Written for redbiq.model: ota_noise.dat (input-referred density, 1 kHz - 10 MHz).
.param code=12
vsup vdd 0 {vdd}
* trim pins: bit k of {code} at {vdd} or 0
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
* the product's bias chain (start-up leg joined, trimmed current straight into the tree)
xbias vdd 0 pg pc su su vdd bias_core
xtrim vdd 0 pg pc t0 t1 t2 t3 t4 ib trim_array
xtree vdd 0 ib vbp vbpc vbn vbnc vcm vdd mirror_tree
* the tree's load as in the filter: second OTA a follower of vcm, with its CMFB
ein2 vin2 0 vcm 0 1
xo2 vdd 0 vin2 op2 vin2 on2 op2 on2 vbp vbpc vbn vbnc cmc2 ota
xc2 vdd 0 op2 on2 vcm vcm vbp cmc2 cmfb
* OTA under test: inputs at vcm plus the test sources, outputs held at vcm
eap ap0 0 vcm 0 1
ebp bp0 0 vcm 0 1
ean an0 0 vcm 0 1
ebn bn0 0 vcm 0 1
vap ap ap0 dc 0 ac 0.25
vbp bp bp0 dc 0 ac 0.25 180
van an an0 dc 0 ac 0.25 180
vbn bn bn0 dc 0 ac 0.25
eop opx 0 vcm 0 1
eon onx 0 vcm 0 1
vop op opm dc 0 ac 0
von on onm dc 0 ac 0
* output loads: 1 mohm (a short) for gm and go, 10 kohm for the noise run; noiseless
rlp opm opx 1m noisy=0
rln onm onx 1m noisy=0
xo1 vdd 0 ap bp an bn op on vbp vbpc vbn vbnc cmc1 ota
xc1 vdd 0 op on vcm vcm vbp cmc1 cmfb
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let id_in_ua = @m.xo1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gm_dev_us = @m.xo1.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
print id_in_ua gm_dev_us
let vdd_v = v(vdd)
set vdds = "$&vdd_v"
* transconductance and its excess phase
ac dec 20 1k 100meg
let gmv = 2*i(vop)
let gmm = mag(gmv)
let gph = vp(gmv)
meas ac gm1k find gmm at=1k
meas ac ph1m find gph at=1meg
let gm_us = gm1k*1e6
let fp_mhz = 1/tan(-ph1m)
print gm_us fp_mhz
set gms = "$&gm1k"
* output conductance per side: outputs driven, inputs still
alter vap acmag=0
alter van acmag=0
alter vbp acmag=0
alter vbn acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac dec 20 1k 100meg
let gov = -2*real(i(vop))
meas ac go1k find gov at=1k
let a0_db = db($gms/go1k)
print a0_db
* noise: 10 kohm loads, input vap alone (1 V on ap is a 1 V differential error)
alter vop acmag=0
alter von acmag=0
alter vap acmag=1
alter rlp 10k
alter rln 10k
noise v(op,on) vap dec 20 1k 10meg
setplot previous
let vn_in = inoise_spectrum
wrdata ota_noise.dat vn_in
let vn_in_nv_10k = vn_in[20]*1e9
let vn_in_nv_100k = vn_in[40]*1e9
let vn_in_nv_1m = vn_in[60]*1e9
print vn_in_nv_10k vn_in_nv_100k vn_in_nv_1m
* gm at the trim range's ends (the pins' sources changed in place: no reset, so the
* operating point starts from the last one)
alter rlp 1m
alter rln 1m
alter vap acmag=0.25
alter van acmag=0.25
alter vbp acmag=0.25
alter vbn acmag=0.25
alter vt2 dc=0
alter vt3 dc=0
op
ac lin 1 1k 1k
let gm_c0_us = mag(2*i(vop))*1e6
print gm_c0_us
alter vt0 dc=$vdds
alter vt1 dc=$vdds
alter vt2 dc=$vdds
alter vt3 dc=$vdds
alter vt4 dc=$vdds
op
ac lin 1 1k 1k
let gm_c31_us = mag(2*i(vop))*1e6
print gm_c31_us
.endc
.end
