* mirror_tree block bench, corner ff_hot, schematic. Ideal ib; no load on the bias lines but
* their wire-load estimates (block operating point). Prints the bias lines, vcm with its ceiling
* and floor replicas, the ib node voltage, the tree supply current (ib excluded) and vcm's gain
* from the supply at 100 kHz (1 V ac on vdd), at trim codes 0, 12 and 31.
* Run from the project root after `make netlists`, with `set ngbehavior=hsa` in .spiceinit
* (as signoff writes for this kit; without it the nf devices run ~6% off): ngspice -b benches/block/mirror_tree_ff_hot.sp
.include benches/block/corner_headers/ff_hot.spice
.include build/xschem/mirror_tree.spice
vdd vdd 0 {vdd} ac 1
vss vss 0 0
iib vdd ib 3.1u
xt vdd vss ib vbp vbpc vbn vbnc vcm mirror_tree
.control
set num_threads=1
* ---- trim code 0
alter iib dc=1.7222u
op
let itree_ua = (-i(vdd) - 1.7222e-6)*1e6
echo "code 0: ib = 1.7222u"
print v(ib) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcm) v(xt.ceil) v(xt.flr) v(xt.y) itree_ua
ac lin 1 100k 100k
let vcm_supply_gain = mag(v(vcm))
print vcm_supply_gain
* ---- trim code 12
alter iib dc=3.1u
op
let itree_ua = (-i(vdd) - 3.1e-6)*1e6
echo "code 12: ib = 3.1u"
print v(ib) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcm) v(xt.ceil) v(xt.flr) v(xt.y) itree_ua
ac lin 1 100k 100k
let vcm_supply_gain = mag(v(vcm))
print vcm_supply_gain
* ---- trim code 31
alter iib dc=5.2815u
op
let itree_ua = (-i(vdd) - 5.2815e-6)*1e6
echo "code 31: ib = 5.2815u"
print v(ib) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcm) v(xt.ceil) v(xt.flr) v(xt.y) itree_ua
ac lin 1 100k 100k
let vcm_supply_gain = mag(v(vcm))
print vcm_supply_gain
.endc
.end
