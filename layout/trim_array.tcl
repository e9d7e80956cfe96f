# trim_array layout: 51 trim units common-centroid by bit, a ring of dummies, cascodes and
# switches beside. Run from the project root (writes build/layout/trim_array.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_array.tcl
# Devices come from the kit's generators (sky130::*_draw), one cell per size; the wires are
# drawn here: every device terminal runs straight on metal1 to a metal2 track in the channel
# beside its row (drains and sources down, gates up), and metal3 spines on the right join
# a net's tracks. Ports are labelled on their spines.

# --- sizes: equal to the schematic xschem/trim_array.sch (build/xschem/trim_array.spice) ---
set UNIT  {pfet_01v8_lvt 3.245 5}   ;# UB1-UB20, Uk_1..: trim unit, W L (um)
set CASC  {pfet_01v8 2 0.5}         ;# CB, C0-C4: one device per unit (mult in the schematic)
set INVP  {pfet_01v8 0.42 0.5}      ;# IP0-IP4: local inverter
set INVN  {nfet_01v8 0.42 0.5}      ;# IN0-IN4
set TGN   {nfet_01v8 0.42 0.5}      ;# GN0-GN4: transmission gate pc -> cgK
set TGP   {pfet_01v8 0.42 1}        ;# GP0-GP4
set PULL  {pfet_01v8 0.42 1}        ;# PU0-PU4: cgK to vdd when trimK is low
set BASE  20                        ;# always-on units; bit K has 2^K units

# --- unit array: rows top to bottom, point-symmetric about the centre (common centroid by
# group): B base unit, 0-4 a unit of bit K, d dummy. A ring of dummies is added around it.
set MAP {
    B4B34B42B4B
    4B3B41B34B3
    dd42B0B24dd
    3B43B14B3B4
    B4B24B43B4B
}

set CELL  trim_array
set GAP   0.5     ;# diffusion to diffusion between neighbours in a row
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

# Device cells from the kit generator: one finger, no guard ring (the block has its own taps),
# gate contacted at the top only, so the drain and source stripes can run down. The generator
# centres the device on its extent, so the channel's centre sits DY below the cell's origin:
# measured here from the drawn diffusion contacts. A dummy variant ties gate, drain and source
# together on metal1.
set GPC(pfet) 0.32 ; set GPC(nfet) 0.275        ;# generator: gate to poly contact centre
proc devcell {name spec dummy} {
    lassign $spec type w l
    load $name -silent
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w ; dict set p l $l ; dict set p nf 1 ; dict set p guard 0 ; dict set p botc 0
    sky130::sky130_fd_pr__${type}_draw $p
    select top cell
    set bb [box values]
    box values {*}$bb
    select area [string index $type 0]diffc
    lassign [select bbox] - y0 - y1
    set ::DY($name) [expr {($y0 + $y1) / 2.0 * [cif scale out]}]
    select clear
    if {$dummy} {
        set sx [expr {$l/2.0 + 0.145}]
        set gt [expr {$::DY($name) + $w/2.0 + $::GPC([string range $type 0 3]) + 0.115}]
        rect metal1 [expr {-$sx-0.115}] [expr {$::DY($name) + $w/2.0 - 0.2}] [expr {$sx+0.115}] $gt
    }
}
# Well or substrate tap, a vertical strip 2 um tall: diffusion, contacts, li, mcon, metal1.
# An n-tap carries its own n-well, so the cell is legal alone (as it is read from the GDS).
proc tapcell {name diff cont} {
    load $name -silent
    if {$diff eq "nsubdiff"} { rect nwell -0.6 -1.4 0.6 1.4 }
    rect $diff -0.205 -1.0 0.205 1.0
    rect $cont -0.085 -0.88 0.085 0.88
    rect locali -0.085 -0.96 0.085 0.96
    rect viali -0.085 -0.8 0.085 0.8
    rect metal1 -0.145 -0.86 0.145 0.86
}

