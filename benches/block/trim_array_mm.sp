* trim_array_mm: trim steps with the kit's mismatch on (run it with --samples N: fixed seeds)
* Same circuit and code loop as trim_array_codes.sp, plus the unit's sigma estimate below.
* Also estimates sigma of one unit's current from the five bits: with Iu the mean unit current
* (ib(31) - ib(0))/31 and e_k = (ib(2^k) - ib(0))/(2^k Iu) - 1, each e_k has variance
* sigma^2/2^k, so sigma_unit_est = sqrt(mean_k(2^k e_k^2)) (5 samples per seed; pool seeds).
* ib's node is held at 0.65 V (mid of its 0.3-1.0 V range) by an ideal source, which is also
* the ammeter. Trim pins are driven through 1 kohm from 0 or vdd. trim_array has its own
* supply source so that its current (ib included) is read apart from bias_core's.
* Prints ib per code, each step in percent of ib, the step in f0 terms for f0 ~ ib^0.86 (the
* exponent measured on P1 at code 0's current, the steepest; the architecture assumed 0.6-0.7),
* the smallest and largest step in ib and the largest in f0, the number of negative steps
* (0 = monotonic), ib/I(P1) at the nominal code 12, ib(0)/ib(12) and ib(31)/ib(12), and
* trim_array's supply current at code 12.
* Corner-free: `signoff sim benches/blocks.toml trim_array_mm --corner C --schematic` (any corner;
* --at vdd=... for a crossing; --samples N for fixed-seed mismatch); signoff supplies models, temperature, supply and cells.

vsup vdd 0 {vdd}
rsup vdd va 1
vsupt vdd vt 0
xbias va 0 pg pc su_leg su_core va bias_core
vleg su_leg su_core 0
xtrim vt 0 pg pc t0 t1 t2 t3 t4 ib trim_array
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
save all @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
op
let vhv = v(vdd)
set vh = "$&vhv"
set prev = 0
set minstep = 1000
set maxstep = -1000
set maxf0 = -1000
set nneg = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  op
  let ibc = i(vib)*1e6
  if $code eq 12
    let ratio12 = i(vib)/@m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
    let itrim12 = i(vsupt)*1e6
    set r12 = "$&ratio12"
    set ib12 = "$&ibc"
    set it12 = "$&itrim12"
  end
  if $prev gt 0
    let st = (ibc/$prev - 1)*100
    let f86 = ((ibc/$prev)^0.86 - 1)*100
    echo "code $code ib_ua $&ibc step_pct $&st f0_step_pct $&f86"
    if f86 gt $maxf0
      set maxf0 = "$&f86"
    end
    if st lt $minstep
      set minstep = "$&st"
    end
    if st gt $maxstep
      set maxstep = "$&st"
    end
    if st lt 0
      let nn = $nneg + 1
      set nneg = "$&nn"
    end
  else
    echo "code $code ib_ua $&ibc"
  end
  set prev = "$&ibc"
  set ib_$code = "$&ibc"
end
let iu = ($ib_31 - $ib_0)/31
let ek = vector(5)
let ek[0] = ($ib_1 - $ib_0)/iu - 1
let ek[1] = ($ib_2 - $ib_0)/(2*iu) - 1
let ek[2] = ($ib_4 - $ib_0)/(4*iu) - 1
let ek[3] = ($ib_8 - $ib_0)/(8*iu) - 1
let ek[4] = ($ib_16 - $ib_0)/(16*iu) - 1
let wk = vector(5)
let wk[0] = 1
let wk[1] = 2
let wk[2] = 4
let wk[3] = 8
let wk[4] = 16
let sigma_unit_est_pct = sqrt(mean(wk*ek*ek))*100
let iu_na = iu*1e3
let e_pct = ek*100
print e_pct
print iu_na sigma_unit_est_pct
echo "min_step_pct = $minstep"
echo "max_step_pct = $maxstep"
echo "max_f0_step_pct = $maxf0"
echo "negative_steps = $nneg"
echo "ib_over_ip1_code12 = $r12"
let lo = $ib_0/$ib12
let hi = $ib_31/$ib12
echo "ib0_over_ib12 = $&lo"
echo "ib31_over_ib12 = $&hi"
echo "trim_supply_ua_code12 = $it12"
.endc
.end
