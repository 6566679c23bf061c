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
proc sq {layer x y hx {hy {}}} {
    if {$hy == ""} {set hy $hx}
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
# clamps, reset switch, first gate and the logic of the kick stretch
set yn [expr {$cy2 + 0.72 + 0.5 + 1.2 + 0.94}]
set xvcomp [px XMN14 R]
dev XMN19 nfet 0.42 4 [expr {$xvcomp + 2.145}] $yn
dev XMN19K nfet 0.42 4 [expr {[px XMN19 L] - 0.86 - 2.145}] $yn
dev XMN18K nfet 0.42 4 [expr {[px XMN19K L] - 0.86 - 2.145}] $yn
dev XMN17 nfet 0.42 0.5 [expr {[px XMN19 R] + 0.86 + 0.395}] $yn
dev XMN18 nfet 0.42 4 [expr {[px XMN17 R] + 0.115 + 1.5 + 0.175 + 2.29}] $yn
dev XMN20 nfet 0.42 4 [expr {[px XMN18 R] + 0.86 + 2.145}] $yn
dev XMN21 nfet 0.42 4 [expr {[px XMN20 R] + 0.86 + 2.145}] $yn
dev XMN16A nfet 1 0.5 [expr {[px XMN21 R] + 0.145 + 1.5 + 0.54}] $yn
dev XMN16B nfet 1 0.5 [expr {[px XMN16A R] + 0.86 + 0.395}] $yn
dev XMN30 nfet 0.42 1 [expr {[px XMN16B R] + 0.145 + 1.5 + 0.79}] $yn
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
bridge XMN16A XMN16B
bridge XMN30 XMN30P
bridge XMN30P XMN31
bridge XMN32A XMN32B
gatebus XMN18K XMN19K T
gatebus XMN18 XMN21 T
gatebus XMN16A XMN16B T
bridgetie XMN18K XMN19K $ytap
bridgetie XMN19 XMN17 $ytap
bridgetie XMN18 XMN20 $ytap
bridgetie XMN30P XMN31 $ytap
tie XMN21 R $ytap 0.45
tie XMN16B R $ytap 0.45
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
pinstub vc XMN16A L
pinstub rst XMN16A T [expr {([px XMN16A R] + [px XMN16B L]) / 2.0}]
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

# TIMING CAPACITOR
# four equal units in a 2 x 2, the left column flipped so that both bottom-plate
# strips face outwards and the top plates meet in the middle on metal4
set cw 15.58
set ch [expr {$cw / 2.0}]
load scratch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmpc w $cw l $cw nx 1 ny 1
set cdef [instance list celldef tmpc]
load sictock_core

proc mim {name def x y {orient 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def $orient child 0 0
    identify $name
}

set xl [expr {$cx2 + 1.8 + $ch + 0.93}]
set xr [expr {$xl + 2 * ($ch + 0.93) + 2.0}]
set yb [expr {0.5 + $ch + 0.2}]
set yt [expr {$yb + 2 * ($ch + 0.2) + 2.0}]
mim XC1A $cdef $xl $yt h
mim XC1B $cdef $xr $yt
mim XC1C $cdef $xl $yb h
mim XC1D $cdef $xr $yb
pr metal3 [expr {$xl - $ch - 0.93}] [expr {$yb - $ch - 0.2}] [expr {$xr + $ch + 0.93}] [expr {$yt + $ch + 0.2}]
pr metal4 [expr {$xl + $ch - 1.0}] [expr {$yt - 1.0}] [expr {$xr - $ch + 1.0}] [expr {$yt + 1.0}]
pr metal4 [expr {$xl + $ch - 1.0}] [expr {$yb - 1.0}] [expr {$xr - $ch + 1.0}] [expr {$yb + 1.0}]
pr metal4 [expr {$xl + 2.0}] [expr {$yb}] [expr {$xl + 4.0}] [expr {$yt}]
pr metal4 [expr {$xr - 4.0}] [expr {$yb}] [expr {$xr - 2.0}] [expr {$yt}]
set xvc [expr {($xl + $xr) / 2.0}]
vwire metal4 $xvc [ty vc] $yt 0.6
via3 $xvc [ty vc]

# bottom plates to the comparator's guard ring
set xring [expr {$cx2 - 0.25}]
set y [expr {$cy1 + 1.5}]
via1 $xring $y
vwire metal2 $xring $y [expr {$y + 0.7}]
via2 $xring [expr {$y + 0.7}]
hwire metal3 [expr {$y + 0.7}] $xring [expr {$xl - $ch}] 0.6

# KICK CAPACITORS
# C2 (g) above C3 (vg13), both on PDB with their bottom-plate strips in line, and C30
# (kick_b) beside the timing capacitor, whose bottom plate it shares
load scratch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp2 w 16 l 16 nx 1 ny 1
set c2def [instance list celldef tmp2]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp3 w 11 l 11 nx 1 ny 1
set c3def [instance list celldef tmp3]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp30 w 14 l 14 nx 1 ny 1
set c30def [instance list celldef tmp30]
load sictock_core

set xk1 [expr {$xr + $ch + 0.93 + 1.3}]
set xk2 [expr {$xk1 + 1.2}]
set xc2 [expr {$xk2 + 1.5 + 8.93}]
set yc2 [expr {[ty vc] - 0.6 - 8.2}]
set xc3 [expr {$xc2 + 2.5}]
set yc3 [expr {$yc2 - 8.2 - 2.0 - 5.7}]
set xc30 [expr {$xc2 + 1.0}]
set yc30 [expr {$yc3 - 5.7 - 2.0 - 7.2}]
mim XC2 $c2def $xc2 $yc2
mim XC3 $c3def $xc3 $yc3
mim XC30 $c30def $xc30 $yc30
set xpdb [expr {$xc2 + 8.67}]
pr metal4 [expr {$xpdb - 0.24}] [expr {$yc3}] [expr {$xpdb + 0.24}] [expr {$yc2}]
vwire metal4 $xpdb [ty PDB] $yc2 0.48
via3 $xpdb [ty PDB]
vwire metal4 [expr {$xc2 - 1.0}] [ty g] $yc2 0.6
via3 [expr {$xc2 - 1.0}] [ty g]
vwire metal4 $xk2 [ty vg13] $yc3 0.6
hwire metal4 $yc3 $xk2 $xc3 0.6
via3 $xk2 [ty vg13]
vwire metal4 $xk1 [ty kick_b] $yc30 0.6
hwire metal4 $yc30 $xk1 $xc30 0.6
via3 $xk1 [ty kick_b]
pr metal3 [expr {$xr + $ch}] [expr {$yc30 - 2.0}] [expr {$xc30 - 7.0}] [expr {$yc30 + 2.0}]

# TRACKS AND PORTS
foreach net $tracks {
    if {$net == ""} continue
    set xs_net {}
    foreach {name x} $stubs {
        if {$name == $net} {lappend xs_net $x}
    }
    set lo [tcl::mathfunc::min {*}$xs_net]
    set hi [tcl::mathfunc::max {*}$xs_net]
    switch $net {
        vc {set hi $xvc}
        g {set hi [expr {$xc2 - 1.0}]}
        vg13 {set hi $xk2}
        kick_b {set hi $xk1}
        PDB {set hi $xpdb}
    }
    # a port with one pin still gets a short track, for the metal3 minimum area
    if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
    track $net $lo $hi
    set trackstart($net) $lo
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
set i 3
foreach net {PD PDB vbp rst trip_b kick run} {
    pinlabel $net metal3 [expr {$trackstart($net) + 0.3}] [ty $net] $i
    incr i
}
foreach net {vc g vg13} {
    pinlabel $net metal3 [expr {$trackstart($net) + 0.3}] [ty $net]
}
pinlabel vcomp metal2 $xvcomp [expr {$ypu - 3.0}]
pinlabel vref metal2 $xv [expr {$yc - 3.5}]

# OUTPUT
select top cell
puts "sictock_core: [box width] x [box height]"
gds write sictock_core.gds
quit -noprompt
