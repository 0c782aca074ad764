source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes dom_or2_hold2 {M1 MK MA MB M3 M4 M5 M6 M7 M7B MFN MFP MFK}]
proc width {device} {
    global size
    return [dict get $size $device]
}
cell_start dom_or2_hold2 22
rails
nwell

# DEVICES
set finger [expr {[width M4] / 2.0}]
set pmos [devices p 1 [list $finger $finger [sized $size M1] [width MK] [sized $size MFK]]]
set keeper_span [gate_span [lindex [sized $size MFK] 1]]
set keeper_gate [expr {9 + $keeper_span / 2}]
set keeper_foot [expr {9 + $keeper_span}]
set nmos [devices n 3 [list [width M5] [width M3] [width MA] [width MB]]]
set side_n [devices n 13 [list [width M6] [width M7B] [width M7] [sized $size MFN]]]
set side_p [devices p 19 [list [width MFP]]]
foreach index {1 5 9} {
    to_rail $pmos $index
}
to_rail $nmos 5
to_rail $side_n 19
to_rail $side_p 19

# FOOT
# The long foot keeper MFK ends the PMOS strip, with the foot on its far contact
strap_below $nmos {7 11}
bottom_wire 11 18
gate_to_bottom $side_n 18
gate_to $side_n 18 0
poly_contact 18 0
gate_to $side_n 20 4
gate_to $side_p 20 4
poly_contact 20 0
poly_contact 20 4
wire 0 18 20
to_gap $pmos $keeper_foot 4
wire 4 $keeper_foot 20

# DYNAMIC NODE
to_gap $nmos 9 4
to_gap $pmos 7 4
to_gap $side_n 13 4
wire 4 4 13
gate_to $pmos 2 4
gate_to $pmos 4 4
poly_wire 4 2 4
poly_contact 4 4

# NODE X
# X crosses the output column and the dynamic node on Metal2
to_gap $side_n 15 0
gate_to $nmos 4 0
poly_contact 4 0
jumper 0 4 15

# FOOT INVERTER OUTPUT
# The keeper gate reaches G through a neck inside its own right edge, down to M6's gate contact
to_gap $side_n 21 2
to_gap $side_p 21 2
gate_to $side_n 14 2
poly_contact 14 2
set edge [expr {[column $keeper_gate] + [gate_length $pmos $keeper_gate] / 2.0}]
set pad [expr {$rule(cont) / 2.0 + $rule(poly_over_cont)}]
rect poly [expr {$edge - [row_value gate_pmos] / 2.0}] [expr {[gap_row 2] - $pad}] $edge [row_value pmos_bottom]
wire 2 14 21

# CLOCK
# The input bars reach gap row 2, clear of node X's jumper on row 0, so that each holds a free Via1
gate_to $nmos 6 0
gate_to $pmos 6 0
poly_contact 6 0
pin_bar CLK 6 -1 0 2 input

# INPUTS
gate_to $nmos 8 0
poly_contact 8 0
pin_bar A 8 -1 0 2 input
gate_to $nmos 10 0
poly_contact 10 0
pin_bar B 10 1 0 2 input

# OUTPUT
output_bar Y $nmos $pmos 3 -1

# Y TO THE KEEPER AND M7B
# Y runs on Metal2 above the PMOS devices, away from the dynamic node's wiring
# in the gap, and lands on the keeper gate above MK and on M7B's gate, whose
# poly rises past the foot keeper's drain so that the foot wire keeps gap row 4.
set top [output_to_keeper 3 8]
set half [expr {[gate_length $side_n 16] / 2.0}]
rect poly [expr {[column 16] - $half}] [row_value nmos_top] [expr {[column 16] + $half}] $top
poly_contact_at [column 16] $top
jumper_at $top {3 8 16}

cell_write
quit -noprompt
