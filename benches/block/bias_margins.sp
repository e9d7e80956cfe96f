* bias_margins: saturation margins of bias_core and trim_array (schematic), design review F4/R5
* One line per margin, `margin_<device>_v = Vds - Vdsat` in volts (|Vsd| - |Vdsat| for PMOS),
* the worst instance of each group, of every device that must be saturated:
*   pkc   K-branch cascode (gate pk)          pk    K units PK1-PK8
*   mnpc  P1-sink cascode                     mn1   P1 sink units MN1A-D
*   mnt   same-L copy MNT1-2                  mntc  its cascode
*   ud    pg diode's trim-unit copies UD1-16 (diodes: printed as a check)
*   mnk   pk-stack sink (the pc replica's sink MNC may enter triode where pc bottoms out at
*         ss_cold 1.62 V; its current sets nothing, so it is not listed)
*   tu    all 51 trim units                   tcas  the six trim cascodes (CB, C0-C4)
* Loads: trim_array at code 31 (every unit and cascode on, ib at its highest, the cascodes'
* least room) into the real mirror_tree; gate lines only elsewhere.
* Corner-free: `signoff sim benches/blocks.toml bias_margins --corner C --schematic` (any corner;
* --at vdd=... for a crossing; the supply is .param vrun,
* {vdd} unless set with --at vrun=1.62, e.g. at ff_hot for the F4 crossing); signoff supplies models, temperature, supply and cells.
.param vrun={vdd}

vsup vdd 0 {vrun}
xbias vdd 0 pg pc su su vdd bias_core
xtrim vdd 0 pg pc vdd vdd vdd vdd vdd ib trim_array
xtree vdd 0 ib vbp vbpc vbn vbnc vcm vdd mirror_tree

