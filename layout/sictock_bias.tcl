snap internal
drc off
load sictock_bias -force

# DEVICE ROWS
# Each row is a list of devices {name type w l source gate drain}. Rows are drawn from the
# bottom up in two guard rings, NMOS then PMOS, so the PMOS array ends on the north edge,
# which faces the core's PMOS row.

proc nunit {name gate} {
    if {$gate eq "dummy"} { return [list $name n 3 12 VSS VSS VSS] }
    if {$gate eq "diode"} { return [list $name n 3 12 VSS vbn vbn] }
    if {$gate eq "run"} { return [list $name n 3 12 VSS vbn idle] }
    return [list $name n 3 12 vx $gate d3]
}

# N array row from a pattern: A always on, g0..g3 the LG groups, D the vbn diode, R the
# start-up's run device, X a filler dummy, and a dummy at each end
set count [dict create]
proc next {key} {
    global count
    dict incr count $key
    return [expr {[dict get $count $key] - 1}]
}
proc nrow {pattern} {
    set row [list [nunit XDN[next dummy] dummy]]
    foreach slot $pattern {
        switch $slot {
            A { lappend row [nunit XMN3_[next A] vbn] }
            D { lappend row [nunit XMN4 diode] }
            R { lappend row [nunit XMNrun run] }
            X { lappend row [nunit XDN[next dummy] dummy] }
            default { lappend row [nunit XMN3g${slot}_[next g$slot] g$slot] }
        }
    }
    lappend row [nunit XDN[next dummy] dummy]
    return $row
}

# MN1 and MN2 row from a pattern of 1 and 2, segments taken in chain order
proc segment {which} {
    set index [next m$which]
    set last [expr {$which == 1 ? 8 : 5}]
    if {$which == 1} {
        set top [expr {$index == 0 ? "vx" : "m1_$index"}]
        set bottom [expr {$index == $last ? "VSS" : "m1_[expr {$index + 1}]"}]
    } else {
        set top [expr {$index == 0 ? "vg" : "m2_$index"}]
        set bottom [expr {$index == $last ? "vx" : "m2_[expr {$index + 1}]"}]
    }
    return [list XMN${which}_$index n 0.62 18 $bottom vg $top]
}
proc mrow {pattern} { return [lmap which $pattern {segment $which}] }

# A group is {ring type, ring net, rows}, and its rows follow it in the list of rows.
set rows {}
set groups {}

# LG switches, pull-downs and inverters, one slice a bit
set slices {}
foreach bit {0 1 2 3} {
    lappend slices [list XMNi$bit n 0.42 1 VSS LG$bit lg${bit}_b]
    lappend slices [list XMNsg$bit n 0.42 4 vbn LG$bit g$bit]
    lappend slices [list XMNog$bit n 0.42 4 VSS lg${bit}_b g$bit]
}
lappend rows $slices

# cascode, clamps, detector, NOR and kick stack
lappend rows {
    {XMNc n 3 2 d3 vg vbp}
    {XMNcln n 0.42 4 VSS PD vbn}
    {XMNclg n 0.42 4 VSS PD vg}
    {XMNdt n 0.42 1 VSS idle idle_b}
    {XMNnr1 n 0.42 4 VSS idle_b kick}
    {XMNnr2 n 0.42 4 VSS PD kick}
    {XMNk2 n 0.5 20 VSS kick k1}
    {XMNk1 n 0.5 20 k1 kick vbp}
}

# MN1 and MN2 segments interleaved 3 to 2
lappend rows [mrow {1 2 1 2 1}]
lappend rows [mrow {2 1 1 1 2}]
lappend rows [mrow {1 2 1 2 1}]

# N array: 7 x 5 units about the diode, every unit paired with its point reflection
lappend rows [nrow {3 A 2 A R}]
lappend rows [nrow {A 3 A 1 A}]
lappend rows [nrow {2 A 3 A 3}]
lappend rows [nrow {A 0 D A A}]
lappend rows [nrow {3 A 3 A 2}]
lappend rows [nrow {A 1 A 3 A}]
lappend rows [nrow {X A 2 A 3}]
lappend groups {p VSS 12}

