# SIZES
# Finger width, length and fingers of each device; the schematic's W is the finger width times
# the fingers. XMT, XMSE and the inverters are one finger each.
set size(MT)  {4 1 4}               ;# XMT1 to XMT4
set size(MA)  {2 0.25 4}
set size(MB)  {2 0.25 1}
set size(RA)  {0.35 0.8}            ;# width, length
set size(RB)  {0.35 4}
set size(MP)  {3 0.5}               ;# XMP1, XMP2
set size(MN1) {0.65 0.3 1}
set size(MN2) {0.65 0.3 13}
set size(MBL) {0.42 6.6}            ;# also XMS and XMCS
set size(MD)  {6 0.3 2}
set size(MSC) {6 0.3 1}
set size(MSE) {1.5 0.3}
set size(MES) {2 1}                 ;# also XMCB
set size(MUR) {1.1 0.15}
set size(MC)  {6 0.3 7}
set size(MX)  {6 0.3 1}
set size(MCE) {1 0.15}
set size(MN3) {2 0.5 7}
set size(MN4) {2 0.5 1}
set size(MN5) {1.15 0.5 3}
set size(MSS) {2 0.15}
set size(MTL) {0.42 0.15}
# inverters: PMOS and NMOS finger widths, L 0.15
set size(EI1) {0.42 0.42}
set size(EI2) {0.42 0.42}
set size(EI3) {0.84 0.42}
set size(I1)  {0.42 0.42}
set size(I2)  {1 0.5}
# SAT mirror order (3, 4 and 5 for XMN3, XMN4 and XMN5): XMN4 in the middle, XMN5 about it
set satorder {3 5 3 3 3 4 5 3 5 3 3}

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
proc vwire {layer x y1 y2 {w 0.23}} {rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}

# Local interconnect from (x1, y1) to (x2, y2), straight, with square ends
proc lseg {x1 y1 x2 y2} {
    rect li [expr {min($x1,$x2)-0.085}] [expr {min($y1,$y2)-0.085}] [expr {max($x1,$x2)+0.085}] [expr {max($y1,$y2)+0.085}]
}

proc mcon {x y} {around $x $y 0.085 0.085; sky130::mcon_draw horz}
proc via1 {x y} {around $x $y 0.13 0.13; sky130::via1_draw}
proc via2 {x y} {around $x $y 0.14 0.14; sky130::via2_draw}
proc via3 {x y} {around $x $y 0.16 0.16; sky130::via3_draw}

# A kit MOSFET with its diffusion centred at (x, y), without its guard ring; w is one finger's
# width. The generator draws at the origin and centres the whole device, gate contacts included,
# so each device goes into a cell of its own that is placed here by its diffusion; the drawing
# is flattened into the cell at the end.
proc fet {model x y w l nf args} {
    global ndev
    incr ndev
    load device$ndev -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf guard 0] $args]
    sky130::sky130_fd_pr__${model}_draw $p
    box values -40um -40um 40um 40um
    select area [expr {[string index $model 0] == "n" ? "ndiff" : "pdiff"}]
    set dy [expr {([lindex [select bbox] 1] + [lindex [select bbox] 3]) / 400.0}]
    select clear
    load drawing
    at $x [expr {$y - $dy}]
    getcell device$ndev child 0 0
}

# Gate pitch of the generator (fingers under 0.185 um are spread, then rounded to the grid)
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

