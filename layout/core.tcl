# ==============================================================================
# core.tcl  lna_core and sf_buffer layout, Magic with kit generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes, as in the schematics
# ------------------------------------------------------------------------------
# Transistor groups: instances of each device of a pair, then w (um) and ng of
# one instance, then l (um). A device's total w is instances * w.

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

# Rows that the cancelling pair is spread over
set rows56          2

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set gap             1.0     ;# diffusion to diffusion between instances
set pitch           0.9     ;# metal3 track pitch
set track           0.5     ;# metal3 track width
set riser           0.26    ;# metal2 riser width
set strap_pitch     1.0     ;# metal4 strap pitch
set dummy_fingers   2
set unit_max        30.0    ;# largest cap_cmim unit the generator draws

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

# Square pad of metal, side a, centred on x y
proc pad {layer x y a} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from metal lo to metal hi at x y; metal6 is TopMetal1
proc stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m < 5} {
            pad metal$m $x $y 0.4
            pad metal[expr {$m + 1}] $x $y 0.4
            pad via$m $x $y 0.2
        } else {
            pad metal5 $x $y 0.62
            pad metal6 $x $y 1.64
            pad via5 $x $y 0.62
        }
    }
}

proc label_port {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    select area label
    port make
}

# Generate a kit cell once and return its name; the temporary instance goes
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

# Place a cell with its origin, or with its lower left corner, at x y
proc place {cellname x y {corner origin}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$corner eq "ll"} {
        getcell $cellname child ll parent [um $x] [um $y]
    } else {
        getcell $cellname child 0 0 parent [um $x] [um $y]
    }
}

# ------------------------------------------------------------------------------
# Tracks: metal3 lines kept by key, drawn once their extent is known
# ------------------------------------------------------------------------------

proc track_new {key net y x1 x2} {
    global tracks
    dict set tracks $key [list $net $y $x1 $x2]
}

proc track_reach {key x} {
    global tracks
    lassign [dict get $tracks $key] net y x1 x2
    dict set tracks $key [list $net $y [expr {min($x1, $x - 0.25)}] [expr {max($x2, $x + 0.25)}]]
}

proc track_y {key} {
    global tracks
    return [lindex [dict get $tracks $key] 1]
}

# Port label near one end of a track, side -1 or 1 (0 for the middle)
proc track_label {key side} {
    global tracks
    lassign [dict get $tracks $key] net y x1 x2
    set x [expr {$side < 0 ? $x1 + 0.3 : ($side > 0 ? $x2 - 0.3 : ($x1 + $x2) / 2.0)}]
    label_port $net metal3 $x $y
}

proc tracks_draw {} {
    global tracks track
    dict for {key line} $tracks {
        lassign $line net y x1 x2
        rect metal3 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
    }
    set tracks [dict create]
}

# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------
# Each entry of devices is {kind ng gate drain source}, kind device or dummy.
# Sources go down to the tracks below (VSS last, over the substrate rail),
# gates and drains up to the tracks above, in any order. A source given as
# ROW.NET goes on down to that row's track instead of a new one. The gate of
# each device is taken from its outer side, away from the centre line, so that
# the two halves of a row are drawn alike. Returns the row's top.

