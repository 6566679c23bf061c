snap internal
drc off
load sictock_bias -force

# DEVICE ROWS
# Each row is a list of devices {name type w l source gate drain}. Rows are drawn from the
# bottom up, and the PMOS array ends on the north edge, which faces the core's PMOS row.
# The N array is 3 x 13 units around the diode at its centre, point-symmetric pair by pair.

proc nunit {name gate} {
    if {$gate eq "dummy"} { return [list $name n 3 12 VSS VSS VSS] }
    if {$gate eq "diode"} { return [list $name n 3 12 VSS vbn vbn] }
    return [list $name n 3 12 vx $gate d3]
}

set count [dict create]
proc nrow {groups} {
    global count
    set row [list [nunit XDN[dict incr count dummy] dummy]]
    foreach group $groups {
        switch $group {
            A  { set gate vbn; set base XMN3 }
            D  { lappend row [nunit XMN4 diode]; continue }
            default { set gate $group; set base XMN3$group }
        }
        set index [expr {[dict exists $count $group] ? [dict get $count $group] : 0}]
        dict set count $group [expr {$index + 1}]
        lappend row [nunit ${base}_$index $gate]
    }
    lappend row [nunit XDN[dict incr count dummy] dummy]
    return $row
}

# A group is {ring type, ring net, rows}, and its rows follow it in the list of rows.
set rows {}
set groups {}

# small NMOS: cascode, start-up pull-down, CODE logic, clamps, detector, NOR, kick stack
lappend rows {
    {XMNc n 3 2 d3 vg vbp}
    {XMNrun n 3 12 VSS vbn idle}
    {XMNi0 n 0.42 1 VSS CODE0 code0_b}
    {XMNi1 n 0.42 1 VSS CODE1 code1_b}
    {XMNi2 n 0.42 1 VSS CODE2 code2_b}
    {XMNsg0_0 n 0.42 4 vbn CODE0 g0}
    {XMNog0_0 n 0.42 4 VSS code0_b g0}
    {XMNsg1_0 n 0.42 4 vbn CODE1 g1}
    {XMNog1_0 n 0.42 4 VSS code1_b g1}
    {XMNsg2_0 n 0.42 4 vbn CODE2 g2}
    {XMNog2_0 n 0.42 4 VSS code2_b g2}
    {XMNsg3_0 n 0.42 4 vbn CODE0 g3_s1}
    {XMNsg3_1 n 0.42 4 g3_s1 CODE2 g3}
    {XMNog3_0 n 0.42 4 VSS code0_b g3}
    {XMNog3_1 n 0.42 4 VSS code2_b g3}
    {XMNsg4_0 n 0.42 4 vbn CODE1 g4_s1}
    {XMNsg4_1 n 0.42 4 g4_s1 CODE2 g4}
    {XMNog4_0 n 0.42 4 VSS code1_b g4}
    {XMNog4_1 n 0.42 4 VSS code2_b g4}
    {XMNcln n 0.42 4 VSS PD vbn}
    {XMNclg n 0.42 4 VSS PD vg}
    {XMNdt n 0.42 1 VSS idle idle_b}
    {XMNnr1 n 0.42 4 VSS idle_b kick}
    {XMNnr2 n 0.42 4 VSS PD kick}
    {XMNk2 n 0.5 20 VSS kick k1}
    {XMNk1 n 0.5 20 k1 kick vbp}
}
lappend groups {p VSS 1}

# MN1 and MN2 segments interleaved, dummies at the ends
lappend rows {
    {XDM1 n 0.62 20 VSS VSS VSS}
    {XMN1_3 n 0.62 20 m1_4 vg m1_3}
    {XMN2_2 n 0.62 20 m2_3 vg m2_2}
    {XMN1_4 n 0.62 20 m1_5 vg m1_4}
    {XMN2_3 n 0.62 20 vx vg m2_3}
    {XMN1_5 n 0.62 20 VSS vg m1_5}
    {XDM2 n 0.62 20 VSS VSS VSS}
}
lappend rows {
    {XDM3 n 0.62 20 VSS VSS VSS}
    {XMN1_0 n 0.62 20 m1_1 vg vx}
    {XMN2_0 n 0.62 20 m2_1 vg vg}
    {XMN1_1 n 0.62 20 m1_2 vg m1_1}
    {XMN2_1 n 0.62 20 m2_2 vg m2_1}
    {XMN1_2 n 0.62 20 m1_3 vg m1_2}
    {XDM4 n 0.62 20 VSS VSS VSS}
}
lappend groups {p VSS 2}