# ISLANDS
# One generator device: nets lists its source and drain contacts from the left, so it has one
# finger fewer than nets. Gate contacts on top unless side is bot; they carry local interconnect
# only, joined by a bar. Contact stripes carry first metal over the diffusion.
proc island {name model x y w l nets {side top} args} {
    global isl
    set nf [expr {[llength $nets] - 1}]
    set c [dict get {top {topc 1 botc 0} bot {topc 0 botc 1} none {topc 0 botc 0}} $side]
    fet $model $x $y $w $l $nf {*}$c viagate 0 min_allc 0 {*}$args
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set g [expr {[string index $model 0] == "n" ? 0.275 : 0.32}]
    set pad [expr {$side == "top" ? $y + $w/2.0 + $g : $y - $w/2.0 - $g}]
    set isl($name) [dict create x $x y $y w $w l $l nf $nf nets $nets pad $pad]
    if {$nf > 1} {
        rect li [expr {[gx $name 0] - max($l/2.0, 0.085)}] [expr {$pad - 0.085}] [expr {[gx $name [expr {$nf-1}]] + max($l/2.0, 0.085)}] [expr {$pad + 0.085}]
    }
}
proc iget {name key} {global isl; return [dict get $isl($name) $key]}
# contact k and gate j
proc cx {name k} {
    if {$k == "end"} {set k [iget $name nf]}
    set nf [iget $name nf]
    return [expr {[iget $name x] + ($k - $nf / 2.0) * [pitch [iget $name l] $nf]}]
}
proc gx {name j} {
    if {$j == "end"} {set j [expr {[iget $name nf] - 1}]}
    set nf [iget $name nf]
    return [expr {[iget $name x] + ($j - ($nf - 1) / 2.0) * [pitch [iget $name l] $nf]}]
}
proc top {name} {return [expr {[iget $name y] + [iget $name w] / 2.0}]}
proc bot {name} {return [expr {[iget $name y] - [iget $name w] / 2.0}]}
# x of the contacts on net
proc on {name net} {
    set xs {}
    set k 0
    foreach n [iget $name nets] {
        if {$n == $net} {lappend xs [cx $name $k]}
        incr k
    }
    return $xs
}
# first metal from the contacts on net to y, and vias onto a second-metal track at y
proc stripes {name net y} {
    foreach x [on $name $net] {
        vwire m1 $x [expr {min($y, [bot $name])}] [expr {max($y, [top $name])}]
    }
}
proc vias {name net y} {
    set xs [on $name $net]
    foreach x $xs {via1 $x $y}
    return $xs
}
# a second-metal track through the listed x
proc track {y xs {w 0.2}} {
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $w
}
# gate bar to first metal at x, then up (or down) to a via at y
proc gpin {name x {y ""}} {
    set pad [iget $name pad]
    mcon $x $pad
    if {$y != ""} {
        vwire m1 $x $pad $y
        via1 $x $y
    }
}

# Diode: contact k joined to the gate bar over its neighbouring gate
proc diode {name k} {
    set x [cx $name $k]
    set g [gx $name [expr {$k < [iget $name nf] ? $k : $k - 1}]]
    rect li [expr {min($x - 0.085, $g)}] [expr {[top $name] - 0.1}] [expr {max($x + 0.085, $g)}] [expr {[iget $name pad] + 0.085}]
}

# Shorted dummy: one finger with its contacts and gate under one piece of local interconnect
proc dummy {model x y w l {side top}} {
    global ndum
    incr ndum
    island dum$ndum $model $x $y $w $l {d d} $side viasrc 0 viadrn 0
    set pad [iget dum$ndum pad]
    rect li [expr {[cx dum$ndum 0] - 0.085}] [expr {min([bot dum$ndum] - 0.02, $pad - 0.085)}] \
        [expr {[cx dum$ndum 1] + 0.085}] [expr {max([top dum$ndum] + 0.02, $pad + 0.085)}]
    return dum$ndum
}

# Substrate tap strip (VSS) and n-well tap strip, each with a first-metal rail
proc rail {x1 x2 y} {
    rect mcon $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect m1 [expr {$x1-0.06}] [expr {$y-0.15}] [expr {$x2+0.06}] [expr {$y+0.15}]
}
proc ptap {x1 x2 y} {
    box values [u $x1] [u [expr {$y-0.085}]] [u $x2] [u [expr {$y+0.085}]]
    sky130::subconn_draw
    rail $x1 $x2 $y
}
proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect li [expr {$x1-0.08}] [expr {$y-0.085}] [expr {$x2+0.08}] [expr {$y+0.085}]
    rect nsd [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
    rail $x1 $x2 $y
}

# n-well tap strip standing upright, with its first-metal rail
proc vtap {x y1 y2} {
    rect nsc [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    rect li [expr {$x-0.085}] [expr {$y1-0.08}] [expr {$x+0.085}] [expr {$y2+0.08}]
    rect nsd [expr {$x-0.085}] [expr {$y1-0.12}] [expr {$x+0.085}] [expr {$y2+0.12}]
    rect mcon [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    rect m1 [expr {$x-0.15}] [expr {$y1-0.06}] [expr {$x+0.15}] [expr {$y2+0.06}]
}

# A kit high-resistance poly resistor standing upright, placed by the middle of its top contact;
# returns the centre of its body. Its end contacts are end um long.
set end 2.16
proc resistor {x ytop w l} {
    global ndev end
    incr ndev
    load device$ndev -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $w l $l guard 0]]
    load drawing
    set yc [expr {$ytop - ($l - 0.16)/2.0 - $end/2.0}]
    at $x $yc
    getcell device$ndev child 0 0
    return $yc
}

