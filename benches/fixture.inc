* Redbiq bench fixture (architecture, "Benches"): what every deck puts around the macro.
* The supply comes through 1 ohm; each input from a 1 kohm source whose CM is the node `cms`
* (the deck ties it to the vcm pin, or holds it); each static pin (trim, range, en) through
* 1 kohm from a CMOS driver on the same rail (0 or the supply source's node vsup, so a high pin
* dips with the rail as the microcontroller's register would); each output carries the ADC
* input ({cload}). The deck instantiates the DUT on nodes
*   vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en
* and sets, before including this file:
*   code            trim code 0..31 (nominal 12, README)
*   sup_ac          AC amplitude on the supply (psrr)
*   sup_v0 sup_tr   supply PWL: value at t = 0 and ramp time to {vdd} (startup, idd)
*   in_ac           differential AC source EMF (ac, noise)
*   in_amp in_f     per-side sine amplitude and frequency of the source (hd3)
*   cload           ADC input load per output (1 pF; 0.8 and 1.2 pF in review L4)
*   range           the range pin, 0 (1.00 MHz) or 1 (250 kHz)
*   en0 en_t en_t2  en's level at t = 0 and in .op/.ac (1 runs, 0 powered down), and the times
*                   at which it toggles and toggles back (100 ns edges; 1 and 2 s: never)
*   dip_t dip_v dip_w  a supply dip: from {vdd} down to dip_v at dip_t, held dip_w, back up
*                   (1 us edges; dip_t = 1 s: none)
vsup vsup 0 dc {vdd} ac {sup_ac} pwl(0 {sup_v0} {sup_tr} {vdd} {dip_t} {vdd} {dip_t+1u} {dip_v}
+ {dip_t+1u+dip_w} {dip_v} {dip_t+2u+dip_w} {vdd})
rsup vsup vdd 1
.include benches/fixture_io.inc
