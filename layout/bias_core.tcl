# bias_core layout: the constant-gm core (P1 and its eight K units, the res_high_po string,
# the NMOS mirror), the same-L copy into the pg diode, the pc replica and the start-up leg.
# Run from the project root (writes build/layout/bias_core.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_core.tcl
# As layout/trim_array.tcl: devices come from the kit's generators (sky130::*_draw), one cell
# per finger size; every terminal runs straight on metal1 to a metal2 track in the channel
# beside its row (drains, sources, taps and resistor feet down; gates and resistor heads up),
# and metal3 spines on the right join a net's tracks. Every net with a name is labelled on
# its spine; the six ports are made ports.

# --- devices: equal to the schematic xschem/bias_core.sch (build/xschem/bias_core.spice).
# name type W L nf m D G S B. W is the device's total width, drawn as nf x m one-finger
# devices of W/nf, each finger named once in ROWS below. A resistor: W L, nets A B.
set DEVICES {
    P1   pfet_01v8_lvt  16   1    4 1  pp      pp      vdd     vdd
    PK   pfet_01v8_lvt  16   1    4 8  dk      pp      nr      nr
    PKC  pfet_01v8_lvt  8    1    1 1  ng      pk      dk      dk
    PKD1 pfet_01v8_lvt  0.42 2    1 1  k1      k1      vdd     vdd
    PKD2 pfet_01v8_lvt  2    1    1 1  pk      pk      k1      k1
    PE   pfet_01v8_lvt  2    4    1 1  su_core pp      vdd     vdd
    UD   pfet_01v8_lvt  3.25 5    1 16 pg      pg      vdd     vdd
    UR   pfet_01v8_lvt  3.25 5    1 2  pr      pr      vdd     vdd
    CR   pfet_01v8      2    0.5  1 2  pc      pc      pr      vdd
    PQ   pfet_01v8      0.42 1    1 1  x       su_core pp      vdd
    PMS  pfet_01v8_lvt  1.68 2    1 1  ym      pp      vdd     vdd
    PI   pfet_01v8      0.42 1    1 1  xb      x       vdd     vdd
    PS   pfet_01v8      1    1    1 1  su_leg  xb      vdd     vdd
    MN2  nfet_01v8      8    16   1 1  ng      ng      vss     vss
    MN1  nfet_01v8      8    16   1 4  n1d     ng      vss     vss
    MNT  nfet_01v8      8    16   1 2  nt      ng      vss     vss
    MNPC nfet_01v8      16   1    1 1  pp      su_core n1d     vss
    MNTC nfet_01v8      8    1    1 1  pg      su_core nt      vss
    MNE  nfet_01v8      0.42 1    1 1  su_core su_core ng      vss
    MNK  nfet_01v8      2    16   1 1  pk      ng      vss     vss
    MNC  nfet_01v8      2    16   1 1  pc      ng      vss     vss
    MND  nfet_01v8      0.42 2    1 1  ym      ym      vss     vss
    MNM  nfet_01v8      0.84 2    1 1  x       ym      vss     vss
    NI   nfet_01v8      0.42 1    1 1  xb      x       xn      vss
    NEX  nfet_01v8      0.42 1    1 1  xn      en      vss     vss
    NEN  nfet_01v8      0.42 0.5  1 1  enb     en      vss     vss
    SNG  nfet_01v8      0.42 0.5  1 1  ng      enb     vss     vss
    SNS  nfet_01v8      0.42 0.5  1 1  su_core enb     vss     vss
    PEX  pfet_01v8      0.42 1    1 1  xb      en      vdd     vdd
    PU   pfet_01v8      0.42 20   1 1  x       ng      vdd     vdd
    PEN  pfet_01v8      0.42 0.5  1 1  enb     en      vdd     vdd
    SPP  pfet_01v8      0.42 0.5  1 1  pp      en      vdd     vdd
    SPG  pfet_01v8      0.42 0.5  1 1  pg      en      vdd     vdd
    SPC  pfet_01v8      0.42 0.5  1 1  pc      en      vdd     vdd
    R1   res_high_po    1    219.6 - -  vdd     -       _r1     -
    R2   res_high_po    1    219.6 - -  _r1     -       _r2     -
    R3   res_high_po    1    219.6 - -  _r2     -       _r3     -
    R4   res_high_po    1    219.6 - -  _r3     -       nr      -
}
# schematic instances behind the m column: PK = PK1-PK8, UD = UD1-UD16, UR = UR1-UR2,
# MN1 = MN1A-MN1D, MNT = MNT1-MNT2, CR = CR (mult 2). UD/UR: W=3.245 drawn as 3.25 (5 nm
# grid; extracted +0.15 %, LVS allows 1 %).
# drawn otherwise than nf: MNPC (16/1) as two fingers of 8, MNTC's finger, so its row stays
# 8 um tall (LVS merges parallel fingers; nf is not compared). _r1-_r3: the string's inner
# nets (r1-r3 in the schematic), not labelled.
set DRAWNF {MNPC 2}
set PORTS {vdd vss pg pc su_leg su_core en}
set FIRST {x ym xb}    ;# the start-up nets: first after the ports (tracks nearest, spines nearest)