proc pin {name layer x y index} {
    around $x $y 0.07 0.07
    label $name c $layer
    port make $index
}

set ndev 0
set ndum 0
load drawing -force

# TRANSCONDUCTOR
# Tail under the pair, resistors at its right, all in a substrate ring whose bottom side is VSS.
lassign $size(MT) wt lt nt
lassign $size(MA) wa la na
lassign $size(MB) wb lb nb
set yring 0.0
set yt [expr {0.6 + $wt/2.0}]
set yp [expr {$yt + $wt/2.0 + 2.4}]
set xc 3.6                                        ;# axis of the tail and the pair

# Tail units side by side
set nets {VSS}
for {set i 0} {$i < $nt} {incr i} {lappend nets [expr {$i % 2 ? "VSS" : "tail"}]}
island T nfet_01v8 $xc $yt $wt $lt $nets
stripes T VSS $yring
foreach x [on T VSS] {mcon $x $yring}

# Pair row A A B A A, dummies at the ends, each group an island of its own. Tracks over the row:
# source_in, VIN, and B's two contacts low.
set gap 0.6                                       ;# contact to contact across a break
set half [expr {$na / 2}]
set nA {source_in}
for {set i 0} {$i < $half} {incr i} {lappend nA [expr {$i % 2 ? "source_in" : "VIN"}]}
set nB {fold}
for {set i 0} {$i < $nb} {incr i} {lappend nB [expr {$i % 2 ? "fold" : "source_bal"}]}
set pp [pitch $la 2]
set wA [expr {$half * $pp}]
set wB [expr {$nb * [pitch $lb $nb]}]
set xB $xc
set xAL [expr {$xB - $wB/2.0 - $gap - $wA/2.0}]
set xAR [expr {$xB + $wB/2.0 + $gap + $wA/2.0}]
island AL nfet_01v8_lvt $xAL $yp $wa $la $nA
island B  nfet_01v8_lvt $xB  $yp $wb $lb $nB bot
island AR nfet_01v8_lvt $xAR $yp $wa $la $nA
set dl [dummy nfet_01v8_lvt [expr {$xAL - $wA/2.0 - $gap - $pp/2.0}] $yp $wa $la]
set dr [dummy nfet_01v8_lvt [expr {$xAR + $wA/2.0 + $gap + $pp/2.0}] $yp $wa $la]
rect li [expr {$xAL - $wA/2.0 - 0.1}] [expr {[iget AL pad] - 0.085}] [expr {$xAR + $wA/2.0 + 0.1}] [expr {[iget AL pad] + 0.085}]
set ysi [expr {$yp + 0.55}]
set yvi $yp
set ylo [expr {$yp - 0.55}]
set xsi [concat [vias AL source_in $ysi] [vias AR source_in $ysi]]
set xvi [concat [vias AL VIN $yvi] [vias AR VIN $yvi]]
track $yvi $xvi
set xfold [lindex [vias B fold $ylo] 0]
set xsb [lindex [vias B source_bal $ylo] 0]

# Degeneration, top contacts on the source tracks, bottom ones on the tail
lassign $size(RA) wra lra
lassign $size(RB) wrb lrb
set xra [expr {[cx $dr 1] + 0.145 + 0.48 + 0.5}]
set xrb [expr {$xra + 1.2}]
set yra [resistor $xra $ysi $wra $lra]
set yrb [expr {0.6 + $end + ($lrb - 0.16)/2.0}]
resistor $xrb [expr {$yrb + ($lrb - 0.16)/2.0 + $end/2.0}] $wrb $lrb
# XRB's top contact starts above the low track, so its first metal runs down over the body
vwire m1 $xrb $ylo [expr {$yrb + ($lrb - 0.16)/2.0 + 0.2}] 0.25
set ytra [expr {$yra - ($lra - 0.16)/2.0 - $end + 0.25}]
set ytrb [expr {$yrb - ($lrb - 0.16)/2.0 - $end/2.0}]
lappend xsi $xra
track $ysi $xsi
via1 $xra $ysi
track $ylo [list $xsb $xrb]
via1 $xrb $ylo
foreach y [list $ytra $ytrb] xr [list $xra $xrb] {
    set xs [vias T tail $y]
    via1 $xr $y
    track $y [concat $xs $xr]
}

