* Redbiq margins bench (design review R5; review of the first cut, F4): saturation margins
* |Vds| - |Vdsat| (mV) of every device of both OTAs and both CMFBs that must stay saturated,
* whole filter, at the operating point, in four states: quiescent; the input at +100 mV
* differential DC (the 200 mVpp full scale's peak, quasi-static at 100 kHz) with the source CM
* on vcm; that input with the source CM 25 mV above vcm (the ceiling's worst); the opposite
* input with the source CM 25 mV below vcm (the floor's worst). Prints the least margin of
* each state and margin_min_mv, the least of all. Rows run it at the top code (31, the most
* current) where the window is narrowest (architecture, "Budgets": CM window >= 60 mV).
.param code=31 sup_ac=0 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.param vcmo=0
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
* the source's CM is vcm + vcmo; the fixture's per-side sources vsp, vsn get +-dm/2 DC
vcms cms vcm dc {vcmo}
.control
set pmos = ( mtp mtn mpa mpb mna mnb mptp mptn mpcp mpcn )
set nmos = ( msfp msfn mscp mscn mncp mncn )
set cpmos = ( mta mtb m1a m1b m2a m2b m3a m3b m4a m4b )
let margin_min_mv = 1e6
let st = 0
foreach dm 0 0.1 0.1 -0.1
  let st = st + 1
  if st = 3
    alterparam vcmo = 0.025
  end
  if st = 4
    alterparam vcmo = -0.025
  end
  reset
  alter @vsp[dc] = $dm/2
  alter @vsn[dc] = -$dm/2
  op
  let vod_mv = 1e3*(v(outp)-v(outn))
  let vocm_mv = 1e3*((v(outp)+v(outn))/2-v(vcm))
  let least = 1e6
  foreach o xota1 xota2
    foreach d $pmos
      let m = 1e3*(abs(@m.xdut.xcore.{$o}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$o}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if m < least
        let least = m
      end
    end
    foreach d $nmos
      let m = 1e3*(abs(@m.xdut.xcore.{$o}.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$o}.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
      if m < least
        let least = m
      end
    end
  end
  foreach c xcm1 xcm2
    foreach d $cpmos
      let m = 1e3*(abs(@m.xdut.xcore.{$c}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$c}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if m < least
        let least = m
      end
    end
  end
  echo state $&st: output $&vod_mv mV differential, CM $&vocm_mv mV from vcm, least margin $&least mV
  if least < margin_min_mv
    let margin_min_mv = least
  end
end
print margin_min_mv
.endc
.end
