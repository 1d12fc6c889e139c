# STRONGARM COMPARATOR DRAWING
# The procedures that draw the two StrongARM comparator cells, kumrel_comparator and
# kumrel_comparator_fine, from the kit's device generators. Each cell's script in layout/ sources
# this file, sets the input pair's finger width, length and unit order, the cross-coupled NMOS
# finger width and the cell's half width, and calls strongarm with its cell's name; the rest of
# the plan is common to both. The file's name keeps it out of the layout/kumrel_*.tcl cells that
# the Makefile builds.

# DRAWING PROCEDURES
# Coordinates in um, rounded to the 5 nm grid. The cell's axis is x = 0: the INP side (XP, DP, SP, Q)
# is drawn on the left and mirrored on the right.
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

# Local interconnect from (x1, y1) to (x2, y2), straight, with square ends
proc lseg {x1 y1 x2 y2} {
    rect li [expr {min($x1,$x2)-0.085}] [expr {min($y1,$y2)-0.085}] [expr {max($x1,$x2)+0.085}] [expr {max($y1,$y2)+0.085}]
}

# A kit MOSFET with its diffusion centred at (x, y), without its guard ring; w is one finger's
# width. The generator draws at the origin and centres the whole device, gate contacts included,
# so each device goes into a cell of its own that is placed here by its diffusion; the drawing
# is flattened into the cell at the end.
proc fet {kind x y w l nf args} {
    global ndev
    incr ndev
    load device$ndev -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $w l $l nf $nf guard 0] $args]
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
    box values -20um -20um 20um 20um
    select area [expr {$kind == "nfet" ? "ndiff" : "pdiff"}]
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

# Source and drain contact k (0 .. nf) and gate j (0 .. nf-1) of a device centred at x
proc sd {x l nf k} {return [expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}]}
proc gate {x l nf j} {return [expr {$x + ($j - ($nf - 1) / 2.0) * [pitch $l $nf]}]}

proc mcon {x y} {around $x $y 0.085 0.085; sky130::mcon_draw horz}
proc via1 {x y} {around $x $y 0.13 0.13; sky130::via1_draw}
proc via2 {x y} {around $x $y 0.14 0.14; sky130::via2_draw}
proc via3 {x y} {around $x $y 0.16 0.16; sky130::via3_draw}

# Poly contact with its local interconnect, and first metal on it unless metal is 0
proc pcon {x y {metal 1}} {
    at $x $y
    sky130::draw_contact 0 0 0.08 0.08 0.17 poly pc li horz
    if {$metal} {mcon $x $y}
}

# Substrate tap strip (VSS) and n-well tap strip (VIN), each with a first-metal rail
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

proc pin {name layer x y index} {
    around $x $y 0.07 0.07
    label $name c $layer
    port make $index
}

# LOGIC COLUMNS
# PMOS under a gap, NMOS over it, one vertical gate each; dir +1 passes the signal to the right.
# The gate contact is on the input side, where both sources are. pm and nm say which contacts,
# input side then output side, keep first metal; outputs are wired in local interconnect.
# The caller's dict strip holds the PMOS top, NMOS bottom, gate contacts and VIN rail.
proc column {x wpf wnf dir {metal 0} {pm {1 0}} {nm {1 0}}} {
    upvar 1 strip strip
    dict with strip {}
    foreach dev {p n} m [list $pm $nm] {
        set in [expr {[lindex $m 0] ? 100 : 0}]
        set out [expr {[lindex $m 1] ? 100 : 0}]
        set via($dev) [expr {$dir > 0 ? [list viadrn $in viasrc $out] : [list viadrn $out viasrc $in]}]
    }
    fet pfet $x [expr {$pt - $wpf/2}] $wpf 0.15 1 topc 0 botc 0 {*}$via(p)
    fet nfet $x [expr {$nb + $wnf/2}] $wnf 0.15 1 topc 0 botc 0 {*}$via(n)
    rect poly [expr {$x-0.075}] $pt [expr {$x+0.075}] $nb
    set xg [expr {$x - $dir*0.3}]
    rect poly $xg [expr {$pad-0.165}] $x [expr {$pad+0.165}]
    pcon $xg $pad $metal
    vwire m1 [expr {$x - $dir*0.22}] $vin [expr {$pt - $wpf}]
}
proc link {x dir} {
    upvar 1 strip strip
    dict with strip {}
    lseg [expr {$x + $dir*0.22}] [expr {$pt - 0.1}] [expr {$x + $dir*0.22}] [expr {$nb + 0.1}]
}
proc tovss {x wnf} {
    upvar 1 ydnb ydnb yvss yvss
    vwire m1 $x [expr {$ydnb + $wnf}] $yvss
}

