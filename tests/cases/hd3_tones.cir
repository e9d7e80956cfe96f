* Known distortion for the hd3 post-processing (a test deck): vod = 100 mV at 100 kHz
* + 0.1 mV at 200 kHz (-60 dBc) + 1 mV at 300 kHz (-40 dBc), with an offset and phases;
* a pulse on a side node breaks the time steps into uneven ones.
v1 a 0 sin(0.02 0.1 100k 0 0 10)
v2 b a sin(0 0.1m 200k 0 0 45)
v3 vod b sin(0 1m 300k 0 0 -30)
vp p 0 pulse(0 1 0 5n 5n 0.37u 1.13u)
rp p q 1k
cp q 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 60u
let vod = v(vod)
wrdata hd3.dat vod
.endc
.end
