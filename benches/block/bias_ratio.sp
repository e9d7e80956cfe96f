* bias_ratio: the bias chain's current ratios in the whole filter (schematic), nominal code 12
* Design review F6/F3: prints I(P1) (the constant-gm core's replica), ib (mirror_tree's input
* diode MS0), and the mean current of the eight OTA input devices (both OTAs, both pairs), with
* the stage ratios ib/I(P1), vbp-diode current / ib, tail / vbp diode, input device / tail, and
* the whole chain's ratio iin/I(P1). Operating point of the product top `redbiq`, inputs at vcm.
* Corner-free: `signoff sim benches/blocks.toml bias_ratio --corner C --schematic` (any corner;
* --at vdd=... for a crossing; --samples N for fixed-seed mismatch); signoff supplies models, temperature, supply and cells.
.param code=12 sup_ac=0 sup_v0=0 sup_tr=10u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
vcms cms vcm dc 0
.control
set num_threads=1
op
let ip1 = @m.xdut.xcore.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
let ib = @m.xdut.xcore.xtree.xms0.msky130_fd_pr__nfet_01v8[id]
let ivbp = abs(@m.xdut.xcore.xtree.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let itail = abs((@m.xdut.xcore.xota1.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xmtn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmtn.msky130_fd_pr__pfet_01v8_lvt[id])/4)
let iin = abs((@m.xdut.xcore.xota1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xmna.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xmnb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmna.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota2.xmnb.msky130_fd_pr__pfet_01v8_lvt[id])/8)
let ip1_ua = abs(ip1)*1e6
let ib_ua = ib*1e6
let iin_ua = iin*1e6
let ib_over_ip1 = ib/abs(ip1)
let vbp_over_ib = ivbp/ib
let tail_over_vbp = itail/ivbp
let iin_over_tail = iin/itail
let iin_over_ip1 = iin/abs(ip1)
print ip1_ua ib_ua iin_ua ib_over_ip1 vbp_over_ib tail_over_vbp iin_over_tail iin_over_ip1
.endc
.end