proc mos_row {row ybase wf l devices sources above} {
    global gap pitch track riser tracks
    set stride [expr {$l + 0.38}]

    # cells and x places
    set x 0.0
    set places {}
    foreach device $devices {
        lassign $device kind ng
        set cell [generate sg13_lv_nmos w $wf l $l nf $ng m 1 guard 0 topc 1 botc 0 \
                      conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1]
        lassign $::made(box,$cell) bx1 by1 bx2 by2
        set width [expr {$bx2 - $bx1}]
        set height [expr {$by2 - $by1}]
        if {abs($width - ($ng * $stride + 0.3)) > 0.003 || abs($height - ($wf + 0.55)) > 0.003} {
            error "$row: the generator drew $width x $height um, not the expected outline"
        }
        lappend places [list $cell $x $width $height]
        set x [expr {$x + $width + $gap}]
    }
    set span [expr {$x - $gap}]
    set left [expr {-$span / 2.0}]

    # track heights
    set keys [dict create]
    set own {}
    foreach net $sources {
        if {[string match *.* $net]} {
            dict set keys [lindex [split $net .] 1] $net
        } else {
            lappend own $net
        }
    }
    set yrow [expr {$ybase + 0.45 + ([llength $own] - 1) * $pitch + 0.7}]
    set ynear [expr {$yrow - 0.7}]
    set i 0
    foreach net $own {
        track_new $row.$net $net [expr {$ynear - $i * $pitch}] [expr {$left - 0.5}] [expr {$left + $span + 0.5}]
        dict set keys $net $row.$net
        incr i
    }
    set ytop [expr {$yrow + $height + 0.55}]
    set i 0
    foreach net $above {
        track_new $row.$net $net [expr {$ytop + $i * $pitch}] [expr {$left - 0.5}] [expr {$left + $span + 0.5}]
        dict set keys $net $row.$net
        incr i
    }

    # substrate rail under the last source track, which is VSS
    set vss [lindex $own end]
    set yv [track_y $row.$vss]
    set x1 [expr {$left - 0.5}]
    set x2 [expr {$left + $span + 0.5}]
    rect psd  $x1 [expr {$yv - 0.2}] $x2 [expr {$yv + 0.2}]
    rect psc  [expr {$x1 + 0.12}] [expr {$yv - 0.08}] [expr {$x2 - 0.12}] [expr {$yv + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$yv - 0.15}] [expr {$x2 - 0.05}] [expr {$yv + 0.15}]

    # rail to its track at the two ends only, so that source risers to an
    # older row's tracks can cross it on metal2
    foreach xa [list $x1 [expr {$x2 - 0.8}]] {
        rect metal2 $xa [expr {$yv - $track / 2}] [expr {$xa + 0.8}] [expr {$yv + $track / 2}]
        rect via1 [expr {$xa + 0.1}] [expr {$yv - 0.1}] [expr {$xa + 0.7}] [expr {$yv + 0.1}]
        rect via2 [expr {$xa + 0.1}] [expr {$yv - 0.1}] [expr {$xa + 0.7}] [expr {$yv + 0.1}]
    }

    # devices
    foreach device $devices where $places {
        lassign $device kind ng gate drain source
        lassign $where cell xoff width height
        set X [expr {$left + $xoff}]
        place $cell $X $yrow ll
        set right [expr {$X + $width / 2.0 > 0.001}]
        set wtop [expr {$yrow + $wf}]

        for {set j 0} {$j <= $ng} {incr j} {
            set xs [expr {$X + 0.15 + $j * $stride}]
            set k [expr {$right ? $ng - $j : $j}]
            if {$kind eq "device" && $k % 2 == 0} {
                # drain: up over the gate bar
                set yt [track_y [dict get $keys $drain]]
                rect via1 [expr {$xs - 0.1}] [expr {$wtop - 0.14}] [expr {$xs + 0.1}] [expr {$wtop + 0.06}]
                rect metal2 [expr {$xs - $riser / 2}] [expr {$wtop - 0.19}] [expr {$xs + $riser / 2}] [expr {$yt + 0.15}]
                pad via2 $xs $yt 0.2
            } else {
                # source, or any strip of a dummy: down
                set net [expr {$kind eq "device" ? $source : $vss}]
                set yt [track_y [dict get $keys $net]]
                rect via1 [expr {$xs - 0.1}] [expr {$yrow + 0.30}] [expr {$xs + 0.1}] [expr {$yrow + 0.50}]
                rect metal2 [expr {$xs - $riser / 2}] [expr {$yrow + 0.55}] [expr {$xs + $riser / 2}] [expr {$yt - 0.15}]
                pad via2 $xs $yt 0.2
            }
        }

        set xfirst [expr {$X + 0.15}]
        set xlast [expr {$X + 0.15 + $ng * $stride}]
        if {$kind eq "dummy"} {
            # gate tied to the outer strips
            foreach xs [list $xfirst $xlast] {
                rect metal1 [expr {$xs - 0.13}] [expr {$wtop + 0.11}] [expr {$xs + 0.13}] [expr {$wtop + 0.48}]
            }
            continue
        }

        # gate: bar out to the outer gap, then a riser to its track
        if {$right} {
            set xg [expr {$X + $width + $gap / 2.0}]
            rect metal1 $xlast [expr {$wtop + 0.32}] $xg [expr {$wtop + 0.48}]
        } else {
            set xg [expr {$X - $gap / 2.0}]
            rect metal1 $xg [expr {$wtop + 0.32}] $xfirst [expr {$wtop + 0.48}]
        }
        set yg [expr {$wtop + 0.40}]
        set yt [track_y [dict get $keys $gate]]
        pad metal1 $xg $yg 0.3
        pad via1 $xg $yg 0.2
        rect metal2 [expr {$xg - $riser / 2}] [expr {$yg - 0.15}] [expr {$xg + $riser / 2}] [expr {$yt + 0.15}]
        pad via2 $xg $yt 0.2
    }

    return [expr {$ytop + ([llength $above] - 1) * $pitch + $track / 2}]
}

