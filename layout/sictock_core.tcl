# DRAWING PROCEDURES
proc pr {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    pr $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    pr $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# rectangle of half sizes hx, hy about (x, y)
# the centre is put on the 5 nm grid first, so that a via keeps its full size and its cut
proc sq {layer x y hx {hy {}}} {
    if {$hy == ""} {set hy $hx}
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    pr $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via1 {x y} {
    sq metal1 $x $y 0.13 0.16
    sq metal2 $x $y 0.13 0.16
    sq via1 $x $y 0.13
}

proc via2 {x y} {
    sq metal2 $x $y 0.2
    sq metal3 $x $y 0.23
    sq via2 $x $y 0.14
}

proc via3 {x y} {
    sq metal3 $x $y 0.25
    sq metal4 $x $y 0.3
    sq via3 $x $y 0.16
}

# tap strip with contacts to metal1 along its length
proc tapstrip {kind x1 y1 x2 y2} {
    if {$kind == "p"} {set diff psubdiff; set cont psubdiffcont} else {set diff nsubdiff; set cont nsubdiffcont}
    pr $diff $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set a [expr {$x1 + 0.2}]; set b [expr {$x2 - 0.2}]
        pr locali [expr {$a - 0.08}] [expr {$cy - 0.085}] [expr {$b + 0.08}] [expr {$cy + 0.085}]
        pr $cont $a [expr {$cy - 0.085}] $b [expr {$cy + 0.085}]
        pr metal1 [expr {$a - 0.06}] [expr {$cy - 0.145}] [expr {$b + 0.06}] [expr {$cy + 0.145}]
        pr viali $a [expr {$cy - 0.085}] $b [expr {$cy + 0.085}]
    } else {
        set a [expr {$y1 + 0.2}]; set b [expr {$y2 - 0.2}]
        pr locali [expr {$cx - 0.085}] [expr {$a - 0.08}] [expr {$cx + 0.085}] [expr {$b + 0.08}]
        pr $cont [expr {$cx - 0.085}] $a [expr {$cx + 0.085}] $b
        pr metal1 [expr {$cx - 0.145}] [expr {$a - 0.06}] [expr {$cx + 0.145}] [expr {$b + 0.06}]
        pr viali [expr {$cx - 0.085}] $a [expr {$cx + 0.085}] $b
    }
}

# guard ring of width 0.5 um whose outer edge is (x1,y1)-(x2,y2)
proc tapring {kind x1 y1 x2 y2} {
    tapstrip $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tapstrip $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tapstrip $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tapstrip $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# DEVICES
# Each device type is generated once in a scratch cell and placed by its centre.
# Pins are the metal1 strips that the generator draws: left and right diffusion
# strips at L/2 + 0.145 from the centre, and gate strips above and below.
set types {}
set pins {}

proc devtype {kind w l} {
    global types
    set key $kind/$w/$l
    if {![dict exists $types $key]} {
        load scratch
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 tmp[dict size $types] w $w l $l nf 1 m 1 guard 0
        dict set types $key [instance list celldef tmp[dict size $types]]
        load sictock_core
    }
    return [dict get $types $key]
}

proc dev {name kind w l x y} {
    global pins
    set def [devtype $kind $w $l]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
    identify $name
    set gy [expr {$kind == "nfet" ? 0.275 : 0.32}]
    dict set pins $name [list $x $y $w $l $gy]
}

proc pin {name term} {
    global pins
    lassign [dict get $pins $name] x y w l gy
    switch $term {
        L {return [list [expr {$x - $l / 2.0 - 0.145}] $y]}
        R {return [list [expr {$x + $l / 2.0 + 0.145}] $y]}
        T {return [list $x [expr {$y + $w / 2.0 + $gy}]]}
        B {return [list $x [expr {$y - $w / 2.0 - $gy}]]}
    }
}

proc px {name term} {return [lindex [pin $name $term] 0]}
proc py {name term} {return [lindex [pin $name $term] 1]}

# metal1 joining the right strip of one device to the left strip of its neighbour
proc bridge {left right} {
    pr metal1 [px $left R] [expr {[py $left R] - 0.13}] [px $right L] [expr {[py $right L] + 0.13}]
}

# metal1 joining the gate strips (T or B) of a run of devices
proc gatebus {first last side} {
    global pins
    lassign [dict get $pins $first] x1 y1 w1 l1
    lassign [dict get $pins $last] x2 y2 w2 l2
    set y [py $first $side]
    pr metal1 [expr {$x1 - $l1 / 2.0 + 0.02}] [expr {$y - 0.115}] [expr {$x2 + $l2 / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# gate tied to the right strip, for the diodes
proc diode {name} {
    global pins
    lassign [dict get $pins $name] x y w l gy
    set e [expr {$w / 2.0 + $gy + 0.115}]
    pr metal1 [expr {$x + $l / 2.0 - 0.3}] [expr {$y - $e}] [expr {$x + $l / 2.0 + 0.26}] [expr {$y + $e}]
}

# gate, source and drain tied together, for the dummies
proc dummy {name} {
    global pins
    lassign [dict get $pins $name] x y w l gy
    set e [expr {$w / 2.0 + $gy + 0.115}]
    pr metal1 [expr {$x - $l / 2.0 - 0.26}] [expr {$y - $e}] [expr {$x + $l / 2.0 + 0.26}] [expr {$y + $e}]
}

# metal1 from a diffusion strip to a ring strip at height ytap, stepping out by dx first
proc tie {name term ytap {dx 0}} {
    lassign [pin $name $term] x y
    set xo [expr {$x + $dx}]
    hwire metal1 $y $x $xo
    vwire metal1 $xo $y $ytap
}

# metal1 from the bridge between two devices to a ring strip
proc bridgetie {left right ytap} {
    set x [expr {([px $left R] + [px $right L]) / 2.0}]
    vwire metal1 $x [py $left R] $ytap
}

# CHANNEL
# Every net that leaves its group runs on one metal3 track of the channel between
# the NMOS rows and the PMOS block. Pins reach it on metal2 stubs, whose x must
# differ by 0.6 um at least, because the stubs of the rows below and above overlap there.
set channel0 45.6
# trip_b swings every cycle, so it has a free track on either side
set tracks {vc vcomp g vg13 hold kick_b PD rst kick run {} trip_b {} PDB vbp}
set stubs {}

proc ty {net} {
    global channel0 tracks
    return [expr {$channel0 + 0.9 * [lsearch $tracks $net]}]
}

proc stub {net x y} {
    global stubs
    foreach {other ox} $stubs {
        if {abs($ox - $x) < 0.6} {error "stub of $net at $x meets the stub of $other at $ox"}
    }
    lappend stubs $net $x
    set yt [ty $net]
    vwire metal2 $x $y $yt
    via2 $x $yt
}

# stub from a diffusion strip or a gate strip
proc pinstub {net name term {x {}}} {
    lassign [pin $name $term] px py
    if {$x != ""} {set px $x}
    via1 $px $py
    stub $net $px $py
}

proc track {net x1 x2} {
    hwire metal3 [ty $net] $x1 $x2 0.4
}

# SCRATCH CELL FOR THE GENERATORS
# an older GDS is removed first, so that a failing run leaves none behind for make
file delete -force sictock_core.gds
cellname create scratch
cellname create sictock_core
load sictock_core
snap internal

# REFERENCE PAIR
# 7 x 7 array of W=2 L=10 units: MN11 at the centre, MN12_1..24 around it, a ring of dummies.
# In every active unit the left strip is vref. The gates are one metal1 mesh (g), vref is a
# metal2 comb, and MN11's source leaves on metal3.
set xa 9.0
set ya 3.7
set pxa 11.4
set pya 3.6
set n 0
for {set row 0} {$row < 7} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        set x [expr {$xa + $pxa * $col}]
        set y [expr {$ya + $pya * $row}]
        if {$row == 0 || $row == 6 || $col == 0 || $col == 6} {
            dev DA${row}${col} nfet 2 10 $x $y
        } elseif {$row == 3 && $col == 3} {
            dev XMN11 nfet 2 10 $x $y
            set cell($row,$col) XMN11
        } else {
            incr n
            dev XMN12_$n nfet 2 10 $x $y
            diode XMN12_$n
            set cell($row,$col) XMN12_$n
        }
    }
}
set ax1 [expr {$xa - 5.29 - 1.7}]
set ax2 [expr {$xa + 6 * $pxa + 5.29 + 1.7}]
set ay1 [expr {$ya - 1.44 - 1.7}]
set ay2 [expr {$ya + 6 * $pya + 1.44 + 1.7}]
tapring p $ax1 $ay1 $ax2 $ay2

# dummy ring as four metal1 plates on the guard ring
pr metal1 [expr {$ax1 + 0.25}] [expr {$ay1 + 0.25}] [expr {$ax2 - 0.25}] [expr {$ya + 1.39}]
pr metal1 [expr {$ax1 + 0.25}] [expr {$ya + 6 * $pya - 1.39}] [expr {$ax2 - 0.25}] [expr {$ay2 - 0.25}]
pr metal1 [expr {$ax1 + 0.25}] [expr {$ay1 + 0.25}] [expr {$xa + 5.26}] [expr {$ay2 - 0.25}]
pr metal1 [expr {$xa + 6 * $pxa - 5.26}] [expr {$ay1 + 0.25}] [expr {$ax2 - 0.25}] [expr {$ay2 - 0.25}]

# gate mesh: metal1 across the array between the active rows, clear of the strips
for {set row 1} {$row < 5} {incr row} {
    pr metal1 [expr {$xa + $pxa - 4.98}] [expr {$ya + $pya * $row + 1.16}] [expr {$xa + 5 * $pxa + 4.98}] [expr {$ya + $pya * ($row + 1) - 1.16}]
}

# vref comb
set yjoin [expr {$ya + 5.5 * $pya}]
for {set col 1} {$col < 6} {incr col} {
    for {set row 1} {$row < 6} {incr row} {
        via1 [px $cell($row,$col) L] [py $cell($row,$col) L]
    }
    vwire metal2 [px $cell(1,$col) L] [py $cell(1,$col) L] $yjoin
}
hwire metal2 $yjoin [px $cell(1,1) L] [px $cell(1,5) L]

# MN11 source to the right dummy column
set x [px XMN11 R]
set y [py XMN11 R]
via1 $x [expr {$y - 0.35}]
vwire metal2 $x [expr {$y - 0.35}] [expr {$y + 0.35}]
via2 $x [expr {$y + 0.35}]
set xd [expr {$xa + 6 * $pxa}]
hwire metal3 [expr {$y + 0.35}] $x $xd 0.4
via2 $xd [expr {$y + 0.35}]
vwire metal2 $xd [expr {$y + 0.35}] [expr {$y - 0.35}]
via1 $xd [expr {$y - 0.35}]

# g leaves from the top left unit on metal3 and rises at the left edge
set x [px $cell(5,1) R]
set y [py $cell(5,1) R]
via1 $x [expr {$y - 0.35}]
vwire metal2 $x [expr {$y - 0.35}] [expr {$y + 0.35}]
via2 $x [expr {$y + 0.35}]
set xg 1.0
hwire metal3 [expr {$y + 0.35}] $x $xg 0.4
via2 $xg [expr {$y + 0.35}]
stub g $xg [expr {$y + 0.35}]

# COMPARATOR PAIR
# MN13 (diode) and MN14 side by side between two dummies, gates joined above and below
set yc [expr {$ay2 + 1.06 + 0.5 + 1.2 + 2.94}]
dev DC0 nfet 5 20 14.0 $yc
dev XMN13 nfet 5 20 35.4 $yc
dev XMN14 nfet 5 20 56.8 $yc
dev DC1 nfet 5 20 78.2 $yc
dummy DC0
dummy DC1
diode XMN13
gatebus XMN13 XMN14 T
gatebus XMN13 XMN14 B
set cx1 [expr {14.0 - 10.29 - 1.7}]
set cx2 [expr {78.2 + 10.29 + 1.7}]
set cy1 [expr {$yc - 2.94 - 1.7}]
set cy2 [expr {$yc + 2.94 + 1.7}]
tapring p $cx1 $cy1 $cx2 $cy2
pr metal1 [expr {$cx1 + 0.25}] [expr {$yc - 2.89}] [expr {14.0 + 10.26}] [expr {$yc + 2.89}]
pr metal1 [expr {78.2 - 10.26}] [expr {$yc - 2.89}] [expr {$cx2 - 0.25}] [expr {$yc + 2.89}]
pr metal1 40.0 [expr {$ay2 - 0.4}] 41.0 [expr {$cy1 + 0.4}]

# vref from the comb to MN13's source
set xv [px XMN13 L]
via1 $xv $yc
vwire metal2 $xv $yjoin $yc

# NMOS ROW
# clamps, first gate and the logic of the kick stretch
set yn [expr {$cy2 + 0.72 + 0.5 + 1.2 + 0.94}]
set xvcomp [px XMN14 R]
dev XMN19 nfet 0.42 4 [expr {$xvcomp + 2.145}] $yn
dev XMN19K nfet 0.42 4 [expr {[px XMN19 L] - 0.86 - 2.145}] $yn
dev XMN18K nfet 0.42 4 [expr {[px XMN19K L] - 0.86 - 2.145}] $yn
dev XMN17 nfet 0.42 0.5 [expr {[px XMN19 R] + 0.86 + 0.395}] $yn
dev XMN18 nfet 0.42 4 [expr {[px XMN17 R] + 0.115 + 1.5 + 0.175 + 2.29}] $yn
dev XMN20 nfet 0.42 4 [expr {[px XMN18 R] + 0.86 + 2.145}] $yn
dev XMN21 nfet 0.42 4 [expr {[px XMN20 R] + 0.86 + 2.145}] $yn
dev XMN30 nfet 0.42 1 [expr {[px XMN21 R] + 0.145 + 1.5 + 0.79}] $yn
dev XMN30P nfet 0.42 1 [expr {[px XMN30 R] + 0.86 + 0.645}] $yn
dev XMN31 nfet 0.42 1 [expr {[px XMN30P R] + 0.86 + 0.645}] $yn
dev XMN32A nfet 0.42 1 [expr {[px XMN31 R] + 0.145 + 1.5 + 0.79}] $yn
dev XMN32B nfet 0.42 1 [expr {[px XMN32A R] + 0.86 + 0.645}] $yn
set nx1 [expr {[px XMN18K L] - 0.145 - 1.7}]
set nx2 [expr {[px XMN32B R] + 0.145 + 0.6 + 1.7}]
set ny1 [expr {$yn - 0.94 - 1.7}]
set ny2 [expr {$yn + 0.94 + 1.7}]
tapring p $nx1 $ny1 $nx2 $ny2
set ytap [expr {$ny1 + 0.25}]
pr metal1 60.0 [expr {$cy2 - 0.4}] 61.0 [expr {$ny1 + 0.4}]

bridge XMN18K XMN19K
bridge XMN19K XMN19
bridge XMN19 XMN17
bridge XMN18 XMN20
bridge XMN30 XMN30P
bridge XMN30P XMN31
bridge XMN32A XMN32B
gatebus XMN18K XMN19K T
gatebus XMN18 XMN21 T
bridgetie XMN18K XMN19K $ytap
bridgetie XMN19 XMN17 $ytap
bridgetie XMN18 XMN20 $ytap
bridgetie XMN30P XMN31 $ytap
tie XMN21 R $ytap 0.45
tie XMN30 L $ytap -0.45
tie XMN32A L $ytap -0.45
tie XMN32B R $ytap 0.45

# vcomp runs straight up from MN14's drain through MN19's drain to the charging source
via1 $xvcomp $yc
via1 $xvcomp $yn
lappend stubs vcomp $xvcomp

pinstub vc XMN18K L
pinstub hold XMN18K T [expr {([px XMN18K R] + [px XMN19K L]) / 2.0}]
pinstub PD XMN19 T
# MN17's gate strip is stretched left, clear of its drain's stub
set y [py XMN17 T]
hwire metal1 $y [px XMN17 T] [expr {[px XMN19 R] + 0.45}] 0.23
pinstub vcomp XMN17 T [expr {[px XMN19 R] + 0.45}]
pinstub trip_b XMN17 R
pinstub vc XMN18 L
pinstub PD XMN18 T
pinstub g XMN20 R
pinstub vg13 XMN21 L
pinstub kick XMN30 T
pinstub kick_b XMN30 R [expr {([px XMN30 R] + [px XMN30P L]) / 2.0}]
pinstub PD XMN30P T
pinstub kick_b XMN31 T
pinstub hold XMN31 R
pinstub hold XMN32A T
pinstub run XMN32A R [expr {([px XMN32A R] + [px XMN32B L]) / 2.0}]
pinstub PD XMN32B T

# comparator pins
via1 [expr {[px XMN14 T] - 5.0}] [py XMN14 T]
stub vg13 [expr {[px XMN14 T] - 5.0}] [py XMN14 T]
pinstub vc XMN14 L

# PMOS BLOCK
# One n-well and guard ring hold two rows. The upper row, on the cell's top edge, is the
# unit sources from vbp with a dummy at each end, the charging source as A C D B in the
# middle. The lower row is the kick stretch stack and the logic pfets.
set nwy1 [expr {[ty vbp] + 1.6}]
set yps [expr {$nwy1 + 0.5 + 1.2 + 0.71}]
set ypu [expr {$yps + 0.71 + 1.0 + 2.0}]
set x0 [expr {$xvcomp - 47.6}]
set units {DP0 XMP11 XMP14A XMP14C XMP14D XMP14B XMP13}
for {set i 0} {$i < 7} {incr i} {
    dev [lindex $units $i] pfet 3 12 [expr {$x0 + 13.6 * $i}] $ypu
}
dev XMP17 pfet 1 2 [expr {[px XMP13 R] + 0.325 + 0.8 + 1.47}] [expr {$ypu - 1.0}]
dev DP1 pfet 3 12 [expr {[px XMP17 R] + 0.325 + 0.8 + 6.47}] $ypu
dummy DP0
dummy DP1

set xs 12.0
set stack {XMP30A XMP30B XMP30C XMP30D XMP30E}
for {set i 0} {$i < 5} {incr i} {
    dev [lindex $stack $i] pfet 0.42 20 [expr {$xs + 10.47 + 21.24 * $i}] $yps
}
dev XMP30F pfet 0.42 1 [expr {[px XMP30E R] + 0.325 + 0.3 + 0.97}] $yps
dev XMP31 pfet 0.42 1 [expr {[px XMP30F R] + 0.325 + 0.3 + 0.97}] $yps
dev XMP18 pfet 0.42 4 [expr {[px XMP31 R] + 0.325 + 1.5 + 2.47}] $yps
dev XMP32A pfet 0.42 1 [expr {[px XMP18 R] + 0.325 + 0.3 + 0.97}] $yps
dev XMP32B pfet 0.42 1 [expr {[px XMP32A R] + 0.325 + 0.3 + 0.97}] $yps

set px1 [expr {min($x0 - 6.47, $xs) - 1.7}]
set px2 [expr {max([px DP1 R] + 0.325, [px XMP32B R] + 0.325) + 1.7}]
set py1 $nwy1
set py2 [expr {$ypu + 2.0 + 1.7}]
pr nwell [expr {$px1 - 0.4}] [expr {$py1 - 0.4}] [expr {$px2 + 0.4}] [expr {$py2 + 0.4}]
tapring n $px1 $py1 $px2 $py2
set ytop [expr {$py2 - 0.25}]
set ybot [expr {$py1 + 0.25}]
pr metal1 [expr {$px1 + 0.25}] [expr {$ypu - 2.2}] [px DP0 R] [expr {$ypu + 2.2}]
pr metal1 [px DP1 L] [expr {$ypu - 2.2}] [expr {$px2 - 0.25}] [expr {$ypu + 2.2}]

# unit row
bridge XMP11 XMP14A
bridge XMP14A XMP14C
bridge XMP14C XMP14D
bridge XMP14D XMP14B
bridge XMP14B XMP13
gatebus XMP11 XMP13 B
pr metal1 [px XMP13 T] [expr {[py XMP13 B] - 0.115}] [expr {[px XMP17 T] + 0.98}] [expr {[py XMP13 B] + 0.115}]
foreach {left right} {XMP11 XMP14A XMP14B XMP13} {
    set x [expr {([px $left R] + [px $right L]) / 2.0}]
    via1 $x $ypu
    vwire metal2 $x $ypu $ytop
    via1 $x $ytop
}
via1 [px XMP17 L] [py XMP17 L]
vwire metal2 [px XMP17 L] [py XMP17 L] $ytop
via1 [px XMP17 L] $ytop
set ycs [expr {$ypu + 2.6}]
foreach {left right} {XMP14A XMP14C XMP14D XMP14B} {
    set x [expr {([px $left R] + [px $right L]) / 2.0}]
    via1 $x $ypu
    vwire metal2 $x $ypu $ycs
    lappend xcs $x
}
hwire metal2 $ycs [lindex $xcs 0] [lindex $xcs 1]

pinstub g XMP11 L
pinstub vbp XMP11 B
via1 $xvcomp $ypu
vwire metal2 $xvcomp $yc $ypu
via2 $xvcomp [ty vcomp]
pinstub vg13 XMP13 R
pinstub trip_b XMP17 R

# stack and logic row
foreach {left right} {XMP30A XMP30B XMP30B XMP30C XMP30C XMP30D XMP30D XMP30E XMP30E XMP30F XMP30F XMP31 XMP18 XMP32A XMP32A XMP32B} {
    bridge $left $right
}
gatebus XMP30A XMP30E B
bridgetie XMP30F XMP31 $ybot
bridgetie XMP18 XMP32A $ybot

pinstub kick_b XMP30A L
pinstub kick XMP30A B [expr {[px XMP30B T] - 3.0}]
pinstub PD XMP30F B
pinstub kick_b XMP31 B
pinstub hold XMP31 R
pinstub trip_b XMP18 L
pinstub PDB XMP18 B
pinstub PD XMP32A B
pinstub hold XMP32B B
pinstub run XMP32B R

# KICK CAPACITORS
# C2 (g), C3 (vg13) and C30 (kick_b) in a row east of the comparator, top edges in line
# under the reset switch, so that each top plate rises straight to its track on metal4
load scratch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp2 w 16 l 16 nx 1 ny 1
set c2def [instance list celldef tmp2]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp3 w 11 l 11 nx 1 ny 1
set c3def [instance list celldef tmp3]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp30 w 14 l 14 nx 1 ny 1
set c30def [instance list celldef tmp30]
load sictock_core

proc mim {name def x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
    identify $name
}

set ykt 38.0
set xc2 [expr {$cx2 + 1.9 + 8.93}]
set yc2 [expr {$ykt - 8.2}]
set xc3 [expr {$xc2 + 8.93 + 1.5 + 6.43}]
set yc3 [expr {$ykt - 5.7}]
set xc30 [expr {$xc3 + 6.43 + 1.5 + 7.93}]
set yc30 [expr {$ykt - 7.2}]
mim XC2 $c2def $xc2 $yc2
mim XC3 $c3def $xc3 $yc3
mim XC30 $c30def $xc30 $yc30
set xg4 [expr {$xc2 - 1.0}]
set xvg4 [expr {$xc3 - 1.0}]
set xkb4 [expr {$xc30 - 1.0}]
set xpdb2 [expr {$xc2 + 8.67}]
set xpdb3 [expr {$xc3 + 6.17}]
vwire metal4 $xg4 [ty g] $yc2 0.6
via3 $xg4 [ty g]
vwire metal4 $xvg4 [ty vg13] $yc3 0.6
via3 $xvg4 [ty vg13]
vwire metal4 $xkb4 [ty kick_b] $yc30 0.6
via3 $xkb4 [ty kick_b]

# lift switch
# The bottom plates meet on metal3 over the reset ring and rise on metal2 to MPlift, which
# sits east of the PMOS block in a well merged with the block's and tapped on its own.
set ylift 41.5
vwire metal4 $xpdb2 $ylift $yc2 0.48
via3 $xpdb2 $ylift
vwire metal4 $xpdb3 $ylift $yc3 0.48
via3 $xpdb3 $ylift
set xlift [expr {$px2 + 2.2}]
set xlt [expr {$px2 + 4.37}]
dev XMPlift pfet 0.42 1 $xlift $yps
tapstrip n $xlt [expr {$yps - 1.5}] [expr {$xlt + 0.5}] [expr {$yps + 1.5}]
pr nwell $px2 [expr {$yps - 1.9}] [expr {$xlt + 0.9}] [expr {$yps + 1.9}]
hwire metal1 [expr {$yps - 1.2}] [expr {$px2 - 0.25}] [expr {$xlt + 0.25}]
pinstub PDB XMPlift L
pinstub run XMPlift B
set xld [px XMPlift R]
via1 $xld $yps
vwire metal2 $xld $yps $ylift
via2 $xld $ylift
lappend stubs lift $xld
hwire metal3 $ylift $xpdb2 $xld 0.4
box [format %.3fum [expr {$xpdb3 + 1.0}]] [format %.3fum $ylift] [format %.3fum [expr {$xpdb3 + 1.0}]] [format %.3fum $ylift]
label lift c metal3

# RESET SWITCH
# MN16A/B in their own ring over the timing capacitor's bottom plate, next to the NMOS row
set rx1 [expr {$nx2 + 1.3}]
set rx2 [expr {$xc30 + 7.93 + 0.5}]
set ry1 [expr {$yn - 1.19 - 1.7}]
set ry2 [expr {$yn + 1.19 + 1.7}]
dev XMN16A nfet 0.75 0.15 [expr {$rx1 + 0.5 + 1.2 + 0.54 + 1.2}] $yn
dev XMN16B nfet 1.5 0.5 [expr {[px XMN16A R] + 0.86 + 0.395}] $yn
tapring p $rx1 $ry1 $rx2 $ry2
bridge XMN16A XMN16B
# MN16A is narrower, so its gate strips step out to MN16B's
foreach side {T B} {
    vwire metal1 [px XMN16A $side] [py XMN16A $side] [py XMN16B $side] 0.23
    hwire metal1 [py XMN16B $side] [px XMN16A $side] [px XMN16B $side] 0.23
}
tie XMN16B R [expr {$ry1 + 0.25}] 0.45
pinstub vc XMN16A L
set xrst [expr {([px XMN16A R] + [px XMN16B L]) / 2.0}]
via1 $xrst [py XMN16B T]
stub rst $xrst [py XMN16B T]
pr metal1 [expr {$nx2 - 0.25}] [expr {$yn - 0.25}] [expr {$rx1 + 0.25}] [expr {$yn + 0.25}]

# C30's bottom plate (VSS) up to the ring
set xb30 [expr {$xc30 + 5.0}]
pr metal3 [expr {$xb30 - 1.0}] [expr {$ykt - 0.3}] [expr {$xb30 + 1.0}] [expr {$ry1 + 0.55}]
via2 $xb30 [expr {$ry1 + 0.25}]
via1 $xb30 [expr {$ry1 + 0.25}]

# TIMING CAPACITOR
# The fixed part is two 12.5 um MIM squares on one VSS plate, under the kick capacitors.
# The FT units are one 2.1 um MIM cell on a 2.12 um grid, repeated in an array east of it, a
# column of 16 units a switch finger (the coarse set has one fewer): F4, F5, F6, C, D6, D5
# and D4 from west to east, one plate a bit. The edge columns stack F3..F0 and D3..D0, each
# segment leaving sideways on metal3 to a finger of its own. The top plates are vc on thin
# metal4 strips from small contacts, joined by a bar under the array and a link to the
# fixed part, because metal4 over a plate loads VC by about 0.5 fF a unit even so.
proc capunit {x y w {contact 0.6}} {
    set h [expr {$w / 2.0}]
    set c [expr {$contact / 2.0}]
    pr mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    pr mimcc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    pr metal4 [expr {$x - $c - 0.1}] [expr {$y - $c - 0.1}] [expr {$x + $c + 0.1}] [expr {$y + $c + 0.1}]
}

# fixed part
set yf 7.8
set xfa [expr {$xc3 + 0.2}]
set xfb [expr {$xfa + 14.2 + 1.2}]
pr metal3 [expr {$xfa - 7.3}] [expr {$yf - 7.3}] [expr {$xfb + 7.3}] [expr {$yf + 7.3}]
capunit $xfa $yf 12.5
capunit $xfb $yf 12.5
# its plate joins C30's
pr metal3 [expr {$xfb + 1.0}] [expr {$yf + 7.0}] [expr {$xfb + 6.0}] [expr {$yc30 - 7.0}]

# units
set pitch 3.4
set ypitch 3.02
set y0 1.76
set ytop [expr {$y0 + 15 * $ypitch + 1.06}]
set xs0 [expr {$xfb + 7.3 + 6.4}]
set gaps {3 0.6 4 0.6 6 0.6 10 0.6 18 0.6 22 0.6 24 0.6 25 0.6 26 0.5}
set x $xs0
for {set s 0} {$s < 30} {incr s} {
    set xslot($s) $x
    set x [expr {$x + $pitch}]
    if {[dict exists $gaps $s]} {set x [expr {$x + [dict get $gaps $s]}]}
}
set groups {F4 {4} F5 {5 6} F6 {7 8 9 10} C {11 12 13 14 15 16 17 18} D6 {19 20 21 22} D5 {23 24} D4 {25}}
set yv [expr {$ytop + 0.8}]
set yvtop [expr {$yv + 0.3}]

foreach {group slots} $groups {
    set first [lindex $slots 0]
    set last [lindex $slots end]
    pr metal3 [expr {$xslot($first) - 1.26}] [expr {$y0 - 1.26}] [expr {$xslot($last) + 1.26}] $yvtop
    foreach s $slots {
        for {set r 0} {$r < 16} {incr r} {
            # the coarse set's last unit is left out
            if {$s == 18 && $r == 15} continue
            capunit $xslot($s) [expr {$y0 + $r * $ypitch}] 2.1
        }
    }
}

# edge columns: F3/D3 on top, straight to its finger, the others out sideways
proc segment {x ybottom n} {
    global ypitch
    for {set i 0} {$i < $n} {incr i} {
        capunit $x [expr {$ybottom + 1.06 + $i * $ypitch}] 2.1
    }
}
foreach {col side traces} {3 -1 {2 1 0} 26 1 {27 28 29}} {
    set x $xslot($col)
    set yb [expr {$ytop - 7 * $ypitch - 2.12}]
    segment $x $yb 8
    pr metal3 [expr {$x - 1.26}] [expr {$yb - 0.2}] [expr {$x + 1.26}] $yvtop
    set n 4
    foreach s $traces {
        set yt [expr {$yb - 1.63}]
        set yb [expr {$yt - ($n - 1) * $ypitch - 2.12}]
        segment $x $yb $n
        pr metal3 [expr {$x - 1.26}] [expr {$yb - 0.2}] [expr {$x + 1.26}] [expr {$yt + 0.2}]
        set ym [expr {($yb + $yt) / 2.0}]
        set xt [expr {$xslot($s) + 0.2 - 1.145}]
        hwire metal3 $ym [expr {$x - $side * 1.0}] $xt 0.5
        vwire metal3 $xt $ym $yvtop 0.5
        set n [expr {$n / 2}]
    }
}

# top plates
for {set s 3} {$s <= 26} {incr s} {
    pr metal4 [expr {$xslot($s) - 0.2}] 0 [expr {$xslot($s) + 0.2}] [expr {$ytop - 0.1}]
}
set xvc [expr {$xslot(0) + 0.2 - 1.145 - 2.3}]
vwire metal4 $xvc [ty vc] 0 0.6
hwire metal4 0 $xvc [expr {$xslot(26) + 0.2}] 0.4
hwire metal4 $yf $xfa $xvc 0.4
via3 $xvc [ty vc]

# FT SWITCHES
# Every bit is one stacked pair of L=4 devices turned upright, so that each fits under a
# single column: A (plate to mid) in the lower row, B (mid to VSS) above it, one gate for
# both. A bit of several columns has its pair under its outer column (west for F, east for D).
set slot {F0 0 F1 1 F2 2 F3 3 F4 4 F5 5 F6 7 C 11 D6 22 D5 24 D4 25 D3 26 D2 27 D1 28 D0 29}
set width {F0 0.42 F1 0.42 F2 0.42 F3 0.42 F4 0.42 F5 0.42 F6 0.84 C 1.68 D6 0.84 D5 0.42 D4 0.42 D3 0.42 D2 0.42 D1 0.42 D0 0.42}
set gatenet {F0 FT0 F1 FT1 F2 FT2 F3 FT3 F4 FT4 F5 FT5 F6 FT6 C FT7 D6 dn6 D5 dn5 D4 dn4 D3 dn3 D2 dn2 D1 dn1 D0 dn0}
set swl 4
set ysr1 [expr {$yvtop + 0.4}]
set yA [expr {$ysr1 + 1.7 + $swl / 2.0 + 0.29}]
set yB [expr {$yA + $swl + 0.58 + 0.6}]
set ysr2 [expr {$yB + $swl / 2.0 + 0.29 + 1.7}]
set xsr1 [expr {$xslot(0) + 0.2 - 1.29 - 1.7}]
set xsr2 [expr {$xslot(29) + 0.2 + 1.29 + 1.7}]
tapring p $xsr1 $ysr1 $xsr2 $ysr2

# upright device: diffusion strips below (L) and above (R), gate strips west and east
proc updev {name w l x y} {
    global pins
    set def [devtype nfet $w $l]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def 90 child 0 0
    identify $name
    set s [expr {$l / 2.0 + 0.145}]
    set g [expr {$w / 2.0 + 0.275}]
    dict set pins $name [list $x $y $w $l $s $g]
}

set dy [expr {$swl / 2.0 + 0.145}]
foreach {bit s} $slot {
    set w [dict get $width $bit]
    set x [expr {$xslot($s) + 0.2}]
    set a XMS${bit}A
    set b XMS${bit}B
    updev $a $w $swl $x $yA
    updev $b $w $swl $x $yB
    set g($bit) [expr {$w / 2.0 + 0.275}]
    # gate link, plate, mid and VSS
    vwire metal1 [expr {$x + $g($bit)}] $yA $yB 0.23
    set xp [expr {$x - 1.145}]
    via2 $xp $yv
    vwire metal2 $xp $yv [expr {$yA - $dy}]
    hwire metal2 [expr {$yA - $dy}] $xp $x
    via1 $x [expr {$yA - $dy}]
    vwire metal1 $x [expr {$yA + $dy}] [expr {$yB - $dy}] 0.26
    vwire metal1 $x [expr {$yB + $dy}] [expr {$ysr2 - 0.25}]
    set swx($bit) $x
}

# COARSE-BIT GATES
# Static ANDs above the gate tracks, one column of three devices a bit: NAND inputs
# a (FTk) and b (FT7), inverter c. pfets over nfets, taps only on the outer edges, so the
# gate links cross between the rows on metal1.
set ysub [expr {$ysr2 + 1.0 + 8 * 0.9 + 0.6}]
set yN [expr {$ysub + 0.5 + 1.2 + 0.65}]
set yP [expr {$yN + 3.0}]
set ynt [expr {$yP + 0.7 + 1.2}]
set xand0 [expr {$xslot(7) + 0.2}]
for {set k 0} {$k < 7} {incr k} {
    set xa [expr {$xand0 + $k * 7.09}]
    set xb [expr {$xa + 2.15}]
    set xc [expr {$xb + 2.15}]
    dev XMPa$k pfet 0.42 1 $xa $yP
    dev XMPb$k pfet 0.42 1 $xb $yP
    dev XMPc$k pfet 0.42 1 $xc $yP
    dev XMNa$k nfet 0.42 1 $xa $yN
    dev XMNb$k nfet 0.42 1 $xb $yN
    dev XMNc$k nfet 0.42 1 $xc $yN
    bridge XMPa$k XMPb$k
    bridge XMPb$k XMPc$k
    bridge XMNa$k XMNb$k
    bridge XMNb$k XMNc$k
    foreach d {a b c} {
        vwire metal1 [px XMN$d$k T] [py XMN$d$k T] [py XMP$d$k B] 0.23
    }
    tie XMPa$k L [expr {$ynt + 0.25}] -0.43
    bridgetie XMPb$k XMPc$k [expr {$ynt + 0.25}]
    bridgetie XMNb$k XMNc$k [expr {$ysub + 0.25}]
    # dn_b from the NAND's output to MNa and to the inverter's gate
    set ym [expr {([py XMNa$k T] + [py XMPa$k B]) / 2.0}]
    set xab [expr {([px XMPa$k R] + [px XMPb$k L]) / 2.0}]
    via1 $xab $yP
    vwire metal2 $xab $yP $ym 0.26
    hwire metal2 $ym [px XMNa$k L] $xc 0.26
    vwire metal2 [px XMNa$k L] $ym $yN 0.26
    via1 [px XMNa$k L] $yN
    via1 $xc $ym
    # dn down the inverter's drains
    via1 [px XMPc$k R] $yP
    via1 [px XMNc$k R] $yN
    vwire metal2 [px XMPc$k R] $yP $yN 0.26
}
set xand1 [expr {$xand0 - 0.645 - 0.43 - 0.65}]
set xand2 [expr {$xand0 + 6 * 7.09 + 4.3 + 0.645 + 0.65}]
tapstrip p $xand1 $ysub $xand2 [expr {$ysub + 0.5}]
tapstrip n $xand1 $ynt $xand2 [expr {$ynt + 0.5}]
pr nwell [expr {$xand1 - 0.4}] [expr {($yN + $yP) / 2.0 + 0.2}] [expr {$xand2 + 0.4}] [expr {$ynt + 0.9}]

# GATE TRACKS
# FTk and dnk share track k, FTk west of its AND and dnk east of it; FT7 has the last.
# Stubs from the switches below and the ANDs above keep 0.6 um apart as in the channel.
set gy0 [expr {$ysr2 + 1.0}]
set gstubs {}
proc grow {net} {
    if {$net == "FT7"} {return 7}
    return [string index $net end]
}
proc gty {net} {
    global gy0
    return [expr {$gy0 + 0.9 * [grow $net]}]
}
proc gfree {x} {
    global gstubs
    foreach {other ox} $gstubs {
        if {abs($ox - $x) < 0.6} {return 0}
    }
    return 1
}
proc gstub {net x y} {
    global gstubs
    if {![gfree $x]} {error "gate stub of $net at $x meets another"}
    lappend gstubs $net $x
    vwire metal2 $x $y [gty $net] 0.26
    via2 $x [gty $net]
}
for {set k 0} {$k < 7} {incr k} {
    via1 [px XMNa$k B] [py XMNa$k B]
    gstub FT$k [px XMNa$k B] [py XMNa$k B]
    via1 [px XMNb$k B] [py XMNb$k B]
    gstub FT7 [px XMNb$k B] [py XMNb$k B]
    gstub dn$k [px XMNc$k R] $yN
}
# each bit's stub from a gate strip of its B device, stepping out on metal1 where the
# strip is too close to another stub
foreach {bit s} $slot {
    set net [dict get $gatenet $bit]
    set x $swx($bit)
    set placed 0
    foreach side {1 -1} {
        foreach d {0 0.45 0.8} {
            set xg [expr {$x + $side * $g($bit)}]
            set xt [expr {$xg + $side * $d}]
            if {[gfree $xt]} {
                if {$d > 0} {hwire metal1 $yB $xg $xt 0.26}
                via1 $xt $yB
                gstub $net $xt $yB
                set placed 1
                break
            }
        }
        if {$placed} break
    }
    if {!$placed} {error "no room for the gate stub of $bit"}
}
set gnets {FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 dn0 dn1 dn2 dn3 dn4 dn5 dn6}
foreach net $gnets {
    set xs_net {}
    foreach {name x} $gstubs {
        if {$name == $net} {lappend xs_net $x}
    }
    set lo($net) [tcl::mathfunc::min {*}$xs_net]
    set hi($net) [tcl::mathfunc::max {*}$xs_net]
}
for {set k 0} {$k < 7} {incr k} {
    if {$hi(FT$k) + 1.0 > $lo(dn$k)} {error "FT$k and dn$k overlap on their track"}
}
foreach net $gnets {
    hwire metal3 [gty $net] [expr {$lo($net) - 0.3}] [expr {$hi($net) + 0.3}] 0.4
}

# SUPPLIES
# the switch ring, the ANDs' tap and the reset ring share VSS; the ANDs' n-tap runs west
# along the top to the PMOS block's ring for VDD
set x [expr {$rx2 - 0.25}]
vwire metal1 $x [expr {$ry2 - 0.25}] [expr {$ysr1 + 0.25}]
hwire metal1 [expr {$ysr1 + 0.25}] $x [expr {$xsr1 + 0.25}]
set x [expr {$xand1 + 0.25}]
vwire metal1 $x [expr {$ysr2 - 0.25}] [expr {$ysub + 0.25}]
set x [expr {$px2 - 0.25}]
vwire metal1 $x [expr {$py2 - 0.25}] [expr {$ynt + 0.25}]
hwire metal1 [expr {$ynt + 0.25}] $x $xand1

# TRACKS AND PORTS
foreach net $tracks {
    if {$net == ""} continue
    set xs_net {}
    foreach {name x} $stubs {
        if {$name == $net} {lappend xs_net $x}
    }
    switch $net {
        vc {lappend xs_net $xvc}
        g {lappend xs_net $xg4}
        vg13 {lappend xs_net $xvg4}
        kick_b {lappend xs_net $xkb4}
    }
    set lo_t [tcl::mathfunc::min {*}$xs_net]
    set hi_t [tcl::mathfunc::max {*}$xs_net]
    # a port with one pin still gets a short track, for the metal3 minimum area
    if {$hi_t - $lo_t < 1.0} {set hi_t [expr {$lo_t + 1.0}]}
    track $net $lo_t $hi_t
    set trackstart($net) $lo_t
}

# Labels sit on plain metal, clear of the vias: 0.3 um along a track from its first stub,
# where the next via cannot start, and on the metal1 between a guard ring and its devices.
proc pinlabel {name layer x y {index 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$index > 0} {port make $index}
}
pinlabel VDD metal1 [expr {$x0 - 6.47 - 1.0}] $ypu 1
pinlabel VSS metal1 40.5 [expr {($ay2 + $cy1) / 2.0}] 2
pinlabel PD metal3 [expr {$trackstart(PD) + 0.3}] [ty PD] 3
pinlabel PDB metal3 [expr {$trackstart(PDB) + 0.3}] [ty PDB] 4
for {set k 0} {$k < 8} {incr k} {
    pinlabel FT$k metal3 $lo(FT$k) [gty FT$k] [expr {5 + $k}]
}
set i 13
foreach net {vbp rst trip_b kick run} {
    pinlabel $net metal3 [expr {$trackstart($net) + 0.3}] [ty $net] $i
    incr i
}
foreach net {vc g vg13} {
    pinlabel $net metal3 [expr {$trackstart($net) + 0.3}] [ty $net]
}
pinlabel vcomp metal2 $xvcomp [expr {$ypu - 3.0}]
pinlabel vref metal2 $xv [expr {$yc - 3.5}]
pinlabel cs metal2 [expr {([lindex $xcs 0] + [lindex $xcs 1]) / 2.0}] $ycs

# OUTPUT
select top cell
puts "sictock_core: [box width] x [box height]"
gds write sictock_core.gds
quit -noprompt