# N mirror and its diode
lappend rows [nrow {g2 g4 A g3 g4 A g1 A g4 g2 A g4 A}]
lappend rows [nrow {g4 A g3 g1 g2 g0 D g2 g2 g1 g3 A g4}]
lappend rows [nrow {A g4 A g2 g4 A g1 A g4 g3 A g4 g2}]
lappend groups {p VSS 3}

# start-up memory capacitor, top plate on idle
lappend rows {{XCm c 16 16 VDD idle -}}
lappend groups {- - 1}

# small PMOS: clamp, CODE inverters, PD set of idle, detector, NOR
lappend rows {
    {XMPcl p 0.42 4 VDD PDB vbp}
    {XMPi0 p 0.42 1 VDD CODE0 code0_b}
    {XMPi1 p 0.42 1 VDD CODE1 code1_b}
    {XMPi2 p 0.42 1 VDD CODE2 code2_b}
    {XMPpd p 0.42 1 VDD PDB idle}
    {XMPdt p 0.42 8 VDD idle idle_b}
    {XMPnr1 p 0.42 4 VDD idle_b nr}
    {XMPnr2 p 0.42 4 nr PD kick}
}
lappend groups {n VDD 1}

# PMOS diode, J and K on a common centroid, dummies at the ends
lappend rows {
    {XDP1 p 3 12 VDD VDD VDD}
    {XMPd0a p 3 12 VDD vbp pd0}
    {XMPj0a p 3 12 VDD vbp pj0}
    {XMPd0b p 3 12 pd0 vbp vbp}
    {XMPj0b p 3 12 pj0 vbp vbn}
    {XMPk p 3 12 VDD vbp vg}
    {XMPj1b p 3 12 pj1 vbp vbn}
    {XMPd1b p 3 12 pd1 vbp vbp}
    {XMPj1a p 3 12 VDD vbp pj1}
    {XMPd1a p 3 12 VDD vbp pd1}
    {XDP2 p 3 12 VDD VDD VDD}
}
lappend groups {n VDD 1}

set ports {VDD VSS PD PDB CODE0 CODE1 CODE2 vbp vbn kick}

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
# A terminal is {x y net kind}. Devices sit 1 um apart. The kit's generator puts source and
# drain contacts l/2 + 0.145 from the gate centre, and the gate contact on top.
set left 40.0
set gap 1.0
set y 0.0
set terminals {}
set rowspans {}
set groupspans {}
set rowindex 0
foreach group $groups {
    lassign $group ringtype ringnet nrows
    set ystart $y
    if {$ringtype ne "-"} { set y [expr {$y + 1.5}] }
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
            set cell [devcell $type $w $l]
            if {$type eq "c"} {
                # MIM bottom plate reached on m3, top plate taken out on m4 to the west
                set xo [expr {$x + 11.5}]
                set yo [expr {$yorigin + 8.2 - $wmax / 2.0}]
                place $cell $name $xo $yo
                rect metal4 [expr {$xo - 11.0}] [expr {$yo - 0.5}] [expr {$xo - 8.0}] [expr {$yo + 0.5}]
                square via3 [expr {$xo - 10.5}] $yo 0.2
                square metal3 [expr {$xo - 10.5}] $yo 0.4
                foreach {tx ty} [list [expr {$xo - 10.5}] $yo [expr {$xo + 7.9}] $yo] {
                    square via2 $tx $ty 0.16
                    rect metal2 [expr {$tx - 0.3}] [expr {$ty - 1.0}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
                    square via1 $tx [expr {$ty - 0.7}] 0.13
                    square metal1 $tx [expr {$ty - 0.7}] 0.2
                }
                lappend rowterms [list [expr {$xo - 10.5}] [expr {$yo - 0.7}] $gate m]
                lappend rowterms [list [expr {$xo + 7.9}] [expr {$yo - 0.7}] $source m]
                set top [expr {$yo + 8.3}]
                set x [expr {$xo + 9.5}]
                continue
            }
            set xo [expr {$x + $l / 2.0 + 0.29}]
            place $cell $name $xo $yorigin
            if {$type eq "n"} { set yc -0.155; set yg [expr {$w / 2.0 + 0.12}] } else { set yc -0.18; set yg [expr {$w / 2.0 + 0.14}] }
            set dx [expr {$l / 2.0 + 0.145}]
            lappend rowterms [list [expr {$xo - $dx}] [expr {$yorigin + $yc}] $source c]
            lappend rowterms [list $xo [expr {$yorigin + $yg}] $gate c]
            lappend rowterms [list [expr {$xo + $dx}] [expr {$yorigin + $yc}] $drain c]
            set top [expr {$yorigin + $wmax / 2.0 + 0.5}]
            set x [expr {$x + $l + 0.58 + $gap}]
        }
        set xmax [expr {max($xmax, $x)}]

        # one m2 track per net above the row, m1 stubs up from each terminal
        set nets [lsort -unique [lmap term $rowterms {lindex $term 2}]]
        set ytrack [expr {$top + 0.8}]
        set tracky [dict create]
        foreach net $nets {
            dict set tracky $net $ytrack
            set ytrack [expr {$ytrack + 0.7}]
        }
        foreach term $rowterms {
            lassign $term tx ty net kind
            set yt [dict get $tracky $net]
            if {$kind eq "c"} { square mcon $tx $ty 0.085 }
            rect metal1 [expr {$tx - 0.15}] [expr {$ty - 0.145}] [expr {$tx + 0.15}] [expr {$yt + 0.16}]
            square via1 $tx $yt 0.13
            lappend terminals [list $tx $yt $net $rowindex]
        }
        lappend rowspans $tracky
        set y [expr {$ytrack + 0.4}]
        incr rowindex
    }
    if {$ringtype ne "-"} { set y [expr {$y + 1.1}] }
    lappend groupspans [list $ringtype $ringnet $ystart $y $xmax $strips]
    set y [expr {$y + 2.0}]
}

