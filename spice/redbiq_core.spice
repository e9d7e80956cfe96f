* redbiq_core: the Redbiq filter with its bias chain, hand-written SPICE level above the
* xschem leaf cells (ota, cmfb, bias_core, trim_array, mirror_tree).
*
* Four probe port pairs are left open here and joined by the product top `redbiq`:
*   cm1_drv/cm1_ctl  first integrator's CMFB output / the OTA sink gates it steers
*   cm2_drv/cm2_ctl  second integrator's CMFB output / the OTA sink gates it steers
*   ib_out/ib_in     trimmed bias current: trim_array output / mirror_tree input
*   su_out/su_in     start-up leg current: the leg's end / the bias-core node it feeds
* so that the cmfb bench can break one CM loop (Tian's probe) and the startup bench can put
* ammeters in the bias current and the start-up leg, with no ideal element in the product.
*
* Filter (architecture, node equations): C1 s v1 = gm1 (vin - vout), C2 s vout = gm2 (v1 - vout)
* per differential half; f0 = sqrt(gm1 gm2 / C1 C2) / 2pi, Q = sqrt(gm1 C2 / gm2 C1).
.subckt redbiq_core vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
+ cm1_drv cm1_ctl cm2_drv cm2_ctl ib_out ib_in su_out su_in

* range (the 250 kHz range) is a port of the final order with nothing behind it yet
* (signoff/pending range_250khz); en is wired to its blocks below.

* bias chain: constant-gm core (replica of the OTA input device) -> 5-bit trim -> mirror tree
xbias vdd vss pg pc su_out su_in bias_core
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

* input CM tie to vcm: sets the inputs' (and so the whole filter's) CM when the source is off,
* high-impedance or AC-coupled. ~50 Mohm per side, 25 Mohm to the CM: each side eight
* pfet_01v8_lvt W = 0.42 L = 20 um in series (the longest model bin), gate on vss (channel on, Vsg = vcm), n-well on
* vcm. A res_high_po of 50 Mohm would be 54 mm of 0.35 um stripe; this is 67 um2 of gate a side.
* Measured (tie bench, schematic): ~45 Mohm a side at tt; it follows vcm's Vsg and the lvt Vt,
* so it runs from ~20 Mohm (ff_hot) to a few Gohm (ss_cold, vcm 0.53 V): only the CM's default
* rests on it. With the source on, 25 mV of CM offset draws ~1 nA, 0.5 uV across the 1 kohm source
* (the sensed reference moves by 2e-5 of the offset); vcm's 238 kohm divider moves by ~1% of it.
xtp1 vcm  vss tp1  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp2 tp1  vss tp2  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp3 tp2  vss tp3  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp4 tp3  vss tp4  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp5 tp4  vss tp5  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp6 tp5  vss tp6  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp7 tp6  vss tp7  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtp8 tp7  vss inp  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn1 vcm  vss tn1  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn2 tn1  vss tn2  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn3 tn2  vss tn3  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn4 tn3  vss tn4  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn5 tn4  vss tn5  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn6 tn5  vss tn6  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn7 tn6  vss tn7  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtn8 tn7  vss inn  vcm sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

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