# Substrate ring, dummies tied to it; a strip carries it on to the right
set xringr [expr {$xrb + 0.175 + 0.085 + 0.6}]
set yringt [expr {[iget AL pad] + 1.1}]
box values [u 0] [u $yring] [u $xringr] [u $yringt]
sky130::subconn_guard_draw
rect li 0 [expr {$yp - 0.5}] [cx $dl 0] [expr {$yp + 0.5}]
lseg [gx $dr 0] [iget $dr pad] [gx $dr 0] $yringt
hwire li $yringt $xringr [expr {$xringr + 0.6}] 0.17

# IN from the gate bar, OBAL from B's bottom contact
set yin [expr {[iget AL pad] + 0.6}]
gpin AL [gx AL 0] $yin
hwire m2 $yin -0.8 [gx AL 0]
gpin B [gx B 0]
hwire m1 [iget B pad] -0.8 [gx B 0] 0.23

# VBN track from the tail's gate bar
set yvbn [iget T pad]
set xvbn [gx T [expr {$nt - 1}]]
gpin T $xvbn
via1 $xvbn $yvbn

# NMOS MIRROR
# XMN1 is the inner finger of the left island, in the middle of the row. The break after its
# drain keeps that contact its own, since both neighbours of a shared drain would be XMN1.
lassign $size(MN1) wm lm n1
lassign $size(MN2) wm lm n2
set pm [pitch $lm 2]
set ym [expr {$yringt + 1.025 + $wm/2.0}]
set yvg [expr {$yringt + 0.5}]
set nl [expr {2 * ($n2 / 4)}]
set nL {VSS}
for {set i 0} {$i < $nl} {incr i} {lappend nL [expr {$i % 2 ? "VSS" : "VG"}]}
for {set i 0} {$i < $n1} {incr i} {lappend nL [expr {$i % 2 ? "VSS" : "mirror"}]}
set nR {VG}
for {set i 0} {$i < $n2 - $nl} {incr i} {lappend nR [expr {$i % 2 ? "VG" : "VSS"}]}
set x0 [expr {[cx $dl 0] + $pm + $gap}]
set xL [expr {$x0 + ([llength $nL] - 1) * $pm/2.0}]
set xR [expr {$x0 + ([llength $nL] - 1) * $pm + $gap + ([llength $nR] - 1) * $pm/2.0}]
island NL nfet_01v8 $xL $ym $wm $lm $nL
island NR nfet_01v8 $xR $ym $wm $lm $nR
set dml [dummy nfet_01v8 [expr {$x0 - $gap - $pm/2.0}] $ym $wm $lm]
set dmr [dummy nfet_01v8 [expr {[cx NR end] + $gap + $pm/2.0}] $ym $wm $lm]
set ypm [iget NL pad]
rect li [expr {[gx NL 0] - 0.15}] [expr {$ypm - 0.085}] [expr {[gx NR end] + 0.15}] [expr {$ypm + 0.085}]
set k 0
foreach n $nL {
    if {$n == "mirror"} {diode NL $k}
    incr k
}
foreach name {NL NR} {
    stripes $name VSS $yringt
    foreach x [on $name VSS] {mcon $x $yringt}
    stripes $name VG $yvg
}
set xvg [concat [vias NL VG $yvg] [vias NR VG $yvg]]
track $yvg $xvg 0.38
foreach d [list $dml $dmr] {lseg [gx $d 0] [bot $d] [gx $d 0] $yringt}

# FOLD AND SHUNT ROW
# Bottoms aligned in one VIN well. The fold sits over B's drain; XMP2's drain falls to the
# mirror's gate bar.
set ypb [expr {$ym + $wm/2.0 + 1.35}]               ;# bottom of the PMOS rows
lassign $size(MP) wf lf
set pf [pitch $lf 2]
island F pfet_01v8 [expr {$xfold + $pf}] [expr {$ypb + $wf/2.0}] $wf $lf {fold VIN mirror}
diode F 0
set xmir [cx F 2]
vwire m1 $xmir $ypm $ypb
mcon $xmir $ypm
# fold from B on third metal
vwire m3 $xfold $ylo [expr {$ypb + 0.5}] 0.3
foreach y [list $ylo [expr {$ypb + 0.5}]] {via2 $xfold $y}
via1 $xfold [expr {$ypb + 0.5}]

