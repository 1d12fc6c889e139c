# DEVICE
set finger 6.0          ;# um, the buffer diode's finger
set nf 32               ;# even, so that VIN takes both outer source stripes
set length 0.3          ;# 0.26 or more: below it the generator alternates the gate contacts and DRC fails
# Straps carry the full 3 mA. The kit's tech LEF allows 2.8 mA/um on met1 and met2 at Tj 90 C,
# about 1 mA/um at 125 C, so 5 um holds 5 mA there.
set strap 5.0

# Kit rules that place the generator's stripes and gate contacts
set half [expr {$finger / 2}]
set pitch [expr {$length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
set gate_y [expr {$half + 0.32}]
set outer [expr {$nf * $pitch / 2}]
set join_in [expr {$outer + 0.45}]
set join_out [expr {$join_in + 0.4}]
set ring_x [expr {$join_out + 0.3}]
set ring_y [expr {$gate_y + 0.51}]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

cellname rename (UNNAMED) kumrel_passa

# TRANSISTOR
# Every finger's gate is contacted at both ends. The n-tap ring sits 1 um out at the sides to
# make room for the gate's side joins.
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] [dict create \
    w $finger l $length nf $nf guard 1 topc 1 botc 1 \
    viagt 100 \
    set_x_to_guard [expr {$ring_x - $outer - 0.145}]]]

# SOURCE AND DRAIN STRIPES
# Even stripes are VIN and rise on met2 to the top strap, odd ones VREG and fall to the bottom.
for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {($k - $nf / 2) * $pitch}]
    rect m1 [expr {$x - 0.16}] [expr {-$half}] [expr {$x + 0.16}] $half
    rect via1 [expr {$x - 0.13}] [expr {0.03 - $half}] [expr {$x + 0.13}] [expr {$half - 0.03}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.16}] [expr {-$half}] [expr {$x + 0.16}] [expr {$ring_y + 0.2}]
    } else {
        rect m2 [expr {$x - 0.16}] [expr {-$ring_y - 0.2}] [expr {$x + 0.16}] $half
    }
}

# GATE
# Bars over the top and bottom contact rows, joined at both sides and brought out on met2
foreach side {1 -1} {
    rect m1 [expr {-$join_out}] [expr {$side * $gate_y - 0.115}] $join_out [expr {$side * $gate_y + 0.115}]
    set x0 [expr {$side * $join_in}]
    set x1 [expr {$side * $join_out}]
    rect m1 [expr {min($x0, $x1)}] [expr {-$gate_y - 0.115}] [expr {max($x0, $x1)}] [expr {$gate_y + 0.115}]
    rect via1 [expr {min($x0, $x1) + 0.07}] [expr {0.5 - $half}] [expr {max($x0, $x1) - 0.07}] [expr {$half - 0.5}]
    set x2 [expr {$side * ($ring_x + 0.6)}]
    rect m2 [expr {min($x0, $x2)}] [expr {0.47 - $half}] [expr {max($x0, $x2)}] [expr {$half - 0.47}]
}

# STRAPS
# VIN reaches the ring through its top side; VREG only passes under the bottom side on met2.
set edge [expr {$ring_x + 0.6}]
rect m1 [expr {-$ring_x}] [expr {$ring_y - 0.2}] $ring_x [expr {$ring_y + 0.2}]
rect via1 [expr {0.03 - $ring_x}] [expr {$ring_y - 0.17}] [expr {$ring_x - 0.03}] [expr {$ring_y + 0.17}]
rect m2 [expr {-$edge}] [expr {$ring_y - 0.2}] $edge [expr {$ring_y - 0.2 + $strap}]
rect m2 [expr {-$edge}] [expr {-$ring_y + 0.2 - $strap}] $edge [expr {-$ring_y + 0.2}]

# PORTS
pin VIN metal2 [expr {-$edge}] [expr {$ring_y + 0.5}] $edge [expr {$ring_y - 0.2 + $strap}] 1
pin VG metal2 [expr {-$edge}] [expr {0.47 - $half}] [expr {-$join_out}] [expr {$half - 0.47}] 2
pin VREG metal2 [expr {-$edge}] [expr {-$ring_y + 0.2 - $strap}] $edge [expr {-$ring_y - 0.5}] 3

select top cell
save build/layout/kumrel_passa
quit -noprompt
