* Redbiq overload bench (design review L5): input overload and recovery, nominal code
* A 50 mVpp differential 100 kHz tone runs throughout (the fixture's source, 12.5 mV per side).
* Two overloads are added to it, each side's extra EMF entered as a Norton current into the
* input node, so each side still sees the fixture's 1 kohm source (e = i * 1 kohm):
*   burst: 3 periods of 100 kHz at 4x full scale, 800 mVpp differential (+-200 mV per side),
*          5-35 us, starting and ending at a zero crossing;
*   step:  1 V differential (+-0.5 V per side), 10 ns edges, 60-70 us.
* The deck runs three times: with the overloads (ovl = 1), with them at a tenth (ovl = 0.1,
* inside full scale: the filter's own linear recovery, scaled back up) and without them
* (ovl = 0, the undisturbed course), each linearised to 10 ns. Error = disturbed minus
* undisturbed, for the differential output vod, the output CM cm2 = (outp + outn)/2,
* integrator 1's output CM cm1 = (n1p + n1n)/2, and the vcm pin. Recovery after an overload
* ends = the last time at which |error| of vod, cm1 or cm2 exceeds 1% of full scale (2 mV of
* 200 mVpp), counted from its end (35 us; 70.01 us); a figure equal to the window (25 us;
* 39.99 us) means not recovered inside it. Prints, per overload (burst, step):
*   rec_*_us      the latest of the three
*   rec_*_vod_us  vod alone;  rec_*_cm_us  the later of cm1 and cm2
*   rec_*_lin_us  vod of the linear run, times 10: what the filter takes when linear
*   cmx_*_mv      largest |error| of cm1 or cm2 from the overload's start to the window's end
*   vcmx_*_mv     the same of the vcm pin
*   vodpk_*_mv    largest |vod| during the overload
* and err_end_uv, the largest |error| of vod, cm1 and cm2 over the last 5 us (what sticks).
.param code=12 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0.0125 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.param ovl=1
.param ob_amp=0.2 ob_f=100k ob_t0=5u ob_n=3 os_v=0.5 os_t0=60u os_t1=70u os_tr=10n
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc 0
* burst: a sine from ob_t0 and its negative from ob_t0 + ob_n periods cancel after the burst
iobp 0 inp sin(0 {ovl*ob_amp/1000} {ob_f} {ob_t0})
iobp2 0 inp sin(0 {-ovl*ob_amp/1000} {ob_f} {ob_t0+ob_n/ob_f})
iobn 0 inn sin(0 {-ovl*ob_amp/1000} {ob_f} {ob_t0})
iobn2 0 inn sin(0 {ovl*ob_amp/1000} {ob_f} {ob_t0+ob_n/ob_f})
* step
iosp 0 inp pwl(0 0 {os_t0} 0 {os_t0+os_tr} {ovl*os_v/1000} {os_t1} {ovl*os_v/1000} {os_t1+os_tr} 0)
iosn 0 inn pwl(0 0 {os_t0} 0 {os_t0+os_tr} {-ovl*os_v/1000} {os_t1} {-ovl*os_v/1000} {os_t1+os_tr} 0)
.csparam tb0={ob_t0}
.csparam tb1={ob_t0+ob_n/ob_f}
.csparam ts0={os_t0}
.csparam ts1={os_t1+os_tr}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
save outp outn vcm xdut.xcore.n1p xdut.xcore.n1n
* disturbed run
tran 10n 110u 0 10n
let vod = v(outp)-v(outn)
let cm2 = (v(outp)+v(outn))/2
let cm1 = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2
let vcm = v(vcm)
linearize vod cm1 cm2 vcm
set pdist = $curplot
wrdata overload_dist.dat vod cm1 cm2 vcm
* linear run: the same events at a tenth (80 mVpp burst, 100 mV step: inside full scale)
alterparam ovl=0.1
reset
tran 10n 110u 0 10n
let vod = v(outp)-v(outn)
linearize vod
set plin = $curplot
* undisturbed run: the same circuit and sample, overloads off
alterparam ovl=0
reset
tran 10n 110u 0 10n
let vod = v(outp)-v(outn)
let cm2 = (v(outp)+v(outn))/2
let cm1 = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2
let vcm = v(vcm)
linearize vod cm1 cm2 vcm
wrdata overload_ref.dat vod cm1 cm2 vcm
let evod = abs({$pdist}.vod - vod)
let ecm1 = abs({$pdist}.cm1 - cm1)
let ecm2 = abs({$pdist}.cm2 - cm2)
let evcm = abs({$pdist}.vcm - vcm)
let elin = 10 * abs({$plin}.vod - vod)
let thr = 2m
let ovod = evod gt thr
let ocm = (ecm1 gt thr) + (ecm2 gt thr) gt 0
let oany = ovod + ocm gt 0
* burst: window from its end to the step's start
let wb = (time gt tb1) * (time lt ts0)
let t_b = vecmax(time * oany * wb)
let t_bv = vecmax(time * ovod * wb)
let t_bc = vecmax(time * ocm * wb)
let rec_burst_us = (t_b gt tb1) * abs(t_b - tb1) * 1e6
let rec_burst_vod_us = (t_bv gt tb1) * abs(t_bv - tb1) * 1e6
let rec_burst_cm_us = (t_bc gt tb1) * abs(t_bc - tb1) * 1e6
let t_bl = vecmax(time * (elin gt thr) * wb)
let rec_burst_lin_us = (t_bl gt tb1) * abs(t_bl - tb1) * 1e6
let ib = (time ge tb0) * (time lt ts0)
let x1 = vecmax(ecm1 * ib)
let x2 = vecmax(ecm2 * ib)
let cmx_burst_mv = 1e3 * ((x1 gt x2) * x1 + (x2 ge x1) * x2)
let vcmx_burst_mv = 1e3 * vecmax(evcm * ib)
let vodpk_burst_mv = 1e3 * vecmax(abs({$pdist}.vod) * (time ge tb0) * (time le tb1))
* step: window from its release to the end of the run
let ws = time gt ts1
let t_s = vecmax(time * oany * ws)
let t_sv = vecmax(time * ovod * ws)
let t_sc = vecmax(time * ocm * ws)
let rec_step_us = (t_s gt ts1) * abs(t_s - ts1) * 1e6
let rec_step_vod_us = (t_sv gt ts1) * abs(t_sv - ts1) * 1e6
let rec_step_cm_us = (t_sc gt ts1) * abs(t_sc - ts1) * 1e6
let t_sl = vecmax(time * (elin gt thr) * ws)
let rec_step_lin_us = (t_sl gt ts1) * abs(t_sl - ts1) * 1e6
let is = time ge ts0
let x1 = vecmax(ecm1 * is)
let x2 = vecmax(ecm2 * is)
let cmx_step_mv = 1e3 * ((x1 gt x2) * x1 + (x2 ge x1) * x2)
let vcmx_step_mv = 1e3 * vecmax(evcm * is)
let vodpk_step_mv = 1e3 * vecmax(abs({$pdist}.vod) * (time ge ts0) * (time le ts1))
let tail = time ge 105u
let x1 = vecmax(evod * tail)
let x2 = vecmax(ecm1 * tail)
let x3 = vecmax(ecm2 * tail)
let x12 = (x1 gt x2) * x1 + (x2 ge x1) * x2
let err_end_uv = 1e6 * ((x12 gt x3) * x12 + (x3 ge x12) * x3)
print rec_burst_us rec_burst_vod_us rec_burst_cm_us rec_burst_lin_us cmx_burst_mv vcmx_burst_mv vodpk_burst_mv
print rec_step_us rec_step_vod_us rec_step_cm_us rec_step_lin_us cmx_step_mv vcmx_step_mv vodpk_step_mv
print err_end_uv
.endc
.end
