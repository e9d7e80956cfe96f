* trim_array_block: the trim array alone, biased as in the filter, output current at every code
* pg and pc come from copies of bias_core's own bias devices (xschem/bias_core.sch): the pg
* diode, 16 trim-unit copies (pfet_01v8_lvt W=3.245 L=5) carrying I(P1)/2, and the pc replica,
* two trim-unit copies as a diode under a copy of the trim cascode (pfet_01v8 W=2 L=0.5, x2)
* carrying 2 Iu = I(P1)/16; I(P1) = 3.1 uA, its tt value, at every corner. ib runs into a copy
* of mirror_tree's input diode (nfet_01v8 W=8 L=8 nf=2) through a 0 V ammeter. Trim pins are
* driven through 1 kohm from 0 or {vdd}; the block has its own supply source so that its
* current is read apart from the bias copies'.
* Prints ib at codes 0, 12 and 31, the largest and smallest step between adjacent codes in
* percent of ib (the steps are 1/(20 + code) each when the units match: 5.00 % for 0 -> 1),
* the number of negative steps, and the block's supply current at code 12.
* Run by signoff on the cell's extraction (signoff/trim_array.toml) or its schematic
* (--schematic); signoff supplies the models, corner and the trim_array subcircuit.
.param ip1=3.1u

vsup vdd 0 {vdd}
rsup vdd va 1
vblk va vb 0
xdut vb 0 pg pc t0 t1 t2 t3 t4 ib trim_array

* bias copies (kit devices on the block's pg and pc ports)
xud pg pg va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=16 m=16
ipg pg 0 {ip1/2}
xur pr pr va va sky130_fd_pr__pfet_01v8_lvt L=5 W=3.245 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
xcr pc pc pr va sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
ipc pc 0 {ip1/16}

* ib into the mirror tree's input diode
vib ib ibd 0
xms0 ibd ibd 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* trim pins through 1 kohm; the sources are set per code below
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
set prev = 0
set minstep = 1000
set maxstep = -1000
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
    let iblk = i(vblk)*1e6
    set idd12 = "$&iblk"
  end
  if $prev gt 0
    let st = (ibc/$prev - 1)*100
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
  end
  set prev = "$&ibc"
  set ib_$code = "$&ibc"
end
echo "ib_code0_ua = $ib_0"
echo "ib_code12_ua = $ib_12"
echo "ib_code31_ua = $ib_31"
echo "step_max_pct = $maxstep"
echo "step_min_pct = $minstep"
echo "negative_steps = $nneg"
echo "idd_code12_ua = $idd12"
.endc
.end