# clamp, LG inverters, PD set of idle, detector, NOR, re-arm
set small {{XMPcl p 0.42 4 VDD PDB vbp}}
foreach bit {0 1 2 3} { lappend small [list XMPi$bit p 0.42 1 VDD LG$bit lg${bit}_b] }
lappend small {XMPpd p 0.42 1 VDD PDB idle} {XMPdt p 0.42 8 VDD idle idle_b}
lappend small {XMPnr1 p 0.42 4 VDD idle_b nr} {XMPnr2 p 0.42 4 nr PD kick}
lappend small {XMPra p 0.42 20 vbp vg idle}
lappend rows $small

# PMOS diode, J and K: each stack has one half in each row, dummies at the ends
lappend rows {
    {XDP1 p 3 12 VDD VDD VDD}
    {XMPj0b p 3 12 pj0 vbp vbn}
    {XMPd0b p 3 12 pd0 vbp vbp}
    {XMPd1b p 3 12 pd1 vbp vbp}
    {XMPj1b p 3 12 pj1 vbp vbn}
    {XDP2 p 3 12 VDD VDD VDD}
}
lappend rows {
    {XDP3 p 3 12 VDD VDD VDD}
    {XMPd0a p 3 12 VDD vbp pd0}
    {XMPj0a p 3 12 VDD vbp pj0}
    {XMPk p 3 12 VDD vbp vg}
    {XMPj1a p 3 12 VDD vbp pj1}
    {XMPd1a p 3 12 VDD vbp pd1}
    {XDP4 p 3 12 VDD VDD VDD}
}
lappend groups {n VDD 3}

# MIM capacitors {name w l top bottom group}, drawn over the east side of a ring
set capacitors {
    {XCx0 30 15 vx VSS 0}
    {XCx1 30 15 vx VSS 0}
    {XCm 16 16 idle VDD 1}
}

set ports {VDD VSS PD PDB LG0 LG1 LG2 LG3 vbp vbn kick}
# internal nets that benches probe by name
set named {vg vx d3 idle idle_b nr k1}

# DRAWING HELPERS
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

set cells [dict create]
proc devcell {type w l} {
    global cells
    set key "$type $w $l"
    if {![dict exists $cells $key]} {
        switch $type {
            n { set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0] }
            p { set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0] }
            c { set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1] }
        }
        dict set cells $key $cell
        load sictock_bias
    }
    return [dict get $cells $key]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# PLACEMENT
# A terminal is {x y net}. Devices sit 1 um apart. The kit's generator puts source and drain
# contacts l/2 + 0.145 from the gate centre, and the gate contact on top. Each row has one m2
# track per net, over the devices themselves, and an m1 stub from each terminal to its track.
set left 2.0
set gap 1.0
set y 0.0
set terminals {}
set rowspans {}
set groupspans {}
set rowindex 0
foreach group $groups {
    lassign $group ringtype ringnet nrows
    set ystart $y
    set y [expr {$y + 1.5}]
    set xmax 0
    set strips {}
    for {set k 0} {$k < $nrows} {incr k} {
        if {$k > 0} {
            lappend strips [expr {$y + 0.2}]
            set y [expr {$y + 1.6}]
        }
        set row [lindex $rows $rowindex]
        set wmax 0
        foreach device $row { set wmax [expr {max($wmax, [lindex $device 2])}] }
        set yorigin [expr {$y + $wmax / 2.0 + 0.6}]
        set x [expr {$left + 2.0}]
        set rowterms {}
        foreach device $row {
            lassign $device name type w l source gate drain
            set xo [expr {$x + $l / 2.0 + 0.29}]
            place [devcell $type $w $l] $name $xo $yorigin
            if {$type eq "n"} { set yc -0.155; set yg [expr {$w / 2.0 + 0.12}] } else { set yc -0.18; set yg [expr {$w / 2.0 + 0.14}] }
            set dx [expr {$l / 2.0 + 0.145}]
            lappend rowterms [list [expr {$xo - $dx}] [expr {$yorigin + $yc}] $source]
            lappend rowterms [list $xo [expr {$yorigin + $yg}] $gate]
            lappend rowterms [list [expr {$xo + $dx}] [expr {$yorigin + $yc}] $drain]
            set x [expr {$x + $l + 0.58 + $gap}]
        }
        set xmax [expr {max($xmax, $x)}]

        set nets [lsort -unique [lmap term $rowterms {lindex $term 2}]]
        set ytrack [expr {$y + 0.4}]
        set tracky [dict create]
        foreach net $nets {
            dict set tracky $net $ytrack
            set ytrack [expr {$ytrack + 0.7}]
        }
        foreach term $rowterms {
            lassign $term tx ty net
            set yt [dict get $tracky $net]
            square mcon $tx $ty 0.085
            rect metal1 [expr {$tx - 0.15}] [expr {min($ty - 0.145, $yt - 0.16)}] [expr {$tx + 0.15}] [expr {max($ty + 0.145, $yt + 0.16)}]
            square via1 $tx $yt 0.13
            lappend terminals [list $tx $yt $net $rowindex]
        }
        lappend rowspans $tracky
        set top [expr {$yorigin + $wmax / 2.0 + 0.5}]
        set y [expr {max($top, $ytrack - 0.3) + 0.4}]
        incr rowindex
    }
    set y [expr {$y + 1.1}]
    lappend groupspans [list $ringtype $ringnet $ystart $y $xmax $strips]
    set y [expr {$y + 2.0}]
}

