* mirror_tree + ota saturation margins at the top trim code (ib = 3.1 uA x 46/27 = 5.28 uA),
* ff at 1.62 V (the ff_hot header with vdd overridden), at -40 C and 85 C. Block bench, schematic.
* Prints |Vds| - |Vdsat| in mV for every OTA device and the smallest, in three states: quiescent;
* +-50 mV on each output (200 mVpp differential); that swing with the input CM 25 mV above vcm
* (the source CM tolerance). The OTA runs as an integrator in unity feedback (the second
* integrator's connection) with its CMFB closing the CM loop and 5 pF per output.
* Run from the project root after `make netlists`, with `set ngbehavior=hsa` in .spiceinit
* (as signoff writes for this kit; without it the nf devices run ~6% off): ngspice -b benches/block/mirror_tree_margins_ff_lowvdd.sp
.include benches/block/corner_headers/ff_hot.spice
* crossing: fast process at the low supply
.param vdd=1.62
.include build/xschem/mirror_tree.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.param ibias=5.2815u dv=0 dcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib {ibias}
xt vdd vss ib vbp vbpc vbn vbnc vcm mirror_tree
eap ap 0 vol='v(vcm) + dcm + dv'
ean an 0 vol='v(vcm) + dcm - dv'
xo vdd vss ap op an on op on vbp vbpc vbn vbnc cmc ota
xc vdd vss op on vcm vbp cmc cmfb
cop op 0 5p
con on 0 5p
.control
set num_threads=1
alterparam dv=0
alterparam dcm=0
reset
option temp=-40
op
echo "temp -40 C, state 0: output swing 0 V, input CM offset 0 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp -40, state 0) = $&mmin"
alterparam dv=0.05
alterparam dcm=0
reset
option temp=-40
op
echo "temp -40 C, state 1: output swing 0.05 V, input CM offset 0 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp -40, state 1) = $&mmin"
alterparam dv=0.05
alterparam dcm=0.025
reset
option temp=-40
op
echo "temp -40 C, state 2: output swing 0.05 V, input CM offset 0.025 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp -40, state 2) = $&mmin"
alterparam dv=0
alterparam dcm=0
reset
option temp=85
op
echo "temp 85 C, state 0: output swing 0 V, input CM offset 0 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp 85, state 0) = $&mmin"
alterparam dv=0.05
alterparam dcm=0
reset
option temp=85
op
echo "temp 85 C, state 1: output swing 0.05 V, input CM offset 0 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp 85, state 1) = $&mmin"
alterparam dv=0.05
alterparam dcm=0.025
reset
option temp=85
op
echo "temp 85 C, state 2: output swing 0.05 V, input CM offset 0.025 V"
print v(vcm) v(op) v(on) v(ib)
let m_mtp = 1000*(abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mtn = 1000*(abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpa = 1000*(abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mna = 1000*(abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmnb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptp = 1000*(abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mptn = 1000*(abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcp = 1000*(abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpcn = 1000*(abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_msfp = 1000*(abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_msfn = 1000*(abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmsfn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscp = 1000*(abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mscn = 1000*(abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmscn.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncp = 1000*(abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mncn = 1000*(abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
print m_mtp m_mtn m_mpa m_mpb m_mna m_mnb m_mptp m_mptn m_mpcp m_mpcn m_msfp m_msfn m_mscp m_mscn m_mncp m_mncn
let mmin = m_mtp
if m_mtn < mmin
  let mmin = m_mtn
end
if m_mpa < mmin
  let mmin = m_mpa
end
if m_mpb < mmin
  let mmin = m_mpb
end
if m_mna < mmin
  let mmin = m_mna
end
if m_mnb < mmin
  let mmin = m_mnb
end
if m_mptp < mmin
  let mmin = m_mptp
end
if m_mptn < mmin
  let mmin = m_mptn
end
if m_mpcp < mmin
  let mmin = m_mpcp
end
if m_mpcn < mmin
  let mmin = m_mpcn
end
if m_msfp < mmin
  let mmin = m_msfp
end
if m_msfn < mmin
  let mmin = m_msfn
end
if m_mscp < mmin
  let mmin = m_mscp
end
if m_mscn < mmin
  let mmin = m_mscn
end
if m_mncp < mmin
  let mmin = m_mncp
end
if m_mncn < mmin
  let mmin = m_mncn
end
echo "min_margin_mv (temp 85, state 2) = $&mmin"
.endc
.end
