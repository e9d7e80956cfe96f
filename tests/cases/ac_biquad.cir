* Known low-pass for the ac post-processing (ideal VCCS gm-C biquad, a test deck):
* per side C1 s v1 = gm (vin - v2), C2 s v2 = gm (v1 - v2), gm = 44.4288 uS, C1 = 10 pF,
* C2 = 5 pF: pole pair 1.000 MHz, Q = sqrt(C2/C1) = 0.70711; then outside the loop a unity
* buffer and an RC pole at 50 MHz (excess phase that is not the pair's Q).
.param gm=44.4288e-6 fp=50e6 rb=1k
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
g1p 0 n1p inp v2p {gm}
g1n 0 n1n inn v2n {gm}
c1p n1p 0 10p
c1n n1n 0 10p
g2p 0 v2p n1p v2p {gm}
g2n 0 v2n n1n v2n {gm}
c2p v2p 0 5p
c2n v2n 0 5p
rlp n1p 0 1e12
rln n1n 0 1e12
ebp bp 0 v2p 0 1
ebn bn 0 v2n 0 1
rbp bp outp {rb}
rbn bn outn {rb}
cbp outp 0 {1/(6.283185307179586*rb*fp)}
cbn outn 0 {1/(6.283185307179586*rb*fp)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100Meg
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata ac.dat hre him
.endc
.end