# Instances, finger width, fingers and length of a transistor group. The
# finger width is rounded to 10 nm, since 25 um over 3 fingers is off the grid
# that the generator draws on.
proc group {name} {
    lassign $::mos($name) count w ng l
    return [list $count [expr {round($w / $ng * 100.0) / 100.0}] $ng $l]
}

# Pair pattern ABBA ABBA ... with a dummy at each end
proc pair_row {n ng a b} {
    global dummy_fingers
    set devices [list [list dummy $dummy_fingers]]
    for {set i 0} {$i < $n} {incr i} {
        set first [expr {$i % 2 == 0 ? $a : $b}]
        set second [expr {$i % 2 == 0 ? $b : $a}]
        lappend devices [list device $ng {*}$first] [list device $ng {*}$second]
    }
    lappend devices [list dummy $dummy_fingers]
    return $devices
}

# Metal4 straps joining the tracks of one net, a column each side; the right
# column may be given apart, so that a P net's left strap mirrors the N net's
proc straps {net keys column {right ""}} {
    set ys {}
    foreach key $keys { lappend ys [track_y $key] }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$right eq ""} { set right $column }
    foreach x [list [expr {-$column}] $right] {
        rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        foreach key $keys {
            track_reach $key $x
            pad via3 $x [track_y $key] 0.2
        }
    }
}

# Widest reach of the tracks so far, from the centre line
proc row_span {} {
    global tracks
    set most 0
    dict for {key line} $tracks { set most [expr {max($most, abs([lindex $line 2]), abs([lindex $line 3]))}] }
    return $most
}

# cap_cmim, split into units the generator can draw; returns the unit grid
proc mim {w l} {
    global unit_max
    set nx [expr {int(ceil($w / $unit_max - 1e-9))}]
    set ny [expr {int(ceil($l / $unit_max - 1e-9))}]
    set uw [snap [expr {$w / $nx}]]
    set ul [snap [expr {$l / $ny}]]
    set cell [generate cap_cmim w $uw l $ul nx $nx ny $ny]
    return [list $cell $nx $ny $uw $ul]
}

# Half extents of a mim array's metal5 plate
proc mim_half {grid} {
    lassign $grid cell nx ny uw ul
    return [list [expr {($nx * ($uw + 1.8) - 0.6) / 2.0}] [expr {($ny * ($ul + 1.8) - 0.6) / 2.0}]]
}

# Row of a mim array whose centre lies within reach of y, or -1
proc row_of {y yc ny pitch reach} {
    for {set j 0} {$j < $ny} {incr j} {
        if {abs($y - ($yc + ($j - ($ny - 1) / 2.0) * $pitch)) <= $reach} { return $j }
    }
    return -1
}

# Centre of unit i j of a mim array placed at cx cy
proc mim_unit {grid cx cy i j} {
    lassign $grid cell nx ny uw ul
    return [list [expr {$cx + ($i - ($nx - 1) / 2.0) * ($uw + 1.8)}] [expr {$cy + ($j - ($ny - 1) / 2.0) * ($ul + 1.8)}]]
}

