* bias_core_startup: start-up of the constant-gm core (schematic, xschem netlist)
* Runs, each with the start-up leg's current through an ammeter between su_leg and su_core:
*   1. op: the running value of the core current
*   2. supply PWL 0 -> vdd in 10 us, tran with uic from all nodes at 0 V
*   3. supply PWL 0 -> vdd in 1 ms, tran with uic
* (the run held at zero with full supply is bias_core_zerostart.sp)
* Core current: I(P1), read as the current of 32 bench-side copies of the pg diode unit (gate on pg,
* drain held at v(pg) by a unity VCVS), so that no device probe is needed.
* settle_us: last time the core current is outside +-1% of the value at the run's end;
* end_vs_op_pct: that end value against the op's; leg_end_na: the leg's current at the end.
* Corner-free: `signoff sim benches/blocks.toml bias_core_startup --corner C --schematic` (any corner;
* --at vdd=... for a crossing); signoff supplies models, temperature, supply and cells.
.param tramp=10u

vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vdd va 1
xbias va 0 pg pc su_leg su_core en bias_core
* en high: from the supply through 1 kohm, as a CMOS driver on the same rail
ren va en 1k
vleg su_leg su_core 0
* its real load: trim_array at code 12 (51 unit gates, ~830 um2 of gate on pg; cascode gates on pc),
* trim pins through 1 kohm (12 = trim2 and trim3 high), ib's node held at 0.65 V
xtrim va 0 pg pc t0 t1 t2 t3 t4 ib trim_array
vib ib 0 0.65
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 va 1k
rt3 t3 va 1k
rt4 t4 0 1k
* core-current monitor: 32 copies of the pg diode unit at its own Vsd (= I(P1) through the same-L copy)
xmon dmon pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad=0.941 as=0.941 pd=7.07 ps=7.07 nrd=0.089 nrs=0.089 sa=0 sb=0 sd=0 mult=1 m=32
emon dm0 0 pg 0 1
vmon dm0 dmon 0
* gear integration: trapezoidal rings point to point on the leg's gate after start-up
.option method=gear

.control
set num_threads=1
op
let i_op = -i(vmon)*1e6
print i_op
set iop = "$&i_op"

* 2. 10 us supply ramp
alterparam tramp=10u
reset
tran 20n 40u uic
let icore = -i(vmon)*1e6
let ileg = i(vleg)*1e9
meas tran i_end find icore at=40u
meas tran leg_end_na find ileg at=40u
meas tran leg_peak_ua max ileg
let hi = i_end*1.01
let lo = i_end*0.99
let t_lo = 0
let t_hi = 0
if vecmin(icore) lt lo
  meas tran t_lo when icore=lo cross=last
end
if vecmax(icore) gt hi
  meas tran t_hi when icore=hi cross=last
end
let settle_us = 1e6*(t_lo*(t_lo gt t_hi) + t_hi*(t_hi ge t_lo))
let end_vs_op_pct = (i_end/$iop - 1)*100
let leg_ppm = leg_end_na*1e-3/i_end*1e6
echo "ramp 10 us:"
print i_end settle_us end_vs_op_pct leg_end_na leg_ppm
let leg_peak_ua = leg_peak_ua*1e-3
print leg_peak_ua

* 3. 1 ms supply ramp
alterparam tramp=1m
reset
tran 200n 1.1m uic
let icore = -i(vmon)*1e6
let ileg = i(vleg)*1e9
meas tran i_end find icore at=1.1m
meas tran leg_end_na find ileg at=1.1m
let hi = i_end*1.01
let lo = i_end*0.99
let t_lo = 0
let t_hi = 0
if vecmin(icore) lt lo
  meas tran t_lo when icore=lo cross=last
end
if vecmax(icore) gt hi
  meas tran t_hi when icore=hi cross=last
end
let settle_us = 1e6*(t_lo*(t_lo gt t_hi) + t_hi*(t_hi ge t_lo))
let end_vs_op_pct = (i_end/$iop - 1)*100
echo "ramp 1 ms:"
print i_end settle_us end_vs_op_pct leg_end_na

.endc
.end
