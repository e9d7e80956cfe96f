* a resistor divider for the model's deck runner test (tests/test_model.py): vm = vdd/2
vs in 0 {vdd}
xh in 0 half
.control
op
let vm = v(xh.m)
print vm
.endc
.end
