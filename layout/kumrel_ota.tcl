# DEVICE SIZES
# Finger width and length in um. The schematic's W is the fingers' total.
set unit    {4.0 1.0}       ;# bias and tail unit: XMB1, XMB2, XMT1..6
set half    {2.0 1.0}       ;# XMRS
set pair    {5.0 1.0}       ;# XMINP, XMINN: four fingers each
set finger  {5.0 0.25}      ;# mirror finger: XMPD 5, XMPO 7
set replica {4.0 0.25}      ;# XMPR
# Resistors, res_high_po 0.35 um wide: total length and series segments. An even count puts
# both ends at the top of the column.
set resistors {XRB {21 2} XRL {15.8 1} XRG {100 4} XRR {140 6} XRC {120 6}}
set lagcap  {20.0 5.0}      ;# XMC, one finger

# Rows, left to right. Drain contacts are the even ones, so two fingers on one drain contact
# belong to one device and each row ends on drains.
set bias_row   {T T T B B T T T}            ;# B bias diode XMB1-2, T tail XMT1-6
set pair_rows  {{P N N P} {N P P N}}        ;# P XMINP, N XMINN; bottom row first
set mirror_row {D O O D D O O O O D D O}    ;# D diode XMPD, O output XMPO

# DRAWING PROCEDURES
# Coordinates in um, rounded to the 5 nm grid
proc u {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc at {x y} {box values [u $x] [u $y] [u $x] [u $y]}

proc around {x y hw hh} {box values [u [expr {$x-$hw}]] [u [expr {$y-$hh}]] [u [expr {$x+$hw}]] [u [expr {$y+$hh}]]}

# Vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 {w 0.23}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}

proc mcon {x y {dir vert}} {around $x $y 0.085 0.085; sky130::mcon_draw $dir}
proc via1 {x y} {around $x $y 0.13 0.13; sky130::via1_draw}
proc via2 {x y} {around $x $y 0.14 0.14; sky130::via2_draw}

# Each device is drawn by the kit's generator in a cell of its own, placed by the centre of
# its diffusion and flattened into the cell at the end
proc place {name x y layer} {
    box values -40um -40um 40um 40um
    select area $layer
    set b [select bbox]
    select clear
    load drawing
    at [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
    getcell $name child 0 0
}

proc fet {kind x y w l nf args} {
    global ndev
    set name device[incr ndev]
    load $name -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $w l $l nf $nf guard 0 viagate 0] $args]
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
    place $name $x $y [expr {$kind == "nfet" ? "ndiff" : "pdiff"}]
}

# One 0.35 um res_high_po strip, body centred at (x, y)
proc strip {x y l} {
    global ndev
    set name device[incr ndev]
    load $name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l guard 0]]
    place $name $x $y xhrpoly
}

# A resistor of n strips of length l / n side by side from x0, bodies centred at y, joined
# in first metal at alternate ends so that both terminals lie at the top (ends top) or at
# the bottom (ends bottom) when n is even. Each strip's end pad spans 2.1 um of first metal.
set rpitch 0.83
proc resistor {x0 y l n ends} {
    global rpitch
    set s [expr {double($l) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        strip [expr {$x0 + $i * $rpitch}] $y $s
        if {$i == $n - 1} break
        set side [expr {($i % 2 == 0) == ($ends == "top") ? -1 : 1}]
        set yo [expr {$y + $side * ($s/2 + 2.05)}]
        rect m1 [expr {$x0 + $i * $rpitch - 0.125}] $yo [expr {$x0 + ($i + 1) * $rpitch + 0.125}] [expr {$yo - $side * 0.35}]
    }
}
proc pad {y l n side} {
    set e [expr {$y + $side * (double($l) / $n / 2)}]
    return [lsort -real [list [expr {$e - $side * 0.055}] [expr {$e + $side * 2.05}]]]
}
# A wire at y onto the end pad (y1, y2) of the strip at x: a via, on a first-metal jog if needed
proc land {x y y1 y2} {
    if {$y < $y1 + 0.13 || $y > $y2 - 0.13} {
        vwire m1 $x [expr {min($y - 0.13, $y1)}] [expr {max($y + 0.13, $y2)}] 0.25
    }
    via1 $x $y
}

# Gate pitch of the generator, and the x of contact k (0 .. nf) and gate j of a row centred at x
proc pitch {l} {return [expr {$l + 0.29}]}
proc sd {x l nf k} {return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]}
proc gate {x l nf j} {return [expr {$x + ($j - ($nf - 1) / 2.0) * [pitch $l]}]}