# --- the resistor string: R1-R4 in series, each RSPLIT stripes of 219.6/RSPLIT um, one
# serpentine of parallel stripes (neighbours joined at alternate ends on metal1). Each stripe
# is a kit res_high_po of l = RSTRIPE; LVS adds series stripes back to 4 x 219.6 um. Every extra
# stripe adds one head (~0.3 kohm) and 0.25 um of body: 4 a resistor add ~1.5 % to R.
set RSPLIT  4
set RSTRIPE [expr {219.6 / $RSPLIT}]

# --- MIM capacitors (cap_mim_m3_1, xschem/bias_core.sch CPP and CNR): name W L c0 c1. The top
# plate c0 on the net, the bottom plate c1 (metal3) on vdd, so the plate's own capacitance to the
# substrate hangs on the rail. Both stand over the resistor column, one above the other; the
# bottom plates run on metal3 to the vdd spine (the first), the top plates on metal4 to their
# nets' spines. Drawn mirrored, so the generator's via3 strip of the bottom plate is on the left.
set CAPS {
    CPP 22 22 pp vdd
    CNR 22 22 nr vdd
}
set CAPGAP 2.0    ;# metal3 plate to plate

# --- rows, top to bottom. W=NET starts a well island on NET (W=- none), N an n-tap of the
# current island, P a p-tap (vss), | a gap between islands or kinds, d:DEV a dummy of DEV's
# finger size (tied to the island's net, or vss), rd a dummy stripe (both heads on vss),
# RES the resistor string, > (first) the row aligned to the right end of the widest row.
# COLUMN: items standing at the left of rows COLROWS (first last), as tall as those rows
# together: their heads rise to the channel above the first, their feet to the one below the
# last; those rows start right of the column.
# Matching:
#  - P1 and PK1-PK8 (pfet_01v8_lvt 16/1, four fingers each): a 3 x 3 of identical n-well
#    islands, P1 at the centre, the K units around it (common centroid), ringed by dummy
#    islands of the same size; every island holds one unit between two dummy fingers and two
#    taps (P1's well on vdd, each K unit's on nr), so all nine see the same well proximity.
#  - UD1-UD16 and UR1-UR2 (trim-unit copies): a 3 x 6 map in one vdd well, point-symmetric
#    (UR at the centre), a dummy column at both ends and a dummy row above and below.
#  - MN2, MN1A-D, MNT1-2 (nfet 8/16): a 3 x 3, MN2 at the centre between two dummies, MN1 at
#    the corners and MNT above and below MN2 (point-symmetric), a dummy at both ends of each row.
#  - R1-R4: 16 stripes of equal length, a dummy stripe at both ends, in a column beside the
#    trim-unit copies.
# The start-up devices (PMS PQ PI PS; MND MNM NI) sit in two short rows at the right end,
# next to the spines, so the release nodes ym and x and the leg's gate xb stay short (design
# review F5: the leg's release is timed by their capacitance).
set ISD {W=vdd N d:P1 d:P1 d:P1 d:P1 d:P1 d:P1 N}
set ISP {W=vdd N d:P1 P1 P1 P1 P1 d:P1 N}
set ISK {W=nr N d:PK PK PK PK PK d:PK N}
set ROWS [subst {
    {$ISD | $ISD | $ISD | $ISD | $ISD}
    {$ISD | $ISK | $ISK | $ISK | $ISD}
    {$ISD | $ISK | $ISP | $ISK | $ISD}
    {$ISD | $ISK | $ISK | $ISK | $ISD}
    {$ISD | $ISD | $ISD | $ISD | $ISD}
    {W=vdd N d:UD d:UD d:UD d:UD N d:UD d:UD d:UD d:UD N}
    {W=vdd N d:UD UD UD UD N UD UD UD d:UD N}
    {W=vdd N d:UD UD UD UR N UR UD UD d:UD N}
    {W=vdd N d:UD UD UD UD N UD UD UD d:UD N}
    {W=vdd N d:UD d:UD d:UD d:UD N d:UD d:UD d:UD d:UD N}
    {> W=dk N d:PKC PKC d:PKC N | W=k1 N PKD2 N | W=vdd N PKD1 PE CR CR N PMS PQ PU PI PEX PS N}
    {> P MNK P MNC P MNPC MNPC MNTC MNE P MND MNM NI NEX P}
    {P d:MN2 P MN1 P MNT P MN1 P d:MN2 P}
    {P d:MN2 P d:MN2 P MN2 P d:MN2 P d:MN2 P}
    {P d:MN2 P MN1 P MNT P MN1 P d:MN2 P}
    {> W=vdd N PEN SPP SPG SPC N | P NEN SNG SNS P}
}]

