* mirror_tree_pd: the mirror tree powered down (en low), its own supply current
* en low through 1 kohm from a driver at vss; ib = 0 (bias_core and trim_array are off with
* en low); vcm held at 0 V as the filter's pin leaf pulls it down while en is low. Taken from
* a transient (an operating point can leave the release latch mid-rail): the tree's supply
* current averaged over the last 5 us of 20 us, in uA (ipd_ua), and vbp, vbn, tn at the end.
* Run by signoff on the cell's extraction (signoff/mirror_tree.toml) or its schematic.
vsup vdd 0 {vdd}
vtree vdd vt 0
xdut vt 0 ib vbp vbpc vbn vbnc vcm en mirror_tree
iib vdd ib 0
ren 0 en 1k
vcmh vcm 0 0
.control
set num_threads=1
tran 50n 20u
meas tran ipd avg i(vtree) from=15u to=20u
let ipd_ua = ipd * 1e6
let vbp_v = v(vbp)[length(time)-1]
let vbn_v = v(vbn)[length(time)-1]
print ipd_ua vbp_v vbn_v
.endc
.end
