# SIZES
# Each entry is one drawn finger (w l). A schematic device of ng=2 or of
# twice the finger width is drawn as two fingers, which LVS merges.
# gm_cell (cells/gm_cell.sp)
set gm(upper)   {4 1}       ;# xinpu, xinnu: 8u, two fingers a side
set gm(lower)   {1.5 1.5}   ;# xinpl, xinnl
set gm(tail)    {8 2}       ;# xtp, xtn: 16u ng=2, two fingers a side
set gm(m1)      {8 2.5}     ;# xm1p, xm1n: 16u ng=2, two fingers a side
set gm(m2)      {11 0.18}   ;# xm2p, xm2n
set gm(cut)     {0.3 1}     ;# xcut
set gm(rdeg)    {0.5 25}    ;# xrdeg, rppd
set gm(c2)      20          ;# xc2, cap_cmim side
# cmfb (cells/cmfb.sp)
set cm(pair)    {3 2}       ;# xap, xar, xbp, xbr
set cm(tail)    {8 2}       ;# xta, xtb
set cm(diode)   {8 2.5}     ;# xd, xdd
set cm(cf)      13.9        ;# xcfp, xcfn, cap_cmim side
# qfg_switch (cells/qfg_switch.sp)
set sw(main)    {0.3 0.13}  ;# xsn, xsp
set sw(dummy)   {0.15 0.13} ;# xdn, xdp
# INTEGRATING CAPACITOR ARRAYS
# One row of the array a string, top row first: p a unit on outp, n on outn, d a
# dummy with both plates on vss. Each array is common-centroid with outp and outn
# interleaved. integ_a1's 15 + 15 units take two dummies at the centre, which leave
# the two centroids 1/15 of a pitch apart, the least that 15 units allow.
set cell $env(INTEGRATOR)
switch $cell {
    integ_a1 {
        set ig(cunit) 21.98
        set ig(rows) {pnnp nppn pnnp ndpn pndp nppn pnnp nppn}
    }
    integ_a2 {
        set ig(cunit) 21.98
        set ig(rows) {pnnp nppn}
    }
    integ_b1 {
        set ig(cunit) 21.77
        set ig(rows) {pnnp nppn pnnp}
    }
    integ_b2 {
        set ig(cunit) 21.77
        set ig(rows) {pnnp nppn pnnp nppn pnnp}
    }
    default { error "no integrator $cell" }
}

random seed 20514
drc off
load $cell

