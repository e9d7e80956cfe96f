* caps block bench: C1 and C2 per side, the kit's MIM plus the node's own capacitance
* Plain deck for any corner: signoff supplies models, temperature, supply {vdd} and the five
* cells (`signoff sim signoff/redbiq.toml caps_block --corner C`); redbiq.model runs it the same
* way with the sign-off header and netlist in front (python3 -m redbiq.model).
*
* Each integrating node is built as in spice/redbiq_core.spice (MIM, the driving OTA's output,
* the gates it feeds, its CMFB's sense gates, the wire loads and, on the outputs, the ADC's
* 1 pF and the neutralising MIM), biased by the product's chain at the nominal code, and driven
* differentially by an AC source at 1 MHz (the CMFB sees no CM). C = Im(i) / (2 pi f v) per side.
* The transconductances that would feed a node back onto itself are opened so that only
* capacitance is read (the model holds gm, its phase and go apart, from benches/block/ota.sp):
* OTA1's inputs are held; OTA2's feedback pair (bp/bn) is moved to a held node and a third OTA
* (xo3, outputs held) carries that pair's gates on outp/outn instead. One node pair is driven
* at a time; the other is held by its sources.
* Figures (pF): c1p_pf c1n_pf c2p_pf c2n_pf (whole node), c1_mim_pf c2_mim_pf (the MIM alone,
* the kit's model at this corner: 2 fF/um2 (W+0.15)(L+0.15) at typical).
* The sizes are spice/redbiq_core.spice's; tests/test_model.py checks that they agree.
.param code=12 cload=1p
vsup vdd 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbias vdd 0 pg pc su su vdd bias_core
xtrim vdd 0 pg pc t0 t1 t2 t3 t4 ib trim_array
xtree vdd 0 ib vbp vbpc vbn vbnc vcm vdd mirror_tree
* held nodes: the filter input and OTA2's moved feedback gates, at vcm
einp inp 0 vcm 0 1
einn inn 0 vcm 0 1
ehb hb 0 vcm 0 1
* node drives: n1p/n1n (C1) and outp/outn (C2), DC at vcm
ea0 a0 0 vcm 0 1
vap n1p a0 dc 0 ac 0.5
van n1n a0 dc 0 ac 0.5 180
eb0 b0 0 vcm 0 1
vbp outp b0 dc 0 ac 0
vbn outn b0 dc 0 ac 0
* integrator 1 (inputs held) and integrator 2 (feedback pair on the held node)
xo1 vdd 0 inp outp inn outn n1p n1n vbp vbpc vbn vbnc cmc1 ota
xc1 vdd 0 n1p n1n inp inn vbp cmc1 cmfb
xo2 vdd 0 n1p hb n1n hb outp outn vbp vbpc vbn vbnc cmc2 ota
xc2 vdd 0 outp outn inp inn vbp cmc2 cmfb
* OTA2's feedback-pair gates on the outputs, its own outputs held at vcm
eh3 h3 0 vcm 0 1
xo3 vdd 0 hb outp hb outn h3 h3 vbp vbpc vbn vbnc cmc2 ota
* the capacitors and loads of spice/redbiq_core.spice and the bench fixture
xc1p n1p  0 sky130_fd_pr__cap_mim_m3_1 W=69.44 L=69.44 MF=1 m=1
xc1n n1n  0 sky130_fd_pr__cap_mim_m3_1 W=69.44 L=69.44 MF=1 m=1
xc2p outp 0 sky130_fd_pr__cap_mim_m3_1 W=42.38 L=42.38 MF=1 m=1
xc2n outn 0 sky130_fd_pr__cap_mim_m3_1 W=42.38 L=42.38 MF=1 m=1
xcnp outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xcnn outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
cwn1p n1p  0 40f
cwn1n n1n  0 40f
cwop  outp 0 40f
cwon  outn 0 40f
cop outp 0 {cload}
con outn 0 {cload}
* the MIMs alone
vm1 m1 0 dc 0 ac 1
xm1 m1 0 sky130_fd_pr__cap_mim_m3_1 W=69.44 L=69.44 MF=1 m=1
vm2 m2 0 dc 0 ac 1
xm2 m2 0 sky130_fd_pr__cap_mim_m3_1 W=42.38 L=42.38 MF=1 m=1
.control
set num_threads=1
op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c1p_pf = -imag(i(vap))/(w*0.5)*1e12
let c1n_pf = imag(i(van))/(w*0.5)*1e12
let c1_mim_pf = -imag(i(vm1))/w*1e12
let c2_mim_pf = -imag(i(vm2))/w*1e12
print c1p_pf c1n_pf c1_mim_pf c2_mim_pf
alter vap acmag=0
alter van acmag=0
alter vbp acmag=0.5
alter vbn acmag=0.5
alter vbn acphase=180
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c2p_pf = -imag(i(vbp))/(w*0.5)*1e12
let c2n_pf = imag(i(vbn))/(w*0.5)*1e12
print c2p_pf c2n_pf
.endc
.end
