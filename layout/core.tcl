# ==============================================================================
# core.tcl  lna_core and sf_buffer layout, Magic with kit generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes, as in the schematics
# ------------------------------------------------------------------------------
# Transistor groups: instances of each device of a pair, then w (um) and ng of
# one instance, then l (um). Each device is drawn as one block of all its
# fingers.

#                 inst  w      ng   l
set mos(M12)    { 4     15.0   3    0.13 }
set mos(M34)    { 4     25.0   3    0.13 }
set mos(M56)    { 16    5.0    1    0.13 }
set mos(MF)     { 4     30.0   4    0.13 }
set mos(MS)     { 1     84.0   28   0.13 }
set mos(MW)     { 1     108.0  36   0.13 }

# Capacitors and resistors: w and l (um)
#                 w      l
set cap(C12)    { 34.0   34.0 }
set cap(CD1)    { 50.0   50.0 }
set cap(CD2)    { 36.0   36.0 }
set cap(CD3)    { 36.0   36.0 }
set res(RG)     { 1.0    20.0 }
set res(RL)     { 4.0    10.0 }

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set head            2.0     ;# gate head above and below each device
set centre          0.3     ;# centre line to each half's device
set gap             0.6     ;# device to dummy, dummy to ring
set dummy_fingers   2
set band_gap        0.3     ;# between the bands over a row
set unit_max        30.0    ;# largest cap_cmim unit the generator draws

# Core side columns, out from the rings. The cascode strap carries XP between
# the input and cascode rows, 8.4 mA at ff_hot.
set land_width      3.0
set strap_width     4.4
set vss_width       3.0

# Extraction deck: ohms a cut, ohms a square
array set ohm {
    cont 17.0  poly 15.0  via1 9.0  via2 9.0  via3 9.0  via4 9.0  via5 2.2
    metal1 0.110  metal2 0.088  metal3 0.088  metal4 0.088  metal5 0.088  metal6 0.018
}

# Cut grids of Magic's GDS output: border, size, space, space in large arrays,
# and the side from which an array is large
array set grid {
    cont {0.0 0.16 0.18 0.20 1.52}
    via1 {0.005 0.19 0.22 0.29 1.43}  via2 {0.005 0.19 0.22 0.29 1.43}
    via3 {0.005 0.19 0.22 0.29 1.43}  via4 {0.005 0.19 0.22 0.29 1.43}
    via5 {0.1 0.42 0.42 0.42 0.0}
}