set COLUMN {rd RES rd}
set COLROWS {5 11}

set CELL  bias_core
set GAP   0.5     ;# diffusion to diffusion between neighbours in a row
set WGAP  1.6     ;# gap item between two islands (n-well spacing 1.27)
set PITCH 0.56    ;# metal2 track pitch in a channel (tracks 0.38 wide)
set MARG  0.35    ;# channel edge to the rows beside it
set MINCH 1.4     ;# least channel height (n-well islands above and below: spacing 1.27)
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
# ETOP/EBOT (cell extent, the generator's n-well included). A dummy variant ties gate, drain
# and source together on metal1.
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
# A res_high_po stripe (kit generator, w 1 um): contacts and metal1 at both heads.
proc rescell {name w l} {
    global MTOP MBOT CW ETOP EBOT
    load $name -silent
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $w ; dict set p l $l ; dict set p nx 1 ; dict set p m 1 ; dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    lassign [bbum metal1] - MBOT($name) - MTOP($name)
    set CW($name) $w                   ;# with GAP: 1.5 um pitch (the generator's own: 1.48)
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
    if {[dict exists $::DRAWNF $dev]} { set nf [dict get $::DRAWNF $dev] }
    set wf [expr {$w / double($nf)}]
    set name [string map {. p} "${CELL}_${type}_${wf}_${l}"]
    if {$dummy} { append name _dum }
    if {![info exists ::CW($name)]} { devcell $name $type $wf $l $dummy }
    return $name
}
tapcell ${CELL}_ntap nsubdiff nsubdiffcont
tapcell ${CELL}_ptap psubdiff psubdiffcont
set RCELL ${CELL}_rstripe
rescell $RCELL 1.0 $RSTRIPE
# one cell per capacitor size (kit generator); its metal3 plate measured
proc capcell {name w l} {
    global CAPM3
    load $name -silent
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w ; dict set p l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    set CAPM3($name) [bbum metal3]
}
foreach {n w l c0 c1} $CAPS {
    if {$c1 ne "vdd"} { error "$n: the bottom plate goes to vdd" }
    set cc [string map {. p} "${CELL}_mim_${w}_${l}"]
    if {![info exists CAPM3($cc)]} { capcell $cc $w $l }
    set CAPCELL($n) $cc
}