lassign $size(MD) ws ls nd
lassign $size(MSC) ws ls nsc
lassign $size(MSE) wse lse
set ps [pitch $ls 2]
# XMD's fingers from a VIN contact; the copy finger on whichever end is VIN
set nS {VIN}
for {set i 0} {$i < $nd} {incr i} {lappend nS [expr {$i % 2 ? "VIN" : "VG"}]}
if {$nsc != 1} {error "the shunt row is drawn for one copy finger"}
set nS [expr {$nd % 2 ? [concat copy $nS] : [concat $nS copy]}]
set ysr [expr {$ypb + $ws/2.0}]
set x0 [expr {[cx F end] + $gap + $ps + $gap}]
island S pfet_01v8 [expr {$x0 + ([llength $nS] - 1) * $ps/2.0}] $ysr $ws $ls $nS
set dsl [dummy pfet_01v8 [expr {$x0 - $gap - $ps/2.0}] $ysr $ws $ls]
island SE pfet_01v8 [expr {[cx S end] + $gap + $ps/2.0}] [expr {[top S] - $wse/2.0}] $wse $lse {enable VIN}
set dsr [dummy pfet_01v8 [expr {[cx SE end] + $gap + $ps/2.0}] $ysr $ws $ls]
set yps [iget S pad]
rect li [expr {[gx S 0] - 0.15}] [expr {$yps - 0.085}] [expr {[gx SE 0] + 0.15}] [expr {$yps + 0.085}]
set k 0
foreach n $nS {
    if {$n == "VG"} {diode S $k}
    incr k
}

# VIN RAIL AND WELL
set yvin [expr {$yps + 0.7}]
set xcell [expr {max([cx $dsr 1], [cx $dmr 1]) + 0.145}]    ;# right edge of the left block's diffusion
rect nwell -0.3 [expr {$ypb - 0.45}] [expr {$xcell + 0.3}] [expr {$yvin + 0.4}]
stripes F VIN $yvin
foreach name {S SE} {stripes $name VIN $yvin}
foreach d [list $dsl $dsr] {lseg [gx $d 0] [iget $d pad] [gx $d 0] $yvin}
# pair drains to the rail
set xvr [lindex $xvi 0]
via2 $xvr $yvi
vwire m3 $xvr $yvi $yvin 0.3
via2 $xvr $yvin
via1 $xvr $yvin

# VG from the mirror's track to the diode and the top edge
set xvgr [lindex [on S VG] 0]
set yvgd [expr {$ypb + 2.2}]
hwire m2 $yvg [lindex $xvg end] $xvgr 0.38
via2 $xvgr $yvg
vwire m3 $xvgr $yvg $yps 0.4
via2 $xvgr $yvgd
via1 $xvgr $yvgd

# VBN SINKS
# The long devices stacked, each 0.7 left of the one above so that the drains at the left ends
# (XMS, XMBL) rise clear of it. XMCS's drain is at its right end and falls to its track.
lassign $size(MBL) wl ll
set xlong [expr {$xringr + 0.6 + 1.4 + [pitch $ll 1]/2.0 + 0.145}]
set ylong [expr {[top T] - $wl/2.0}]
island MS  nfet_01v8 $xlong $ylong $wl $ll {VG VSS}
island MBL nfet_01v8 [expr {$xlong - 0.7}] [expr {$ylong - 1.4}] $wl $ll {mirror VSS}
island MCS nfet_01v8 [expr {$xlong - 1.4}] [expr {$ylong - 2.8}] $wl $ll {VSS cascode}
foreach name {MS MBL MCS} {
    stripes $name VSS $yring
    gpin $name [expr {$xlong - 0.7}]
}
vwire m1 [expr {$xlong - 0.7}] [iget MCS pad] [iget MS pad]
via1 [expr {$xlong - 0.7}] $yvbn
set xvgl [cx MS 0]
set xmirl [cx MBL 0]
via1 $xvgl $ylong
via2 $xvgl $ylong
stripes MBL mirror [expr {$ylong - 0.45}]
via1 $xmirl [expr {$ylong - 0.45}]
via2 $xmirl [expr {$ylong - 0.45}]
vwire m3 $xvgl $ylong $yvg 0.3
via2 $xvgl $yvg
hwire m2 $yvg [lindex $xvg end] $xvgl 0.38
set ymirt [expr {$ypb - 0.5}]
vwire m3 $xmirl [expr {$ylong - 0.45}] $ymirt 0.3
via2 $xmirl $ymirt
hwire m2 $ymirt $xmir $xmirl 0.26
via1 $xmir $ymirt
set ycas0 0.8
set xcas0 [cx MCS 1]
stripes MCS cascode $ycas0
via1 $xcas0 $ycas0