# ------------------------------------------------------------------------------
# Geometry helpers, all in um
# ------------------------------------------------------------------------------

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [snap $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_port {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    select area label
    port make
}

# Box grown by g on every side and to at least a square of side least
proc grow {x1 y1 x2 y2 g {least 0}} {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hx [expr {max(abs($x2 - $x1) / 2.0 + $g, $least / 2.0)}]
    set hy [expr {max(abs($y2 - $y1) / 2.0 + $g, $least / 2.0)}]
    return [list [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]]
}

# Cuts that Magic writes into a via area of w x h
proc cuts {layer w h} {
    lassign $::grid($layer) border size space wide large
    if {min($w, $h) >= $large} { set space $wide }
    set n 1
    foreach side [list $w $h] {
        set n [expr {$n * max(0, int(floor(($side - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
    }
    return $n
}

# Via areas from metal lo up to metal hi over a box, each metal grown to
# enclose them and to its minimum area; metal6 is TopMetal1, whose vias take
# a larger area. Returns the cuts of each via layer.
proc vias {x1 y1 x2 y2 lo hi} {
    set box [grow $x1 $y1 $x2 $y2 0]
    set counts {}
    for {set m $lo} {$m < $hi} {incr m} {
        set area [expr {$m == 5 ? [grow {*}$box 0 0.62] : $box}]
        lassign $area a1 b1 a2 b2
        rect via$m {*}$area
        rect metal$m {*}[grow {*}$area 0.05 0.4]
        rect metal[expr {$m + 1}] {*}[expr {$m == 5 ? [grow {*}$area 0.32 1.64] : [grow {*}$area 0.05 0.4]}]
        lappend counts [cuts via$m [expr {$a2 - $a1}] [expr {$b2 - $b1}]]
    }
    return $counts
}

# Generate a kit cell once; returns its name. Its box about the point that
# getcell places is kept in made(box,cell): for a capacitor array that point
# is one unit's corner, not the array's.
proc generate {kind args} {
    global made
    set key [list $kind {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    select cell scratch
    set cell [instance list celldef scratch]
    set made($key) $cell
    set made(box,$cell) [box values]
    delete
    return $cell
}

proc size {cell} {
    lassign $::made(box,$cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place a cell with the lower left corner of its box at x y; returns the box
proc place {cell x y} {
    lassign $::made(box,$cell) x1 y1 x2 y2
    set px [um [expr {$x - $x1}]]
    set py [um [expr {$y - $y1}]]
    box values $px $py $px $py
    getcell $cell child ll parent $px $py
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# cap_cmim split into units the generator can draw, the point ax ay of its
# box (-1, 0 or 1 across, from the lower left) placed at x y. The generator
# joins the units within a column; the bottom plates are joined across on
# metal5 and the top plates by a TopMetal1 bar through the top row only, to
# keep the gates' antenna ratio. Returns the box of its bottom plate and the
# centre of its lower left unit.
proc mim {w l x y {ax 0} {ay 0}} {
    set nx [expr {int(ceil($w / $::unit_max - 1e-9))}]
    set ny [expr {int(ceil($l / $::unit_max - 1e-9))}]
    set uw [snap [expr {$w / $nx}]]
    set ul [snap [expr {$l / $ny}]]
    set cell [generate cap_cmim w $uw l $ul nx $nx ny $ny]
    lassign [size $cell] bw bh
    lassign [place $cell [expr {$x - (1 + $ax) * $bw / 2.0}] [expr {$y - (1 + $ay) * $bh / 2.0}]] x1 y1 x2 y2
    # the generator's column tabs run 0.3 um past the plates of an array
    set edge [expr {$ny > 1 ? 0.9 : 0.6}]
    set yt [expr {$y2 - $edge - $ul / 2.0}]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {$x1 + 0.8}] [expr {$yt - 1.0}] [expr {$x2 - 0.8}] [expr {$yt + 1.0}]
    return [list $x1 $y1 $x2 $y2 [expr {$x1 + 0.6 + $uw / 2.0}] [expr {$y1 + $edge + $ul / 2.0}]]
}

# rppd by its lower left corner; returns its centre line and the heights of
# its two terminals
proc rppd {w l x y} {
    lassign [place [generate rppd w $w l $l nx 1 m 1 guard 0 bar 0] $x $y] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.19}] [expr {$y2 - 0.19}]]
}

# ------------------------------------------------------------------------------
# Series resistance by path, and the sizes that carry current
# ------------------------------------------------------------------------------

set paths [dict create]
proc add {path ohms} {
    global paths
    if {![dict exists $paths $path]} { dict set paths $path 0.0 }
    dict set paths $path [expr {[dict get $paths $path] + $ohms}]
}
proc line {path layer l w} { add $path [expr {$::ohm($layer) * abs($l) / $w}] }
proc cut {path layer n} {
    if {$n < 1} { error "$path: no $layer cut" }
    add $path [expr {$::ohm($layer) / $n}]
}

proc report {cell} {
    global paths
    dict for {path ohms} $paths { puts [format "%s: %s %.2f ohm" $cell $path $ohms] }
    set paths [dict create]
}
proc note {text} { puts "[cellname list self]: $text" }

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# A row holds two mirrored halves, each one device of all the fingers of its
# group with a dummy outside, in a p+ ring on VSS. Strips are counted from the
# centre line, so a half is {gate even odd bands}: the nets of the even and
# odd strips and of the bands over the row, bottom up. NET*2 gives a band a
# double share of the height. Bands are metal3, with metal4 on them over the
# devices where layers holds 4, and run out past the ring. Gate heads over
# both gate bars of each device rise to metal top. Rows stack on shared ring
# sides, the next from the returned dict's top.

proc fingers {group} {
    lassign $::mos($group) count w ng l
    # rounded to the 10 nm grid that the generator draws on
    return [list [expr {$count * $ng}] [expr {round($w / $ng * 100.0) / 100.0}] $l]
}

# A dummy gets no vias, so that metal2 can pass over it
proc device {group {nf ""}} {
    lassign [fingers $group] all wf l
    set via [expr {$nf eq "" ? 100 : 0}]
    if {$nf eq ""} { set nf $all }
    return [generate sg13_lv_nmos w $wf l $l nf $nf m 1 guard 0 topc 1 botc 1 \
                conn_gates 1 viasrc $via viadrn $via viagate $via doports 0]
}

# Distance of a row's ring sides from the centre line
proc ring_x {group} {
    global centre gap dummy_fingers
    lassign [size [device $group]] w
    lassign [size [device $group $dummy_fingers]] wd
    return [expr {$centre + $w + $gap + $wd + $gap}]
}

proc row {y group xring left right {top 5} {layers {3 4}}} {
    global head centre gap dummy_fingers band_gap
    lassign [fingers $group] nf wf l
    set cell [device $group]
    set dummy [device $group $dummy_fingers]
    lassign [size $cell] w h
    lassign [size $dummy] wd
    if {[llength [lindex $left 3]] != [llength [lindex $right 3]]} { error "$group: the halves have different bands" }
    foreach half [list $left $right] {
        foreach band [lindex $half 3] {
            if {[lindex [split $band *] 0] ni [lrange $half 1 2]} { error "$group: band $band is on no strip of its half" }
        }
    }
    set ydev [expr {$y + 0.4 + $head}]
    set r [dict create y $y top [expr {$ydev + $h + $head + 0.4}] ydev $ydev h $h w $w nf $nf wf $wf xring $xring]
    box values [um [expr {-$xring}]] [um $y] [um $xring] [um [dict get $r top]]
    sg13g2::subconn_guard_draw

    # each net gets half the height, so that a strip's own metal carries at
    # most half its current to the nearest band of its net, and a quarter
    # under three bands
    set weights {}
    foreach band [lindex $left 3] { lappend weights [expr {[string first * $band] < 0 ? 1.0 : [lindex [split $band *] 1]}] }
    if {[llength $weights] > 2 && [lindex $left 3 0] eq [lindex $left 3 end]} { lset weights 0 0.5; lset weights end 0.5 }
    set unit [expr {($h - 1.11 - ([llength $weights] - 1) * $band_gap) / [tcl::mathop::+ {*}$weights]}]

    foreach side {-1 1} half [list $left $right] other [list $right $left] {
        lassign $half gate even odd bands
        set x [expr {$side < 0 ? -$centre - $w : $centre}]
        place $cell $x $ydev
        set xd [expr {$side < 0 ? $x - $gap - $wd : $x + $w + $gap}]
        place $dummy $xd $ydev
        rect metal1 [expr {$side < 0 ? $xd + $wd : $xd}] [expr {$ydev + 0.045}] [expr {$side * $xring}] [expr {$ydev + $h - 0.045}]

        # bands, and a via2 column on each strip under its own net's bands
        set y2 [expr {$ydev + 0.555 - $band_gap}]
        foreach band $bands weight $weights twin [lindex $other 3] {
            set net [lindex [split $band *] 0]
            set y1 [expr {$y2 + $band_gap}]
            set y2 [expr {$y1 + $weight * $unit}]
            set inner [expr {$net eq [lindex [split $twin *] 0] ? 0.0 : $centre - 0.15}]
            rect metal3 [expr {$side * $inner}] $y1 [expr {$side * ($xring + 0.5)}] $y2
            if {4 in $layers} {
                rect metal4 [expr {$side * $inner}] $y1 [expr {$side * ($centre + $w + 0.3)}] $y2
                rect via3 [expr {$side * ($centre + 0.05)}] $y1 [expr {$side * ($centre + $w - 0.05)}] $y2
            }
            for {set k [expr {$net eq $even ? 0 : 1}]} {$k <= $nf} {incr k 2} {
                set xs [expr {$side * ($centre + 0.15 + $k * ($l + 0.38))}]
                rect via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
            }
            dict lappend r bands [list $net $side $y1 $y2]
            dict lappend r "via2 $net $side" [cuts via2 0.2 [expr {$y2 - $y1}]]
        }
        dict set r strips $even [expr {$nf / 2 + 1}]
        dict set r strips $odd [expr {($nf + 1) / 2}]
        if {$side < 0} {
            foreach net [list $even $odd] {
                note [format "%s %s: %d strips of %s via2, bands %s um" $group $net [dict get $r strips $net] \
                    [join [dict get $r "via2 $net -1"] +] [join [lmap b [bands $r $net -1] { format %.2f [expr {[lindex $b 1] - [lindex $b 0]}] }] +]]
            }
        }

        # heads over the gate bars; the metals above metal2 keep clear of the
        # bands
        set xa [expr {$side * ($centre + 0.15)}]
        set xb [expr {$side * ($centre + $w - 0.15)}]
        foreach ya [list 0.25 [expr {$h - 0.25}]] yv [list -0.25 [expr {$h + 0.25}]] yb [list -$head [expr {$h + $head}]] {
            set s [expr {$yb > 0 ? -1 : 1}]
            rect metal1 $xa [expr {$ydev + $ya}] $xb [expr {$ydev + $yb}]
            rect metal2 $xa [expr {$ydev + $ya}] $xb [expr {$ydev + $yb}]
            dict set r heads [vias [expr {$xa + $side * 0.05}] [expr {$ydev + $yv}] [expr {$xb - $side * 0.05}] [expr {$ydev + $yb + $s * 0.05}] 1 $top]
        }
    }
    return $r
}

# Edges of a net's bands on one side, bottom up
proc bands {r net side} {
    set found {}
    foreach band [dict get $r bands] {
        lassign $band n s y1 y2
        if {$n eq $net && $s == $side} { lappend found [list $y1 $y2] }
    }
    if {![llength $found]} { error "no $net band on side $side" }
    return $found
}

proc span {r net side} {
    set b [bands $r $net $side]
    return [list [lindex $b 0 0] [lindex $b end 1]]
}

proc mid {r} { return [expr {[dict get $r ydev] + [dict get $r h] / 2.0}] }

# Via stack from metal3 to metal hi over a net's bands between x1 and x2;
# returns the cuts of each via layer over all of them
proc land {r net side x1 x2 hi} {
    set total {}
    foreach band [bands $r $net $side] {
        set counts [vias $x1 [lindex $band 0] $x2 [lindex $band 1] 3 $hi]
        set total [expr {[llength $total] ? [lmap a $total b $counts { expr {$a + $b} }] : $counts}]
    }
    set m 2
    note "[dict get $r nf] fingers, $net landing: [join [lmap n $total { format "%d via%d" $n [incr m] }] { and }]"
    return $total
}

# A band's metal3 carried on out to x, doubled on metal2 from the device to
# a strap at x1 where it crosses the landing column
proc out {r net side x {x1 ""}} {
    foreach band [bands $r $net $side] {
        lassign $band y1 y2
        rect metal3 [expr {$side * ([dict get $r xring] + 0.5)}] $y1 [expr {$side * $x}] $y2
        if {$x1 eq ""} { continue }
        set xa [expr {$::centre + [dict get $r w] + 0.2}]
        rect metal2 [expr {$side * $xa}] $y1 [expr {$side * ($x1 + 1.0)}] $y2
        rect via2 [expr {$side * ($xa + 0.05)}] $y1 [expr {$side * ($xa + 0.95)}] $y2
        rect via2 [expr {$side * ($x1 + 0.05)}] $y1 [expr {$side * ($x1 + 0.95)}] $y2
    }
}

# Series resistance from a landing at x into the strips of a net: the bands
# to the device and across it, fed from one end so a third counts, the via2
# columns, the generator's via1 and the diffusion contacts
proc into_strips {path r net side x} {
    set wb [tcl::mathop::+ {*}[lmap b [bands $r $net $side] { expr {[lindex $b 1] - [lindex $b 0]} }]]
    set w [dict get $r w]
    set wf [dict get $r wf]
    set n [dict get $r strips $net]
    line $path metal3 [expr {$x - $::centre - $w}] $wb
    line $path metal3 [expr {$w / 6.0}] $wb
    cut $path via2 [expr {$n * [tcl::mathop::+ {*}[dict get $r "via2 $net $side"]]}]
    cut $path via1 [expr {$n * [cuts via1 0.2 [expr {$wf - 0.15}]]}]
    cut $path cont [expr {$n * [cuts cont 0.16 [expr {$wf - 0.14}]]}]
}

# Series resistance from a half's two heads, in parallel, into its gates
proc into_gates {path r} {
    set nf [dict get $r nf]
    set m 1
    foreach n [dict get $r heads] {
        cut $path via$m [expr {2 * ($m == 1 ? $n + $nf : $n)}]
        incr m
    }
    cut $path poly [expr {2 * $nf}]
}

# ==============================================================================
# lna_core
# ==============================================================================

load lna_core

# ------------------------------------------------------------------------------
# Rows, bottom up: M6 | M5, M1 | M2, M3 | M4
# ------------------------------------------------------------------------------
# The P side (M1, M3 and M6 on XP) is on the left and the N side on the
# right, so XP and XN keep to their own side and only GP and GN cross. The
# drains of M5 and M6 sit in the middle band, away from their gate heads.

set xring [expr {max([ring_x M56], [ring_x M12], [ring_x M34])}]
set r56 [row 0.0 M56 $xring {GN VSS XP {VSS XP VSS}} {GP VSS XN {VSS XN VSS}}]
set r12 [row [dict get $r56 top] M12 $xring {VBCG INP XP {INP*2 XP}} {VBCG INN XN {INN*2 XN}}]
set r34 [row [dict get $r12 top] M34 $xring {VCAS LP XP {LP XP LP}} {VCAS LN XN {LN XN LN}}]
set ybottom [dict get $r56 y]
set ytop [dict get $r34 top]
set w56 [dict get $r56 w]
set w12 [dict get $r12 w]
set w34 [dict get $r34 w]

# ------------------------------------------------------------------------------
# Side columns, mirrored
# ------------------------------------------------------------------------------
# Out from each ring: the landings of INP, LP and the lowest row's VSS, then
# the cascode strap, whose bands run out to it on metal2 and metal3, and a
# VSS strap for the decoupling capacitors. INP and LP land before anything
# crosses them.

set l1 [expr {$xring + 0.6}]
set l2 [expr {$l1 + $land_width}]
set x1 [expr {$l2 + 0.6}]
set x2 [expr {$x1 + $strap_width}]
set v1 [expr {$x2 + 0.6}]
set v2 [expr {$v1 + $vss_width}]
set ybus [expr {$ybottom - 8.0}]
note "strap $strap_width um, VSS bus [expr {$ybottom - 0.5 - $ybus}] um (metal3, metal4)"

foreach side {-1 1} x {XP XN} in {INP INN} load {LP LN} {
    # lowest row's VSS down to the bus
    out $r56 VSS $side $l2
    land $r56 VSS $side [expr {$side * ($centre + $w56 + 0.2)}] [expr {$side * $l2}] 4
    rect metal4 [expr {$side * $l1}] $ybus [expr {$side * $l2}] [lindex [span $r56 VSS $side] 1]

    # cascode strap
    foreach r [list $r56 $r12 $r34] {
        out $r $x $side $x2 $x1
        land $r $x $side [expr {$side * $x1}] [expr {$side * $x2}] 4
    }
    rect metal4 [expr {$side * $x1}] [lindex [span $r56 $x $side] 0] [expr {$side * $x2}] [lindex [span $r34 $x $side] 1]

    # inputs and loads up to metal5, from the devices' edge
    set cuts($in) [land $r12 $in $side [expr {$side * ($centre + $w12 + 0.2)}] [expr {$side * $l2}] 5]
    land $r34 $load $side [expr {$side * ($centre + $w34 + 0.2)}] [expr {$side * $l2}] 5
    out $r12 $in $side $l2
    out $r34 $load $side $l2

    rect metal4 [expr {$side * $v1}] $ybus [expr {$side * $v2}] $ytop
}

# VSS bus under the rows, tied to the lowest ring along its length
vias [expr {-$v2}] $ybus $v2 [expr {$ybottom - 0.5}] 3 4
rect metal1 [expr {-$xring}] [expr {$ybottom - 0.9}] $xring [expr {$ybottom + 0.08}]
vias [expr {0.3 - $xring}] [expr {$ybottom - 0.85}] [expr {$xring - 0.3}] [expr {$ybottom - 0.1}] 1 4
label_port VSS metal4 0.0 [expr {($ybus + $ybottom) / 2.0}]

# ------------------------------------------------------------------------------
# Gate plates and TopMetal1 lines
# ------------------------------------------------------------------------------
# Metal5 joins each device's two heads. GP leaves C1's top plate on TopMetal1
# above the middle of the lowest row and lands on M5's upper half; GN does
# the same turned about the centre, so the two lines keep apart.

proc plate {r x1 x2} {
    set y [dict get $r ydev]
    rect metal5 $x1 [expr {$y - $::head}] $x2 [expr {$y + [dict get $r h] + $::head}]
}
set xg [expr {$centre + $w56 - 0.15}]
plate $r56 [expr {$centre + 0.15}] $xg
plate $r56 [expr {-$centre - 0.15}] [expr {-$xg}]
foreach r [list $r12 $r34] { plate $r [expr {0.15 - $centre - [dict get $r w]}] [expr {$centre + [dict get $r w] - 0.15}] }
set ygp1 [expr {[mid $r56] + 0.82}]
set ygp2 [expr {[mid $r12] - 0.82}]
set ygn1 [expr {2 * [mid $r56] - $ygp2}]
set ygn2 [expr {[mid $r56] - 0.82}]
set cuts(GP) [vias [expr {$centre + 0.2}] [expr {$ygp1 + 0.32}] [expr {$xg - 0.05}] [expr {[dict get $r56 top] - 0.45}] 5 6]
set cuts(GN) [vias [expr {-$centre - 0.2}] [expr {$ygn2 - 0.32}] [expr {0.05 - $xg}] [expr {$ybottom + 0.45}] 5 6]

# bias lines rise on TopMetal1 to their capacitors above the rows
set ycd [expr {$ytop + 12.0}]
vias [expr {0.2 - $centre - $w12}] [expr {[mid $r12] + 1.14}] [expr {$centre + $w12 - 0.2}] [expr {[dict get $r12 top] - 0.45}] 5 6
rect metal6 [expr {-$centre - $w12 - 0.12}] [expr {[mid $r12] + 0.82}] -1.4 [expr {$ycd + 3.0}]
vias 1.72 [expr {[dict get $r34 top] - 3.45}] [expr {$centre + $w34 - 0.2}] [expr {[dict get $r34 top] - 0.45}] 5 6
rect metal6 1.4 [expr {[dict get $r34 top] - 3.77}] [expr {$centre + $w34 + 0.12}] [expr {$ycd + 3.0}]

# ------------------------------------------------------------------------------
# Input capacitors, gate resistors and VBNC
# ------------------------------------------------------------------------------
# C1 and C2 sit beside the rows at the height of the lowest one. Their bottom
# plates take the inputs' metal5 straight from the landings and their top
# plates the gate lines. RG1 and RG2 hang from the top plates to the VBNC
# line, which runs on TopMetal1 under CD3 and up into it.

lassign $cap(C12) wc lc
lassign $res(RG) wrg lrg
foreach side {-1 1} in {INP INN} ya [list $ygp1 $ygn1] yb [list $ygp2 $ygn2] {
    lassign [mim $wc $lc [expr {$side * ($v2 + 0.6)}] [mid $r56] [expr {-$side}]] cx1 cy1 cx2 cy2
    set edge [expr {$side < 0 ? $cx2 : $cx1}]
    rect metal5 $edge [expr {[dict get $r12 y] + 0.5}] [expr {$side * ($l1 - 0.05)}] [expr {[dict get $r12 top] - 0.5}]
    label_port $in metal5 [expr {$edge - $side * 0.5}] [mid $r12]
    rect metal6 [expr {$edge + $side}] $ya [expr {-$side * ($xg + 0.27)}] $yb
    line "$in to M[expr {$side < 0 ? 5 : 6}] gates" metal6 [expr {abs($edge) + $centre + $w56 / 2.0}] [expr {$yb - $ya}]

    lassign [rppd $wrg $lrg [expr {$edge + $side * 1.5 + ($side - 1) * $wrg / 2.0}] [expr {$cy1 - 2.86 - $lrg}]] xm ylow yhigh
    # stacks over the whole head, where the generator's own via1 lie
    set xr1 [expr {$xm - $wrg / 2.0 + 0.1}]
    set xr2 [expr {$xm + $wrg / 2.0 - 0.1}]
    vias $xr1 [expr {$yhigh - 0.1}] $xr2 [expr {$yhigh + 0.1}] 1 6
    rect metal6 [expr {$xm - 0.82}] $yhigh [expr {$xm + 0.82}] [expr {$cy1 + 1.5}]
    vias $xr1 [expr {$ylow - 0.1}] $xr2 [expr {$ylow + 0.1}] 1 6
    set xvbnc($side) $xm
}
lassign [mim {*}$cap(CD3) 0.0 [expr {$ybus - 2.5}] 0 1] - yc1 - yc2 xu yu
set yv [expr {min($yc1, $ylow) - 2.6}]
foreach side {-1 1} { rect metal6 [expr {$xvbnc($side) - 0.82}] $yv [expr {$xvbnc($side) + 0.82}] $ylow }
rect metal6 [expr {$xvbnc(-1) - 0.82}] [expr {$yv - 0.82}] [expr {$xvbnc(1) + 0.82}] [expr {$yv + 0.82}]
rect metal6 [expr {$xu - 0.82}] $yv [expr {$xu + 0.82}] $yu
label_port VBNC metal6 0.0 $yv
rect metal4 -2.0 [expr {$yc2 - 3.0}] 2.0 $ybus
vias -1.9 [expr {$yc2 - 2.9}] 1.9 [expr {$yc2 - 0.3}] 4 5

# ------------------------------------------------------------------------------
# Loads, VDD and the bias capacitors above the rows
# ------------------------------------------------------------------------------
# CD1 on VBCG is left of the centre line and CD2 on VCAS right of it, with
# their bottom plates on the VSS straps.

lassign $res(RL) wrl lrl
foreach side {-1 1} load {LP LN} {
    set xm [expr {$side * ($l1 + $x2) / 2.0}]
    lassign [rppd $wrl $lrl [expr {$xm - $wrl / 2.0}] [expr {$ytop + 1.5}]] xm ylow yhigh
    rect metal5 [expr {$side * ($l1 - 0.05)}] [lindex [span $r34 $load $side] 0] [expr {$side * $x2}] [expr {$ylow + 0.3}]
    note "$load line [format %.2f [expr {$x2 - $l1 + 0.05}]] um (metal5), RL head [join [vias [expr {$xm - $wrl / 2.0 + 0.1}] [expr {$ylow - 0.1}] [expr {$xm + $wrl / 2.0 - 0.1}] [expr {$ylow + 0.1}] 1 5] { and }] cuts, via1 up"
    vias [expr {$xm - $wrl / 2.0 + 0.1}] [expr {$yhigh - 0.1}] [expr {$xm + $wrl / 2.0 - 0.1}] [expr {$yhigh + 0.1}] 1 3
    label_port $load metal5 $xm [expr {$ylow - 1.0}]
}
rect metal3 [expr {-$x2}] [expr {$yhigh - 0.75}] $x2 [expr {$yhigh + 0.75}]
label_port VDD metal3 0.0 $yhigh

mim {*}$cap(CD1) -0.6 $ycd 1 -1
mim {*}$cap(CD2) 0.6 $ycd -1 -1
foreach side {-1 1} {
    rect metal4 [expr {$side * $v1}] $ytop [expr {$side * $v2}] [expr {$ycd + 6.0}]
    vias [expr {$side * ($v1 + 0.1)}] [expr {$ycd + 0.3}] [expr {$side * ($v2 - 0.1)}] [expr {$ycd + 5.9}] 4 5
}
label_port VBCG metal6 -2.0 [expr {$ycd - 1.0}]
label_port VCAS metal6 2.0 [expr {$ycd - 1.0}]

# ------------------------------------------------------------------------------
# Series resistance of each side
# ------------------------------------------------------------------------------
# The input's landing is the label at the capacitor's edge. Each plate counts
# half a square, and the gate plate a quarter of the device's height.

foreach side {-1 1} in {INP INN} pair {M5 M6} input {M1 M2} gate {GP GN} {
    set path "$in to $pair gates"
    line $path metal5 0.5 $wc
    line $path metal6 0.5 $wc
    cut $path via5 [lindex $cuts($gate) 0]
    line $path metal5 [expr {([dict get $r56 h] + $head) / 4.0}] [expr {$w56 - 0.3}]
    into_gates $path $r56
    set path "$in to $input sources"
    line $path metal5 [expr {$v2 + 1.1 - $l1}] [expr {[dict get $r12 top] - [dict get $r12 y] - 1.0}]
    cut $path via4 [lindex $cuts($in) 1]
    cut $path via3 [lindex $cuts($in) 0]
    into_strips $path $r12 $in $side [expr {$centre + $w12 + 0.2}]
}
report lna_core

select top cell
puts "lna_core: [box values]"
save lna_core
gds write lna_core

# ==============================================================================
# sf_buffer
# ==============================================================================
# Rows bottom up: switches, sinks, followers. The fingers are too short for
# the current to leave along the bands, so it rises through metal4 plates:
# VSS down to its bus, SP between switches and sinks, OUTP between sinks and
# followers, VDD up to its bus. The gate heads stay on metal3 under the
# plates and join outside the rings on metal2.

load sf_buffer

set head 1.0
set rw [row 0.0 MW [ring_x MW] {EN VSS SP {VSS SP}} {EN VSS SN {VSS SN}} 3 3]
set rs [row [dict get $rw top] MS [ring_x MS] {VBSF SP OUTP {SP OUTP}} {VBSF SN OUTN {SN OUTN}} 3 3]
set rf [row [dict get $rs top] MF [ring_x MF] {LP VDD OUTP {OUTP VDD}} {LN VDD OUTN {OUTN VDD}} 3 3]
set xring [dict get $rw xring]
set ybottom [dict get $rw y]
set ytop [dict get $rf top]
set ybus [expr {$ybottom - 4.0}]
set yvdd [expr {[dict get $rf top] + 4.0}]

# Metal4 plate from y1 to y2 on one side, as wide as a row's device, with
# via3 onto a net's bands in the given rows
proc riser {net side r y1 y2 rows} {
    set xa [expr {$side * $::centre}]
    set xb [expr {$side * ($::centre + [dict get $r w])}]
    rect metal4 $xa $y1 $xb $y2
    set n 0
    foreach row $rows {
        foreach band [bands $row $net $side] {
            lassign $band b1 b2
            rect via3 [expr {$xa + $side * 0.05}] $b1 [expr {$xb - $side * 0.05}] $b2
            incr n [cuts via3 [expr {[dict get $r w] - 0.1}] [expr {$b2 - $b1}]]
        }
    }
    if {$side < 0} { note [format "%s plate %.2f um, %d via3 onto its bands" $net [dict get $r w] $n] }
}

foreach side {-1 1} sp {SP SN} out {OUTP OUTN} {
    riser VSS $side $rw $ybus [lindex [span $rw VSS $side] 1] [list $rw]
    riser $sp $side $rs [lindex [span $rw $sp $side] 0] [lindex [span $rs $sp $side] 1] [list $rw $rs]
    riser $out $side $rs [lindex [span $rs $out $side] 0] [dict get $rf ydev] [list $rs]
    riser $out $side $rf [lindex [span $rs $out $side] 0] [lindex [span $rf $out $side] 1] [list $rf]
    riser VDD $side $rf [lindex [span $rf VDD $side] 0] $yvdd [list $rf]
    label_port $out metal4 [expr {$side * ($centre + [dict get $rf w] / 2.0)}] [dict get $rf ydev]
}
rect metal4 [expr {-$centre - 0.05}] [lindex [span $rf VDD -1] 0] [expr {$centre + 0.05}] $yvdd
rect metal4 [expr {-$centre - 0.05}] $ybus [expr {$centre + 0.05}] [lindex [span $rw VSS -1] 1]
label_port VDD metal4 0.0 [expr {$yvdd - 1.5}]
label_port VSS metal4 0.0 [expr {$ybus + 1.5}]

# ring tie under the switches
rect metal1 [expr {-$xring}] [expr {$ybottom - 0.9}] $xring [expr {$ybottom + 0.08}]
vias [expr {0.3 - $xring}] [expr {$ybottom - 0.85}] [expr {$xring - 0.3}] [expr {$ybottom - 0.1}] 1 4
rect metal4 [expr {-$xring}] $ybus $xring [expr {$ybottom - 0.5}]

# gate head lines out to metal2 joiners beside the rings
foreach r [list $rw $rs $rf] gates {{EN EN} {VBSF VBSF} {LP LN}} {
    set xj [expr {[dict get $r xring] + 0.9}]
    set ydev [dict get $r ydev]
    set h [dict get $r h]
    foreach side {-1 1} gate $gates {
        set inner [expr {[lindex $gates 0] eq [lindex $gates 1] ? 0.0 : $centre + 0.15}]
        foreach ya [list -$head [expr {$h + 0.2}]] yb [list -0.2 [expr {$h + $head}]] {
            rect metal3 [expr {$side * $inner}] [expr {$ydev + $ya}] [expr {$side * ($xj + 0.3)}] [expr {$ydev + $yb}]
            vias [expr {$side * ($xj - 0.25)}] [expr {$ydev + $ya + 0.1}] [expr {$side * ($xj + 0.25)}] [expr {$ydev + $yb - 0.1}] 2 3
        }
        rect metal2 [expr {$side * ($xj - 0.3)}] [expr {$ydev - $head}] [expr {$side * ($xj + 0.3)}] [expr {$ydev + $h + $head}]
        label_port $gate metal3 [expr {$side * $xj}] [expr {$ydev - $head / 2.0}]
    }
}

select top cell
puts "sf_buffer: [box values]"
save sf_buffer
gds write sf_buffer

writeall force
quit -noprompt
