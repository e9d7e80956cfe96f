# mirror_tree layout: ib -> vbp vbpc vbn vbnc, the vcm divider and its start-up path, MCV.
# Run from the project root (writes build/layout/mirror_tree.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mirror_tree.tcl
# As layout/trim_array.tcl: devices come from the kit's generators (sky130::*_draw), one cell
# per finger size; every terminal runs straight on metal1 to a metal2 track in the channel
# beside its row (drains, sources, taps and resistor bottoms down; gates and resistor tops up),
# and metal3 spines on the right join a net's tracks. Ports and probe nets are labelled on
# their spines.

# --- devices: equal to the schematic xschem/mirror_tree.sch (build/xschem/mirror_tree.spice).
# name type W L nf m D G S B. W is the device's total width; it is drawn as nf x m one-finger
# devices of W/nf, each named once per finger in ROWS below. A resistor: W L, nets A B.
set DEVICES {
    MC0  nfet_01v8_lvt  40   0.5  4 1   ib   ib   n0   vss
    MS0  nfet_01v8      8    8    2 1   n0   ib   vss  vss
    MC2  nfet_01v8_lvt  20   0.5  2 1   vbp  ib   m2   vss
    MS2  nfet_01v8      4    8    1 1   m2   ib   vss  vss
    MS5  nfet_01v8      4    8    1 1   vbpc ib   vss  vss
    MS3  nfet_01v8      4    8    1 1   n3   vbn  vss  vss
    MS6  nfet_01v8      4    8    1 1   n6   vbn  vss  vss
    MS7  nfet_01v8      8    8    2 1   flr  vbn  vss  vss
    MQ3  nfet_01v8      4    8    1 1   qd   qd   vss  vss
    MQ4  nfet_01v8      4    8    1 1   vcm  qd   vss  vss
    MP2  pfet_01v8_lvt  32   4    2 1   vbp  vbp  vdd  vdd
    MP3  pfet_01v8_lvt  32   4    2 1   p3   vbp  vdd  vdd
    MP4  pfet_01v8_lvt  32   4    2 1   p4   vbp  vdd  vdd
    MQT  pfet_01v8_lvt  64   2    8 1   qt   vbp  vdd  vdd
    MQ1  pfet_01v8_lvt  16   2    2 1   qd   vm   qs   qs
    MQ2  pfet_01v8_lvt  16   2    2 1   vcm  vcm  qs   qs
    MPC3 pfet_01v8_lvt  4    1    1 1   vbn  vbpc p3   vdd
    MPC4 pfet_01v8_lvt  4    1    1 1   t4   vbpc p4   vdd
    MPA  pfet_01v8_lvt  4    1    1 1   vbpc vbpc z    vdd
    MPB  pfet_01v8_lvt  1    2    1 1   z    vbpc vdd  vdd
    MR   pfet_01v8_lvt  8    1    2 1   ceil ceil a6   a6
    MQE  pfet_01v8      4    1    1 1   qs   rld  qt   vdd
    MTD  pfet_01v8_lvt  1    2    1 1   tp   tp   vdd  vdd
    MTI  pfet_01v8_lvt  1    2    1 1   ti1  tp   vdd  vdd
    MTF  pfet_01v8      0.42 1    1 1   tn   rlb  vdd  vdd
    MI1P pfet_01v8      0.42 1    1 1   ra   tn   vdd  vdd
    MI2P pfet_01v8      0.42 1    1 1   rel  ra   vdd  vdd
    MI3P pfet_01v8      0.42 1    1 1   rlb  rel  vdd  vdd
    MI4P pfet_01v8      0.42 1    1 1   rld  rlb  vdd  vdd
    MC3  nfet_01v8      4    1    1 1   vbn  vbnc n3   vss
    MC6  nfet_01v8      4    1    1 1   ceil vbnc n6   vss
    MA   nfet_01v8      4    1    1 1   vbnc vbnc y    vss
    MF   nfet_01v8      4    1    1 1   vdd  t4   flr  vss
    MB   nfet_01v8      0.42 4    1 1   y    vbnc vss  vss
    MSW  nfet_01v8      0.42 0.15 1 1   vm   rel  vcm  vss
    MQC  nfet_01v8      0.42 1    1 1   qd   rld  vss  vss
    MTN  nfet_01v8      0.42 16   1 1   tk   ib   vss  vss
    MTS  nfet_01v8      0.42 1    1 1   tp   rlb  tk   vss
    MI1N nfet_01v8      0.42 4    1 1   ra   tn   vss  vss
    MI2N nfet_01v8      0.42 1    1 1   rel  ra   vss  vss
    MI3N nfet_01v8      0.42 1    1 1   rlb  rel  vss  vss
    MI4N nfet_01v8      0.42 1    1 1   rld  rlb  vss  vss
    MCV  nfet_01v8_lvt  20   20   1 10  vss  vcm  vss  vss
    MTC  nfet_01v8_lvt  16   6    1 1   vss  tn   vss  vss
    MXS  pfet_01v8      8    0.15 2 1   rs   enb  vdd  vdd
    MEI1P pfet_01v8     0.42 0.5  1 1   enb  en   vdd  vdd
    MEI2P pfet_01v8     0.42 0.5  1 1   ena  enb  vdd  vdd
    MXP1 pfet_01v8      0.42 0.5  1 1   vbp  ena  vdd  vdd
    MXP2 pfet_01v8      0.42 0.5  1 1   vbpc ena  vdd  vdd
    MRC  pfet_01v8_lvt  8    8    1 1   vdd  rr   vdd  vdd
    MRI1P pfet_01v8     0.42 16   1 1   rrb  rr   vdd  vdd
    MRI2P pfet_01v8     0.42 0.5  1 1   rrt  rrb  vdd  vdd
    MWP1 pfet_01v8_lvt  24   2    3 1   wd1  vbp  vdd  vdd
    MWP2 pfet_01v8_lvt  32   2    4 1   wd2  vbp  vdd  vdd
    MWE1 pfet_01v8      0.42 0.5  1 1   wlo  rld  wd1  vdd
    MWE2 pfet_01v8      0.42 0.5  1 1   whi  rld  wd2  vdd
    MWCH pfet_01v8      0.42 0.5  1 1   whi  ena  vdd  vdd
    MWCR pfet_01v8      0.42 0.5  1 1   whi  rlb  vdd  vdd
    MWIP pfet_01v8      0.42 0.5  1 1   whb  whi  vdd  vdd
    MTW1 pfet_01v8      0.42 0.5  1 1   ti2  wlo  ti1  vdd
    MTW2 pfet_01v8      0.42 0.5  1 1   tn   whb  ti2  vdd
    MEI1N nfet_01v8     0.42 0.5  1 1   enb  en   vss  vss
    MEI2N nfet_01v8     0.42 0.5  1 1   ena  enb  vss  vss
    MXN1 nfet_01v8      0.42 0.5  1 1   vbn  enb  vss  vss
    MXN2 nfet_01v8      0.42 0.5  1 1   vbnc enb  vss  vss
    MXN3 nfet_01v8      0.42 0.5  1 1   ib   enb  vss  vss
    MRE  nfet_01v8      0.42 0.5  1 1   tn   enb  vss  vss
    MRK  nfet_01v8      0.42 16   1 1   rr   vbn  vss  vss
    MRX  nfet_01v8      0.42 0.5  1 1   rr   enb  vss  vss
    MRD  nfet_01v8      0.42 1    1 1   rr   rr   vss  vss
    MRI1N nfet_01v8_lvt 4    0.5  1 1   rrb  rr   vss  vss
    MRI2N nfet_01v8     0.42 0.5  1 1   rrt  rrb  vss  vss
    MRR  nfet_01v8      0.42 0.5  1 1   tn   rrt  vss  vss
    MWN1 nfet_01v8      3.4  8    1 1   wlo  qd   vss  vss
    MWN2 nfet_01v8      3.4  8    1 1   whi  qd   vss  vss
    MWCW nfet_01v8      0.42 0.5  1 1   wlo  rld  vss  vss
    MWIN nfet_01v8      0.42 0.5  1 1   whb  whi  vss  vss
    MWCX nfet_01v8      0.42 0.5  1 1   wlo  enb  vss  vss
    RT   res_high_po    0.35 80   - -   a6   -    rs   -
    ROFF res_high_po    0.35 80   - -   vbnc -    t4   -
    RM1  res_high_po    0.35 540  - -   vm   -    ceil -
    RM2  res_high_po    0.35 490  - -   flr  -    vm   -
}
set PORTS {vdd vss ib vbp vbpc vbn vbnc vcm en}

