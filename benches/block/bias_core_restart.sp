* bias_core_restart: the core restarts from every state, after supply dips and after en rises
* The block alone at full supply, en driven from the supply node through 1 kohm (a CMOS driver
* on the same rail, so a high en dips with the rail). su_leg is joined to su_core through an
* ammeter. pg carries 51 trim-unit gates as trim_array puts on it (kit devices, W=3.245 L=5):
* 32 at the pg diode's Vsd (gate on pg, drain held at v(pg) by a unity VCVS), whose summed
* current is the bias current at code 12, and 19 with drain on source (gate load only).
* Reference: the operating point's bias current iref. Each run's time to start is the last
* time the bias current is outside +-1 % of iref, counted from the run's release (the whole
* run if it ends outside).
*   1. Grid of initial states (startup_slow_state): .ic holds x, xb, pp, ng, su_core, ym at
*      every combination of x, xb in {0, vdd/2, vdd}, pp in {vdd, vdd-0.4, vdd-0.8}, ng in
*      {0, 0.3, 0.6}, su_core in {0, 0.5, 1.0}, ym in {0, 0.5} (486 states) during the
*      operating point, then releases them at t = 0; 20 us each.
*   2. Supply dips from {vdd} to 1.2, 0.9, 0.6, 0.3 and 0 V for 2 and 20 us (1 us edges),
*      from the running state; time from the rail back at {vdd} (dip_t 5 us; parameters dvm, mV,
*      and dwu, us).
*   3. en low for 40 us (100 ns edges), from the running state; time from en rising.
* Prints grid_states, grid_slow (states that take more than 5 us), grid_worst_us, one figure
* a dip (dip_<level in mV>mv_<width>us, e.g. dip_300mv_20us, in us), dip_worst_us and en_rise_us; and one
* line a state ("state x xb pp ng su_core ym: t us").
* Corner-free: `signoff sim signoff/bias_core.toml bias_restart --corner C [--schematic]`
* (extraction by default; the .ic nodes are labelled in the layout); 5-10 min a corner on the
* extraction, 2 min on the schematic.

.param ix=0 ixb=0 dpp=0 ing=0 isu=0 iym=0
.param dt=1 dvm=0 dwu=2 ent=1 ent2=2
vsup vdd 0 dc {vdd} pwl(0 {vdd} {dt} {vdd} {dt+1u} {dvm*1e-3} {dt+1u+dwu*1e-6} {dvm*1e-3} {dt+2u+dwu*1e-6} {vdd})
rsup vdd va 1
venw enw 0 pwl(0 1 {ent} 1 {ent+100n} 0 {ent2} 0 {ent2+100n} 1)
ben den 0 v = v(va)*v(enw)
ren den en 1k
xdut va 0 pg pc su_leg su_core en bias_core
vleg su_leg su_core 0

* pg's load: 32 measured trim-unit copies at the pg diode's Vsd, 19 more as gate load only
xmon dmon pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
emon dm0 0 pg 0 1
vmon dm0 dmon 0
xld va pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=19 m=19

.ic v(xdut.x)={ix} v(xdut.xb)={ixb} v(xdut.pp)={vdd-dpp} v(xdut.ng)={ing} v(su_core)={isu} v(xdut.ym)={iym}
.option method=gear

.control
set num_threads=1
* the running state: its bias current and node voltages (the dips and en runs start there)
save vmon#branch v(vdd) v(xdut.x) v(xdut.xb) v(xdut.pp) v(xdut.ng) v(su_core) v(xdut.ym)
op
let iref = -i(vmon)
set irefv = "$&iref"
let ox = v(xdut.x)
let oxb = v(xdut.xb)
let odpp = v(vdd) - v(xdut.pp)
let ong = v(xdut.ng)
let osu = v(su_core)
let oym = v(xdut.ym)
set ox = "$&ox"
set oxb = "$&oxb"
set odpp = "$&odpp"
set ong = "$&ong"
set osu = "$&osu"
set oym = "$&oym"
let v2 = v(vdd)/2
let vd = v(vdd)
set v2 = "$&v2"
set vd = "$&vd"
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"
echo "running state: x $ox xb $oxb vdd-pp $odpp ng $ong su_core $osu ym $oym"
destroy all
save vmon#branch

* 1. the grid
let nst = 0
let nslow = 0
let worst = 0
set nst = 0
set nslow = 0
set worst = 0
foreach vx 0 $v2 $vd
 foreach vxb 0 $v2 $vd
  foreach vpp 0 0.4 0.8
   foreach vng 0 0.3 0.6
    foreach vsu 0 0.5 1.0
     foreach vym 0 0.5
      alterparam ix=$vx
      alterparam ixb=$vxb
      alterparam dpp=$vpp
      alterparam ing=$vng
      alterparam isu=$vsu
      alterparam iym=$vym
      reset
      tran 50n 20u
      let ic = -i(vmon)
      let bad = abs(ic - $irefv) gt 0.01*$irefv
      let st = vecmax(time*bad)*1e6
      if bad[length(bad)-1]
        let st = 20
      end
      echo "state $vx $vxb $vpp $vng $vsu $vym: $&st us"
      let nst = $nst + 1
      let nslow = $nslow + (st gt 5)
      let worst = $worst*($worst ge st) + st*(st gt $worst)
      set nst = "$&nst"
      set nslow = "$&nslow"
      set worst = "$&worst"
      destroy all
     end
    end
   end
  end
 end
end
echo "grid_states = $nst"
echo "grid_slow = $nslow"
echo "grid_worst_us = $worst"

* 2. supply dips from the running state
alterparam ix=$ox
alterparam ixb=$oxb
alterparam dpp=$odpp
alterparam ing=$ong
alterparam isu=$osu
alterparam iym=$oym
set dworst = 0
foreach w 2 20
 foreach lv 1200 900 600 300 0
  alterparam dt=5u
  alterparam dvm=$lv
  alterparam dwu=$w
  reset
  let tstop = ($w + 37)*1e-6
  tran 20n $&tstop
  let ic = -i(vmon)
  let bad = abs(ic - $irefv) gt 0.01*$irefv
  let st = (vecmax(time*bad) - 7e-6 - $w*1e-6)*1e6
  let st = st*(st gt 0)
  if bad[length(bad)-1]
    let st = 30
  end
  echo "dip_{$lv}mv_{$w}us = $&st"
  let dworst = $dworst*($dworst ge st) + st*(st gt $dworst)
  set dworst = "$&dworst"
  destroy all
 end
end
echo "dip_worst_us = $dworst"

* 3. en low for 40 us
alterparam dt=1
alterparam ent=5u
alterparam ent2=45u
reset
tran 20n 75u
let ic = -i(vmon)
let bad = abs(ic - $irefv) gt 0.01*$irefv
let st = (vecmax(time*bad) - 45.1e-6)*1e6
if bad[length(bad)-1]
  let st = 30
end
echo "en_rise_us = $&st"
.endc
.end
