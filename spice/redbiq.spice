* redbiq: the product top of the Redbiq macro, what every bench instantiates.
* It is redbiq_core with each probe port pair joined by a plain wire: the CMFB outputs to the
* sinks they steer, the trimmed bias current into the mirror tree, and the start-up leg into
* the bias core. No element is added.
*
* Ports: vdd vss      1.8 V rail (1.62-1.98 V) shared with the CPU core; vss analog ground
*        inp inn      differential input, 200 mVpp differential full scale, CM = vcm +- 25 mV
*        outp outn    differential low-pass output into the ADC input (1 pF per side)
*        vcm          the filter's CM reference, for the source in front (no DC load)
*        trim0..trim4 static 1.8 V CMOS trim code, trim4 the MSB
*        range        static 1.8 V CMOS: 0 for f0 = 1.00 MHz, 1 for 250 kHz (not built yet)
*        en           1.8 V CMOS: 1 runs, 0 powers the macro down
.include spice/redbiq_core.spice
.subckt redbiq vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
xcore vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
+ cm1 cm1 cm2 cm2 ib ib su su redbiq_core
.ends redbiq