# --- resistors: res_high_po stripes of RSTRIPE um in series (stripe ends joined on metal1
# where two neighbours share an inner net), split into segments so RM1 and RM2 cross over two
# rows. Segment: name resistor stripes net-from net-to ("_x": an inner net, not labelled).
set RSTRIPE 10
set RSEG {
    RT   RT   8  rs   a6
    ROFF ROFF 8  t4   vbnc
    RM1a RM1  27 ceil _m1
    RM1b RM1  27 _m1  vm
    RM2a RM2  25 vm   _m2
    RM2b RM2  24 _m2  flr
}

# --- rows, top to bottom. pmos: T n-tap of the current well, W=NET starts a well island on
# NET, | a gap between islands; nmos: T p-tap (vss); d:DEV a dummy of DEV's finger size, tied
# to the well (pmos) or vss; res: a segment of RSEG or rd (a dummy stripe, both ends on vss).
# Matching: each mirror group is mirror-symmetric about its centre (interdigitated, common
# centroid in one dimension) with dummies at its ends.
set ROWS {
    {pmos {W=vdd T d:MRC MRC d:MRC T d:MXS MXS MXS d:MXS T}}
    {pmos {W=vdd T d:MWP1 MWP2 MWP1 MWP2 MWP1 MWP2 MWP1 MWP2 d:MWP1 T}}
    {pmos {W=vdd T d:MXP1 MEI1P MEI2P MXP1 MXP2 MRI2P MWE1 MWE2 MWCH MWCR MWIP MTW1 MTW2 d:MXP1 T MRI1P T}}
    {pmos {W=vdd T d:MP2 MP3 MP4 MP2 T MP2 MP4 MP3 d:MP2 T | W=a6 T d:MR MR MR d:MR T}}
    {pmos {W=vdd T d:MPA MPC3 MPA MPC4 d:MPA T d:MPB MTD MPB MTI d:MPB T d:MQE MQE d:MQE
           T d:MTF MTF MI1P MI2P MI3P MI4P d:MTF T}}
    {pmos {W=vdd T d:MQT MQT MQT MQT MQT T MQT MQT MQT MQT d:MQT T | W=qs T d:MQ1 MQ1 MQ2 MQ2 MQ1 d:MQ1 T}}
    {nmos {T d:MS0 MS0 MS2 T MS5 MS0 d:MS0 T}}
    {nmos {T d:MS3 MS7 MS3 T MS6 MS7 d:MS3 T}}
    {nmos {T d:MQ3 MQ3 T MQ4 d:MQ3 T MTN T}}
    {nmos {T d:MA MC3 MA MC6 MF d:MA T d:MC0 MC0 MC2 MC0 MC0 MC2 MC0 d:MC0 T MXN3 T}}
    {nmos {T d:MB MB MI1N d:MB T d:MSW MSW d:MSW T d:MQC MQC MTS MI2N MI3N MI4N d:MQC T}}
    {nmos {T d:MXN1 MEI1N MEI2N MXN1 MXN2 MRE MRX MRI2N MRR MWCW MWCX MWIN MRD d:MXN1
           T d:MRI1N MRI1N d:MRI1N T}}
    {nmos {T d:MWN1 MWN1 MWN2 d:MWN1 T MRK T}}
    {res  {rd RT RM1a RM2a rd}}
    {res  {rd RM2b RM1b ROFF rd}}
    {nmos {T MCV T MCV T MCV T MCV T} wide}
    {nmos {T MCV T MCV T MCV T MCV T} wide}
    {nmos {T MCV T MCV T MTC T} wide}
}
# A row marked wide (MCV, MTC: gate capacitors) runs on under the metal3 spines: only vss,
# vcm and tn reach it, so no other spine crosses it.