# The generator joins a mim array's units within a column only: join the
# columns' top plates along the top row and their bottom plates along the
# lower edge
proc mim_columns {grid cx cy} {
    lassign $grid cell nx ny
    if {$nx < 2} { return }
    lassign [mim_unit $grid $cx $cy 0 [expr {$ny - 1}]] xa ya
    lassign [mim_unit $grid $cx $cy [expr {$nx - 1}] [expr {$ny - 1}]] xb yb
    rect metal6 $xa [expr {$ya - 0.82}] $xb [expr {$ya + 0.82}]
    lassign [mim_half $grid] hx hy
    rect metal5 [expr {$cx - $hx + 1.0}] [expr {$cy - $hy}] [expr {$cx + $hx - 1.0}] [expr {$cy - $hy + 1.0}]
}

# TopMetal1 line from a landing at x y into the top plate's unit at ux uy
proc mim_top {x y ux uy} {
    stack $x $y 4 6
    if {abs($x - $ux) < 0.001} {
        rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] $uy
    } else {
        rect metal6 $x [expr {$y - 0.82}] $ux [expr {$y + 0.82}]
    }
}

# rppd with its centre at x y; returns the y of its two terminals
proc rppd_at {w l x y} {
    set cell [generate rppd w $w l $l nx 1 m 1 guard 0 bar 0]
    place $cell $x $y
    return [list [expr {$y + $l / 2.0 + 0.24}] [expr {$y - $l / 2.0 - 0.24}]]
}

# ==============================================================================
# lna_core
# ==============================================================================

load lna_core
set tracks [dict create]

# ------------------------------------------------------------------------------
# Transistor rows, bottom up: M5/M6, M1/M2, M3/M4
# ------------------------------------------------------------------------------

# The cancelling rows take turns in the order of their lines, so that GP and
# GN, and XP and XN, see the same neighbours. The gate lines run between XP
# and XN to keep the cascode nodes apart, since their coupling adds to the
# node capacitance twice in the differential mode.
lassign [group M56] count finger ng l
if {$count % $rows56} { error "M5 and M6 do not split evenly over $rows56 rows" }
set y 0.0
set keys56 {}
for {set r 0} {$r < $rows56} {incr r} {
    set devices [pair_row [expr {$count / $rows56}] $ng {GP XN VSS} {GN XP VSS}]
    set above [expr {$r % 2 ? {XN GN GP XP} : {XP GP GN XN}}]
    set y [expr {[mos_row c$r $y $finger $l $devices {VSS} $above] + 0.8}]
    lappend keys56 c$r
}

lassign [group M12] count finger ng l
set devices [pair_row $count $ng {VBCG XP INP} {VBCG XN INN}]
set y [expr {[mos_row b $y $finger $l $devices {INP INN VSS} {XP VBCG XN}] + 0.8}]

lassign [group M34] count finger ng l
set devices [pair_row $count $ng {VCAS LP XP} {VCAS LN XN}]
# the cascodes' sources reach down to the XP and XN lines of the input row,
# which keeps those nodes to one line each between the two rows
mos_row a $y $finger $l $devices {b.XN b.XP VSS} {LP VCAS LN}

# ------------------------------------------------------------------------------
# Straps between rows
# ------------------------------------------------------------------------------