# THE CELL
# Draws the cell from the parameters its script sets (wp, lp, gates, drains, nunit, nf, xend, wc,
# xcell) and writes build/layout/CELL.mag.
proc strongarm {cell} {
    global wp lp gates drains nunit nf xend wc xcell
    set ::ndev 0
    load drawing -force

    # INPUT PAIR PLAN
    # Dummies, guard ring and risers outside the outer tail contact
    set xdum [expr {$xend + 0.145 + 0.28 + $lp/2 + 0.29}]
    set xring [expr {$xdum + $lp/2 + 0.29 + 0.365}]
    set xin [expr {$xring - 0.15}]                    ;# INP and INN risers
    set xx [expr {$xring + 0.45}]                     ;# XP and XN risers
    set dtrack 0.55                                   ;# drain and tail tracks from a row's centre

    # VERTICAL PLAN
    set yring 0.0
    set ymtg 0.45                                     ;# tail gate contact
    set wt 1.5
    set ymt [expr {$ymtg + 0.275 + $wt/2}]
    set yrow1 [expr {$ymt + $wt/2 + 0.525 + $wp/2}]
    set yrow2 [expr {$yrow1 + $wp + 1.1}]
    set ypad1 [expr {$yrow1 + $wp/2 + 0.275}]
    set ypad2 [expr {$yrow2 + $wp/2 + 0.275}]
    set yringtop [expr {$ypad2 + 0.5 + 0.3}]
    set yxlink [expr {$yringtop + 0.5}]
    set ycn [expr {$yxlink + 0.3 + $wc/2}]
    set ycnt [expr {$ycn + $wc/2}]
    # DP (DN) runs on the low track on its own side of the axis and on the high track on the other
    set ylow [expr {$ycnt + 0.35}]
    set yhigh [expr {$ylow + 0.5}]
    set ygc [expr {$ycnt + 0.3}]                      ;# cross-coupled gate contacts
    set ycpb [expr {$yhigh + 0.3}]                    ;# bottom of the PMOS row
    set yclk [expr {$ycpb + 0.82}]                    ;# precharge gate contacts, over the PMOS row
    set yvin [expr {$ycpb + 1.0 + 0.4}]
    set ydpt [expr {$yvin + 0.4 + 1.0}]               ;# top of the logic PMOS row
    set yq [expr {$ydpt + 0.3}]
    set ypad [expr {$ydpt + 0.65}]
    set ydnb [expr {$ypad + 0.3}]                     ;# bottom of the logic NMOS row
    set ymq [expr {$ydnb + 1.3}]
    set yvss [expr {$ydnb + 1.7}]
    # tail clock strip under the ring
    set ycknb -0.9                                    ;# bottom of its NMOS
    set yckpad [expr {$ycknb - 0.3}]
    set yckpt [expr {$yckpad - 0.65}]                 ;# top of its PMOS
    set yvinb [expr {$yckpt - 1.4}]
    # logic columns from the centre out: second NAND input, set (reset) input, second and first inverter
    set xlogic {0.5 1.5 2.5 3.8}

    # TAIL
    # Outer contacts on VSS, middle contact on TAIL straight under the pair's centre tail contact
    fet nfet 0 $ymt $wt 0.15 2 topc 0 botc 0 min_allc 0
    rect poly -0.315 [expr {$ymtg-0.075}] 0.315 [expr {$ymt-$wt/2-0.095}]
    foreach k {0 2} {
        set x [sd 0 0.15 2 $k]
        rect li [expr {$x-0.085}] $yring [expr {$x+0.085}] [expr {$ymt-$wt/2+0.1}]
    }
    pcon 0 $ymtg
    vwire m1 0 [expr {$ymt+$wt/2}] [expr {$yrow1-$wp/2}]

    # INPUT PAIR
    foreach row {0 1} yc [list $yrow1 $yrow2] yp [list $ypad1 $ypad2] {
        fet nfet 0 $yc $wp $lp $nf botc 0 viagate 0
        foreach side {-1 1} {
            set xd [expr {$side * $xdum}]
            fet nfet $xd $yc $wp $lp 1 botc 0 viasrc 0 viadrn 0 viagate 0
            rect li [expr {$xd - $side*0.43}] [expr {$yc-$wp/2-0.02}] [expr {$side*($xring+0.085)}] [expr {$yp+0.085}]
        }
        # Tail: every even contact, joined by a track and carried up through the gap between rows
        set ytail $yc
        for {set k 0} {$k <= $nf} {incr k 2} {
            via1 [sd 0 $lp $nf $k] $ytail
            if {$row == 0} {vwire m1 [sd 0 $lp $nf $k] [expr {$yc+$wp/2}] [expr {$yrow2-$wp/2}]}
        }
        hwire m2 $ytail [expr {-$xend-0.13}] [expr {$xend+0.13}]
        # Drains: XP and XN tracks out to the risers, either side of the tail track, on rows that
        # alternate which net is higher
        set upper [expr {$row == 0 ? "XP" : "XN"}]
        foreach net {XP XN} sign {-1 1} {
            set y [expr {$net == $upper ? $yc + $dtrack : $yc - $dtrack}]
            set xs [list [expr {$sign * $xx}]]
            for {set i 0} {$i < $nunit} {incr i} {
                if {[lindex $drains $row $i] == $net} {
                    set x [sd 0 $lp $nf [expr {2*$i+1}]]
                    via1 $x $y
                    lappend xs $x
                }
            }
            via1 [expr {$sign * $xx}] $y
            hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        }
        # Gates: local interconnect over each unit's two pads, then to the INP and INN tracks above
        set lower [expr {$row == 0 ? "INP" : "INN"}]
        foreach net {INP INN} sign {-1 1} {
            set y [expr {$net == $lower ? $yp : $yp + 0.5}]
            set xs [list [expr {$sign * $xin}]]
            for {set i 0} {$i < $nunit} {incr i} {
                if {[lindex $gates $row $i] != $net} continue
                set x [sd 0 $lp $nf [expr {2*$i+1}]]
                rect li [expr {[gate 0 $lp $nf [expr {2*$i}]]-0.2}] [expr {$yp-0.085}] [expr {[gate 0 $lp $nf [expr {2*$i+1}]]+0.2}] [expr {$yp+0.085}]
                mcon $x $yp
                vwire m1 $x $yp $y
                via1 $x $y
                lappend xs $x
            }
            via1 [expr {$sign * $xin}] $y
            hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        }
    }

    # GUARD RING AND PAIR RISERS
    # Substrate ring round the tail and the pair; dummies tie to it in local interconnect
    box values [u -$xring] [u $yring] [u $xring] [u $yringtop]
    sky130::subconn_guard_draw
    foreach sign {-1 1} {vwire m1 [expr {$sign * $xin}] $ypad1 [expr {$ypad2 + 0.5}]}

    # CROSS-COUPLED PAIRS
    # MLNP under MLPP on shared gates (DN), drains (DP) joined straight up; mirrored for the N side
    set xc 1.0
    set wcp 1.0
    set xpre [expr {$xx - 0.22}]                      ;# XP precharge; its drain is on the XP riser
    set xdpre [expr {$xpre - 1.0}]                    ;# DP precharge
    set xrise [expr {[lindex $xlogic 3] + 0.45}]      ;# DP and DN risers, on the first inverters' gates
    foreach sign {-1 1} {
        set x [expr {$sign * $xc}]
        fet nfet $x $ycn $wc 0.3 2 topc 0 botc 0
        fet pfet $x [expr {$ycpb + $wcp/2}] $wcp 0.3 2 topc 0 botc 0
        foreach j {0 1} {
            set xg [gate $x 0.3 2 $j]
            rect poly [expr {$xg-0.15}] $ycnt [expr {$xg+0.15}] $ycpb
        }
        rect poly [expr {[gate $x 0.3 2 0]-0.15}] [expr {$ygc-0.075}] [expr {[gate $x 0.3 2 1]+0.15}] [expr {$ygc+0.075}]
        pcon $x $ygc
        vwire m1 $x $ygc $yhigh 0.29
        via1 $x $yhigh
        foreach k {0 2} {
            set xs [sd $x 0.3 2 $k]
            vwire m1 $xs $ycnt $ycpb
            via1 $xs $ylow
        }
        # XP (XN) from the middle of the NMOS down to its riser
        vwire m1 $x $yxlink [expr {$ycn - $wc/2}]
        via1 $x $yxlink
        via1 [expr {$sign * $xx}] $yxlink
        hwire m2 $yxlink [expr {$sign * $xx}] $x
        vwire m1 [expr {$sign * $xx}] [expr {$yrow1 - $dtrack}] [expr {$ycpb - 0.185}]
        # VIN from the middle of the PMOS
        vwire m1 $x [expr {$ycpb + $wcp}] $yvin

        # PRECHARGE
        # Sources on the outer side, drains inward and down; the gate contacts sit over the drains,
        # on the CLK track between the PMOS row and the VIN rail
        set xp [expr {$sign * $xpre}]
        set xd [expr {$sign * $xdpre}]
        foreach xf [list $xp $xd] {
            fet pfet $xf [expr {$ycpb + 0.25}] 0.5 0.15 1 topc 0 botc 0
            rect poly [expr {$xf-0.075}] [expr {$ycpb + 0.5}] [expr {$xf+0.075}] $yclk
            rect poly $xf [expr {$yclk-0.165}] [expr {$xf - $sign*0.3}] [expr {$yclk+0.165}]
            pcon [expr {$xf - $sign*0.3}] $yclk
            via1 [expr {$xf - $sign*0.3}] $yclk
            vwire m1 [expr {$xf + $sign*0.22}] [expr {$ycpb + 0.5}] $yvin
        }
        set ypj [expr {$ycpb - 0.3}]
        vwire m1 [expr {$xp - $sign*0.22}] $ypj $ycpb
        hwire m1 $ypj [expr {$sign * ($xx + 0.115)}] [expr {$xp - $sign*0.335}] 0.23
        vwire m1 [expr {$xd - $sign*0.22}] $ylow $ycpb
        via1 [expr {$xd - $sign*0.22}] $ylow

        # Own side's low track from the riser, and the far side's high track to the gate contact
        hwire m2 $ylow [expr {$sign * ($xrise + 0.14)}] [expr {$sign < 0 ? -0.5 : -0.1}]
        hwire m2 $yhigh [expr {$sign * ($xc + 0.13)}] [expr {$sign < 0 ? 0.1 : 0.8}]
        via2 [expr {$sign * $xrise}] $ylow
        vwire m3 [expr {$sign * $xrise}] $ylow $ypad 0.3
    }
    # DP changes track over the axis in third metal; DN in second metal under it
    via2 -0.5 $ylow
    hwire m3 $ylow -0.69 0.99 0.33
    vwire m3 0.8 $ylow $yhigh 0.38
    via2 0.8 $yhigh
    vwire m2 0 $ylow $yhigh 0.2
    hwire m2 $yclk [expr {0.43 - $xpre}] [expr {$xpre - 0.43}]

    # N-WELL AND VIN RAIL
    rect nwell [expr {-$xcell + 0.3}] [expr {$ycpb - 0.35}] [expr {$xcell - 0.3}] [expr {$ydpt + 0.35}]
    ntap [expr {-$xcell + 0.6}] [expr {$xcell - 0.6}] $yvin
    ptap [expr {-$xcell + 0.4}] [expr {$xcell - 0.4}] $yvss

    # LOGIC ROW
    set strip [dict create pt $ydpt nb $ydnb pad $ypad vin $yvin]
    lassign $xlogic x4 x3 x2 x1
    foreach dir {1 -1} {
        set s [expr {-$dir}]                          ;# -1 on the left
        # First inverter: two NMOS fingers on one gate bar, output on the middle contact
        set xi1 [expr {$s * $x1}]
        set pvia [expr {$dir > 0 ? "viasrc" : "viadrn"}]
        fet pfet $xi1 [expr {$ydpt - 0.42}] 0.84 0.15 1 topc 0 botc 0 $pvia 0
        fet nfet $xi1 [expr {$ydnb + 0.5}] 1.0 0.15 2 topc 0 botc 0 min_allc 0 viasrc 0
        rect poly [expr {$xi1-0.075}] $ydpt [expr {$xi1+0.075}] $ypad
        foreach j {0 1} {
            set xg [gate $xi1 0.15 2 $j]
            rect poly [expr {$xg-0.075}] $ypad [expr {$xg+0.075}] $ydnb
        }
        set xg1 [expr {$xi1 - $dir*0.45}]
        rect poly $xg1 [expr {$ypad-0.075}] [expr {$xi1 + $dir*0.315}] [expr {$ypad+0.075}]
        pcon $xg1 $ypad
        via1 $xg1 $ypad
        via2 $xg1 $ypad
        vwire m1 [expr {$xi1 - $dir*0.22}] $yvin [expr {$ydpt - 0.84}]
        foreach k {0 2} {tovss [sd $xi1 0.15 2 $k] 1.0}
        lseg [expr {$xi1 + $dir*0.22}] [expr {$ydpt - 0.1}] [expr {$xi1 + $dir*0.22}] $ypad
        lseg $xi1 $ypad $xi1 [expr {$ydnb + 0.1}]
        # Second inverter
        set xi2 [expr {$s * $x2}]
        column $xi2 1.0 0.5 $dir
        link $xi2 $dir
        tovss [expr {$xi2 - $dir*0.22}] 0.5
        lseg $xi1 $ypad [expr {$xi2 - $dir*0.3}] $ypad
        # NAND: the set (reset) input, then the input from the other output. Q is taken from the
        # set NMOS on the left, QB from the reset PMOS on the right.
        set xn1 [expr {$s * $x3}]
        set xn2 [expr {$s * $x4}]
        column $xn1 1.0 1.0 $dir 0 [list 1 [expr {$dir < 0}]] [list 0 [expr {$dir > 0}]]
        column $xn2 1.0 1.0 $dir 1 {1 0} {0 1}
        link $xn1 $dir
        lseg [expr {$xi2 + $dir*0.22}] $ypad [expr {$xn1 - $dir*0.3}] $ypad
        tovss [expr {$xn2 + $dir*0.22}] 1.0
        # inner node of the NMOS stack, over the NMOS row
        lseg [expr {$xn1 - $dir*0.22}] [expr {$ydnb + 0.9}] [expr {$xn1 - $dir*0.22}] $ymq
        lseg [expr {$xn2 - $dir*0.22}] [expr {$ydnb + 0.9}] [expr {$xn2 - $dir*0.22}] $ymq
        lseg [expr {$xn1 - $dir*0.22}] $ymq [expr {$xn2 - $dir*0.22}] $ymq
        # second PMOS drain to the output
        lseg [expr {$xn2 + $dir*0.22}] [expr {$ydpt - 0.1}] [expr {$xn2 + $dir*0.22}] $yq
        lseg [expr {$xn1 + $dir*0.22}] $yq [expr {$xn2 + $dir*0.22}] $yq
    }

    # Q and QB cross to the other NAND's second input in third metal, clear of the rows' first
    # metal: Q over the NMOS row, QB over the PMOS row
    set yqt [expr {$ydnb + 0.7}]
    set yqbt [expr {$ydpt - 0.5}]
    set xqo [expr {$x3 - 0.22}]                       ;# NAND outputs
    set xqi [expr {$x4 + 0.3}]                        ;# second NAND inputs
    foreach xo [list -$xqo $xqo] xi [list $xqi -$xqi] y [list $yqt $yqbt] {
        via1 $xo $y
        via2 $xo $y
        hwire m3 $y [expr {min($xo,$xi) - 0.19}] [expr {max($xo,$xi) + 0.19}] 0.3
        via2 $xi $y
        vwire m2 $xi $ypad $y 0.26
        via1 $xi $ypad
    }

    # TAIL CLOCK
    # Two inverters under the ring, next to the tail: CLKD goes straight up the axis to the tail gate.
    # Their NMOS sources tie to the ring, their PMOS to a VIN rail of their own, fed in fourth metal
    # at x = +-2.75, away from the change of track of DP.
    set strip [dict create pt $yckpt nb $ycknb pad $yckpad vin $yvinb]
    column -1.22 0.42 0.42 1 1
    column -0.22 1.0 0.5 1 0 {1 0} {1 1}
    link -1.22 1
    link -0.22 1
    lseg -1.0 $yckpad -0.52 $yckpad
    foreach x {-1.44 -0.44} w {0.42 0.5} {
        vwire m1 $x [expr {$ycknb + $w}] $yring
        mcon $x $yring
    }
    vwire m1 0 [expr {$ycknb + 0.5}] $ymtg
    rect nwell -3.3 [expr {$yvinb - 0.4}] 3.3 [expr {$yckpt + 0.35}]
    ntap -3.0 3.0 $yvinb
    foreach x {-2.75 2.75} {
        foreach y [list $yvinb $yvin] {
            via1 $x $y
            via2 $x $y
            via3 $x $y
            rect m3 [expr {$x - 0.225}] [expr {$y - 0.3}] [expr {$x + 0.225}] [expr {$y + 0.3}]
        }
        vwire m4 $x $yvinb $yvin 0.3
    }
    # CLK rises at x = -2 to the CLK track, clear of DP's change of track; the mirror at 2 balances
    # DP and DN
    via1 -1.52 $yckpad
    hwire m2 $yckpad -2.0 -1.52 0.26
    foreach x {-2.0 2.0} {
        vwire m3 $x $yckpad $yclk 0.3
        via2 $x $yckpad
        via2 $x $yclk
    }

    # VSS FROM THE RING TO THE TOP RAIL, ON BOTH EDGES
    foreach sign {-1 1} {
        rect mcon [expr {$sign*($xring - 1.2)}] [expr {$yring - 0.085}] [expr {$sign*($xring - 0.4)}] [expr {$yring + 0.085}]
        hwire m1 $yring [expr {$sign*($xring - 1.26)}] [expr {$sign*($xcell - 0.1)}] 0.3
        set xvss [expr {$sign*($xcell - 0.15)}]
        via1 $xvss $yring
        via1 $xvss $yvss
        hwire m1 $yvss [expr {$sign*($xcell - 0.5)}] $xvss 0.3
        vwire m2 $xvss $yring $yvss 0.26
    }

    # PORTS
    flatten $cell
    load $cell
    pin VIN m1 -4.0 $yvin 1
    pin VSS m1 -4.0 $yvss 2
    pin CLK m3 -2.0 [expr {$yring - 0.4}] 3
    pin INP m1 [expr {-$xin}] [expr {($ypad1 + $ypad2) / 2}] 4
    pin INN m1 $xin [expr {($ypad1 + $ypad2) / 2}] 5
    pin Q m3 0 $yqt 6
    pin QB m3 0 $yqbt 7

    save build/layout/$cell.mag
}
