source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes dom_or2_std {M1 MK MA MB M3 M4 M5}]
cell_start dom_or2_std 12
rails
nwell

# DEVICES
set finger [expr {[dict get $size M4] / 2.0}]
set pmos [devices p 1 [list $finger $finger [sized $size M1] [dict get $size MK]]]
set nmos [devices n 3 [list [dict get $size M5] [dict get $size M3] [dict get $size MA] [dict get $size MB]]]
foreach index {1 5 9} {
    to_rail $pmos $index
}
to_rail $nmos 5

# FOOT
strap_below $nmos {7 11}

# DYNAMIC NODE
to_gap $nmos 9 4
to_gap $pmos 7 4
wire 4 4 9
gate_to $pmos 2 4
gate_to $pmos 4 4
gate_to $nmos 4 4
poly_wire 4 2 4
poly_contact 4 4

# CLOCK
gate_to $nmos 6 0
gate_to $pmos 6 0
poly_contact 6 0
pin_bar CLK 6 -1 0 1 input

# INPUTS
gate_to $nmos 8 0
poly_contact 8 0
pin_bar A 8 -1 0 1 input
gate_to $nmos 10 0
poly_contact 10 0
pin_bar B 10 1 0 1 input

# OUTPUT
output_bar Y $nmos $pmos 3 -1

# Y TO THE KEEPER
# Y runs on Metal2 above the PMOS devices, away from the dynamic node and CLK
# in the gap, and lands on the keeper gate above MK.
jumper_at [output_to_keeper 3 8] {3 8}

cell_write
quit -noprompt
