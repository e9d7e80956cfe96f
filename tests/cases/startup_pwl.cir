* Known start-up for the startup post-processing (a test deck): PWL currents through
* ammeters in the same form as the startup bench (let ib = i(vib), let ileg = i(vleg)), and
* PWL node voltages for vcm and the two integrators' outputs, written as the bench writes them.
* Ramp run: ib 0 until 12 us, 3.2 uA at 17 us, 3.1 uA from 20 us: outside +-1% of 3.1 uA
* until 17 + 3 (0.069/0.1) = 19.07 us, 9.07 us after the 10 us ramp end. The leg carries
* 1 uA from 5 to 15 us and nothing after 18 us. vcm rises 0 -> 0.8 V from 10 to 20 us:
* below 0.792 V until 19.9 us, 9.9 us after the ramp end (the latest of the four).
* Integrator 1's outputs rise from 0 at 10 us to 0.9 and 0.7 V at 15 us: their CM is below
* 0.792 V until 14.95 us (4.95 us). Integrator 2's outputs stand at 0.8 V (0 us).
* On run: ib 3.1 uA, vcm and both CMs 0.8 V throughout, leg off.
irr 0 ar pwl(0 0 12u 0 17u 3.2u 20u 3.1u 50u 3.1u)
vib ar 0 dc 0
ilr 0 lr pwl(0 0 5u 1u 15u 1u 18u 0 50u 0)
vleg lr 0 dc 0
vr_cm vcm_r 0 pwl(0 0 10u 0 20u 0.8 50u 0.8)
vr_1p n1p_r 0 pwl(0 0 10u 0 15u 0.9 50u 0.9)
vr_1n n1n_r 0 pwl(0 0 10u 0 15u 0.7 50u 0.7)
vr_op op_r 0 dc 0.8
vr_on on_r 0 dc 0.8
iro 0 ao dc 3.1u
vibo ao 0 dc 0
vlego lo 0 dc 0
rlo lo 0 1k
vo_cm vcm_o 0 dc 0.8
vo_1p n1p_o 0 dc 0.9
vo_1n n1n_o 0 dc 0.7
vo_op op_o 0 dc 0.8
vo_on on_o 0 dc 0.8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 50u
let ib = i(vib)
let ileg = i(vleg)
wrdata startup_ramp.dat ib ileg
let vcm = v(vcm_r)
let cm1 = (v(n1p_r) + v(n1n_r)) / 2
let cm2 = (v(op_r) + v(on_r)) / 2
wrdata startup_ramp_cm.dat vcm cm1 cm2
let ib = i(vibo)
let ileg = i(vlego)
wrdata startup_on.dat ib ileg
let vcm = v(vcm_o)
let cm1 = (v(n1p_o) + v(n1n_o)) / 2
let cm2 = (v(op_o) + v(on_o)) / 2
wrdata startup_on_cm.dat vcm cm1 cm2
.endc
.end
