* bias_core_block: the bias core alone, started from zero by a supply ramp, its bias current
* The block's start-up leg end su_leg is joined to su_core through a 0 V ammeter (the filter
* joins them by a wire). The supply rises from 0 V to {vdd} in 10 us, every node starting at
* 0 V (uic). pg carries its load in the filter, trim_array's units at code 12: 32 copies of
* the trim unit (pfet_01v8_lvt W=3.245 L=5, kit devices) with gate on pg, source at the
* block's supply and drain held at v(pg) by a unity VCVS (Vsd = Vsg, the pg diode's own), so
* their summed current is the trimmed bias current at code 12 (= I(P1)) with no device probe.
* Prints at the run's end (40 us):
*   ib_ua      the 32-copy current (uA)
*   leg_na     the start-up leg's current through the ammeter (nA)
*   settle_us  last time ib is outside +-1 % of its end value (40 = the whole run; a core that
*              never starts prints 40 and ib_ua ~0)
*   idd_ua     the block's own supply current (copies excluded, uA)
* Run by signoff on the cell's extraction (signoff/bias_core.toml) or its schematic
* (--schematic); signoff supplies the models, corner and the bias_core subcircuit.
* en is held high from the supply through 1 kohm (the block runs); the power-down row is
* bias_core_pd.sp.

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vdd va 1
vblk va vb 0
xdut vb 0 pg pc su_leg su_core en bias_core
* en high: from the supply node through 1 kohm, as a CMOS driver on the same rail
ren va en 1k
vleg su_leg su_core 0

* pg's load: 32 trim-unit copies at the pg diode's Vsd; their current is ib at code 12
xmon dmon pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
emon dm0 0 pg 0 1
vmon dm0 dmon 0
* pc drives cascode gates only: no DC load
.option method=gear

.control
set num_threads=1
save vmon#branch vleg#branch vblk#branch
tran 20n 40u uic
let icore = -i(vmon)*1e6
let ileg = i(vleg)*1e9
let iblk = i(vblk)*1e6
meas tran ib_ua find icore at=40u
meas tran leg_na find ileg at=40u
meas tran idd_ua find iblk at=40u
let settle = 40
if ib_ua gt 0.1
  let hi = ib_ua*1.01
  let lo = ib_ua*0.99
  let t_lo = 0
  let t_hi = 0
  if vecmin(icore) lt lo
    meas tran t_lo when icore=lo cross=last
  end
  if vecmax(icore) gt hi
    meas tran t_hi when icore=hi cross=last
  end
  let settle = 1e6*(t_lo*(t_lo gt t_hi) + t_hi*(t_hi ge t_lo))
end
echo "ib_ua = $&ib_ua"
echo "leg_na = $&leg_na"
echo "settle_us = $&settle"
echo "idd_ua = $&idd_ua"
.endc
.end
