* bias_core_op: operating point of the constant-gm core (schematic, xschem netlist)
* Prints the replica current I(P1), gm of the 1x replica P1, the degeneration resistance R
* (a bench-side copy of the cell's 4 x res_high_po W=1 string, forced with 1 uA), gm*R, the
* start-up leg's current once running (ammeter between su_leg and su_core, as the product
* joins them), the leg's sensing branches once running (release copy PMS, off-detector PQ,
* inverter PI, pull-up PU; their sum, also in ppm of I(P1); PU and PMS apart, and x), the
* cell's supply current, pg and pc, and the line sensitivity of I(P1) from 1.62 to 1.98 V.
* en is held high from the supply through 1 kohm.
* Corner-free: `signoff sim benches/blocks.toml bias_core_op --corner C --schematic` (any corner;
* --at vdd=... for a crossing); signoff supplies models, temperature, supply and cells.

vsup vdd 0 {vdd}
rsup vdd va 1
xbias va 0 pg pc su_leg su_core en bias_core
* en high: from the supply through 1 kohm, as a CMOS driver on the same rail
ren va en 1k
vleg su_leg su_core 0
* trim_array's load on pg and pc is gates only; none is needed for the DC point

* replica resistor: same string as in the cell, its own body at vss, 1 uA forced
xr1 rr0 rr1 0 sky130_fd_pr__res_high_po W=1 L=225 mult=1 m=1
xr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1 L=225 mult=1 m=1
xr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1 L=225 mult=1 m=1
xr4 rr3 0 0 sky130_fd_pr__res_high_po W=1 L=225 mult=1 m=1
ir 0 rr0 1u

.control
set num_threads=1
save all @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xbias.xpq.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xpms.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpi.msky130_fd_pr__pfet_01v8[id] @m.xbias.xpu.msky130_fd_pr__pfet_01v8[id]
op
let ip1_ua = @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gm_us = @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let r_kohm = v(rr0)/1e-6/1e3
let gm_r = gm_us*r_kohm*1e-3
let leg_na = i(vleg)*1e9
let sense_na = (abs(@m.xbias.xpq.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xpms.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xpi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xpu.msky130_fd_pr__pfet_01v8[id]))*1e9
let pu_na = abs(@m.xbias.xpu.msky130_fd_pr__pfet_01v8[id])*1e9
let pms_na = abs(@m.xbias.xpms.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let sense_ppm = sense_na*1e-3/ip1_ua*1e6
let leg_ppm = i(vleg)/(ip1_ua*1e-6)*1e6
let idd_ua = -i(vsup)*1e6
let vpg = v(pg)
let vpc = v(pc)
let vsucore = v(su_core)
let vx = v(xbias.x)
print ip1_ua gm_us r_kohm gm_r leg_na leg_ppm sense_na sense_ppm idd_ua vpg vpc vsucore pu_na pms_na vx
* line sensitivity at this corner's process and temperature
dc vsup 1.62 1.98 0.36
let ip1_dc = @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
let line_pct = (ip1_dc[1]/ip1_dc[0]-1)*100
print line_pct
.endc
.end
