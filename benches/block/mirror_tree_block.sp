* mirror_tree_block: the mirror tree alone, ib = 3.1 uA, its lines loaded as in the filter
* ib (3.1 uA, the nominal trim code) is sourced into the input diode by an ideal source, as
* trim_array's cascode does. Every output line carries what the filter puts on it: two OTAs
* (build/xschem/ota.spice), each wired as the filter's second integrator at DC (a follower:
* ap = an = vcm, bp = op, bn = on), with its CMFB (build/xschem/cmfb.spice) closing the CM
* loop on cmc, so vbp feeds 2 x (tails + top sources) + 2 x CMFB tails, vbpc, vbn and vbnc the
* cascodes and sinks, and vcm both CMFBs' reference gates. OTA1's and CMFB1's tree-fed devices
* are read by their own drain currents (they are the deck's cells, not the extracted block, so
* their names hold), as ratios to ib:
*   tail_ratio  = I(OTA MTP, gate vbp) / (2 ib)      vbp: MP2 -> the tails (2 Iu)
*   top_ratio   = I(OTA MPTP, gate vbp) / ib         vbp: MP2 -> the top sources (Iu)
*   cmfb_ratio  = I(CMFB MTA, gate vbp) / (ib/2)     vbp: MP2 -> the CMFB tails (Iu/2)
*   sink_ratio  = I(OTA MSFP, gate vbn) / ib         MS0 -> MS2 -> MP2 -> MP3 -> MS3 (vbn) -> the
*                 sinks: every ratio of the tree's vbn chain
*   ratio_err_max_pct = the largest |ratio - 1| of the four, in percent
* and vcm, the ib node and the tree's supply current (ib excluded).
* Run by signoff on the cell's extraction (signoff/mirror_tree.toml) or its schematic
* (--schematic); signoff supplies the models, corner and the mirror_tree subcircuit.
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.param ibn=3.1u

vsup vdd 0 {vdd}
vtree vdd vt 0
xdut vt 0 ib vbp vbpc vbn vbnc vcm en mirror_tree
* en high, from a driver on the rail through 1 kohm as in the filter
ren vdd en 1k
iib vdd ib {ibn}

* loads: two OTAs as followers of vcm, each with its CMFB
ein vin 0 vcm 0 1
xota1 vdd 0 vin op1 vin on1 op1 on1 vbp vbpc vbn vbnc cmc1 ota
xcm1  vdd 0 op1 on1 vcm vcm vbp cmc1 cmfb
xota2 vdd 0 vin op2 vin on2 op2 on2 vbp vbpc vbn vbnc cmc2 ota
xcm2  vdd 0 op2 on2 vcm vcm vbp cmc2 cmfb

.control
set num_threads=1
op
let ibv = @iib[dc]
let tail_ratio = @m.xota1.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] / (2*ibv)
let top_ratio = @m.xota1.xmptp.msky130_fd_pr__pfet_01v8_lvt[id] / ibv
let cmfb_ratio = @m.xcm1.xmta.msky130_fd_pr__pfet_01v8_lvt[id] / (ibv/2)
let sink_ratio = @m.xota1.xmsfp.msky130_fd_pr__nfet_01v8[id] / ibv
let e1 = abs(tail_ratio - 1)
let e2 = abs(top_ratio - 1)
let e3 = abs(cmfb_ratio - 1)
let e4 = abs(sink_ratio - 1)
let ev = vector(4)
let ev[0] = e1
let ev[1] = e2
let ev[2] = e3
let ev[3] = e4
let ratio_err_max_pct = 100 * vecmax(ev)
let vcm_v = v(vcm)
let vib_v = v(ib)
let itree_ua = i(vtree) * 1e6
let vsp_v = v(xota1.sp)
let vfp_v = v(xota1.fp)
let vop_v = v(op1)
print tail_ratio top_ratio cmfb_ratio sink_ratio ratio_err_max_pct
print vcm_v vib_v itree_ua vsp_v vfp_v vop_v
.endc
.end