# ---------------------------------------------------------------------------------------
# Rows of items: {dev CELL D G S WELL} {dum CELL NET WELL} {tap CELL NET WELL} {gap W}
# {res CELL TOPNET BOTNET}. Finger counts and resistor lengths are checked against the table.
# The string: R1..R4 in order, RSPLIT stripes each, alternate stripes upside down.
set chain {}
foreach r {R1 R2 R3 R4} {
    lassign $DEV($r) - - - - - a - b
    for {set k 1} {$k <= $RSPLIT} {incr k} {
        lappend chain [list $r [expr {$k == 1 ? $a : "_${r}_[expr {$k-1}]"}] [expr {$k == $RSPLIT ? $b : "_${r}_$k"}]]
    }
}
array set fingers {}
array set rlen {}
proc parse {toks} {
    global WGAP CELL RCELL chain RSTRIPE DEV fingers rlen
    set items {} ; set well ""
    foreach t $toks {
        if {$t eq ">"} continue
        if {[string match W=* $t]} { set well [string range $t 2 end] ; if {$well eq "-"} { set well "" } ; continue }
        if {$t eq "|"} { lappend items [list gap $WGAP] ; set well "" ; continue }
        if {$t eq "N"} {
            if {$well eq ""} { error "n-tap outside a well island" }
            lappend items [list tap ${CELL}_ntap $well $well] ; continue
        }
        if {$t eq "P"} { lappend items [list tap ${CELL}_ptap vss ""] ; continue }
        if {$t eq "rd"} { lappend items [list res $RCELL vss vss ""] ; continue }
        if {$t eq "RES"} {
            set k 0
            foreach s $chain {
                lassign $s r a b
                set rlen($r) [expr {[info exists rlen($r)] ? $rlen($r) + $RSTRIPE : $RSTRIPE}]
                if {[incr k] % 2} { lappend items [list res $RCELL $a $b ""] } \
                else { lappend items [list res $RCELL $b $a ""] }
            }
            continue
        }
        set dummy [string match d:* $t]
        set dev [expr {$dummy ? [string range $t 2 end] : $t}]
        if {![info exists DEV($dev)]} { error "row token $t: no device $dev in the table" }
        lassign $DEV($dev) type w l nf m d g s b
        set p [expr {[string index $type 0] eq "p"}]
        if {$p && $well eq ""} { error "$t: a PMOS outside a well island" }
        if {!$p && $well ne ""} { error "$t: an NMOS inside the $well well island" }
        if {$dummy} {
            lappend items [list dum [fingercell $dev 1] [expr {$p ? $well : "vss"}] $well]
        } else {
            if {$p && $b ne $well} { error "$dev: body $b drawn in the $well well" }
            lappend items [list dev [fingercell $dev 0] $d $g $s $well]
            incr fingers($dev)
        }
    }
    return $items
}
set rows {} ; set right {}
foreach toks $ROWS {
    lappend right [expr {[lindex $toks 0] eq ">"}]
    lappend rows [parse $toks]
}
set colitems [parse $COLUMN]
foreach {n type w l nf m d g s b} $DEVICES {
    if {$type eq "res_high_po"} {
        if {![info exists rlen($n)] || abs($rlen($n) - $l) > 1e-6} { error "$n: drawn [expr {[info exists rlen($n)] ? $rlen($n) : 0}] um, schematic L=$l" }
        continue
    }
    if {[dict exists $DRAWNF $n]} { set nf [dict get $DRAWNF $n] }
    if {![info exists fingers($n)] || $fingers($n) != $nf * $m} {
        error "$n: [expr {[info exists fingers($n)] ? $fingers($n) : 0}] fingers drawn, schematic nf x m = [expr {$nf*$m}]"
    }
}