# GRID AND SHAPES
# Coordinates are in um, on the 5 nm grid.
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via between metal n and n+1 at (x, y); the lower pad runs along $lower
# (h or v, 0.21 across and 0.3 along, or b, a 0.4 square) and the upper one
# along $upper
proc pad {layer x y dir} {
    if {$dir eq "h"} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } elseif {$dir eq "v"} {
        rect $layer [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

set metals {m1 m2 m3 m4 m5}
set cuts   {via1 via2 via3 via4}

proc via {n x y lower upper} {
    global metals cuts
    pad [lindex $metals [expr {$n - 1}]] $x $y $lower
    pad [lindex $metals $n] $x $y $upper
    rect [lindex $cuts [expr {$n - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopMetal1 down to Metal4
proc topvia {x y} {
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via 4 $x $y b v
}

# DEVICES
# term(NAME,T) holds the root position of terminal T (D, S, G, or C1, C2,
# R1, R2, B); bbox(NAME) the instance's box.
proc probe {name} {
    global term cell
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set labels {}
    set p [port first]
    while {$p >= 0} {
        set label [port $p name]
        findlabel $label
        lappend labels $label [lrange [box values] 0 1]
        set next [port $p next]
        if {$next <= $p} break
        set p $next
    }
    load $cell
    return [list [list $cx1 $cy1 $cx2 $cy2] $labels]
}

proc place {name x y} {
    global term bbox
    lassign [probe $name] cbox labels
    lassign $cbox cx1 cy1 cx2 cy2
    select cell $name
    move to [grid [expr {$x}]] [grid [expr {$y}]]
    select clear
    set dx [expr {$x - $cx1}]
    set dy [expr {$y - $cy1}]
    set bbox($name) [list $x $y [expr {$x + $cx2 - $cx1}] [expr {$y + $cy2 - $cy1}]]
    foreach {label at} $labels {
        set key [string index $label 0]
        if {[string match {R[12]} $label] || [string match {C[12]} $label]} { set key $label }
        set term($name,$key) [list [expr {[lindex $at 0] + $dx}] [expr {[lindex $at 1] + $dy}]]
    }
}

# One MOS finger, left edge at x, its source/drain centre line at yc.
# gate is top or bottom, the side of the gate contact.
proc mos {name type size x yc gate} {
    global term bbox
    lassign $size w l
    box 0 0 0 0
    set contacts [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    lassign [probe $name] cbox labels
    set sy [lindex [dict get $labels S] 1]
    place $name $x [expr {$yc - ($sy - [lindex $cbox 1])}]
    return [lindex $bbox($name) 2]
}

proc cap {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    place $name $x $y
}

proc resistor {name size x y} {
    lassign $size w l
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 vias 0
    place $name $x $y
}

# BANDS AND SPINES
# A band is a stack of horizontal Metal3 tracks, one for each net, above or
# below a row. A drop is a vertical wire from a terminal to its net's track
# (Metal2 from devices, Metal4 from capacitor tabs). A spine is a vertical
# Metal4 wire in the spine zone that joins a net's tracks in several bands.
set pitch 0.5
proc band {name y0 dir nets} {
    global band pitch
    set band($name,nets) $nets
    set i 0
    foreach net $nets {
        set band($name,$net) [expr {$y0 + $dir * ($pitch * $i + 0.5)}]
        incr i
    }
    return [expr {$y0 + $dir * ($pitch * [llength $nets] + 0.5)}]
}

proc track {bandname net} {
    global band
    if {![info exists band($bandname,$net)]} { error "band $bandname has no track $net" }
    return $band($bandname,$net)
}

proc mark {bandname net x} {
    global reach
    lappend reach($bandname,$net) $x
}

# terminal T of device NAME to NET in BAND
# A lift moves the via along a Metal1 stub first, which the 0.13 um
# switches need to keep their source and drain vias clear of the gate's.
proc drop {name t net bandname {lift 0}} {
    global term
    lassign $term($name,$t) x y
    set yt [track $bandname $net]
    if {$lift != 0} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $lift}]
        set y [expr {$y + $lift}]
    }
    if {$t eq "G"} {
        # a small gate contact is below Metal1's minimum area, so its pad
        # grows away from the channel
        set away [expr {$y > [lindex $term($name,S) 1] ? 0.25 : -0.25}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $away}]
        via 1 $x $y h v
    } elseif {$t eq "J"} {
        via 1 $x $y h v
    } else {
        via 1 $x $y v v
    }
    rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] $yt
    via 2 $x $yt v h
    mark $bandname $net $x
}

# The gate of a short device is only 0.28 um from its source and drain, too
# close for a drop beside theirs, so its contact is carried on Metal1 past
# the channel's end to above terminal T, where it takes a via (term J).
# dir is 1 for a gate contact at the top and -1 at the bottom.
proc jog {name t dir} {
    global term
    lassign $term($name,G) xg yg
    set xt [lindex $term($name,$t) 0]
    set yj [expr {$yg + 0.405 * $dir}]
    rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.105 * $dir}] [expr {$xg + 0.15}] [expr {$yj + 0.105 * $dir}]
    rect m1 [expr {min($xg, $xt) - 0.15}] [expr {$yj - 0.105}] [expr {max($xg, $xt) + 0.15}] [expr {$yj + 0.105}]
    via 1 $xt $yj h v
    set term($name,J) [list $xt $yj]
}

# a point on Metal4 (a capacitor tab's via) to NET in BAND
proc drop4 {x y net bandname} {
    set yt [track $bandname $net]
    rect m4 [expr {$x - 0.105}] $y [expr {$x + 0.105}] $yt
    via 3 $x $yt h v
    mark $bandname $net $x
}

# a Metal1 point (tie or resistor end) straight to a track
proc drop1 {x y net bandname} {
    set yt [track $bandname $net]
    via 1 $x $y b v
    rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] $yt
    via 2 $x $yt v h
    mark $bandname $net $x
}

proc spine {net x} {
    global spine
    set spine($net) $x
}

# a shield is one more vertical Metal4 wire of a supply, joined to every track
# of that net, beside a spine that needs the same neighbour on both sides
proc shield {net x} {
    global shields
    lappend shields($net) $x
}