# The device of each drain contact of a row (even contacts), checked for shared drains
proc drains {row} {
    set nf [llength $row]
    set out {}
    for {set k 0} {$k <= $nf} {incr k 2} {
        set near [lsort -unique [lrange $row [expr {max($k-1,0)}] [expr {min($k,$nf-1)}]]]
        if {[llength $near] != 1} {error "fingers [expr {$k}] and [expr {$k+1}] share a drain contact: $row"}
        lappend out $k [lindex $near 0]
    }
    return $out
}

# A row of fingers on one diffusion with a shorted dummy on its own diffusion at each end.
# Each dummy is covered in local interconnect over its contacts and gate contact, and is tied
# to its ring by the caller. Returns the distance from the row's centre to a dummy's centre.
proc row {kind x y w l nf dummy_pad args} {
    fet $kind $x $y $w $l $nf {*}$args
    set offset [expr {[sd $x $l $nf $nf] - $x + 0.145 + 0.28 + $l/2 + 0.29}]
    set yp [expr {$dummy_pad * ($w/2 + 0.275)}]
    foreach side {-1 1} {
        set xd [expr {$x + $side * $offset}]
        fet $kind $xd $y $w $l 1 topc [expr {$dummy_pad > 0}] botc [expr {$dummy_pad < 0}] viasrc 0 viadrn 0
        rect li [expr {$xd - $l/2 - 0.23}] [expr {$y + min($yp - 0.085, -$w/2 - 0.02)}] \
            [expr {$xd + $l/2 + 0.23}] [expr {$y + max($yp + 0.085, $w/2 + 0.02)}]
    }
    return $offset
}

# Local interconnect bar over the gate contacts j1 .. j2 of a row (pads at dy from its centre)
proc gatebar {x y l nf dy j1 j2} {
    rect li [expr {[gate $x $l $nf $j1] - max($l/2, 0.165)}] [expr {$y + $dy - 0.085}] \
        [expr {[gate $x $l $nf $j2] + max($l/2, 0.165)}] [expr {$y + $dy + 0.085}]
}

# Substrate and n-well guard rings, by the centre line of their contacts, and a first-metal
# rail over one side
proc ring {kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    if {$kind == "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::guard_ring_draw nsc nsd
    }
}
proc rail {x1 x2 y} {
    rect mcon $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect m1 [expr {$x1-0.06}] [expr {$y-0.15}] [expr {$x2+0.06}] [expr {$y+0.15}]
}

proc pin {name layer x y index} {
    around $x $y 0.07 0.07
    label $name c $layer
    port make $index
}

set ndev 0
load drawing -force

lassign $unit wu lu
lassign $pair wp lp
lassign $finger wf lf
lassign $replica wr lr
set nb [llength $bias_row]
set np [llength [lindex $pair_rows 0]]
set nm [llength $mirror_row]

