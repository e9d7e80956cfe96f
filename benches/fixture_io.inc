* Redbiq bench fixture, inputs, load and pins
* benches/fixture.inc less its supply: a deck that drives the rail itself (its source's node
* vsup, through rsup into vdd) includes this file alone.
vsp sp cms dc 0 ac {in_ac/2} sin(0 {in_amp} {in_f})
vsn sn cms dc 0 ac {-in_ac/2} sin(0 {-in_amp} {in_f})
rsp sp inp 1k
rsn sn inn 1k
cop outp 0 {cload}
con outn 0 {cload}
* trim, range and en pins: a driver on the rail (level 0 or 1 times v(vsup)) through 1 kohm
bt0 d0 0 v = v(vsup)*({floor(code/1)-2*floor(code/2)})
bt1 d1 0 v = v(vsup)*({floor(code/2)-2*floor(code/4)})
bt2 d2 0 v = v(vsup)*({floor(code/4)-2*floor(code/8)})
bt3 d3 0 v = v(vsup)*({floor(code/8)-2*floor(code/16)})
bt4 d4 0 v = v(vsup)*({floor(code/16)-2*floor(code/32)})
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
brg drg 0 v = v(vsup)*({range})
rrg drg rg 1k
venw enw 0 pwl(0 {en0} {en_t} {en0} {en_t+100n} {1-en0} {en_t2} {1-en0} {en_t2+100n} {en0})
ben den 0 v = v(vsup)*v(enw)
ren den en 1k
