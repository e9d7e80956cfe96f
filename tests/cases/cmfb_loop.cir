* Known three-pole loop for the Tian probe post-processing (a test deck, not product):
* ctl -> g1 (inverting) -> n1 -> g2 -> n2 -> g3 -> drv, probe between drv and ctl.
* Closed: T = g1 g2 g3 Z1 Z2 (Z3 || Zl), Zk = Rk/(1 + s Rk Ck), Zl = rl || cl on ctl.
* Element values come as .param lines written by the test in front of this file.
g1 n1 0 ctl 0 {g1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 n2 n1 0 {g2}
r2 n2 0 {r2}
c2 n2 0 {c2}
g3 0 drv n2 0 {g3}
r3 drv 0 {r3}
c3 drv 0 {c3}
rl ctl 0 {rl}
cl ctl 0 {cl}
* Tian probe, loop 1 (as in redbiq/post.py)
vtian1 drv ctl dc 0 ac 0
itian1 0 ctl dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vtian1[acmag] = 1
alter @itian1[acmag] = 0
ac dec 40 1k 1G
let drv_re = real(v(drv))
let drv_im = imag(v(drv))
let ctl_re = real(v(ctl))
let ctl_im = imag(v(ctl))
wrdata cmfb1_v.dat drv_re drv_im ctl_re ctl_im
alter @vtian1[acmag] = 0
alter @itian1[acmag] = 1
ac dec 40 1k 1G
let ip_re = real(i(vtian1))
let ip_im = imag(i(vtian1))
wrdata cmfb1_i.dat ip_re ip_im
.endc
.end
