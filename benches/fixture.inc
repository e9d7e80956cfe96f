* Redbiq bench fixture (architecture, "Benches"): what every deck puts around the macro.
* The supply comes through 1 ohm; each input from a 1 kohm source whose CM is the node `cms`
* (the deck ties it to the vcm pin, or holds it); each trim pin through 1 kohm from 0 or
* {vdd}; each output carries the ADC input ({cload}). The deck instantiates the DUT on nodes
*   vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4
* and sets, before including this file:
*   code            trim code 0..31 (nominal 12, README)
*   sup_ac          AC amplitude on the supply (psrr)
*   sup_v0 sup_tr   supply PWL: value at t = 0 and ramp time to {vdd} (startup, idd)
*   in_ac           differential AC source EMF (ac, noise)
*   in_amp in_f     per-side sine amplitude and frequency of the source (hd3)
*   cload           ADC input load per output (1 pF; 0.8 and 1.2 pF in review L4)
vsup vsup 0 dc {vdd} ac {sup_ac} pwl(0 {sup_v0} {sup_tr} {vdd})
rsup vsup vdd 1
vsp sp cms dc 0 ac {in_ac/2} sin(0 {in_amp} {in_f})
vsn sn cms dc 0 ac {-in_ac/2} sin(0 {-in_amp} {in_f})
rsp sp inp 1k
rsn sn inn 1k
cop outp 0 {cload}
con outn 0 {cload}
* trim pins: bit k of {code} through 1 kohm from {vdd} or 0
vt0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