# VERTICAL PLAN
set yring 0.0                                 ;# substrate ring, bottom side
set yibias 0.75                               ;# IBIAS track
set yb [expr {1.25 + $wu/2}]                  ;# bias row
set yvbn [expr {$yb + $wu/2 + 0.275}]         ;# its gate contacts
set ytail [expr {$yvbn + 0.7}]                ;# tail track
set y1 [expr {$ytail + 0.8 + $wp/2}]          ;# input pair, first row
set p1 [expr {$y1 + $wp/2 + 0.275}]
set yinn [expr {$p1 + 0.55}]
set yinp [expr {$p1 + 1.15}]
set p2 [expr {$p1 + 1.7}]
set y2 [expr {$p2 + $wp/2 + 0.275}]           ;# second row
set yringtop [expr {$y2 + $wp/2 + 0.275 + 0.6}]
set ywell [expr {$yringtop + 0.5}]            ;# bottom of the n-well
set ynring [expr {$ywell + 0.4}]              ;# n-well ring, bottom side
set ym [expr {$ynring + 0.55 + 0.25 + 0.275 + $wf/2}]   ;# mirror row
set ymgb [expr {$ym - $wf/2 - 0.275}]         ;# its gate contact rows
set ymgt [expr {$ym + $wf/2 + 0.275}]
set yvin [expr {$ymgt + 0.75}]                ;# n-well ring, top side: VIN rail
set dtrack 1.0                                ;# drain tracks from a row's centre
set kmg 4                                     ;# mirror drain contact under which MG lands
set xmg [sd 0 $lf $nm $kmg]                   ;# MG and OUT risers, third metal
set xout 1.6                                  ;# clear of MG's riser

# BIAS ROW
# Bias diodes in the middle, tail units round them. Gates contacted on top (VBN), sources
# down to the ring, tail drains up to the tail track, the diodes' drain down to IBIAS.
set xbd [row nfet 0 $yb $wu $lu $nb -1 topc 1 botc 0]
foreach side {-1 1} {rect li [expr {$side*$xbd - 0.085}] $yring [expr {$side*$xbd + 0.085}] [expr {$yb - $wu/2}]}
# XMRS past the right dummy, on the same gate bar
set xhalf [expr {$xbd + $lu + 0.29 + 0.28 + 0.29}]
fet nfet $xhalf $yb [lindex $half 0] $lu 1 topc 1 botc 0
rect li [gate 0 $lu $nb 0] [expr {$yvbn - 0.085}] $xhalf [expr {$yvbn + 0.085}]
vwire li $xhalf [expr {$yb + [lindex $half 0]/2 + 0.275}] $yvbn 0.17
set xring [expr {$xhalf + $lu/2 + 0.29 + 0.45}]
set xringl [expr {-$xbd - $lu/2 - 0.29 - 0.45}]
dict for {k dev} [drains $bias_row] {
    set x [sd 0 $lu $nb $k]
    if {$dev == "T"} {
        vwire m1 $x [expr {$yb + $wu/2}] $ytail
        via1 $x $ytail
    } else {
        vwire m1 $x $yibias [expr {$yb - $wu/2}]
        via1 $x $yibias
    }
}
for {set k 1} {$k <= $nb} {incr k 2} {vwire m1 [sd 0 $lu $nb $k] $yring [expr {$yb - $wu/2}]}
hwire m2 $ytail [expr {[sd 0 $lu $nb 0] - 0.13}] [expr {[sd 0 $lu $nb $nb] + 0.13}] 0.36

