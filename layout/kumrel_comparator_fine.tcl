# KUMREL_COMPARATOR_FINE
# Layout of the fine comparator, HI's cell (circuits/kumrel_comparator_fine.spice). The
# drawing is strongarm in layout/strongarm.tcl, found next to this script; this file sets what
# differs from the coarse cell: the input pair's size and order, the cross-coupled NMOS width and
# the cell's width. A Tcl error exits Magic with status 1, so that make stops instead of keeping
# an old cell.
if {[catch {source [file join [file dirname [file normalize [info script]]] strongarm.tcl]} err]} {
    puts stderr $err
    exit 1
}

# INPUT PAIR PARAMETERS
# Two rows of two-finger units, ABBA in the first and BAAB in the second, each row with a shorted
# dummy at both ends.
# Each unit's two fingers share its drain contact; the tail contacts lie between units. The
# unit lists set the numbers of units and fingers and the outer tail contact; strongarm plans the
# rest of the cell from these.
set wp 2.5                          ;# finger width
set lp 0.4
set gates  {{INP INN INN INP} {INN INP INP INN}}    ;# gate net of each unit, row by row (bottom row first)
set drains {{XP XN XN XP} {XN XP XP XN}}        ;# drain net of each unit
set nunit [llength [lindex $gates 0]]
set nf [expr {2 * $nunit}]
set xend [sd 0 $lp $nf $nf]                       ;# outer tail contact

# CROSS-COUPLED NMOS AND CELL WIDTH
set wc 2.0                          ;# cross-coupled NMOS finger width
# 1 um wider than the coarse cell, for the wider pair
set xcell 5.85                      ;# half width, to the VSS risers on the edges

if {[catch {strongarm kumrel_comparator_fine} err]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
