* Redbiq psrr_sweep bench: supply to differential output, 1 kHz to 100 MHz, nominal code
* The psrr bench's two cases over frequency (the rail carries the MCU's clock edges, so the
* sweep goes to 100 MHz); 1 V AC on the supply source:
*   track  the source CM is the vcm pin, so the inputs move with vcm's ripple;
*   held   the source CM is vcm's DC value without ripple (1 Gohm against 1 F).
* Writes psrr_track.dat (frequency, rejection in dB, vcm's supply gain) and psrr_held.dat
* (frequency, rejection in dB) for docs/plots.py, and prints each case and the worse of the
* two at 100 kHz, 1, 10 and 100 MHz. The differential output reads only the netlist's
* symmetry unless the run carries mismatch: run it with samples (make plots: 10).
.param code=12 sup_ac=1 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.param rcm=1m ccm=1f
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
rcm vcm cms {rcm}
ccm cms 0 {ccm}
.control
set wr_singlescale
set wr_vecnames
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
* case track
ac dec 10 1k 100Meg
let psrr_track_db = -db(v(outp)-v(outn))
* vcm's supply gain (design review L3): what the held case leaves as CM error at OTA1's pairs
let vcm_gain = mag(v(vcm))
wrdata psrr_track.dat psrr_track_db vcm_gain
meas ac track_100k_db find psrr_track_db at=100k
meas ac track_1meg_db find psrr_track_db at=1Meg
meas ac track_10meg_db find psrr_track_db at=10Meg
meas ac track_100meg_db find psrr_track_db at=100Meg
* carried in strings: a vector of this plot is gone after the next analysis
set t100k = $&track_100k_db
set t1meg = $&track_1meg_db
set t10meg = $&track_10meg_db
set t100meg = $&track_100meg_db
* case held
alterparam rcm=1G
alterparam ccm=1
reset
ac dec 10 1k 100Meg
let psrr_held_db = -db(v(outp)-v(outn))
wrdata psrr_held.dat psrr_held_db
meas ac held_100k_db find psrr_held_db at=100k
meas ac held_1meg_db find psrr_held_db at=1Meg
meas ac held_10meg_db find psrr_held_db at=10Meg
meas ac held_100meg_db find psrr_held_db at=100Meg
* the worse (smaller) of the two cases at each spot
let psrr_100k_db = $t100k
if held_100k_db < psrr_100k_db
  let psrr_100k_db = held_100k_db
end
let psrr_1meg_db = $t1meg
if held_1meg_db < psrr_1meg_db
  let psrr_1meg_db = held_1meg_db
end
let psrr_10meg_db = $t10meg
if held_10meg_db < psrr_10meg_db
  let psrr_10meg_db = held_10meg_db
end
let psrr_100meg_db = $t100meg
if held_100meg_db < psrr_100meg_db
  let psrr_100meg_db = held_100meg_db
end
print psrr_100k_db
print psrr_1meg_db
print psrr_10meg_db
print psrr_100meg_db
.endc
.end