set CELL  mirror_tree
set GAP   0.5     ;# diffusion to diffusion between neighbours in a row
set WGAP  1.6     ;# gap item between two well islands (n-well spacing 1.27)
set PITCH 0.56    ;# metal2 track pitch in a channel (tracks 0.38 wide)
set MARG  0.35    ;# channel edge to the rows beside it
set OUT   build/layout

# ---------------------------------------------------------------------------------------
proc um {v} { return "[expr {round($v * 200) / 200.0}]um" }
proc on10 {v} { return [expr {round($v * 100) / 100.0}] }   ;# device origins on a 10 nm grid
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
               [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc bbum {layer} {        ;# bounding box of LAYER in the edit cell, um
    select top cell
    box values {*}[box values]
    select area $layer
    set s [cif scale out]
    set r [lmap v [select bbox] {expr {$v * $s}}]
    select clear
    return $r
}

# the device table
array set DEV {}
set ORDERALL {}
foreach {n type w l nf m d g s b} $DEVICES {
    set DEV($n) [list $type $w $l $nf $m $d $g $s $b]
    foreach net [list $d $g $s] { if {$net ne "-"} { lappend ORDERALL $net } }
}

# Device cells from the kit generator: one finger, no guard ring (the block has its own taps),
# gate contacted at the top only, so the drain and source stripes can run down. Measured here:
# DY (channel centre below the origin, botc=0), SX (stripe centre from the gate centre),
# MTOP (gate contact's metal1 top), MBOT (stripes' metal1 bottom), CW (diffusion width),
# ETOP/EBOT (cell extent). A dummy variant ties gate, drain and source together on metal1.
proc devcell {name type w l dummy} {
    global DY SX MTOP MBOT CW ETOP EBOT
    load $name -silent
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w ; dict set p l $l ; dict set p nf 1 ; dict set p guard 0 ; dict set p botc 0
    sky130::sky130_fd_pr__${type}_draw $p
    set t [string index $type 0]
    lassign [bbum ${t}diffc] x0 y0 x1 y1
    set DY($name) [expr {($y0 + $y1) / 2.0}]
    set SX($name) [expr {($x1 - $x0) / 2.0 - 0.085}]
    lassign [bbum ${t}diff] dx0 - dx1 -
    set CW($name) [expr {$dx1 - $dx0}]
    lassign [bbum metal1] - MBOT($name) - MTOP($name)
    select top cell
    set s [cif scale out]
    lassign [lmap v [box values] {expr {$v * $s}}] - EBOT($name) - ETOP($name)
    set EBOT($name) [expr {-$EBOT($name)}]
    if {$dummy} {
        set sx $SX($name)
        rect metal1 [expr {-$sx-0.115}] [expr {$DY($name) + $w/2.0 - 0.2}] [expr {$sx+0.115}] $MTOP($name)
    }
}
# A res_high_po stripe of RSTRIPE um: contacts and metal1 at both heads.
proc rescell {name w l} {
    global MTOP MBOT CW ETOP EBOT
    load $name -silent
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $w ; dict set p l $l ; dict set p nx 1 ; dict set p m 1 ; dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    lassign [bbum metal1] - MBOT($name) - MTOP($name)
    set CW($name) 0.33                 ;# with GAP: the generator's own stripe pitch, 0.83 um
    set ETOP($name) [expr {$MTOP($name) + 0.3}]   ;# head joins sit above the heads
    set EBOT($name) [expr {-$MBOT($name) + 0.3}]
}
# Well or substrate tap, a vertical strip 2 um tall: diffusion, contacts, li, mcon, metal1.
# An n-tap carries its own n-well, so the cell is legal alone (as it is read from the GDS).
proc tapcell {name diff cont} {
    global CW ETOP EBOT
    load $name -silent
    if {$diff eq "nsubdiff"} { rect nwell -0.6 -1.4 0.6 1.4 ; set e 1.4 } else { set e 1.0 }
    rect $diff -0.205 -1.0 0.205 1.0
    rect $cont -0.085 -0.88 0.085 0.88
    rect locali -0.085 -0.96 0.085 0.96
    rect viali -0.085 -0.8 0.085 0.8
    rect metal1 -0.145 -0.86 0.145 0.86
    set CW($name) 0.41 ; set ETOP($name) $e ; set EBOT($name) $e
}

# one cell per finger size (and its dummy)
proc fingercell {dev dummy} {
    global DEV CELL
    lassign $DEV($dev) type w l nf
    set wf [format %g [expr {$w / double($nf)}]]
    set name [string map {. p} "${CELL}_${type}_${wf}_${l}"]
    if {$dummy} { append name _dum }
    if {![info exists ::CW($name)]} { devcell $name $type $wf $l $dummy }
    return $name
}
tapcell ${CELL}_ntap nsubdiff nsubdiffcont
tapcell ${CELL}_ptap psubdiff psubdiffcont
set RCELL ${CELL}_rstripe
rescell $RCELL 0.35 $RSTRIPE

# ---------------------------------------------------------------------------------------
# Rows of items: {dev CELL D G S WELL} {dum CELL NET WELL} {tap CELL NET WELL} {gap W}
# {res CELL TOPNET BOTNET}. Finger counts and resistor lengths are checked against the table.
array set fingers {}
array set rlen {}
array set segof {}
foreach {sg r n a b} $RSEG { set segof($sg) [list $r $n $a $b] }
set rows {} ; set kinds {} ; set wides {}
foreach rowdef $ROWS {
    lassign $rowdef kind toks wide
    lappend wides [expr {$wide eq "wide"}]
    set items {} ; set well ""
    foreach t $toks {
        if {[string match W=* $t]} { set well [string range $t 2 end] ; continue }
        if {$t eq "|"} { lappend items [list gap $WGAP] ; continue }
        if {$t eq "T"} {
            if {$kind eq "pmos"} { lappend items [list tap ${CELL}_ntap $well $well] } \
            else { lappend items [list tap ${CELL}_ptap vss ""] }
            continue
        }
        if {$t eq "rd"} { lappend items [list res $RCELL vss vss] ; continue }
        if {[info exists segof($t)]} {
            lassign $segof($t) r n a b
            incr rlen($r) [expr {$n * $RSTRIPE}]
            set prev $a
            for {set k 1} {$k <= $n} {incr k} {
                set next [expr {$k == $n ? $b : "_${t}_$k"}]
                if {$k % 2} { lappend items [list res $RCELL $prev $next] } \
                else { lappend items [list res $RCELL $next $prev] }
                set prev $next
            }
            continue
        }
        set dummy [string match d:* $t]
        set dev [expr {$dummy ? [string range $t 2 end] : $t}]
        if {![info exists DEV($dev)]} { error "row token $t: no device $dev in the table" }
        lassign $DEV($dev) type w l nf m d g s b
        set wn [expr {$kind eq "pmos" ? $well : ""}]
        if {$dummy} {
            lappend items [list dum [fingercell $dev 1] [expr {$kind eq "pmos" ? $well : "vss"}] $wn]
        } else {
            if {$kind eq "pmos" && $b ne $well} { error "$dev: body $b drawn in the $well well" }
            if {[string index $type 0] ne [string index $kind 0]} { error "$dev ($type) in a $kind row" }
            lappend items [list dev [fingercell $dev 0] $d $g $s $wn]
            incr fingers($dev)
        }
    }
    lappend rows $items ; lappend kinds $kind
}
foreach {n type w l nf m d g s b} $DEVICES {
    if {$type eq "res_high_po"} {
        if {![info exists rlen($n)] || $rlen($n) != $l} { error "$n: drawn [expr {[info exists rlen($n)] ? $rlen($n) : 0}] um, schematic L=$l" }
    } elseif {![info exists fingers($n)] || $fingers($n) != $nf * $m} {
        error "$n: [expr {[info exists fingers($n)] ? $fingers($n) : 0}] fingers drawn, schematic nf x m = [expr {$nf*$m}]"
    }
}

proc width {it} {
    if {[lindex $it 0] eq "gap"} { return [lindex $it 1] }
    return $::CW([lindex $it 1])
}
# Lay items out left to right from x0; returns {x item} pairs and the right end.
proc lay {x0 items} {
    set out {} ; set x $x0
    foreach it $items {
        set w [width $it]
        lappend out [list [on10 [expr {$x + $w/2.0}]] $it]
        set x [expr {$x + $w + $::GAP}]
    }
    return [list $out $x]
}
set placed {}
foreach items $rows { lappend placed [lindex [lay 0 $items] 0] }
set rows $placed

# Stripe ends joined on metal1: an inner net shared by two neighbouring stripes at one end.
array set joined {}
set NR [llength $rows]
for {set i 0} {$i < $NR} {incr i} {
    set r [lindex $rows $i]
    for {set k 0} {$k < [llength $r] - 1} {incr k} {
        lassign [lindex $r $k] xa a ; lassign [lindex $r [expr {$k+1}]] xb b
        if {[lindex $a 0] ne "res" || [lindex $b 0] ne "res"} continue
        foreach e {2 3} {
            set n [lindex $a $e]
            if {[string index $n 0] eq "_" && $n eq [lindex $b $e]} {
                set joined($i,$xa,$e) 1 ; set joined($i,$xb,$e) 1
                lappend jumps [list $i $xa $xb $e]
            }
        }
    }
}

# Terminals of a placed item in row i, relative to the row's centre line:
#   down: {net x ytop}  a drain/source stripe, tap or stripe foot: runs down to the channel below
#   up:   {net x ybot}  a gate contact or stripe head: runs up to the channel above
proc terms {i x it} {
    set c [lindex $it 1]
    switch [lindex $it 0] {
        gap { return {{} {}} }
        tap { return [list [list [list [lindex $it 2] $x -0.84]] {}] }
        dum { return [list [list [list [lindex $it 2] [expr {$x - $::SX($c)}] [expr {$::MBOT($c) + 0.02}]]] {}] }
        dev {
            lassign $it - - d g s
            set down [list [list $d [expr {$x - $::SX($c)}] [expr {$::MBOT($c) + 0.02}]] \
                           [list $s [expr {$x + $::SX($c)}] [expr {$::MBOT($c) + 0.02}]]]
            return [list $down [list [list $g $x [expr {$::MTOP($c) - 0.015}]]]]
        }
        res {
            lassign $it - - t b
            set down {} ; set up {}
            if {![info exists ::joined($i,$x,3)]} { lappend down [list $b $x [expr {$::MBOT($c) + 0.02}]] }
            if {![info exists ::joined($i,$x,2)]} { lappend up [list $t $x [expr {$::MTOP($c) - 0.02}]] }
            return [list $down $up]
        }
    }
}
proc extent {it} {   ;# {above below} the cell's origin
    if {[lindex $it 0] eq "gap"} { return {0 0} }
    set c [lindex $it 1]
    return [list $::ETOP($c) $::EBOT($c)]
}

# net order on the tracks of a channel: ports first, then as the table names them
set ORDER {}
foreach n [concat $PORTS $ORDERALL] { if {$n ni $ORDER} { lappend ORDER $n } }
foreach {sg r n a b} $RSEG { foreach x [list $a $b] { if {$x ni $ORDER} { lappend ORDER $x } } }
proc ordered {nets} {
    set out {}
    foreach n $::ORDER { if {[lsearch -exact $nets $n] >= 0} { lappend out $n } }
    foreach n $nets { if {$n ni $out} { error "net $n has no place in ORDER" } }
    return $out
}
for {set i 0} {$i <= $NR} {incr i} { set updown($i,up) {} ; set updown($i,down) {} }
for {set i 0} {$i < $NR} {incr i} {
    foreach xi [lindex $rows $i] {
        lassign [terms $i {*}$xi] down up
        foreach t $down { lappend updown([expr {$i+1}],down) $t }
        foreach t $up   { lappend updown($i,up) $t }
    }
}
# Vertical stack from the top (y = 0) down: channel i above row i, its down tracks (nets
# coming down from row i-1) above its up tracks (gate nets rising from row i).
set y 0.0
for {set i 0} {$i <= $NR} {incr i} {
    set dn [ordered [lsort -unique [lmap t $updown($i,down) {lindex $t 0}]]]
    set un [ordered [lsort -unique [lmap t $updown($i,up) {lindex $t 0}]]]
    set y [expr {$y - $MARG - 0.19}]
    foreach n $dn { set track($i,d,$n) $y ; set y [expr {$y - $PITCH}] }
    foreach n $un { set track($i,u,$n) $y ; set y [expr {$y - $PITCH}] }
    set y [expr {$y + $PITCH - 0.19 - $MARG}]
    if {$i == $NR} break
    set top 0 ; set bot 0
    foreach xi [lindex $rows $i] {
        lassign [extent [lindex $xi 1]] a b
        set top [expr {max($top, $a)}] ; set bot [expr {max($bot, $b)}]
    }
    set rowy($i) [on10 [expr {$y - $top}]]
    set rtop($i) $top ; set rbot($i) $bot
    set y [on10 [expr {$rowy($i) - $bot}]]
}
set ybottom $y

# ---------------------------------------------------------------------------------------
load $CELL -silent
set xmax 0 ; set xall 0
for {set i 0} {$i < $NR} {incr i} {
    foreach xi [lindex $rows $i] {
        lassign $xi x it
        if {[lindex $it 0] eq "gap"} continue
        box values [um $x] [um $rowy($i)] [um $x] [um $rowy($i)]
        getcell [lindex $it 1] child 0 0
        if {![lindex $wides $i]} { set xmax [expr {max($xmax, $x + [width $it]/2.0)}] }
        set xall [expr {max($xall, $x + [width $it]/2.0)}]
    }
}
# n-well islands: one per run of items on one well net in a pmos row, over the row's height;
# vdd islands of neighbouring pmos rows are joined across the channel between them.
for {set i 0} {$i < $NR} {incr i} {
    set isl($i) {}
    if {[lindex $kinds $i] ne "pmos"} continue
    set cur "" ; set x0 0 ; set x1 0
    foreach xi [concat [lindex $rows $i] {{0 {gap 0}}}] {
        lassign $xi x it
        set w [expr {[lindex $it 0] eq "gap" ? "" : [lindex $it end]}]
        if {$w ne $cur && $cur ne ""} { lappend isl($i) [list $cur $x0 $x1] }
        if {$w ne $cur} { set x0 [expr {$x - [width $it]/2.0 - 0.6}] }
        set cur $w ; set x1 [expr {$x + [width $it]/2.0 + 0.6}]
    }
    foreach s $isl($i) {
        lassign $s n a b
        rect nwell $a [expr {$rowy($i) + $rtop($i)}] $b [expr {$rowy($i) - $rbot($i)}]
    }
    if {$i > 0} {
        foreach s $isl($i) {
            foreach t $isl([expr {$i-1}]) {
                if {[lindex $s 0] ne "vdd" || [lindex $t 0] ne "vdd"} continue
                set a [expr {max([lindex $s 1], [lindex $t 1])}] ; set b [expr {min([lindex $s 2], [lindex $t 2])}]
                if {$a < $b} { rect nwell $a [expr {$rowy($i) + $rtop($i)}] $b [expr {$rowy([expr {$i-1}]) - $rbot([expr {$i-1}])}] }
            }
        }
    }
}
# stripe ends joined on metal1, just outside the heads' contacts
if {[info exists jumps]} {
    foreach j $jumps {
        lassign $j i xa xb e
        if {$e == 2} { set y0 [expr {$rowy($i) + $MTOP($RCELL) - 0.05}] ; set y1 [expr {$y0 + 0.3}] } \
        else { set y1 [expr {$rowy($i) + $MBOT($RCELL) + 0.05}] ; set y0 [expr {$y1 - 0.3}] }
        rect metal1 [expr {$xa - 0.125}] $y0 [expr {$xb + 0.125}] $y1
    }
}

# terminal runs and the track extents of every net
array set span {}
set vias {}      ;# painted last, over both metals
proc grow {key x} {
    global span
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) a b
    set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
for {set i 0} {$i <= $NR} {incr i} {
    foreach t $updown($i,down) {           ;# from row i-1 down to channel i
        lassign $t n x yt
        set yt [expr {$rowy([expr {$i-1}]) + $yt}]
        set ty $track($i,d,$n)
        rect metal1 [expr {$x-0.085}] $yt [expr {$x+0.085}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,d,$n $x
    }
    foreach t $updown($i,up) {             ;# from row i up to channel i
        lassign $t n x yb
        set yb [expr {$rowy($i) + $yb}]
        set ty $track($i,u,$n)
        rect metal1 [expr {$x-0.085}] $yb [expr {$x+0.085}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,u,$n $x
    }
}
# metal3 spines at the right, one per net, joining that net's tracks; each net's name is
# labelled at the spine's top end (ports made ports), inner stripe nets excepted
set xs [expr {$xmax + 1.0}]
foreach n $ORDER {
    set keys [array names span *,$n]
    if {[llength $keys] == 0} continue
    set ys {}
    foreach key $keys {
        lassign [split $key ,] i g
        set ty $track($i,$g,$n)
        lappend ys $ty
        lassign $span($key) a b
        rect metal2 [expr {min($a, $xs) - 0.19}] [expr {$ty-0.19}] [expr {max($b, $xs) + 0.2}] [expr {$ty+0.19}]
        lappend vias [list via2 $xs $ty 0.14]
    }
    set spine($n) $xs
    set ys [lsort -real $ys]
    rect metal3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.4}]
    if {[string index $n 0] ne "_"} {
        box values [um [expr {$xs-0.2}]] [um [expr {[lindex $ys end]-0.2}]] \
                   [um [expr {$xs+0.2}]] [um [expr {[lindex $ys end]+0.2}]]
        label $n c metal3
        if {$n in $PORTS} { port make }
    }
    set xs [expr {$xs + 0.8}]
}
foreach v $vias { sq {*}$v }
foreach n $PORTS {
    if {![info exists spine($n)]} { error "port $n has no spine" }
}

puts "mirror_tree: [expr {max($xs - 0.4, $xall)}] x [expr {-$ybottom}] um"
drc check
drc catchup
puts "mirror_tree: Magic DRC errors [drc list count total]"
file mkdir $OUT
gds write $OUT/$CELL.gds
quit -noprompt