# XMES and XMCB; the source rises to the SAT mirror's source track
lassign $size(MES) wes les
set pes [pitch $les 2]
island ES nfet_01v8 [expr {[cx MS 1] + 0.145 + 0.4 + 0.145 + $pes}] [expr {[top T] - $wes/2.0}] $wes $les {enable VSS cascode_sink}
stripes ES VSS $yring
foreach j {0 1} {
    gpin ES [gx ES $j]
    via1 [gx ES $j] $yvbn
}
track $yvbn [list [gx T end] [gx ES 1]]

# SAT MIRROR
# One finger an island at an even pitch, since XMN5's fingers are narrower; dummies at the ends.
# Tracks: trip on top, sources in the middle, cascode low.
lassign $size(MN3) wn3 ln3 n3
lassign $size(MN4) wn4 ln4 n4
lassign $size(MN5) wn5 ln5 n5
foreach k {3 4 5} {
    set count [llength [lsearch -all $satorder $k]]
    if {$count != [set n$k]} {error "satorder has $count fingers of XMN$k, the table $n$k"}
}
set psat [expr {[pitch $ln3 1] + $gap}]
set ysat [expr {$yp + 0.5}]
set ych1 [expr {$yvbn + 0.55}]                    ;# channel tracks under the row
set ych2 [expr {$ych1 + 0.55}]
# one source over XMES's source
set xs0 [expr {[cx ES 1] - [pitch $ln3 1] / 2.0 - 5 * $psat}]
set i 0
set xsatd {}
foreach k [concat d $satorder d] {
    set x [expr {$xs0 + $i * $psat}]
    if {$k == "d"} {
        set d [dummy nfet_01v8 $x $ysat $wn3 $ln3]
        lappend xsatd [cx $d 0]
    } else {
        set net [dict get {3 replica_sink 4 cascode 5 trip} $k]
        set w [expr {$k == 5 ? $wn5 : $wn3}]
        island Q$i nfet_01v8 $x [expr {$ysat + $wn3/2.0 - $w/2.0}] $w $ln3 [list $net VSS]
        if {$k == 3} {diode Q$i 0}
        if {$k == 4} {via1 [cx Q$i 0] [expr {$ysat - 0.6}]; lappend xcas [cx Q$i 0]}
        if {$k == 5} {via1 [cx Q$i 0] [expr {$ysat + 0.6}]; lappend xtrip [cx Q$i 0]}
        via1 [cx Q$i 1] $ysat
    }
    incr i
}
set ypsat [expr {$ysat + $wn3/2.0 + 0.275}]
rect li [expr {$xs0 + $psat - 0.4}] [expr {$ypsat - 0.085}] [expr {$xs0 + ($i - 2) * $psat + 0.4}] [expr {$ypsat + 0.085}]
foreach x $xsatd {
    mcon $x $ysat
    via1 $x $ysat
}
track $ysat $xsatd 0.38
track [expr {$ysat + 0.6}] $xtrip
track [expr {$ysat - 0.6}] $xcas
vwire m1 [cx ES 1] [top ES] $ysat