proc tracks {} {
    global band reach spine joins_extra shields
    set joins {}
    set shieldjoins {}
    foreach net [array names joins_extra] {
        foreach y $joins_extra($net) { dict lappend joins $net $y }
    }
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] bandname net
        set xs $reach($key)
        set y $band($bandname,$net)
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via 3 $spine($net) $y h v
            dict lappend joins $net $y
        }
        if {[info exists shields($net)]} {
            foreach xs_shield $shields($net) {
                lappend xs $xs_shield
                via 3 $xs_shield $y h v
                dict lappend shieldjoins $xs_shield $y
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 0.8} { set x2 [expr {$x1 + 0.8}] }
        rect m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    }
    dict for {net ys} $joins {
        set x $spine($net)
        rect m4 [expr {$x - 0.105}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.105}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    dict for {x ys} $shieldjoins {
        rect m4 [expr {$x - 0.105}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.105}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# TIES
proc ptie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ntie {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# PORT LABELS
# A plain label only names an inner net in the extraction, which lets benches probe it.
proc net_label {net bandname} {
    global reach band
    set x [lindex [lsort -real $reach($bandname,$net)] 0]
    set y $band($bandname,$net)
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c metal3
}

proc port_label {net bandname} {
    net_label $net $bandname
    port make
}

# FLOORPLAN
# Rows bottom to top: A nMOS tails, B nMOS inputs and CMFB pairs, C pMOS QFG
# devices, CMFB diodes and switches, D pMOS loads; then the two capacitor rows.
# Each row is centred on its source/drain line, with a band below and above.
# outp and outn never run on neighbouring tracks or spines, which would put
# their coupling across the integrating capacitors. Their tracks and spines are
# placed as mirror images about a supply, so that a net couples to outp about
# as its mirror does to outn (an to outp as ap to outn). rst and rstb run in C_lo
# behind a vss track, since a fraction of a fF from either to one output puts
# the refresh on the differential output.
proc width {size} { return [lindex $size 0] }
proc maxw {args} { return [tcl::mathfunc::max {*}[lmap s $args {width $s}]] }

set y 0.3
set tie(A) $y
set y 0.6
set y [band A_lo $y 1 {vss}]
set row(A) [expr {$y + [maxw $gm(tail) $cm(tail)] / 2 + 0.8}]
set y [expr {$row(A) + [maxw $gm(tail) $cm(tail)] / 2 + 0.8}]
set y [band A_hi $y 1 {vbn ga_sp ga_sn gb_sp gb_sn sa sb}]
set y [band B_lo [expr {$y + 0.3}] 1 {vss ga_sp ga_sn gb_sp gb_sn sa sb ga_iap ga_ian gb_iap gb_ian}]
set row(B) [expr {$y + [maxw $gm(upper) $gm(lower) $cm(pair)] / 2 + 0.8}]
set y [expr {$row(B) + [maxw $gm(upper) $gm(lower) $cm(pair)] / 2 + 0.8}]
set y [band B_hi $y 1 {vcm an bp cmd outp vss outn cmo bn ap}]
set tie(B) [expr {$y + 0.3}]
set well(y1) [expr {$y + 1.8}]
set tie(C) [expr {$well(y1) + 0.7}]
set y [band C_lo [expr {$tie(C) + 0.3}] 1 {cmd outp vdd outn cmo vss rst rstb}]
set row(C) [expr {$y + [maxw $gm(m2) $cm(diode)] / 2 + 0.8}]
set y [expr {$row(C) + [maxw $gm(m2) $cm(diode)] / 2 + 0.8}]
set y [band C_hi $y 1 {vdd ga_xp ga_xn gb_xp gb_xn qfga qfgb vqb}]
set y [band D_lo [expr {$y + 0.3}] 1 {ga_xp ga_xn gb_xp gb_xn cmi}]
set row(D) [expr {$y + [width $gm(m1)] / 2 + 0.8}]
set y [expr {$row(D) + [width $gm(m1)] / 2 + 0.8}]
set y [band D_hi $y 1 {vdd}]
set tie(D) [expr {$y + 0.2}]
set well(y2) [expr {$tie(D) + 0.7}]
set y [band CAP_lo [expr {$well(y2) + 0.5}] 1 {qfga qfgb cmi cmo}]
set caprow(1) [expr {$y + 2.0}]
set y [band CAP_mid [expr {$caprow(1) + [tcl::mathfunc::max $gm(c2) $cm(cf)] + 1.2 + 2.5}] 1 {outp vss outn}]
# the integrating rows, bottom row first, each above a band of its own
set caprows [llength $ig(rows)]
set capband(0) CAP_mid
for {set r 0} {$r < $caprows} {incr r} {
    if {$r > 0} {
        set capband($r) CAP_$r
        set y [band CAP_$r [expr {$caprow([expr {$r + 1}]) + $ig(cunit) + 1.2 + 2.5}] 1 {outp vss outn}]
    }
    set caprow([expr {$r + 2}]) [expr {$y + 2.5}]
}

# x: resistors, spine zone, then the blocks
set spinezone 7.0
set nextspine $spinezone
foreach net {ga_sp ga_sn gb_sp gb_sn cmi vdd shield outp vss outn shield} {
    if {$net eq "shield"} {
        shield vss $nextspine
    } else {
        spine $net $nextspine
    }
    set nextspine [expr {$nextspine + 0.6}]
}
set x0 [expr {$nextspine + 1.5}]

# a row of fingers from x; each item is {name type size gate}
set gap 0.5
proc fingers {x yc items} {
    global gap
    foreach item $items {
        lassign $item name type size gate
        set x [expr {[mos $name $type $size $x $yc $gate] + $gap}]
    }
    return $x
}

# the same row ending at xr: placed once to find its span, then again
proc fingers_right {xr yc items} {
    global gap
    set span [expr {[fingers 0 $yc $items] - $gap}]
    foreach item $items {
        select cell [lindex $item 0]
        delete
    }
    select clear
    return [fingers [expr {$xr - $gap - $span}] $yc $items]
}

# GM_CELL
# Input and tail fingers in ABBA order between dummies, loads likewise; the
# two M2 devices side by side next to the cut-off device, on the side of the
# block given, where its QFG switch sits.
proc gm_block {p x inp inn qfg side} {
    global gm row spine
    set right $x

    # tails
    set end [fingers $x $row(A) [list \
        [list ${p}_dta nmos $gm(tail) bottom] \
        [list ${p}_tp1 nmos $gm(tail) top] \
        [list ${p}_tn1 nmos $gm(tail) top] \
        [list ${p}_tn2 nmos $gm(tail) top] \
        [list ${p}_tp2 nmos $gm(tail) top] \
        [list ${p}_dtb nmos $gm(tail) bottom]]]
    set right [tcl::mathfunc::max $right $end]
    foreach f {tp1 tp2} { drop ${p}_$f D ${p}_sp A_hi }
    foreach f {tn1 tn2} { drop ${p}_$f D ${p}_sn A_hi }
    foreach f {tp1 tn1 tn2 tp2} {
        drop ${p}_$f G vbn A_hi
        drop ${p}_$f S vss A_lo
    }
    foreach f {dta dtb} { foreach t {D G S} { drop ${p}_$f $t vss A_lo } }

    # input pair: upper devices, then lower devices
    set end [fingers $x $row(B) [list \
        [list ${p}_dua nmos $gm(upper) bottom] \
        [list ${p}_pu1 nmos $gm(upper) top] \
        [list ${p}_nu1 nmos $gm(upper) top] \
        [list ${p}_nu2 nmos $gm(upper) top] \
        [list ${p}_pu2 nmos $gm(upper) top] \
        [list ${p}_dub nmos $gm(upper) bottom] \
        [list ${p}_dla nmos $gm(lower) bottom] \
        [list ${p}_pl nmos $gm(lower) top] \
        [list ${p}_nl nmos $gm(lower) top] \
        [list ${p}_dlb nmos $gm(lower) bottom]]]
    set right [tcl::mathfunc::max $right $end]
    foreach f {pu1 pu2} {
        drop ${p}_$f D outn B_hi
        drop ${p}_$f G $inp B_hi
        drop ${p}_$f S ${p}_iap B_lo
    }
    foreach f {nu1 nu2} {
        drop ${p}_$f D outp B_hi
        drop ${p}_$f G $inn B_hi
        drop ${p}_$f S ${p}_ian B_lo
    }
    drop ${p}_pl D ${p}_iap B_lo
    drop ${p}_pl G $inp B_hi
    drop ${p}_pl S ${p}_sp B_lo
    drop ${p}_nl D ${p}_ian B_lo
    drop ${p}_nl G $inn B_hi
    drop ${p}_nl S ${p}_sn B_lo
    foreach f {dua dub dla dlb} { foreach t {D G S} { drop ${p}_$f $t vss B_lo } }

    # loads M1
    set end [fingers $x $row(D) [list \
        [list ${p}_d1a pmos $gm(m1) top] \
        [list ${p}_m1p1 pmos $gm(m1) bottom] \
        [list ${p}_m1n1 pmos $gm(m1) bottom] \
        [list ${p}_m1n2 pmos $gm(m1) bottom] \
        [list ${p}_m1p2 pmos $gm(m1) bottom] \
        [list ${p}_d1b pmos $gm(m1) top]]]
    set right [tcl::mathfunc::max $right $end]
    foreach f {m1p1 m1p2} { drop ${p}_$f D ${p}_xp D_lo }
    foreach f {m1n1 m1n2} { drop ${p}_$f D ${p}_xn D_lo }
    foreach f {m1p1 m1n1 m1n2 m1p2} {
        drop ${p}_$f G cmi D_lo
        drop ${p}_$f S vdd D_hi
    }
    foreach f {d1a d1b} { foreach t {D G S} { drop ${p}_$f $t vdd D_hi } }

    # QFG devices and the cut-off device, at the side nearer the switches
    set items [list \
        [list ${p}_d2a pmos $gm(m2) bottom] \
        [list ${p}_m2p pmos $gm(m2) top] \
        [list ${p}_m2n pmos $gm(m2) top] \
        [list ${p}_d2b pmos $gm(m2) bottom] \
        [list ${p}_cut pmos $gm(cut) bottom]]
    if {$side eq "left"} {
        set items [lreverse $items]
        set end [fingers $x $row(C) $items]
    } else {
        set end [fingers_right $right $row(C) $items]
    }
    set right [tcl::mathfunc::max $right $end]
    drop ${p}_m2p D outp C_lo
    drop ${p}_m2p S ${p}_xp C_hi
    drop ${p}_m2n D outn C_lo
    drop ${p}_m2n S ${p}_xn C_hi
    foreach f {m2p m2n} {
        jog ${p}_$f D 1
        drop ${p}_$f J $qfg C_hi
    }
    foreach f {d2a d2b} {
        jog ${p}_$f S -1
        foreach t {D S} { drop ${p}_$f $t vdd C_lo }
    }
    drop ${p}_cut D $qfg C_hi 0.6
    drop ${p}_cut G vdd C_hi
    drop ${p}_cut S vqb C_hi 0.6

    # local spines: the tail sources to the pair's tracks, and the loads' midpoints
    spine ${p}_xp [expr {$x + 0.3}]
    spine ${p}_xn [expr {$x + 0.9}]
    return $right
}

# CMFB
# Each input device beside its reference, the two reference devices in the
# middle; the diodes side by side.
proc cmfb_block {x} {
    global cm row
    set right $x

    set end [fingers $x $row(A) [list \
        [list cm_dta nmos $cm(tail) bottom] \
        [list cm_ta nmos $cm(tail) top] \
        [list cm_tb nmos $cm(tail) top] \
        [list cm_dtb nmos $cm(tail) bottom]]]
    set right [tcl::mathfunc::max $right $end]
    drop cm_ta D sa A_hi
    drop cm_tb D sb A_hi
    foreach f {ta tb} {
        drop cm_$f G vbn A_hi
        drop cm_$f S vss A_lo
    }
    foreach f {dta dtb} { foreach t {D G S} { drop cm_$f $t vss A_lo } }

    set end [fingers $x $row(B) [list \
        [list cm_dpa nmos $cm(pair) bottom] \
        [list cm_ap nmos $cm(pair) top] \
        [list cm_ar nmos $cm(pair) top] \
        [list cm_br nmos $cm(pair) top] \
        [list cm_bp nmos $cm(pair) top] \
        [list cm_dpb nmos $cm(pair) bottom]]]
    set right [tcl::mathfunc::max $right $end]
    drop cm_ap D cmd B_hi
    drop cm_ap G outp B_hi
    drop cm_ap S sa B_lo
    drop cm_ar D cmo B_hi
    drop cm_ar G vcm B_hi
    drop cm_ar S sa B_lo
    drop cm_br D cmo B_hi
    drop cm_br G vcm B_hi
    drop cm_br S sb B_lo
    drop cm_bp D cmd B_hi
    drop cm_bp G outn B_hi
    drop cm_bp S sb B_lo
    foreach f {dpa dpb} { foreach t {D G S} { drop cm_$f $t vss B_lo } }

    set end [fingers $x $row(C) [list \
        [list cm_dda pmos $cm(diode) bottom] \
        [list cm_d pmos $cm(diode) bottom] \
        [list cm_dd pmos $cm(diode) bottom] \
        [list cm_ddb pmos $cm(diode) bottom]]]
    set right [tcl::mathfunc::max $right $end]
    foreach t {D G} {
        drop cm_d $t cmo C_lo
        drop cm_dd $t cmd C_lo
    }
    foreach f {d dd} { drop cm_$f S vdd C_hi }
    foreach f {dda ddb} { foreach t {D G S} { drop cm_$f $t vdd C_lo } }

    spine sa [expr {$x + 0.3}]
    spine sb [expr {$x + 0.9}]
    spine cmd [expr {$x + 1.5}]
    spine cmo [expr {$x + 2.1}]
    return $right
}

# QFG SWITCHES
# Both switches between the two transconductors, each beside its own QFG
# devices: the pMOS halves in the well, the nMOS halves in a gap cut through it.
proc switch_block {x} {
    global sw row bbox gap
    set x [fingers $x $row(C) [list \
        [list sa_p pmos $sw(main) bottom] \
        [list sa_dp pmos $sw(dummy) bottom]]]
    set hole1 [lindex $bbox(sa_dp) 2]
    set x [fingers [expr {$hole1 + 1.0}] $row(C) [list \
        [list sa_n nmos $sw(main) bottom] \
        [list sa_dn nmos $sw(dummy) bottom] \
        [list sb_dn nmos $sw(dummy) bottom] \
        [list sb_n nmos $sw(main) bottom]]]
    set hole2 [expr {$x - $gap + 1.0}]
    set end [fingers $hole2 $row(C) [list \
        [list sb_dp pmos $sw(dummy) bottom] \
        [list sb_p pmos $sw(main) bottom]]]
    foreach s {a b} {
        drop s${s}_p D qfg$s C_hi 0.6
        drop s${s}_p S vqb C_hi 0.6
        drop s${s}_p G rstb C_lo
        drop s${s}_dp D qfg$s C_hi 0.6
        drop s${s}_dp S qfg$s C_hi 0.6
        drop s${s}_dp G rst C_lo
        drop s${s}_n D qfg$s C_hi 0.6
        drop s${s}_n S vqb C_hi 0.6
        drop s${s}_n G rst C_lo
        drop s${s}_dn D qfg$s C_hi 0.6
        drop s${s}_dn S qfg$s C_hi 0.6
        drop s${s}_dn G rstb C_lo
    }
    return [list $end $hole1 $hole2]
}

# CAPACITOR TABS
# A tab leaves the plate on the side given and ends in a via down to Metal4,
# 1.5 um clear of the plate.
proc tab {name plate x side} {
    global bbox
    lassign $bbox($name) x1 y1 x2 y2
    if {$side eq "down"} {
        set edge $y1
        set dir -1
    } else {
        set edge $y2
        set dir 1
    }
    set y [expr {$edge + $dir * 1.5}]
    if {$plate eq "top"} {
        rect m6 [expr {$x - 0.85}] [expr {$y + $dir * 0.85}] [expr {$x + 0.85}] [expr {$edge - $dir * 1.5}]
        topvia $x $y
    } else {
        rect m5 [expr {$x - 0.3}] [expr {$y + $dir * 0.3}] [expr {$x + 0.3}] [expr {$edge - $dir * 0.1}]
        via 4 $x $y b v
    }
    return $y
}

proc captab {name plate dx side net bandname} {
    global bbox
    lassign $bbox($name) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2 + $dx}]
    drop4 $x [tab $name $plate $x $side] $net $bandname
    return $x
}

# DRAWING
set xa $x0
set xs [expr {[gm_block ga $xa ap an qfga right] + 0.5}]
lassign [switch_block $xs] xb well(hole1) well(hole2)
mark C_lo vss $xb
set xb [expr {$xb + 0.5}]
set xc [expr {[gm_block gb $xb bp bn qfgb left] + 1.0}]
set xend [cmfb_block $xc]
set well(x1) [expr {$x0 - 1.5}]
set well(x2) [expr {$xend - $gap + 0.5}]

# degeneration resistors, their ends straight to the spines on Metal2
proc rdeg {p x y} {
    global gm term spine joins_extra bbox tie
    resistor ${p}_r $gm(rdeg) $x $y
    # guard ring to the bottom tie strip
    lassign $bbox(${p}_r) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    rect m1 [expr {$xc - 0.85}] $tie(A) [expr {$xc - 0.55}] [expr {$y1 + 0.05}]
    foreach {end net} [list R2 ${p}_sp R1 ${p}_sn] {
        lassign $term(${p}_r,$end) xr yr
        via 1 $xr $yr b v
        set xs $spine($net)
        rect m2 $xr [expr {$yr - 0.105}] $xs [expr {$yr + 0.105}]
        via 2 $xs $yr b b
        via 3 $xs $yr b v
        lappend joins_extra($net) $yr
    }
}
# the second one sits higher, so that the first one's stubs pass below its ends
rdeg ga 0.8 1.0
rdeg gb 3.9 2.5

# wells and ties
set xtie [expr {$x0 - 0.7}]
foreach {x1 x2} [list $well(x1) $well(hole1) $well(hole2) $well(x2)] {
    rect nwell $x1 $well(y1) $x2 $well(y2)
    ntie [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $tie(C)
    ntie [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $tie(D)
    drop1 [expr {$x1 + 0.8}] $tie(C) vdd C_lo
    drop1 [expr {$x1 + 0.8}] $tie(D) vdd D_hi
}
ptie 6.6 $xend $tie(A)
rect m1 0.65 [expr {$tie(A) - 0.15}] 6.6 [expr {$tie(A) + 0.15}]
ptie $well(x1) $xend $tie(B)
drop1 $xtie $tie(A) vss A_lo
drop1 $xtie $tie(B) vss B_hi

# capacitors: the QFG pair above its transconductors, the feed-forward pair
# above the CMFB, the integrating units ABBA in the top row
set side2 [expr {$gm(c2) + 1.2}]
cap ga_c2 $gm(c2) [expr {$xa + 1.0}] $caprow(1)
cap gb_c2 $gm(c2) [expr {$xb + 1.0}] $caprow(1)
cap cm_cfp $cm(cf) [expr {$xc}] $caprow(1)
cap cm_cfn $cm(cf) [expr {$xc + $cm(cf) + 1.2 + 3.0}] $caprow(1)
set unit [expr {$ig(cunit) + 1.2 + 3.0}]
set units {}
set count(p) 0
set count(n) 0
set count(d) 0
for {set r 0} {$r < $caprows} {incr r} {
    set pattern [lindex $ig(rows) end-$r]
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        set kind [string index $pattern $i]
        set name c$kind[incr count($kind)]
        cap $name $ig(cunit) [expr {$i * $unit}] $caprow([expr {$r + 2}])
        lappend units $name [dict get {p outp n outn d vss} $kind] $capband($r)
    }
}

# each QFG spine runs straight up from its track to its capacitor's tab
foreach {p qfg dx} {ga qfga 5 gb qfgb -5} {
    spine $qfg [captab ${p}_c2 bottom $dx down $qfg CAP_lo]
    captab ${p}_c2 top [expr {-$dx}] down cmi CAP_lo
}
captab cm_cfp bottom -3 down cmo CAP_lo
captab cm_cfn bottom -3 down cmo CAP_lo
captab cm_cfp top 3 up outp CAP_mid
captab cm_cfn top 3 up outn CAP_mid
# the top plate's tab 3 um right of centre, which keeps the first column's via
# pad clear of the vss shield at the spine zone's edge (M4.b) for the smaller unit
foreach {name net bandname} $units {
    captab $name top 3 down $net $bandname
    captab $name bottom 9 down vss $bandname
}

tracks

# PORTS
foreach {net bandname} {vss A_lo vdd D_hi vbn A_hi ap B_hi an B_hi bp B_hi bn B_hi
                        vcm B_hi outp B_hi outn B_hi cmo B_hi cmi D_lo vqb C_hi
                        rst C_lo rstb C_lo} {
    port_label $net $bandname
}

# QFG NODES
foreach net {qfga qfgb} {
    net_label $net C_hi
}

select top cell
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