# GUARD RINGS
# Tap ring 1 um wide with li and m1 on top, tap contacts on its outer half and m1 contacts on
# its inner half. The ring's own net takes a via from its track on the west side.
proc ringsides {x1 y1 x2 y2 a b} {
    return [list [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}] \
                 [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}] \
                 [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}] \
                 [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]]
}
set ringx1 [expr {$left - 0.4}]
set rings {}
foreach span $groupspans {
    lassign $span ringtype ringnet y1 y2 xmax strips
    set x1 $ringx1
    set y1 [expr {$y1 - 0.4}]
    set y2 [expr {$y2 + 0.4}]
    set x2 [expr {$xmax + 1.9}]
    lappend rings [list $x1 $y1 $x2 $y2]
    if {$ringtype eq "p"} { set tap psd; set contact psc } else { set tap nsd; set contact nsc }
    foreach {a b c d} [ringsides $x1 $y1 $x2 $y2 0 1.0] { rect $tap $a $b $c $d; rect metal1 $a $b $c $d }
    foreach {a b c d} [ringsides $x1 $y1 $x2 $y2 0.1 0.9] { rect li $a $b $c $d }
    foreach {a b c d} [ringsides $x1 $y1 $x2 $y2 0.2 0.4] { rect $contact $a $b $c $d }
    foreach {a b c d} [ringsides $x1 $y1 $x2 $y2 0.6 0.8] { rect mcon $a $b $c $d }

    # a tap strip between rows keeps every diffusion within 15 um of a tap
    foreach ys $strips {
        rect $tap $x1 $ys $x2 [expr {$ys + 1.0}]
        rect metal1 $x1 $ys $x2 [expr {$ys + 1.0}]
        rect li [expr {$x1 + 0.1}] [expr {$ys + 0.1}] [expr {$x2 - 0.1}] [expr {$ys + 0.9}]
        rect $contact [expr {$x1 + 1.0}] [expr {$ys + 0.2}] [expr {$x2 - 1.0}] [expr {$ys + 0.4}]
        rect mcon [expr {$x1 + 1.0}] [expr {$ys + 0.6}] [expr {$x2 - 1.0}] [expr {$ys + 0.8}]
    }
    if {$ringtype eq "n"} { rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}] }
    foreach tracky $rowspans {
        if {[dict exists $tracky $ringnet]} {
            set yt [dict get $tracky $ringnet]
            if {$yt > $y1 && $yt < $y2} {
                lappend terminals [list [expr {$x1 + 0.5}] $yt $ringnet ring]
                square via1 [expr {$x1 + 0.5}] $yt 0.13
            }
        }
    }
}

# TRUNKS
# A net on more than one row, a port or a probed net gets a vertical m3 trunk over the west
# side of the rows. Trunks whose spans are apart share a column.
set rownets [dict create]
set trunkspan [dict create]
foreach term $terminals {
    lassign $term tx yt net row
    dict lappend rownets $net $row
    if {[dict exists $trunkspan $net]} {
        lassign [dict get $trunkspan $net] ylo yhi
        dict set trunkspan $net [list [expr {min($ylo, $yt)}] [expr {max($yhi, $yt)}]]
    } else {
        dict set trunkspan $net [list $yt $yt]
    }
}

