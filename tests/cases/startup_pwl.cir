* Known start-up for the startup post-processing (a test deck): PWL currents through
* ammeters in the same form as the startup bench (let ib = i(vib), let ileg = i(vleg)).
* Ramp run: ib 0 until 12 us, 3.2 uA at 17 us, 3.1 uA from 20 us: outside +-1% of 3.1 uA
* until 17 + 3 (0.069/0.1) = 19.07 us, 9.07 us after the 10 us ramp end. The leg carries
* 1 uA from 5 to 15 us and nothing after 18 us. On run: ib 3.1 uA throughout, leg off.
irr 0 ar pwl(0 0 12u 0 17u 3.2u 20u 3.1u 50u 3.1u)
vib ar 0 dc 0
ilr 0 lr pwl(0 0 5u 1u 15u 1u 18u 0 50u 0)
vleg lr 0 dc 0
iro 0 ao dc 3.1u
vibo ao 0 dc 0
vlego lo 0 dc 0
rlo lo 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 50u
let ib = i(vib)
let ileg = i(vleg)
wrdata startup_ramp.dat ib ileg
let ib = i(vibo)
let ileg = i(vlego)
wrdata startup_on.dat ib ileg
.endc
.end