# An item of a row: a device {dev cell spec D G S} or a tap {tap cell net}.
proc dev {cell spec d g s} { return [list dev $cell $spec $d $g $s] }
proc width {it} {
    if {[lindex $it 0] eq "tap"} { return 0.41 }
    return [expr {[lindex $it 2 2] + 0.58}]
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

# ---------------------------------------------------------------------------------------
# Check the map: group sizes and point symmetry (common centroid of every group).
set grid {}
foreach line [string trim $MAP] { lappend grid [split [string trim $line] ""] }
set NR [llength $grid] ; set NC [llength [lindex $grid 0]]
array set count {}
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        set ch [lindex $grid $r $c]
        if {$ch ne [lindex $grid [expr {$NR-1-$r}] [expr {$NC-1-$c}]]} {
            error "unit map not point-symmetric at row $r column $c"
        }
        incr count($ch)
    }
}
if {$count(B) != $BASE} { error "unit map: $count(B) base units, schematic has $BASE" }
for {set k 0} {$k < 5} {incr k} {
    if {$count($k) != (1 << $k)} { error "unit map: $count($k) units of bit $k, want [expr {1 << $k}]" }
}

devcell ${CELL}_unit  $UNIT 0
devcell ${CELL}_dummy $UNIT 1
devcell ${CELL}_casc  $CASC 0
devcell ${CELL}_invp  $INVP 0
devcell ${CELL}_invn  $INVN 0
devcell ${CELL}_tgn   $TGN  0
devcell ${CELL}_tgp   $TGP  0
devcell ${CELL}_pull  $PULL 0
tapcell ${CELL}_ntap nsubdiff nsubdiffcont
tapcell ${CELL}_ptap psubdiff psubdiffcont

# ---------------------------------------------------------------------------------------
# Rows. Section A: tap, dummy ring and the unit map, tap. Section B: cascodes, grouped by bit.
# Section C: the PMOS switches of one bit per row. The NMOS switches form the last row.
set netof(B) ub
for {set k 0} {$k < 5} {incr k} { set netof($k) u$k }
set dummy [dev ${CELL}_dummy $UNIT vdd vdd vdd]
set ntap  [list tap ${CELL}_ntap vdd]
set ptap  [list tap ${CELL}_ptap vss]

set arows {}
lappend arows [lrepeat [expr {$NC+2}] $dummy]
foreach line $grid {
    set r [list $dummy]
    foreach ch $line {
        if {$ch eq "d"} { lappend r $dummy } else { lappend r [dev ${CELL}_unit $UNIT $netof($ch) pg vdd] }
    }
    lappend arows [lappend r $dummy]
}
lappend arows [lrepeat [expr {$NC+2}] $dummy]
set NROW [llength $arows]

# cascodes: drain ib, source the group's net, gate pc (base) or cgK (bit K)
set casc {}
foreach {grp g n} [list B pc $BASE 4 cg4 16 3 cg3 8 2 cg2 4 1 cg1 2 0 cg0 1] {
    for {set i 0} {$i < $n} {incr i} { lappend casc [dev ${CELL}_casc $CASC ib $g $netof($grp)] }
}
set PERROW [expr {int(ceil([llength $casc] / double($NROW)))}]

set rows {}
set xB 0 ; set xC 0
for {set r 0} {$r < $NROW} {incr r} {
    lassign [lay 0 [concat [list $ntap] [lindex $arows $r] [list $ntap]]] a xe
    set xB [expr {max($xB, $xe + 0.5)}]
    lappend rows $a
}
for {set r 0} {$r < $NROW} {incr r} {
    set part [lrange $casc [expr {$r*$PERROW}] [expr {($r+1)*$PERROW - 1}]]
    if {[llength $part] == 0} continue
    lassign [lay $xB [concat $part [list $ntap]]] b xe
    set xC [expr {max($xC, $xe + 0.5)}]
    lset rows $r [concat [lindex $rows $r] $b]
}
set nmos {}
for {set k 0} {$k < 5} {incr k} {
    set sw [list [dev ${CELL}_invp $INVP tb$k trim$k vdd] [dev ${CELL}_tgp $TGP cg$k tb$k pc] \
                 [dev ${CELL}_pull $PULL cg$k trim$k vdd] $ntap]
    lassign [lay $xC $sw] c xe
    lset rows $k [concat [lindex $rows $k] $c]
    lappend nmos [dev ${CELL}_invn $INVN tb$k trim$k vss] [dev ${CELL}_tgn $TGN cg$k trim$k pc]
}
lassign [lay $xC [concat [list $ptap] $nmos [list $ptap]]] c xe
lappend rows $c
set NPMOS $NROW