# the capacitors' top plates land on their trunks at the capacitor's height
set capy {}
set capstack [dict create]
foreach capacitor $capacitors {
    lassign $capacitor name w l top bottom group
    lassign [lindex $rings $group] x1 y1 x2 y2
    set half [expr {$l / 2.0 + 0.2}]
    if {[dict exists $capstack $group]} { set yc [expr {[dict get $capstack $group] + $half}] } else { set yc [expr {$y1 + 2.0 + $half}] }
    dict set capstack $group [expr {$yc + $half + 1.5}]
    lappend capy $yc
    lassign [dict get $trunkspan $top] ylo yhi
    dict set trunkspan $top [list [expr {min($ylo, $yc)}] [expr {max($yhi, $yc)}]]
}

set columns {}
set trunkx [dict create]
foreach net [lsort [dict keys $trunkspan]] {
    if {[llength [lsort -unique [dict get $rownets $net]]] < 2 && $net ni $ports && $net ni $named} continue
    lassign [dict get $trunkspan $net] ylo yhi
    set column 0
    while {$column < [llength $columns]} {
        set clear 1
        foreach span [lindex $columns $column] {
            lassign $span a b
            if {$ylo < $b + 1.5 && $yhi > $a - 1.5} { set clear 0 }
        }
        if {$clear} break
        incr column
    }
    if {$column == [llength $columns]} { lappend columns {} }
    lset columns $column [concat [lindex $columns $column] [list [list $ylo $yhi]]]
    dict set trunkx $net [expr {$left + 1.5 + $column}]
}

# TRACKS
set tracks [dict create]
foreach term $terminals {
    lassign $term tx yt net row
    set key "$net $yt"
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] lo hi
        dict set tracks $key [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
    } else {
        dict set tracks $key [list $tx $tx]
    }
}
dict for {key span} $tracks {
    lassign $key net yt
    lassign $span lo hi
    if {[dict exists $trunkx $net]} {
        set xt [dict get $trunkx $net]
        square via2 $xt $yt 0.16
        square metal3 $xt $yt 0.3
        set lo [expr {min($lo, $xt)}]
        set hi [expr {max($hi, $xt)}]
    }
    rect metal2 [expr {$lo - 0.3}] [expr {$yt - 0.16}] [expr {$hi + 0.3}] [expr {$yt + 0.16}]
}
dict for {net xt} $trunkx {
    lassign [dict get $trunkspan $net] ylo yhi
    rect metal3 [expr {$xt - 0.25}] [expr {$ylo - 0.3}] [expr {$xt + 0.25}] [expr {$yhi + 0.3}]
}

# CAPACITORS
# Each sits against the east side of its ring. The bottom plate reaches the ring's m1 through
# an m3 tab east of the plate, and the top plate runs west on m4 to its trunk.
foreach capacitor $capacitors yc $capy {
    lassign $capacitor name w l top bottom group
    lassign [lindex $rings $group] x1 y1 x2 y2
    set xc [expr {$x2 - 3.0 - $w / 2.0 - 0.93}]
    place [devcell c $w $l] $name $xc $yc
    set xr [expr {$x2 - 0.5}]
    rect metal3 [expr {$xc + $w / 2.0 + 0.8}] [expr {$yc - 0.5}] [expr {$xr + 0.3}] [expr {$yc + 0.5}]
    square via2 $xr $yc 0.16
    rect metal2 [expr {$xr - 0.3}] [expr {$yc - 1.0}] [expr {$xr + 0.3}] [expr {$yc + 0.3}]
    square via1 $xr [expr {$yc - 0.7}] 0.13
    set xt [dict get $trunkx $top]
    rect metal4 [expr {$xt - 0.4}] [expr {$yc - 0.5}] [expr {$xc - $w / 2.0 + 0.2}] [expr {$yc + 0.5}]
    square via3 $xt $yc 0.2
    square metal3 $xt $yc 0.3
}

# LABELS
set index 1
foreach net [concat $ports $named] {
    lassign [dict get $trunkspan $net] ylo yhi
    set xt [dict get $trunkx $net]
    box [um [expr {$xt - 0.25}]] [um $yhi] [um [expr {$xt + 0.25}]] [um [expr {$yhi + 0.3}]]
    label $net c metal3
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
puts "sictock_bias bounding box [box size]"
gds write sictock_bias.gds
quit -noprompt