# INPUT PAIR
# Cross-quad: each side's four fingers in two rows, ABBA over BAAB, drains on the even
# contacts and the tail on the odd ones. The first row's gates are contacted on top, the
# second's below, so both face the INP and INN tracks between the rows. The drain contacts
# carry local interconnect alone, with first metal only under their vias, so that OUT and MG
# do not run beside the tail's stripes for the finger's length.
foreach fingers $pair_rows yc [list $y1 $y2] side {1 -1} {
    set dy [expr {$side * ($wp/2 + 0.275)}]
    set xpd [row nfet 0 $yc $wp $lp $np [expr {-$side}] topc [expr {$side > 0}] botc [expr {$side < 0}] viadrn 0]
    rect li $xringl [expr {$yc - 0.3}] [expr {-$xpd}] [expr {$yc + 0.3}]
    rect li $xpd [expr {$yc - 0.3}] $xring [expr {$yc + 0.3}]
    # drains: OUT (N) and MG (P) tracks
    set tracks [dict create N [expr {$yc + $side * $dtrack}] P [expr {$yc - $side * $dtrack}]]
    set span [dict create N {} P {}]
    dict for {k dev} [drains $fingers] {
        set x [sd 0 $lp $np $k]
        mcon $x [dict get $tracks $dev]
        via1 $x [dict get $tracks $dev]
        dict lappend span $dev $x
    }
    dict for {dev y} $tracks {
        set xr [expr {$dev == "N" ? $xout : $xmg}]
        set xs [concat [dict get $span $dev] $xr]
        hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] 0.36
        via2 $xr $y
    }
    # gates: adjacent fingers of one side share a bar
    for {set j 0} {$j < $np} {incr j} {
        if {$j + 1 < $np && [lindex $fingers $j] == [lindex $fingers $j+1]} {
            gatebar 0 $yc $lp $np $dy $j [expr {$j+1}]
        }
    }
}
# Tail: the odd contacts of both rows in one stripe each, down to the tail track
for {set k 1} {$k <= $np} {incr k 2} {
    set x [sd 0 $lp $np $k]
    vwire m1 $x $ytail [expr {$y2 + $wp/2}]
    via1 $x $ytail
}
# Gate taps. INP: the outer fingers of the first row and the middle pair of the second;
# INN the other way round. Middle taps on the axis, outer taps on either side of the pad.
foreach net {P N} ytrack [list $yinp $yinn] {
    set xs {}
    foreach fingers $pair_rows yp [list $p1 $p2] {
        set j 0
        while {$j < $np} {
            if {[lindex $fingers $j] != $net} {incr j; continue}
            if {$j + 1 < $np && [lindex $fingers $j+1] == $net} {
                set x [expr {([gate 0 $lp $np $j] + [gate 0 $lp $np [expr {$j+1}]]) / 2}]
                incr j
            } else {
                set xg [gate 0 $lp $np $j]
                set x [expr {$xg + ($xg < 0 ? -1 : 1) * ($net == "P" ? -0.2 : 0.25)}]
            }
            mcon $x $yp horz
            vwire m1 $x $yp $ytrack
            via1 $x $ytrack
            lappend xs $x
            incr j
        }
    }
    hwire m2 $ytrack [expr {$xringl - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] 0.36
}

# SUBSTRATE RING ROUND THE NMOS
ring p $xringl $yring $xring $yringtop
rail [expr {$xringl + 0.3}] [expr {$xring - 0.3}] $yring

# MIRROR ROW
# All fingers on one diffusion: drains on the even contacts, VIN on the odd. Below L 0.26 the
# generator alternates the gate contacts top and bottom; both bars are MG. Every contact carries
# local interconnect alone: first metal sits only under the drains' vias and at the top of the
# VIN contacts, so the OUT and balance tracks cross no VIN stripe (6 fF of OUT's 16 fF to VIN).
set xmd [row pfet 0 $ym $wf $lf $nm 1 viasrc 0 viadrn 0]
foreach side {-1 1} {rect li [expr {$side*$xmd - 0.085}] $ymgt [expr {$side*$xmd + 0.085}] $yvin}
gatebar 0 $ym $lf $nm [expr {-$wf/2 - 0.275}] 0 [expr {($nm-1) / 2 * 2}]
gatebar 0 $ym $lf $nm [expr {$wf/2 + 0.275}] 1 [expr {$nm / 2 * 2 - 1}]
set tracks [dict create O [expr {$ym + $dtrack}] D [expr {$ym - $dtrack}]]
set span [dict create O {} D {}]
dict for {k dev} [drains $mirror_row] {
    set x [sd 0 $lf $nm $k]
    mcon $x [dict get $tracks $dev]
    via1 $x [dict get $tracks $dev]
    dict lappend span $dev $x
}
dict for {dev y} $tracks {hwire m2 $y [expr {[lindex [dict get $span $dev] 0] - 0.13}] $xout 0.36}
for {set k 1} {$k <= $nm} {incr k 2} {
    mcon [sd 0 $lf $nm $k] [expr {$ym + $wf/2 - 0.3}]
    vwire m1 [sd 0 $lf $nm $k] [expr {$ym + $wf/2 - 0.45}] $yvin
}
# MG rises in third metal and lands on both gate bars over drain contact kmg, with the bars
# widened there to the neighbouring gate contacts
foreach ybar [list $ymgb $ymgt] s {-1 1} j1 [list [expr {$kmg-2}] [expr {$kmg-1}]] {
    set yv [expr {$ybar + $s * 0.15}]
    rect li [gate 0 $lf $nm $j1] [expr {min($ybar, $yv) - 0.085}] [gate 0 $lf $nm [expr {$j1+2}]] [expr {max($ybar, $yv) + 0.085}]
    mcon $xmg $yv
    via1 $xmg $yv
    via2 $xmg $yv
}
vwire m3 $xmg [expr {$y1 - $dtrack}] [expr {$ymgt + 0.15}] 0.3
vwire m3 $xout [expr {$y1 + $dtrack}] [expr {$ym + $dtrack}] 0.3
via2 $xout [expr {$ym + $dtrack}]

# OBAL REPLICA
# One mirror finger at W 4 past the right dummy. Gate contacted below (replica_gate), drain
# (OBAL) and source (VIN) both up.
set xrep [expr {$xmd + $lf/2 + 0.29 + 0.28 + 0.29 + $lr/2}]
fet pfet $xrep $ym $wr $lr 1 topc 0 botc 1
set yrg [expr {$ym - $wr/2 - 0.275}]          ;# replica_gate wire
set yobal [expr {$ym + $wr/2 + 0.4}]          ;# OBAL wire
set xobal [sd $xrep $lr 1 0]
mcon $xrep $yrg horz
via1 $xrep $yrg
vwire m1 $xobal [expr {$ym + $wr/2}] [expr {$yobal + 0.13}]
via1 $xobal $yobal
vwire m1 [sd $xrep $lr 1 1] [expr {$ym + $wr/2}] $yvin

# N-WELL AND ITS RING
set xnring [expr {$xrep + $lr/2 + 0.29 + 0.45}]
set xnringl [expr {-$xmd - $lf/2 - 0.29 - 0.45}]
rect nwell [expr {$xnringl - 0.4}] $ywell [expr {$xnring + 0.4}] [expr {$yvin + 0.4}]
ring n $xnringl $ynring $xnring $yvin
rail [expr {$xnringl + 0.3}] [expr {$xnring - 0.3}] $yvin

# RESISTOR COLUMN
# Right of the NMOS ring, in a substrate ring of its own. XRB at the bottom next to the bias
# row, XRL from the pair's MG track up to the mirror, XRG, XRR and XRC with both ends at the
# top, and the lag network's gate XMC at the right end, its gate contact by XRC's far end.
set ytop [expr {$yvin + 0.45}]
set order {XRB XRL XRG XRR XRC}
set xres [dict create]
set x [expr {$xring + 1.5}]
foreach name $order {
    dict set xres $name $x
    set x [expr {$x + [lindex [dict get $resistors $name] 1] * $rpitch}]
}
lassign $lagcap wc lc
set xcap [expr {$x - $rpitch + [pitch $lc] / 2 + 1.4}]
set xr2r [expr {$xcap + [pitch $lc] / 2 + 0.6}]
set yres [dict create]
foreach name {XRG XRR XRC} {
    lassign [dict get $resistors $name] l n
    dict set yres $name [expr {$ytop - 2.05 - $l / double($n) / 2}]
}
set ybottom [expr {min([lindex [pad [dict get $yres XRG] {*}[dict get $resistors XRG] -1] 0], [lindex [pad [dict get $yres XRR] {*}[dict get $resistors XRR] -1] 0])}]
lassign [dict get $resistors XRB] l n
dict set yres XRB [expr {$ybottom + 2.05 + $l / double($n) / 2}]
set ymgtrack [expr {$y1 - $dtrack}]
lassign [dict get $resistors XRL] l n
dict set yres XRL [expr {$ymgtrack + $l / double($n) / 2 + 1.0}]
foreach name $order ends {bottom top top top top} {
    resistor [dict get $xres $name] [dict get $yres $name] {*}[dict get $resistors $name] $ends
}
proc terminal {name i side} {
    global resistors xres yres rpitch
    lassign [dict get $resistors $name] l n
    if {$i < 0} {set i [expr {$n - 1}]}
    return [list [expr {[dict get $xres $name] + $i * $rpitch}] {*}[pad [dict get $yres $name] $l $n $side]]
}
set yr2b [expr {$ybottom - 0.9}]
set yr2t [expr {max($ytop, [lindex [terminal XRL 0 1] 2]) + 0.9}]
ring p [expr {$xring + 0.6}] $yr2b $xr2r $yr2t
rail [expr {$xring + 0.9}] [expr {$xr2r - 0.3}] $yr2b
rect li $xring [expr {$yring - 0.085}] [expr {$xring + 0.6}] [expr {$yring + 0.3}]

# LAG NETWORK'S GATE
# Gate contacted on top and reached in first metal from XRC's far end. Source and drain carry
# local interconnect, with first metal from their lower ends down to the ring's rail.
set ycap [expr {$ytop - 2.6 - $wc/2}]
fet nfet $xcap $ycap $wc $lc 1 topc 1 botc 0 viasrc 0 viadrn 0
set ycg [expr {$ycap + $wc/2 + 0.275}]
mcon $xcap $ycg horz
lassign [terminal XRC -1 1] xlag ylo yhi
rect m1 [expr {$xlag - 0.125}] [expr {$ycg - 0.15}] [expr {$xcap + 0.145}] [expr {$ycg + 0.15}]
vwire m1 $xlag $ycg [expr {$ylo + 0.3}] 0.25
foreach k {0 1} {
    mcon [sd $xcap $lc 1 $k] [expr {$ycap - $wc/2 + 0.3}]
    vwire m1 [sd $xcap $lc 1 $k] $yr2b [expr {$ycap - $wc/2 + 0.45}]
}

# WIRES TO THE RESISTORS
# IBIAS and VBN to XRB; MG, balance and OUT to XRL and XRG; OBAL and replica_gate to XRR
set wires [list \
    $yibias 0 {XRB 0 -1} \
    $yvbn $xhalf {XRB -1 -1} \
    $ymgtrack 0 {XRL 0 -1} \
    [expr {$ym - $dtrack}] 0 {XRL 0 1 XRG -1 1} \
    [expr {$ym + $dtrack}] 0 {XRG 0 1 XRC 0 1} \
    $yobal $xobal {XRR 0 1} \
    $yrg $xrep {XRR -1 1}]
foreach {y x0 ends} $wires {
    set x1 $x0
    foreach {name i side} $ends {
        lassign [terminal $name $i $side] x ylo yhi
        land $x $y $ylo $yhi
        set x1 [expr {max($x1, $x)}]
    }
    hwire m2 $y $x0 [expr {$x1 + 0.13}] 0.36
}
# VBN taken from the gate bar over XMRS
mcon $xhalf $yvbn horz
via1 $xhalf $yvbn

# XMRS: drain to replica_gate in third metal, source down to the ring
set xrs [sd $xhalf $lu 1 0]
via1 $xrs $yb
via2 $xrs $yb
vwire m3 $xrs $yb $yrg 0.3
via2 $xrs $yrg
vwire m1 [sd $xhalf $lu 1 1] $yring [expr {$yb - [lindex $half 0]/2}]

# PORTS
flatten kumrel_ota
load kumrel_ota
set xpin [expr {$xringl - 0.7}]
pin VIN m1 0 $yvin 1
pin VSS m1 0 $yring 2
pin INP m2 $xpin $yinp 3
pin INN m2 $xpin $yinn 4
pin OUT m3 $xout $y2 5
pin OBAL m2 [expr {[lindex [terminal XRR 0 1] 0] - 0.3}] $yobal 6
pin IBIAS m2 [expr {[lindex [terminal XRB 0 -1] 0] - 0.3}] $yibias 7
pin VBN m2 [expr {[lindex [terminal XRB 0 -1] 0] - 0.3}] $yvbn 8

save build/layout/kumrel_ota.mag
quit -noprompt
