* bias_core_zerostart: the core held at zero current starts at full supply (schematic)
* Full supply from t = 0; .ic puts every core node at the zero-current state (P side and the
* resistor string at vdd, pc at vdd, NMOS side and the stack top at 0), with the start-up
* sensing node x low and the leg's gate xb high, i.e. the leg initially off; tran with uic.
* Core current: I(P1) through 32 bench-side copies of the pg diode unit (gate on pg, drain held at v(pg)).
* Prints the op value, the value after 20 us, settle_us (last exit from +-1% of the end
* value), and the leg's current (ammeter between su_leg and su_core) at the end.
* Corner-free: `signoff sim benches/blocks.toml bias_core_zerostart --corner C --schematic` (any corner;
* --at vdd=... for a crossing); signoff supplies models, temperature, supply and cells.

vsup vdd 0 {vdd}
rsup vdd va 1
xbias va 0 pg pc su_leg su_core en bias_core
* en high: from the supply through 1 kohm, as a CMOS driver on the same rail
ren va en 1k
vleg su_leg su_core 0
* its real load: trim_array at code 12 (46 unit gates, ~8 pF on pg; cascode gates on pc),
* trim pins through 1 kohm (12 = trim2 and trim3 high), ib's node held at 0.65 V
xtrim va 0 pg pc t0 t1 t2 t3 t4 ib trim_array
vib ib 0 0.65
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 va 1k
rt3 t3 va 1k
rt4 t4 0 1k
xmon dmon pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad=0.941 as=0.941 pd=7.07 ps=7.07 nrd=0.089 nrs=0.089 sa=0 sb=0 sd=0 mult=1 m=32
emon dm0 0 pg 0 1
vmon dm0 dmon 0
.ic v(va)={vdd} v(pg)={vdd} v(xbias.pp)={vdd} v(xbias.nr)={vdd} v(xbias.r1)={vdd} v(xbias.r2)={vdd} v(xbias.r3)={vdd}
+ v(xbias.dk)={vdd} v(pc)={vdd} v(xbias.ng)=0 v(xbias.n1d)=0 v(su_core)=0 v(su_leg)=0
+ v(xbias.x)=0 v(xbias.xb)={vdd} v(dmon)={vdd}
.option method=gear

.control
set num_threads=1
op
let i_op = -i(vmon)*1e6
set iop = "$&i_op"
tran 20n 20u uic
let icore = -i(vmon)*1e6
let ileg = i(vleg)*1e9
let pg_t0 = v(pg)[0]
let sucore_t0 = v(su_core)[0]
meas tran i_end find icore at=20u
meas tran leg_end_na find ileg at=20u
meas tran leg_peak_na max ileg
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
let leg_peak_ua = leg_peak_na*1e-3
echo "i_op = $iop"
print pg_t0 sucore_t0 i_end settle_us end_vs_op_pct leg_end_na leg_peak_ua
.endc
.end
