* ota block bench, corner tt, schematic (xschem netlists with junction areas and estimated
* wire loads). The OTA alone with the mirror tree, its CMFB closing the CM loop, and an ideal ib.
* Outputs held at vcm by bench sources, so i(vop) is the short-circuit output current.
*   gm    = 2 i(op) for (ap - bp) - (an - bn) = 1 V, each pair driven +-0.25 V (pair sources stay still)
*   fp    = 1 MHz / tan(-phase of gm at 1 MHz): the excess-phase pole
*   A0    = gm / go, go from +-0.5 V on the held outputs (per-side half circuit)
*   idd   = supply current of the OTA, of the CMFB and of the tree (each on its own source)
* at trim codes 0, 12 (nominal), 31: ib = 3.1 uA x 15/27, x1, x46/27.
* Run from the project root after `make netlists`, with `set ngbehavior=hsa` in .spiceinit
* (as signoff writes for this kit; without it the nf devices run ~6% off): ngspice -b benches/block/ota_tt.sp
.include benches/block/corner_headers/tt.spice
.include build/xschem/mirror_tree.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
iib vdd ib 3.1u
xt vdd vss ib vbp vbpc vbn vbnc vcm mirror_tree
eap ap 0 vcm 0 1
ean an 0 vcm 0 1
ebp bp 0 vcm 0 1
ebn bn 0 vcm 0 1
eop opx 0 vcm 0 1
eon onx 0 vcm 0 1
vap ap1 ap dc 0 ac 0.25
van an1 an dc 0 ac 0.25 180
vbp bp1 bp dc 0 ac 0.25 180
vbn bn1 bn dc 0 ac 0.25
vop op opx dc 0 ac 0
von on onx dc 0 ac 0
xo vddo vss ap1 bp1 an1 bn1 op on vbp vbpc vbn vbnc cmc ota
xc vddc vss op on vcm vbp cmc cmfb
.control
set num_threads=1
* ---- trim code 0: ib = 1.7222u
alter iib dc=1.7222u
alter vap acmag=0.25
alter van acmag=0.25
alter vbp acmag=0.25
alter vbn acmag=0.25
alter vop acmag=0
alter von acmag=0
op
let ib_ua = 1.7222e-6*1e6
let idd_ota_ua = -i(vddo)*1e6
let idd_cmfb_ua = -i(vddc)*1e6
let idd_tree_ua = -i(vdd)*1e6 - ib_ua
let id_in_ua = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gm_dev_us = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "code 0"
print ib_ua v(ib) v(vcm) v(xo.fp) idd_ota_ua idd_cmfb_ua idd_tree_ua id_in_ua gm_dev_us
ac dec 20 1k 100meg
let gmv = 2*i(vop)
let gmm = mag(gmv)
let gph = vp(gmv)
meas ac gm1k find gmm at=1k
meas ac ph1m find gph at=1meg
let gm_us = gm1k*1e6
let ph1m_deg = ph1m*180/pi
let fp_mhz = 1/tan(-ph1m)
print gm_us ph1m_deg fp_mhz
set gms = "$&gm1k"
alter vap acmag=0
alter van acmag=0
alter vbp acmag=0
alter vbn acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac dec 20 1k 100meg
let gov = -2*real(i(vop))
meas ac go1k find gov at=1k
let a0_db = db($gms/go1k)
print a0_db
* ---- trim code 12: ib = 3.1u
alter iib dc=3.1u
alter vap acmag=0.25
alter van acmag=0.25
alter vbp acmag=0.25
alter vbn acmag=0.25
alter vop acmag=0
alter von acmag=0
op
let ib_ua = 3.1e-6*1e6
let idd_ota_ua = -i(vddo)*1e6
let idd_cmfb_ua = -i(vddc)*1e6
let idd_tree_ua = -i(vdd)*1e6 - ib_ua
let id_in_ua = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gm_dev_us = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "code 12"
print ib_ua v(ib) v(vcm) v(xo.fp) idd_ota_ua idd_cmfb_ua idd_tree_ua id_in_ua gm_dev_us
ac dec 20 1k 100meg
let gmv = 2*i(vop)
let gmm = mag(gmv)
let gph = vp(gmv)
meas ac gm1k find gmm at=1k
meas ac ph1m find gph at=1meg
let gm_us = gm1k*1e6
let ph1m_deg = ph1m*180/pi
let fp_mhz = 1/tan(-ph1m)
print gm_us ph1m_deg fp_mhz
set gms = "$&gm1k"
alter vap acmag=0
alter van acmag=0
alter vbp acmag=0
alter vbn acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac dec 20 1k 100meg
let gov = -2*real(i(vop))
meas ac go1k find gov at=1k
let a0_db = db($gms/go1k)
print a0_db
* ---- trim code 31: ib = 5.2815u
alter iib dc=5.2815u
alter vap acmag=0.25
alter van acmag=0.25
alter vbp acmag=0.25
alter vbn acmag=0.25
alter vop acmag=0
alter von acmag=0
op
let ib_ua = 5.2815e-6*1e6
let idd_ota_ua = -i(vddo)*1e6
let idd_cmfb_ua = -i(vddc)*1e6
let idd_tree_ua = -i(vdd)*1e6 - ib_ua
let id_in_ua = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gm_dev_us = @m.xo.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "code 31"
print ib_ua v(ib) v(vcm) v(xo.fp) idd_ota_ua idd_cmfb_ua idd_tree_ua id_in_ua gm_dev_us
ac dec 20 1k 100meg
let gmv = 2*i(vop)
let gmm = mag(gmv)
let gph = vp(gmv)
meas ac gm1k find gmm at=1k
meas ac ph1m find gph at=1meg
let gm_us = gm1k*1e6
let ph1m_deg = ph1m*180/pi
let fp_mhz = 1/tan(-ph1m)
print gm_us ph1m_deg fp_mhz
set gms = "$&gm1k"
alter vap acmag=0
alter van acmag=0
alter vbp acmag=0
alter vbn acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac dec 20 1k 100meg
let gov = -2*real(i(vop))
meas ac go1k find gov at=1k
let a0_db = db($gms/go1k)
print a0_db
.endc
.end
