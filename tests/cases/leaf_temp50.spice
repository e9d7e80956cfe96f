* a leaf netlist that sets its own temperature (tests the trim log check)
.temp 50
