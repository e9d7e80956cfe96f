* Redbiq psrr bench: supply to differential output at 100 kHz, nominal code
* 1 V AC on the supply source. Two runs of the same sample:
*   track  the source CM is the vcm pin, so the inputs move with vcm's ripple;
*   held   the source CM is vcm's DC value without ripple (an AC-coupled source biased from
*          vcm through 1 Gohm against 1 F), so OTA1's pairs see the CM ripple that vcm and
*          the outputs carry and their gm mismatch converts it.
* psrr_100k_db is the worse of the two; vcm_gain is vcm's supply gain (review L3: <= 0.5).
* The held run also reads 1 and 10 kHz (below vcm's filter, where vcm carries most of the
* ripple): psrr_low_held_db is the worst of 1, 10 and 100 kHz with the source CM held.
.param code=12 sup_ac=1 sup_v0={vdd} sup_tr=1u in_ac=0 in_amp=0 in_f=100k cload=1p range=0 en0=1 en_t=1 en_t2=2 dip_t=1 dip_v=0 dip_w=1u
.param rcm=1m ccm=1f
.include spice/redbiq.spice
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm t0 t1 t2 t3 t4 rg en redbiq
rcm vcm cms {rcm}
ccm cms 0 {ccm}
.control
op
let idd_op_ua = -i(vsup)*1e6
print idd_op_ua
ac lin 1 100k 100k
let psrr_track_db = -db(v(outp)-v(outn))
print psrr_track_db
let vcm_gain = mag(v(vcm))
print vcm_gain
set track = $&psrr_track_db
alterparam rcm=1G
alterparam ccm=1
reset
ac dec 1 1k 100k
let held_db = -db(v(outp)-v(outn))
let psrr_held_1k_db = held_db[0]
let psrr_held_10k_db = held_db[1]
let psrr_held_db = held_db[2]
print psrr_held_1k_db
print psrr_held_10k_db
print psrr_held_db
let psrr_low_held_db = vecmin(held_db)
print psrr_low_held_db
let psrr_100k_db = $track
if psrr_held_db < psrr_100k_db
  let psrr_100k_db = psrr_held_db
end
print psrr_100k_db
.endc
.end
