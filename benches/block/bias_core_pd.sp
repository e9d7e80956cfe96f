* bias_core_pd: the block's own supply current with en low (power-down)
* The block starts running (operating point with en high); en, driven from the supply node
* through 1 kohm as a CMOS driver on the same rail, falls at 5 us (100 ns edge) and stays low.
* The block's supply current is read through the ammeter vblk, from the transient (not an
* operating point: a failed one would leave loops where they happen to be). pg carries the
* 32 trim-unit copies of bias_core_block.sp (supplied apart from the block, so not counted).
* Prints:
*   idd_on_ua   the block's supply current running, at 4 us (uA)
*   idd_pd_na   the block's supply current 95 us after en fell (nA)
*   leg_pd_na   the start-up leg's current then, through the ammeter su_leg -> su_core (nA)
*   pg_pd_v, pc_pd_v, sucore_pd_v, xb_pd_v   the off levels (V)
* Run by signoff on the cell's extraction (signoff/bias_core.toml, row idd_pd) or its
* schematic (--schematic); signoff supplies the models, corner and the bias_core subcircuit.

vsup vdd 0 dc {vdd}
rsup vdd va 1
vblk va vb 0
venw enw 0 pwl(0 1 5u 1 5.1u 0)
ben den 0 v = v(va)*v(enw)
ren den en 1k
xdut vb 0 pg pc su_leg su_core en bias_core
vleg su_leg su_core 0

* pg's load: 32 trim-unit copies at the pg diode's Vsd (off with pg at vdd)
xmon dmon pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
emon dm0 0 pg 0 1
vmon dm0 dmon 0
.option method=gear

.control
set num_threads=1
save vblk#branch vleg#branch v(pg) v(pc) v(su_core) v(xdut.xb)
tran 0.1u 100u
let iblk = i(vblk)
let ileg = i(vleg)*1e9
meas tran idd_on find iblk at=4u
meas tran idd_pd find iblk at=100u
meas tran leg_pd_na find ileg at=100u
meas tran pg_pd_v find v(pg) at=100u
meas tran pc_pd_v find v(pc) at=100u
meas tran sucore_pd_v find v(su_core) at=100u
meas tran xb_pd_v find v(xdut.xb) at=100u
let idd_on_ua = idd_on*1e6
let idd_pd_na = idd_pd*1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
