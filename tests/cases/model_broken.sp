* a deck that ngspice rejects (an unknown subcircuit), for the model's deck runner test
vs in 0 {vdd}
xh in 0 nosuchcell
.control
op
.endc
.end
