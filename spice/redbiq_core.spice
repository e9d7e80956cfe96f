* redbiq_core: the Redbiq filter with its bias chain
* The SPICE level above the xschem leaf cells; its ports and the four probe pairs that the
* product top joins: docs/datasheet.md, "Ports".
*
* Filter (architecture, node equations): C1 s v1 = gm1 (vin - vout), C2 s vout = gm2 (v1 - vout)
* per differential half; f0 = sqrt(gm1 gm2 / C1 C2) / 2pi, Q = sqrt(gm1 C2 / gm2 C1).
.subckt redbiq_core vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
+ cm1_drv cm1_ctl cm2_drv cm2_ctl ib_out ib_in su_out su_in

* range (the 250 kHz range) is a port of the final order with nothing behind it yet
* (signoff/pending range_250khz). en (1 runs, 0 powers down) goes to every block that draws
* current or must clamp: bias_core, mirror_tree and pin_tie, each with its own inverters.

* bias chain: constant-gm core (replica of the OTA input device) -> 5-bit trim -> mirror tree
xbias vdd vss pg pc su_out su_in en bias_core
xtrim vdd vss pg pc trim0 trim1 trim2 trim3 trim4 ib_out trim_array
xtree vdd vss ib_in vbp vbpc vbn vbnc vcm en mirror_tree

* integrator 1: error-fed pairs compare inp|outp and inn|outn; drives n1p/n1n into C1
xota1 vdd vss inp outp inn outn n1p n1n vbp vbpc vbn vbnc cm1_ctl ota
* each CMFB holds its integrator's output CM at the SOURCE's CM, sensed by gates on inp/inn
* (cmfb.md), so every error-fed pair is balanced whatever the source's CM
xcm1  vdd vss n1p n1n inp inn vbp cm1_drv cmfb
* integrator 2: compares n1p|outp and n1n|outn; drives outp/outn into C2 (with the ADC's 1 pF)
xota2 vdd vss n1p outp n1n outn outp outn vbp vbpc vbn vbnc cm2_ctl ota
xcm2  vdd vss outp outn inp inn vbp cm2_drv cmfb

* integrating capacitors, cap_mim_m3_1, one instance per side, top plate (c0) on the signal
* node, bottom plate on vss. 2 fF/um2 x (W+0.15)(L+0.15) at typical (cap corners +11.5/-11%):
*   C1 = 9.69 pF per side (69.44 um square); with OTA2's input gates and wiring ~10 pF.
*   C2 = 3.62 pF per side (42.38 um square); with the ADC's 1 pF, the output node's devices
*        and wiring ~4.9 pF. Sized on the signal-path block bench (benches/block/
*        signal_path_tt.sp, ideal ib), then shrunk 0.2% per side for the wire loads below:
*        the ac bench reads f0 1000.1 kHz, q 0.709 at tt, nominal code (schematic).
* MF is ignored by this model; only m multiplies.
xc1p n1p  vss sky130_fd_pr__cap_mim_m3_1 W=69.44 L=69.44 MF=1 m=1
xc1n n1n  vss sky130_fd_pr__cap_mim_m3_1 W=69.44 L=69.44 MF=1 m=1
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 W=42.38 L=42.38 MF=1 m=1
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 W=42.38 L=42.38 MF=1 m=1

* neutralising capacitors (review of the first cut, F8: the stopband floor). Each OTA1 pair
* has a device gated by the input (ap = inp) and one gated by the output (bp = outp) on one
* common source; above f0 the source follows the input by about half, and the output
* device's Cgs (~40 fF) feeds that to the output: an in-phase path that set a floor near
* -47 dB above ~30 MHz at tt (-49 ss_cold, -45 ff_hot; ac bench, schematic). A kit MIM of the
* same charge from the opposite input cancels it: W = L = 3 um, ~20 fF ((W+0.15)(L+0.15) x
* 2 fF/um2); 15 / 20 / 25 fF gave -57 / -64 / -59 dB at 100 MHz at tt (ideal C, ac bench).
* With them the response above 30 MHz stays below -64 (tt), -57 (ss_cold), -54 dB (ff_hot).
* Top plate (c0) on the output, bottom plate on the input, which the source drives.
xcnp outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xcnn outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* input pins (pin_tie): the CM tie from inp/inn to vcm (~25 Mohm to the CM: the CM's default
* when the source is off, high-impedance or AC-coupled), opened by en low, and the power-down
* clamps that pull outp, outn and vcm to vss while en is low (n1p/n1n are left alone).
xpins vdd vss en inp inn vcm outp outn pin_tie

* estimated wire loads on the nets between blocks (schematic runs only; a drawn block's
* extraction replaces its share): ~0.1 fF/um of metal2/3 over field at the macro's
* ~200 um scale; signal nets also carry the MIM feed wires.
cwpg  pg      vss 20f
cwpc  pc      vss 20f
cwib  ib_out  vss 30f
cwc1d cm1_drv vss 25f
cwc1c cm1_ctl vss 25f
cwc2d cm2_drv vss 25f
cwc2c cm2_ctl vss 25f
cwn1p n1p     vss 40f
cwn1n n1n     vss 40f
cwop  outp    vss 40f
cwon  outn    vss 40f
cwinp inp     vss 20f
cwinn inn     vss 20f
* inp/inn also run to both CMFBs' reference gates and to the tie
cwsip inp     vss 15f
cwsin inn     vss 15f
* bias lines and vcm from the drawn mirror_tree to both OTAs, both CMFBs and the pin (the
* block's own wiring is in its extraction; these are the runs between blocks)
cwbp  vbp     vss 20f
cwbn  vbn     vss 20f
cwbpc vbpc    vss 15f
cwbnc vbnc    vss 15f
cwcm  vcm     vss 20f
.ends redbiq_core