# ---------------------------------------------------------------------------------------
# Terminals of each placed item, relative to its row's centre line:
#   down: {net x ytop}  a drain/source stripe bottom, runs down to the channel below
#   up:   {net x ybot}  a gate contact top, runs up to the channel above
proc terms {x it} {
    if {[lindex $it 0] eq "tap"} { return [list [list [list [lindex $it 2] $x -0.84]] {}] }
    lassign $it - cell spec d g s
    lassign $spec type w l
    set sx [expr {$l/2.0 + 0.145}]
    set dy $::DY($cell)
    set down [list [list $d [expr {$x-$sx}] [expr {$dy - $w/2.0}]]]
    set up {}
    if {![string match *dummy $cell]} {      ;# a dummy's terminals are tied in its cell
        lappend down [list $s [expr {$x+$sx}] [expr {$dy - $w/2.0}]]
        lappend up [list $g $x [expr {$dy + $w/2.0 + $::GPC([string range $type 0 3]) + 0.115}]]
    }
    return [list $down $up]
}
proc extent {it} {   ;# {above below} the cell's origin, poly and diffusion included
    if {[lindex $it 0] eq "tap"} { return {1.0 1.0} }
    lassign $it - cell spec
    lassign $spec type w l
    set dy $::DY($cell)
    return [list [expr {$dy + $w/2.0 + $::GPC([string range $type 0 3]) + 0.165}] [expr {$w/2.0 + 0.13 - $dy}]]
}

# Channel i lies above row i (channel NR below the last row). Upper tracks: nets run down
# from row i-1; lower tracks: gate nets run up from row i. Fixed net order in each group.
set ORDER {vdd vss ub u0 u1 u2 u3 u4 ib pc pg cg0 cg1 cg2 cg3 cg4 tb0 tb1 tb2 tb3 tb4 trim0 trim1 trim2 trim3 trim4}
proc ordered {nets} {
    set out {}
    foreach n $::ORDER { if {[lsearch -exact $nets $n] >= 0} { lappend out $n } }
    return $out
}
set NR [llength $rows]
for {set i 0} {$i <= $NR} {incr i} { set updown($i,up) {} ; set updown($i,down) {} }
for {set i 0} {$i < $NR} {incr i} {
    foreach xi [lindex $rows $i] {
        lassign [terms {*}$xi] down up
        foreach t $down { lappend updown([expr {$i+1}],down) $t }
        foreach t $up   { lappend updown($i,up) $t }
    }
}
# Vertical stack, from the top (y = 0) down. A channel between two PMOS rows also carries an
# n-tap strip (on li, under the metal1 runs), so no p-diffusion is 15 um from a well tap (LU.3).
set y 0.0
for {set i 0} {$i <= $NR} {incr i} {
    set dn [ordered [lsort -unique [lmap t $updown($i,down) {lindex $t 0}]]]
    set un [ordered [lsort -unique [lmap t $updown($i,up) {lindex $t 0}]]]
    if {$i > 0 && $i < $NPMOS} {
        set ytap($i) [on10 [expr {$y - 0.3 - 0.205}]]
        set y [expr {$ytap($i) - 0.205}]
    }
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
    set y [on10 [expr {$rowy($i) - $bot}]]
}
set ybottom $y