proc width {it} {
    if {[lindex $it 0] eq "gap"} { return [lindex $it 1] }
    return $::CW([lindex $it 1])
}
proc wellof {it} { return [expr {[lindex $it 0] in {gap res} ? "" : [lindex $it end]}] }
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
lassign [lay 0 $colitems] colitems xcol
set xcol [on10 [expr {$xcol + $WGAP}]]     ;# where the rows beside the column start
lassign $COLROWS ca cb
set wmax 0 ; set k 0
foreach items $rows {
    set x0 [expr {$k >= $ca && $k <= $cb ? $xcol : 0}]
    set wmax [expr {max($wmax, [lindex [lay $x0 $items] 1])}]
    incr k
}
set placed {} ; set k 0
foreach items $rows r $right {
    set x0 [expr {$k >= $ca && $k <= $cb ? $xcol : 0}]
    if {$r} { set x0 [expr {$x0 + $wmax - [lindex [lay $x0 $items] 1]}] }
    lappend placed [lindex [lay [on10 $x0] $items] 0]
    incr k
}
set rows $placed

# Stripe ends joined on metal1: an inner net (_...) shared by two neighbouring stripes at one end.
array set joined {}
set jumps {}
set NR [llength $rows]
set rowsc [concat $rows [list $colitems]]
for {set i 0} {$i <= $NR} {incr i} {
    set r [lindex $rowsc $i]
    if {$i == $NR} { set i c }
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
    if {$i eq "c"} break
}