set inner [expr {[row_span] + 1.0}]
set keys_xp {b.XP}
set keys_xn {b.XN}
set keys_vss {b.VSS a.VSS}
set keys_gp {}
set keys_gn {}
foreach r $keys56 {
    lappend keys_xp $r.XP
    lappend keys_xn $r.XN
    lappend keys_vss $r.VSS
    lappend keys_gp $r.GP
    lappend keys_gn $r.GN
}
# a VSS strap between the XP and XN straps of each side, to cut their coupling
straps XP  $keys_xp  $inner [expr {$inner + 2 * $strap_pitch}]
straps XN  $keys_xn  [expr {$inner + 2 * $strap_pitch}] $inner
straps VSS $keys_vss [expr {$inner + $strap_pitch}]
if {[llength $keys_gp] > 1} {
    # the halves' gates join on their own side only
    set x [expr {$inner + 3 * $strap_pitch}]
    set ys {}
    foreach key $keys_gp { lappend ys [track_y $key] }
    rect metal4 [expr {-$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {-$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach key $keys_gp { track_reach $key [expr {-$x}]; pad via3 [expr {-$x}] [track_y $key] 0.2 }
    set ys {}
    foreach key $keys_gn { lappend ys [track_y $key] }
    rect metal4 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach key $keys_gn { track_reach $key $x; pad via3 $x [track_y $key] 0.2 }
}

# bias risers, mirrored, clear of CD1's plates over the rows
lassign [mim_half [mim {*}$cap(CD1)]] h1x
set xbias [expr {max($inner + 4 * $strap_pitch, $h1x + 1.5)}]
set outer [expr {$xbias + $strap_pitch}]

# ------------------------------------------------------------------------------
# Gate resistors, input capacitors and loads, mirrored
# ------------------------------------------------------------------------------

lassign $res(RG) wrg lrg
lassign $res(RL) wrl lrl
lassign $cap(C12) wc lc

set xrg [expr {$outer + 1.0}]
set ygp [track_y [lindex $keys_gp 0]]
set ygn [track_y [lindex $keys_gn 0]]
set yvbnc [expr {min($ygp, $ygn) - $lrg - 0.48}]
if {$yvbnc > -1.5} { error "the gate resistors are too short to reach under the rows" }
foreach {key x} [list [lindex $keys_gp 0] [expr {-$xrg}] [lindex $keys_gn 0] $xrg] {
    set yt [track_y $key]
    lassign [rppd_at $wrg $lrg $x [expr {$yt - $lrg / 2.0 - 0.24}]] yhead ybottom
    track_reach $key $x
    # the narrow body's metal2 heads are under the minimum area
    foreach yend [list $yt $ybottom] {
        pad metal2 $x $yend 0.4
        pad via2 $x $yend 0.2
    }
    rect metal3 [expr {$x - 0.25}] $yvbnc [expr {$x + 0.25}] [expr {$ybottom + 0.25}]
}

# input capacitors: top plate GP, bottom plate INP. The pair is placed at the
# height where the GP and GN lines cross a unit's top plate and the INP and
# INN lines a unit's bottom plate.
set c12 [mim $wc $lc]
lassign [mim_half $c12] hcx hcy
lassign $c12 - ncx ncy ucx ucy
set xland [expr {$xrg + [expr {$wrg / 2.0}] + 2.0}]
set xcap [expr {$xland + 1.5 + $hcx}]
set yinp [track_y b.INP]
set yinn [track_y b.INN]

set ycap ""
for {set k 0} {$k < 400} {incr k} {
    set yc [snap [expr {($yinp + $ygp) / 2.0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.1}]]
    set top [expr {$ucy / 2.0 - 1.1}]
    set bottom [expr {$ucy / 2.0 - 0.1}]
    set rows [list [row_of $ygp $yc $ncy [expr {$ucy + 1.8}] $top] [row_of $ygn $yc $ncy [expr {$ucy + 1.8}] $top] \
                   [row_of $yinp $yc $ncy [expr {$ucy + 1.8}] $bottom] [row_of $yinn $yc $ncy [expr {$ucy + 1.8}] $bottom]]
    if {[lsearch $rows -1] < 0} { set ycap $yc; break }
}
if {$ycap eq ""} { error "no height places C1 and C2 on their lines" }

foreach {side key input} [list -1 [lindex $keys_gp 0] INP 1 [lindex $keys_gn 0] INN] {
    set cx [expr {$side * $xcap}]
    place [lindex $c12 0] $cx $ycap
    mim_columns $c12 $cx $ycap
    set ygate [track_y $key]
    set row [row_of $ygate $ycap $ncy [expr {$ucy + 1.8}] $top]
    lassign [mim_unit $c12 $cx $ycap [expr {$side < 0 ? $ncx - 1 : 0}] $row] ux uy
    set xl [expr {$side * $xland}]
    track_reach $key $xl
    stack $xl $ygate 3 4
    mim_top $xl $ygate $ux $ygate
    # bottom plate by a metal5 tab
    set yi [track_y b.$input]
    set xi [expr {$side * ($xland - 1.0)}]
    track_reach b.$input $xi
    stack $xi $yi 3 5
    rect metal5 $xi [expr {$yi - 0.5}] [expr {$side * ($xcap - $hcx + 0.3)}] [expr {$yi + 0.5}]
}

# loads from LP and LN up to VDD, both a track above LN
set ylp [track_y a.LP]
set yln [track_y a.LN]
set xrl [expr {$outer + 1.0 + $wrl / 2.0}]
set yrl [expr {$yln + $pitch}]
foreach {x key} [list [expr {-$xrl}] a.LP $xrl a.LN] {
    lassign [rppd_at $wrl $lrl $x [expr {$yrl + $lrl / 2.0 + 0.24}]] yvdd
    track_reach $key $x
    rect metal3 [expr {$x - 0.25}] [track_y $key] [expr {$x + 0.25}] $yrl
    foreach yb [list $yrl $yvdd] {
        rect via2 [expr {$x - $wrl / 2.0 + 0.2}] [expr {$yb - 0.1}] [expr {$x + $wrl / 2.0 - 0.2}] [expr {$yb + 0.1}]
        rect metal3 [expr {$x - $wrl / 2.0}] [expr {$yb - 0.25}] [expr {$x + $wrl / 2.0}] [expr {$yb + 0.25}]
    }
}
track_new vdd VDD $yvdd [expr {-$xrl - $wrl / 2.0}] [expr {$xrl + $wrl / 2.0}]

# ------------------------------------------------------------------------------
# Decoupling capacitors: CD1 over the rows, CD3 and CD2 under C1 and C2
# ------------------------------------------------------------------------------
# The rows use no metal above metal4, so CD1's plates can lie over them. Its
# bottom plate is VSS and shields the rows from above.

track_new vbnc VBNC $yvbnc [expr {-$xrg - 0.25}] [expr {$xrg + 0.25}]

set cd1 [mim {*}$cap(CD1)]
set cd2 [mim {*}$cap(CD2)]
set cd3 [mim {*}$cap(CD3)]
lassign [mim_half $cd1] h1x h1y
lassign [mim_half $cd2] h2x h2y
lassign [mim_half $cd3] h3x h3y
set xv [expr {$inner + $strap_pitch}]
set xb [expr {-$xbias}]
set xc $xbias

set x1 0.0
set y1 [expr {([track_y c0.VSS] + [track_y a.[lindex {LP LN} end]]) / 2.0}]
set edge [expr {$xcap - $hcx}]
set ytops [expr {$ycap - $hcy - 2.5}]
set x2 [expr {$edge + $h2x}]
set x3 [expr {-$edge - $h3x}]
set y2 [expr {$ytops - $h2y}]
set y3 [expr {$ytops - $h3y}]
foreach {grid cx cy} [list $cd1 $x1 $y1 $cd2 $x2 $y2 $cd3 $x3 $y3] {
    place [lindex $grid 0] $cx $cy
    mim_columns $grid $cx $cy
}
lassign [mim_unit $cd1 $x1 $y1 0 [expr {[lindex $cd1 2] - 1}]] u1x u1y
lassign [mim_unit $cd1 $x1 $y1 0 0] - u1y_low
lassign [mim_unit $cd2 $x2 $y2 0 [expr {[lindex $cd2 2] - 1}]] u2x u2y
lassign [mim_unit $cd2 $x2 $y2 0 0] - u2y_low
lassign [mim_unit $cd3 $x3 $y3 [expr {[lindex $cd3 1] - 1}] [expr {[lindex $cd3 2] - 1}]] u3x u3y
lassign [mim_unit $cd3 $x3 $y3 0 0] - u3y_low

# bottom plates to the VSS straps by metal5 tabs, the straps run on down to
# the lower row of CD2 and CD3
foreach side {-1 1} ylow [list $u3y_low $u2y_low] {
    set xs [expr {$side * $xv}]
    rect metal5 [expr {$side * ($h1x - 0.3)}] [expr {$u1y_low - 0.5}] [expr {$xs + $side * 0.35}] [expr {$u1y_low + 0.5}]
    pad via4 $xs $u1y_low 0.2
    rect metal4 [expr {$xs - 0.25}] [expr {$ylow - 0.25}] [expr {$xs + 0.25}] [track_y c0.VSS]
    rect metal5 [expr {$side * ($edge + 0.3)}] [expr {$ylow - 0.5}] [expr {$xs - $side * 0.35}] [expr {$ylow + 0.5}]
    pad via4 $xs $ylow 0.2
}

# VBNC along its line and on to CD3
set xl [expr {-$xland}]
track_reach vbnc $xl
pad via3 $xl $yvbnc 0.2
rect metal4 [expr {$xl - 0.25}] [expr {min($u3y, $yvbnc) - 0.25}] [expr {$xl + 0.25}] [expr {max($u3y, $yvbnc) + 0.25}]
mim_top $xl $u3y $u3x $u3y

# VBCG up the left to CD1's upper row
track_reach b.VBCG $xb
pad via3 $xb [track_y b.VBCG] 0.2
rect metal4 [expr {$xb - 0.25}] [expr {[track_y b.VBCG] - 0.25}] [expr {$xb + 0.25}] [expr {$u1y + 0.25}]
mim_top $xb $u1y $u1x $u1y

# VCAS down the right, inside the gate resistor, and out to CD2
track_reach a.VCAS $xc
pad via3 $xc [track_y a.VCAS] 0.2
rect metal4 [expr {$xc - 0.25}] [expr {$u2y - 0.25}] [expr {$xc + 0.25}] [expr {[track_y a.VCAS] + 0.25}]
rect metal4 $xc [expr {$u2y - 0.25}] $xland [expr {$u2y + 0.25}]
mim_top $xland $u2y $u2x $u2y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

track_label a.LP   -1
track_label a.LN    1
track_label b.VBCG  0
track_label a.VCAS  0
track_label vbnc    0
track_label vdd     0
track_label b.VSS   0
track_label b.INP  -1
track_label b.INN   1

tracks_draw
select top cell
puts "lna_core: [box values]"
save lna_core
gds write lna_core

# ==============================================================================
# sf_buffer
# ==============================================================================

load sf_buffer
set tracks [dict create]

# Rows bottom up: switches, sinks, followers
lassign [group MW] count finger ng l
set devices [pair_row $count $ng {EN SP VSS} {EN SN VSS}]
set y [expr {[mos_row w 0.0 $finger $l $devices {VSS} {SP EN SN}] + 0.8}]

lassign [group MS] count finger ng l
set devices [pair_row $count $ng {VBSF OUTP SP} {VBSF OUTN SN}]
set y [expr {[mos_row s $y $finger $l $devices {SN SP VSS} {OUTP VBSF OUTN}] + 0.8}]

lassign [group MF] count finger ng l
set devices [pair_row $count $ng {LP VDD OUTP} {LN VDD OUTN}]
mos_row f $y $finger $l $devices {OUTN OUTP VSS} {LP VDD LN}

set inner [expr {[row_span] + 1.0}]
straps SP   {w.SP s.SP}         $inner                         [expr {$inner + $strap_pitch}]
straps SN   {w.SN s.SN}         [expr {$inner + $strap_pitch}]     $inner
straps OUTP {s.OUTP f.OUTP}     [expr {$inner + 2 * $strap_pitch}] [expr {$inner + 3 * $strap_pitch}]
straps OUTN {s.OUTN f.OUTN}     [expr {$inner + 3 * $strap_pitch}] [expr {$inner + 2 * $strap_pitch}]
straps VSS  {w.VSS s.VSS f.VSS} [expr {$inner + 4 * $strap_pitch}]

track_label f.LP   -1
track_label f.LN    1
track_label s.OUTP -1
track_label s.OUTN  1
track_label s.VBSF  0
track_label w.EN    0
track_label f.VDD   0
track_label s.VSS   0

tracks_draw
select top cell
puts "sf_buffer: [box values]"
save sf_buffer
gds write sf_buffer

writeall force
quit -noprompt