# GUARD RINGS
# Tap ring 1 um wide with li and m1 on top, tap contacts on its outer half and m1 contacts on
# its inner half. Tracks cross its west side on m2, and the ring's own net takes a via there.
proc ringsides {x1 y1 x2 y2 a b} {
    return [list [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}] \
                 [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}] \
                 [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}] \
                 [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]]
}
set ringx1 [expr {$left - 0.4}]
foreach span $groupspans {
    lassign $span ringtype ringnet y1 y2 xmax strips
    if {$ringtype eq "-"} continue
    set x1 $ringx1
    set y1 [expr {$y1 - 0.4}]
    set y2 [expr {$y2 + 0.4}]
    set x2 [expr {$xmax + 1.9}]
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

# TRACKS AND TRUNKS
# A net on more than one row, or a port, gets an m3 trunk in the west channel.
set rownets [dict create]
foreach term $terminals {
    lassign $term tx yt net row
    dict lappend rownets $net $row
}
set trunkx [dict create]
set xt 1.0
foreach net [lsort [dict keys $rownets]] {
    if {$net eq "-"} continue
    if {[llength [lsort -unique [dict get $rownets $net]]] > 1 || $net in $ports} {
        dict set trunkx $net $xt
        set xt [expr {$xt + 1.0}]
    }
}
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
set trunkspan [dict create]
dict for {key span} $tracks {
    lassign $key net yt
    lassign $span lo hi
    if {[dict exists $trunkx $net]} {
        set lo [dict get $trunkx $net]
        square via2 $lo $yt 0.16
        square metal3 $lo $yt 0.3
        if {[dict exists $trunkspan $net]} {
            lassign [dict get $trunkspan $net] ylo yhi
            dict set trunkspan $net [list [expr {min($ylo, $yt)}] [expr {max($yhi, $yt)}]]
        } else {
            dict set trunkspan $net [list $yt $yt]
        }
    }
    rect metal2 [expr {$lo - 0.3}] [expr {$yt - 0.16}] [expr {$hi + 0.3}] [expr {$yt + 0.16}]
}
dict for {net span} $trunkspan {
    lassign $span ylo yhi
    set xt [dict get $trunkx $net]
    rect metal3 [expr {$xt - 0.25}] [expr {$ylo - 0.3}] [expr {$xt + 0.25}] [expr {$yhi + 0.3}]
}

# PORTS
set index 1
foreach net $ports {
    lassign [dict get $trunkspan $net] ylo yhi
    set xt [dict get $trunkx $net]
    box [um [expr {$xt - 0.25}]] [um $yhi] [um [expr {$xt + 0.25}]] [um [expr {$yhi + 0.3}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "sictock_bias bounding box [box size]"
gds write sictock_bias.gds
quit -noprompt
