# KUMREL_COMPARATOR
# Layout of the coarse comparator, LO's and MID's cell (circuits/kumrel_comparator.spice). The
# drawing is strongarm in layout/strongarm.tcl, found next to this script; this file sets what
# differs from the fine cell: the input pair's size and order, the cross-coupled NMOS width and
# the cell's width. A Tcl error exits Magic with status 1, so that make stops instead of keeping
# an old cell.
if {[catch {source [file join [file dirname [file normalize [info script]]] strongarm.tcl]} err]} {
    puts stderr $err
    exit 1
}

# INPUT PAIR PARAMETERS
# Two rows of two-finger units: a cross-quad, each row with a shorted dummy at both ends.
# Each unit's two fingers share its drain contact; the tail contacts lie between units. The
# unit lists set the numbers of units and fingers and the outer tail contact; strongarm plans the
# rest of the cell from these.
set wp 2.0                          ;# finger width
set lp 0.4
set gates  {{INP INN} {INN INP}}    ;# gate net of each unit, row by row (bottom row first)
set drains {{XP XN} {XN XP}}        ;# drain net of each unit
set nunit [llength [lindex $gates 0]]
set nf [expr {2 * $nunit}]
set xend [sd 0 $lp $nf $nf]                       ;# outer tail contact

# CROSS-COUPLED NMOS AND CELL WIDTH
set wc 1.5                          ;# cross-coupled NMOS finger width
set xcell 4.85                      ;# half width, to the VSS risers on the edges

if {[catch {strongarm kumrel_comparator} err]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