# SAT LOGIC
# Columns of an NMOS under a PMOS on one gate, input contact on the left between them, output
# on the right. From the left: the enable inverters, XMUR, XMSS over XMTL, the SAT driver, XMCE.
set ylvss $yringt
set ylnb [expr {$ylvss + 0.55}]
set ylpad [expr {$ylnb + [lindex $size(MCE) 0] + 0.3}]
set ylpb [expr {$ylpad + 0.4}]
proc column {name x wp wn pnets nnets} {
    global ylnb ylpad ylpb ylvss yvin
    if {$wn > 0} {
        island ${name}n nfet_01v8 $x [expr {$ylnb + $wn/2.0}] $wn 0.15 $nnets none
        if {[lindex $nnets 0] == "VSS"} {stripes ${name}n VSS $ylvss}
    }
    if {$wp > 0} {
        island ${name}p pfet_01v8 $x [expr {$ylpb + $wp/2.0}] $wp 0.15 $pnets none
        if {[lindex $pnets 0] == "VIN"} {stripes ${name}p VIN $yvin}
    }
    rect poly [expr {$x-0.075}] [expr {$wn > 0 ? $ylnb + $wn : $ylpad}] [expr {$x+0.075}] [expr {$wp > 0 ? $ylpb : $ylpad}]
    rect poly [expr {$x-0.3}] [expr {$ylpad-0.165}] $x [expr {$ylpad+0.165}]
    at [expr {$x-0.3}] $ylpad
    sky130::draw_contact 0 0 0.08 0.08 0.17 poly pc li horz
    if {$wn > 0 && $wp > 0} {lseg [expr {$x+0.22}] [expr {$ylnb + $wn - 0.1}] [expr {$x+0.22}] [expr {$ylpb + 0.1}]}
}
lassign $size(MSS) wss lss
lassign $size(MUR) wur lur
set xl0 [expr {max($xmirl + 1.9, $xcell + 1.0)}]
set names {EI1 EI2 EI3 UR SS I1 I2 CE}
foreach name $names {
    set i [lsearch $names $name]
    set xcol($name) [expr {$xl0 + $i * 1.0 + ($name == "CE" ? 0.4 : 0)}]
}
column EI1 $xcol(EI1) {*}$size(EI1) {VIN enable_1b} {VSS enable_1b}
column EI2 $xcol(EI2) {*}$size(EI2) {VIN enable_2} {VSS enable_2}
column EI3 $xcol(EI3) {*}$size(EI3) {VIN enable_b} {VSS enable_b}
column UR  $xcol(UR)  $wur 0 {VIN replica} {}
column SS  $xcol(SS)  $wss [lindex $size(MTL) 0] {copy trip} {VSS trip}
column I1  $xcol(I1)  {*}$size(I1) {VIN sat_b} {VSS sat_b}
column I2  $xcol(I2)  {*}$size(I2) {VIN SAT} {VSS SAT}
column CE  $xcol(CE)  0 [lindex $size(MCE) 0] {} {cascode_sink cascode}
# chained inputs
foreach {a b} {EI1 EI2 EI2 EI3 EI3 UR UR SS SS I1 I1 I2} {
    set xa [expr {$a == "UR" ? $xcol(UR) - 0.3 : $xcol($a) + 0.22}]
    lseg $xa $ylpad [expr {$xcol($b) - 0.3}] $ylpad
}
set xvw [expr {$xcol(CE) + 0.75}]                 ;# right edge of the VIN well
ntap 0.2 [expr {$xvw - 0.5}] $yvin
ptap [expr {$xringr + 0.55}] [expr {$xvw - 0.3}] $ylvss
rect nwell [expr {$xcell + 0.3}] [expr {$ylpb - 0.25}] $xvw [expr {$yvin + 0.4}]

# enable
set xen [expr {$xcol(EI1) - 0.3}]
set yen [expr {$ypb + 1.1}]
stripes SE enable $yen
via1 [cx SE 0] $yen
hwire m2 $yen [cx SE 0] $xen 0.26
stripes ES enable $ych1
via1 [cx ES 0] $ych1
hwire m2 $ych1 $xen [cx ES 0] 0.26
vwire m3 $xen $ych1 $yen 0.3
foreach y [list $ych1 $yen] {via2 $xen $y}
mcon $xen $ylpad
via1 $xen $ylpad
via2 $xen $ylpad
# enable_2 to XMCE, over the contact row
mcon [expr {$xcol(EI2) + 0.22}] $ylpad
mcon [expr {$xcol(CE) - 0.3}] $ylpad
hwire m1 $ylpad [expr {$xcol(EI2) + 0.22}] [expr {$xcol(CE) - 0.3}] 0.23
# cascode_sink
set xcs [cx CEn 0]
stripes ES cascode_sink $ych2
via1 [cx ES 2] $ych2
hwire m2 $ych2 $xcs [cx ES 2] 0.26
vwire m3 $xcs $ych2 [expr {$ylnb + 0.2}] 0.3
via2 $xcs $ych2
via1 $xcs [expr {$ylnb + 0.2}]
via2 $xcs [expr {$ylnb + 0.2}]
# trip
set xtr [expr {$xcol(SS) + 0.22}]
set ytr [iget SSn y]
vwire m2 $xtr [expr {$ysat + 0.6}] $ytr 0.26
via1 $xtr $ytr
# copy
set ycopy [expr {$ypb + 0.6}]
vias S copy $ycopy
via1 [cx SSp 0] $ycopy
hwire m2 $ycopy [lindex [on S copy] 0] [cx SSp 0] 0.26
# SAT to the top edge
set xsat [expr {$xcol(I2) + 0.22}]
set ytop [expr {$yvin + 0.8}]
via1 $xsat [iget I2n y]
via2 $xsat [iget I2n y]
vwire m3 $xsat [iget I2n y] $ytop 0.3

