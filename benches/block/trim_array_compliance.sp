* trim_array_compliance: ib against its node voltage, 0.3 V to 1.0 V (schematic)
* bias_core feeds pg and pc; ib's node is swept by an ideal source (the mirror tree's input
* sits in this range). Codes 0, 12 and 31 (trim pins through 1 kohm from 0 or vdd).
* Prints, per code, ib at 0.65 V and the largest excursion of ib over 0.3-1.0 V from that
* value, in percent (limit 1%); also the node voltage where ib first falls 1% below its
* 0.65 V value when swept on up to vdd (headroom).
* Corner-free: `signoff sim benches/blocks.toml trim_array_compliance --corner C --schematic` (any corner;
* --at vdd=... for a crossing); signoff supplies models, temperature, supply and cells.

vsup vdd 0 {vdd}
rsup vdd va 1
xbias va 0 pg pc su_leg su_core va bias_core
vleg su_leg su_core 0
xtrim va 0 pg pc t0 t1 t2 t3 t4 ib trim_array
vib ib 0 0.65
rt0 t0 d0 1k
rt1 t1 d1 1k
rt2 t2 d2 1k
rt3 t3 d3 1k
rt4 t4 d4 1k
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0

.control
set num_threads=1
op
let vhv = v(vdd)
set vh = "$&vhv"
foreach code 0 12 31
  let bb = vector(5)
  let bb[0] = $code % 2
  let bb[1] = floor($code/2) % 2
  let bb[2] = floor($code/4) % 2
  let bb[3] = floor($code/8) % 2
  let bb[4] = floor($code/16) % 2
  let vv = bb*$vh
  alter vt0 dc = vv[0]
  alter vt1 dc = vv[1]
  alter vt2 dc = vv[2]
  alter vt3 dc = vv[3]
  alter vt4 dc = vv[4]
  dc vib 0.3 1.0 0.01
  let ibv = i(vib)*1e6
  meas dc ib65 find ibv at=0.65
  let dev = abs(ibv/ib65 - 1)*100
  let dev_max_pct = vecmax(dev)
  echo "code $code ib_ua_at_0.65V $&ib65 max_dev_pct_0.3_to_1.0V $&dev_max_pct"
  set i65 = "$&ib65"
  dc vib 0.3 $vh 0.005
  let ibw = i(vib)*1e6
  let low = $i65*0.99
  let v_1pct = 0
  meas dc v_1pct when ibw=low fall=1
  echo "code $code headroom_v_at_1pct_drop $&v_1pct"
end
.endc
.end