# ---------------------------------------------------------------------------------------
load $CELL -silent
set xmax 0 ; set xwell 0
for {set i 0} {$i < $NR} {incr i} {
    foreach xi [lindex $rows $i] {
        lassign $xi x it
        box values [um $x] [um $rowy($i)] [um $x] [um $rowy($i)]
        getcell [lindex $it 1] child 0 0
        set xr [expr {$x + [width $it]/2.0}]
        set xmax [expr {max($xmax, $xr)}]
        if {$i < $NPMOS} { set xwell [expr {max($xwell, $xr)}] }
    }
}
# one n-well over the PMOS rows (and their well taps)
set xw0 -0.6
set yw0 [expr {$rowy(0) + 2.6}]
set yw1 [expr {$rowy([expr {$NPMOS-1}]) - 2.2}]
rect nwell $xw0 $yw0 [expr {$xwell + 0.6}] $yw1

# n-tap strips in the channels between PMOS rows, tied on li to the row's tap cells above
foreach i [array names ytap] {
    set yt $ytap($i)
    rect nsubdiff 0 [expr {$yt-0.205}] [expr {$xwell-0.6}] [expr {$yt+0.205}]
    rect nsubdiffcont 0.12 [expr {$yt-0.085}] [expr {$xwell-0.72}] [expr {$yt+0.085}]
    rect locali 0.04 [expr {$yt-0.085}] [expr {$xwell-0.64}] [expr {$yt+0.085}]
    foreach xi [lindex $rows [expr {$i-1}]] {
        lassign $xi x it
        if {[lindex $it 0] eq "tap"} {
            rect locali [expr {$x-0.085}] [expr {$rowy([expr {$i-1}]) - 0.9}] [expr {$x+0.085}] $yt
        }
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
        set yt [expr {$rowy([expr {$i-1}]) + $yt + 0.02}]   ;# into the stripe's rim, short of its contact
        set ty $track($i,d,$n)
        rect metal1 [expr {$x-0.115}] $yt [expr {$x+0.115}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,d,$n $x
    }
    foreach t $updown($i,up) {             ;# from row i up to channel i
        lassign $t n x yb
        set yb [expr {$rowy($i) + $yb - 0.015}]
        set ty $track($i,u,$n)
        rect metal1 [expr {$x-0.115}] $yb [expr {$x+0.115}] $ty
        sq metal1 $x $ty 0.19 ; lappend vias [list via1 $x $ty 0.13]
        grow $i,u,$n $x
    }
}
# metal3 spines at the right, one per net, joining that net's tracks
set xs [expr {$xmax + 1.0}]
foreach n $ORDER {
    set ys {}
    foreach key [array names span *,$n] {
        lassign [split $key ,] i g
        lappend ys $track($i,$g,$n)
    }
    if {[llength $ys] == 0} continue
    set spine($n) $xs
    foreach key [array names span *,$n] {
        lassign [split $key ,] i g
        set ty $track($i,$g,$n)
        rect metal2 [expr {[lindex $span($key) 0] - 0.19}] [expr {$ty-0.19}] [expr {$xs+0.2}] [expr {$ty+0.19}]
        lappend vias [list via2 $xs $ty 0.14]
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.4}]
    # the port label sits at the spine's top end
    if {$n in {vdd vss pg pc ib trim0 trim1 trim2 trim3 trim4}} {
        box values [um [expr {$xs-0.2}]] [um [expr {[lindex $ys end]-0.2}]] \
                   [um [expr {$xs+0.2}]] [um [expr {[lindex $ys end]+0.2}]]
        label $n c metal3
        port make
    }
    set xs [expr {$xs + 0.8}]
}
foreach v $vias { sq {*}$v }
foreach n {vdd vss pg pc trim0 trim1 trim2 trim3 trim4 ib} {
    if {![info exists spine($n)]} { error "port $n has no spine" }
}

puts "trim_array: [expr {$xs - 0.4}] x [expr {-$ybottom}] um"
drc check
drc catchup
puts "trim_array: Magic DRC errors [drc list count total]"
file mkdir $OUT
gds write $OUT/$CELL.gds
quit -noprompt