# CASCODE AND DIODE
# Each in a well of its own (replica, VREG), gates on one bar. XMC's drains fall to the SAT
# mirror's gate bar.
lassign $size(MC) wc lc nc
lassign $size(MX) wx lx nx
set pc [pitch $lc 2]
set xwc [expr {$xvw + 1.4}]                       ;# XMC's well
set xtapc [expr {$xwc + 0.4}]
set ycb [expr {$ypsat + 0.85}]                    ;# bottom of XMC and XMX
set nC {replica}
for {set i 0} {$i < $nc} {incr i} {lappend nC [expr {$i % 2 ? "replica" : "replica_sink"}]}
set xc0 [expr {$xtapc + 0.75}]
island C pfet_01v8 [expr {$xc0 + $nc * $pc / 2.0}] [expr {$ycb + $wc/2.0}] $wc $lc $nC
set xwce [expr {[cx C end] + 0.145 + 0.25}]
set nX {cascode}
for {set i 0} {$i < $nx} {incr i} {lappend nX [expr {$i % 2 ? "cascode" : "VREG"}]}
set xwx [expr {$xwce + 1.4}]
island X pfet_01v8 [expr {$xwx + 0.25 + 0.145 + $nx * $pc / 2.0}] [expr {$ycb + $wx/2.0}] $wx $lc $nX
set xtapx [expr {[cx X end] + 0.145 + 0.45}]
set xwxe [expr {$xtapx + 0.4}]
rect nwell $xwc [expr {$ycb - 0.25}] $xwce [expr {[top C] + 0.25}]
rect nwell $xwx [expr {$ycb - 0.25}] $xwxe [expr {[top X] + 0.25}]
vtap $xtapc [expr {$ycb + 0.2}] [expr {[top C] - 0.3}]
vtap $xtapx [expr {$ycb + 0.2}] [expr {[top X] - 0.3}]
set ypc [iget C pad]
diode X 0
set xcr [expr {($xvw + $xwc) / 2.0}]             ;# cascode riser, between the wells
rect li [expr {$xcr - 0.085}] [expr {$ypc - 0.085}] [expr {[gx X end] + 0.1}] [expr {$ypc + 0.085}]
mcon $xcr $ypc
via1 $xcr $ypc
via2 $xcr $ypc
vwire m3 $xcr $ycas0 $ypc 0.3
foreach x [on C replica_sink] {
    vwire m1 $x $ypsat [bot C]
    mcon $x $ypsat
}
set yrep [expr {$ylpb + 0.55}]
set xrep [concat [vias C replica $yrep] $xtapc]
via1 $xtapc $yrep
set xur [cx URp 1]
via1 $xur $yrep
track $yrep [concat $xrep $xur]
vias X VREG $yrep
via1 $xtapx $yrep
track $yrep [list [cx X end] $xtapx]
# cascode from XMCS, XMN4 and XMCE
hwire m2 $ycas0 $xcas0 $xcr 0.26
via2 $xcr $ycas0
track [expr {$ysat - 0.6}] [concat $xcas $xcr]
via2 $xcr [expr {$ysat - 0.6}]
set xce [cx CEn 1]
via1 $xce [expr {$ylnb + 0.8}]
hwire m2 [expr {$ylnb + 0.8}] $xce $xcr 0.26
via2 $xcr [expr {$ylnb + 0.8}]

# EDGES
# VSS along the bottom, VBN, IN and OBAL on the left edge, VIN along the top, VG (wide, to
# PASSA) and SAT through the top edge, VREG on XMX's tap
set xend [expr {$xwxe + 0.3}]
rail 0.4 [expr {$xringr - 0.4}] $yring
hwire li $yring $xringr [expr {$xringr + 0.6}] 0.17
ptap [expr {$xringr + 0.55}] [expr {$xend - 0.4}] $yring
hwire m1 $yring [expr {$xringr - 0.5}] [expr {$xringr + 0.9}] 0.3
hwire m2 $yvbn -0.8 [gx T end]
vwire m3 $xvgr $yps $ytop 1.0

# PORTS
flatten kumrel_buffer
load kumrel_buffer
pin VIN m1 1.0 $yvin 1
pin VSS m1 [expr {$xend - 1.0}] $yring 2
pin IN m2 -0.6 $yin 3
pin OBAL m1 -0.6 [iget B pad] 4
pin VG m3 $xvgr [expr {$ytop - 0.3}] 5
pin VBN m2 -0.6 $yvbn 6
pin SAT m3 $xsat [expr {$ytop - 0.3}] 7
pin VREG m1 $xtapx [iget X y] 8
save build/layout/kumrel_buffer.mag
quit -noprompt