# Terminals of a placed item in row i, relative to the row's centre line:
#   down: {net x ytop}  a drain/source stripe, tap or stripe foot: runs down to the channel below
#   up:   {net x ybot}  a gate contact or stripe head: runs up to the channel above
#   (each with the row it belongs to: i, or c for the column)
proc terms {i x it} {
    set c [lindex $it 1]
    switch [lindex $it 0] {
        gap { return {{} {}} }
        tap { return [list [list [list [lindex $it 2] $x -0.84 $i]] {}] }
        dum { return [list [list [list [lindex $it 2] [expr {$x - $::SX($c)}] [expr {$::MBOT($c) + 0.02}] $i]] {}] }
        dev {
            lassign $it - - d g s
            set down [list [list $d [expr {$x - $::SX($c)}] [expr {$::MBOT($c) + 0.02}] $i] \
                           [list $s [expr {$x + $::SX($c)}] [expr {$::MBOT($c) + 0.02}] $i]]
            return [list $down [list [list $g $x [expr {$::MTOP($c) - 0.015}] $i]]]
        }
        res {
            lassign $it - - t b
            set down {} ; set up {}
            if {![info exists ::joined($i,$x,3)]} { lappend down [list $b $x [expr {$::MBOT($c) + 0.02}] $i] }
            if {![info exists ::joined($i,$x,2)]} { lappend up [list $t $x [expr {$::MTOP($c) - 0.02}] $i] }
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
foreach n [concat $PORTS $FIRST $ORDERALL] { if {$n ni $ORDER} { lappend ORDER $n } }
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
foreach xi $colitems {
    lassign [terms c {*}$xi] down up
    foreach t $down { lappend updown([expr {$cb+1}],down) $t }
    foreach t $up   { lappend updown($ca,up) $t }
}
set ctop 0 ; set cbot 0
foreach xi $colitems {
    lassign [extent [lindex $xi 1]] a b
    set ctop [expr {max($ctop, $a)}] ; set cbot [expr {max($cbot, $b)}]
}
# Vertical stack from the top (y = 0) down: channel i above row i, its down tracks (nets
# coming down from row i-1) above its up tracks (gate nets rising from row i).
set y 0.0
for {set i 0} {$i <= $NR} {incr i} {
    set dn [ordered [lsort -unique [lmap t $updown($i,down) {lindex $t 0}]]]
    set un [ordered [lsort -unique [lmap t $updown($i,up) {lindex $t 0}]]]
    set ytop $y
    set y [expr {$y - $MARG - 0.19}]
    foreach n $dn { set track($i,d,$n) $y ; set y [expr {$y - $PITCH}] }
    foreach n $un { set track($i,u,$n) $y ; set y [expr {$y - $PITCH}] }
    set y [expr {min($y + $PITCH - 0.19 - $MARG, $ytop - $MINCH)}]
    if {$i == $NR} break
    set top 0 ; set bot 0
    foreach xi [lindex $rows $i] {
        lassign [extent [lindex $xi 1]] a b
        set top [expr {max($top, $a)}] ; set bot [expr {max($bot, $b)}]
    }
    set rowy($i) [on10 [expr {$y - $top}]]
    set y [on10 [expr {$rowy($i) - $bot}]]
    if {$i == $ca} { set rowy(c) [on10 [expr {$rowy($i) + $top - $ctop}]] }
    if {$i == $cb} { set y [on10 [expr {min($y, $rowy(c) - $cbot)}]] }   ;# the column's foot
}
set ybottom $y

# ---------------------------------------------------------------------------------------
load $CELL -silent
foreach xi $colitems {
    lassign $xi x it
    box values [um $x] [um $rowy(c)] [um $x] [um $rowy(c)]
    getcell [lindex $it 1] child 0 0
}
set xmax 0
for {set i 0} {$i < $NR} {incr i} {
    foreach xi [lindex $rows $i] {
        lassign $xi x it
        if {[lindex $it 0] eq "gap"} continue
        box values [um $x] [um $rowy($i)] [um $x] [um $rowy($i)]
        getcell [lindex $it 1] child 0 0
        set xmax [expr {max($xmax, $x + [width $it]/2.0)}]
    }
}
# n-well islands: one per run of items on one well net, over its own items' height.
set nisl 0
for {set i 0} {$i < $NR} {incr i} {
    set cur "" ; set x0 0 ; set x1 0 ; set et 0 ; set eb 0
    foreach xi [concat [lindex $rows $i] {{0 {gap 0}}}] {
        lassign $xi x it
        set w [wellof $it]
        if {$w ne $cur && $cur ne ""} {
            rect nwell $x0 [expr {$rowy($i) + $et}] $x1 [expr {$rowy($i) - $eb}]
            incr nisl
        }
        if {$w ne $cur} { set x0 [expr {$x - [width $it]/2.0 - 0.6}] ; set et 0 ; set eb 0 }
        set cur $w ; set x1 [expr {$x + [width $it]/2.0 + 0.6}]
        lassign [extent $it] a b
        set et [expr {max($et, $a)}] ; set eb [expr {max($eb, $b)}]
    }
}
# stripe ends joined on metal1, just outside the heads' contacts
foreach j $jumps {
    lassign $j i xa xb e
    if {$e == 2} { set y0 [expr {$rowy($i) + $MTOP($RCELL) - 0.05}] ; set y1 [expr {$y0 + 0.3}] } \
    else { set y1 [expr {$rowy($i) + $MBOT($RCELL) + 0.05}] ; set y0 [expr {$y1 - 0.3}] }
    rect metal1 [expr {$xa - 0.125}] $y0 [expr {$xb + 0.125}] $y1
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
set wire 0.0     ;# metal1 run length, um
for {set i 0} {$i <= $NR} {incr i} {
    foreach t $updown($i,down) {           ;# from row i-1 (or the column) down to channel i
        lassign $t n x yt r
        set yt [expr {$rowy($r) + $yt}]
        set ty $track($i,d,$n)
        rect metal1 [expr {$x-0.085}] $yt [expr {$x+0.085}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,d,$n $x
        set wire [expr {$wire + $yt - $ty}]
    }
    foreach t $updown($i,up) {             ;# from row i (or the column) up to channel i
        lassign $t n x yb r
        set yb [expr {$rowy($r) + $yb}]
        set ty $track($i,u,$n)
        rect metal1 [expr {$x-0.085}] $yb [expr {$x+0.085}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,u,$n $x
        set wire [expr {$wire + $ty - $yb}]
    }
}
# metal3 spines at the right, one per net, joining that net's tracks; each named net is
# labelled at its spine's top end (the ports made ports)
set xs [expr {$xmax + 1.0}]
foreach n $ORDER {
    set keys [array names span *,$n]
    if {[llength $keys] == 0} continue
    set ys {}
    foreach key $keys {
        lassign [split $key ,] i g
        set ty $track($i,$g,$n)
        lappend ys $ty
        rect metal2 [expr {[lindex $span($key) 0] - 0.19}] [expr {$ty-0.19}] [expr {$xs+0.2}] [expr {$ty+0.19}]
        lappend vias [list via2 $xs $ty 0.14]
    }
    set spine($n) $xs
    set ys [lsort -real $ys]
    set spany($n) [list [lindex $ys 0] [lindex $ys end]]
    rect metal3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.4}]
    if {[string index $n 0] ne "_"} {
        box values [um [expr {$xs-0.2}]] [um [expr {[lindex $ys end]-0.2}]] \
                   [um [expr {$xs+0.2}]] [um [expr {[lindex $ys end]+0.2}]]
        label $n c metal3
        if {$n in $PORTS} { port make }
    }
    set xs [expr {$xs + 0.8}]
}
# MIM capacitors over the resistor column (x 0 .. its right end; its own top and foot),
# centred across it and stacked from its top
set cx [expr {($xcol - $WGAP - $GAP) / 2.0}]
set cy [expr {$rowy(c) + $ctop}]
foreach {n w l c0 c1} $CAPS {
    lassign $CAPM3($CAPCELL($n)) x0 y0 x1 y1
    set cy [expr {$cy - $y1}]
    if {$cy + $y0 < $rowy(c) - $cbot} { error "$n: the capacitors overrun the resistor column" }
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $CAPCELL($n) child 0 0
    sideways
    select clear
    foreach net [list $c0 $c1] {   ;# a spine that stops short runs on in its own column
        lassign $spany($net) a b
        if {$cy - 1.0 < $a - 0.4} { rect metal3 [expr {$spine($net)-0.2}] [expr {$cy - 1.0}] [expr {$spine($net)+0.2}] $a }
        if {$cy + 1.0 > $b + 0.4} { rect metal3 [expr {$spine($net)-0.2}] $b [expr {$spine($net)+0.2}] [expr {$cy + 1.0}] }
    }
    # bottom plate: metal3 from the plate's right edge to the vdd spine
    rect metal3 [expr {$cx + $x1 - 0.5}] [expr {$cy - 1.0}] [expr {$spine($c1) + 0.2}] [expr {$cy + 1.0}]
    # top plate: metal4 from the plate's middle to the net's spine, via3 onto it
    rect metal4 $cx [expr {$cy - 0.5}] [expr {$spine($c0) + 0.5}] [expr {$cy + 0.5}]
    lappend vias [list via3 $spine($c0) $cy 0.16]
    set cy [expr {$cy + $y0 - $CAPGAP}]
}
foreach v $vias { sq {*}$v }
foreach n [concat $PORTS {pp nr ng pk ym x xb}] {
    if {![info exists spine($n)]} { error "net $n has no spine" }
}

puts "bias_core: [expr {$xs - 0.4}] x [expr {-$ybottom}] um, $nisl n-well islands, [llength [array names spine]] spines, metal1 runs [expr {round($wire)}] um"
drc check
drc catchup
puts "bias_core: Magic DRC errors [drc list count total]"
file mkdir $OUT
gds write $OUT/$CELL.gds
quit -noprompt
