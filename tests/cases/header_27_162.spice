* test header: no device models (the stand-in is behavioural)
.temp 27
.param vdd=1.62
