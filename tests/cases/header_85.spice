* test header at 85 C (the trim must refuse it)
.temp 85
.param vdd=1.8
