* redbiq: the Redbiq macro's product top
* redbiq_core with each probe port pair joined by a plain wire; no element is added. Ports:
* docs/datasheet.md, "Ports".
.include spice/redbiq_core.spice
.subckt redbiq vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
xcore vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
+ cm1 cm1 cm2 cm2 ib ib su su redbiq_core
.ends redbiq