.control
set num_threads=1
op
let margin_pkc_v = abs(@m.xbias.xpkc.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpkc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg = vector(8)
let mg[0] = abs(@m.xbias.xpk1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[1] = abs(@m.xbias.xpk2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[2] = abs(@m.xbias.xpk3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[3] = abs(@m.xbias.xpk4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[4] = abs(@m.xbias.xpk5.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[5] = abs(@m.xbias.xpk6.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[6] = abs(@m.xbias.xpk7.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[7] = abs(@m.xbias.xpk8.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xpk8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pk_v = vecmin(mg)
let margin_mnpc_v = abs(@m.xbias.xmnpc.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnpc.msky130_fd_pr__nfet_01v8[vdsat])
let mg = vector(4)
let mg[0] = abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat])
let mg[1] = abs(@m.xbias.xmn1b.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn1b.msky130_fd_pr__nfet_01v8[vdsat])
let mg[2] = abs(@m.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vdsat])
let mg[3] = abs(@m.xbias.xmn1d.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn1d.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mn1_v = vecmin(mg)
let mg = vector(2)
let mg[0] = abs(@m.xbias.xmnt1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnt1.msky130_fd_pr__nfet_01v8[vdsat])
let mg[1] = abs(@m.xbias.xmnt2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnt2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnt_v = vecmin(mg)
let margin_mntc_v = abs(@m.xbias.xmntc.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmntc.msky130_fd_pr__nfet_01v8[vdsat])
let mg = vector(16)
let mg[0] = abs(@m.xbias.xud1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[1] = abs(@m.xbias.xud2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[2] = abs(@m.xbias.xud3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[3] = abs(@m.xbias.xud4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[4] = abs(@m.xbias.xud5.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[5] = abs(@m.xbias.xud6.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[6] = abs(@m.xbias.xud7.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[7] = abs(@m.xbias.xud8.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[8] = abs(@m.xbias.xud9.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[9] = abs(@m.xbias.xud10.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[10] = abs(@m.xbias.xud11.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[11] = abs(@m.xbias.xud12.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[12] = abs(@m.xbias.xud13.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[13] = abs(@m.xbias.xud14.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[14] = abs(@m.xbias.xud15.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[15] = abs(@m.xbias.xud16.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xbias.xud16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ud_v = vecmin(mg)
let margin_mnk_v = abs(@m.xbias.xmnk.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnk.msky130_fd_pr__nfet_01v8[vdsat])
let mg = vector(51)
let mg[0] = abs(@m.xtrim.xub1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[1] = abs(@m.xtrim.xub2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[2] = abs(@m.xtrim.xub3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[3] = abs(@m.xtrim.xub4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[4] = abs(@m.xtrim.xub5.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[5] = abs(@m.xtrim.xub6.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[6] = abs(@m.xtrim.xub7.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[7] = abs(@m.xtrim.xub8.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[8] = abs(@m.xtrim.xub9.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[9] = abs(@m.xtrim.xub10.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[10] = abs(@m.xtrim.xub11.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[11] = abs(@m.xtrim.xub12.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[12] = abs(@m.xtrim.xub13.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[13] = abs(@m.xtrim.xub14.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[14] = abs(@m.xtrim.xub15.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[15] = abs(@m.xtrim.xub16.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[16] = abs(@m.xtrim.xub17.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub17.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[17] = abs(@m.xtrim.xub18.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub18.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[18] = abs(@m.xtrim.xub19.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub19.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[19] = abs(@m.xtrim.xub20.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xub20.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[20] = abs(@m.xtrim.xu0_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu0_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[21] = abs(@m.xtrim.xu1_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[22] = abs(@m.xtrim.xu1_2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu1_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[23] = abs(@m.xtrim.xu2_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[24] = abs(@m.xtrim.xu2_2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu2_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[25] = abs(@m.xtrim.xu2_3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu2_3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[26] = abs(@m.xtrim.xu2_4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu2_4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[27] = abs(@m.xtrim.xu3_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[28] = abs(@m.xtrim.xu3_2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[29] = abs(@m.xtrim.xu3_3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[30] = abs(@m.xtrim.xu3_4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[31] = abs(@m.xtrim.xu3_5.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[32] = abs(@m.xtrim.xu3_6.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[33] = abs(@m.xtrim.xu3_7.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[34] = abs(@m.xtrim.xu3_8.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu3_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[35] = abs(@m.xtrim.xu4_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[36] = abs(@m.xtrim.xu4_2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[37] = abs(@m.xtrim.xu4_3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[38] = abs(@m.xtrim.xu4_4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[39] = abs(@m.xtrim.xu4_5.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[40] = abs(@m.xtrim.xu4_6.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[41] = abs(@m.xtrim.xu4_7.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[42] = abs(@m.xtrim.xu4_8.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[43] = abs(@m.xtrim.xu4_9.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[44] = abs(@m.xtrim.xu4_10.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[45] = abs(@m.xtrim.xu4_11.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[46] = abs(@m.xtrim.xu4_12.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[47] = abs(@m.xtrim.xu4_13.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[48] = abs(@m.xtrim.xu4_14.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[49] = abs(@m.xtrim.xu4_15.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[50] = abs(@m.xtrim.xu4_16.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xtrim.xu4_16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_tu_v = vecmin(mg)
let mg = vector(6)
let mg[0] = abs(@m.xtrim.xcb.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xcb.msky130_fd_pr__pfet_01v8[vdsat])
let mg[1] = abs(@m.xtrim.xc0.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xc0.msky130_fd_pr__pfet_01v8[vdsat])
let mg[2] = abs(@m.xtrim.xc1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xc1.msky130_fd_pr__pfet_01v8[vdsat])
let mg[3] = abs(@m.xtrim.xc2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xc2.msky130_fd_pr__pfet_01v8[vdsat])
let mg[4] = abs(@m.xtrim.xc3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xc3.msky130_fd_pr__pfet_01v8[vdsat])
let mg[5] = abs(@m.xtrim.xc4.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xtrim.xc4.msky130_fd_pr__pfet_01v8[vdsat])
let margin_tcas_v = vecmin(mg)
print margin_pkc_v margin_pk_v margin_mnpc_v margin_mn1_v margin_mnt_v margin_mntc_v margin_ud_v margin_mnk_v margin_tu_v margin_tcas_v
let vpg = v(pg)
let vpc = v(pc)
let vpk = v(xbias.pk)
let vib = v(ib)
let ip1_ua = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
print vpg vpc vpk vib ip1_ua
.endc
.end
