source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes dom_or4_hold1 {M1 MK MA MB MC MD M3 M4 M5 M6}]
cell_start dom_or4_hold1 18
rails
nwell

# DEVICES
set finger [expr {[dict get $size M4] / 2.0}]
set pmos [devices p 3 [list $finger $finger [sized $size M1] [dict get $size MK]]]
set nmos [devices n 5 [list [dict get $size M5] [dict get $size M3] [dict get $size MA] [dict get $size MB] \
    [dict get $size MC] [dict get $size MD]]]
set pass [devices n 1 [list [dict get $size M6]]]
foreach index {3 7 11} {
    to_rail $pmos $index
}
to_rail $nmos 7

# FOOT
strap_below $nmos {9 13 17}

# NODE X
to_bottom $pass 3
bottom_wire 3 6
gate_to_bottom $nmos 6

# DYNAMIC NODE
# The output PMOS gates reach M6 by a poly bar under the output column
to_gap $pass 1 4
poly_contact 1 4
gate_to $pmos 4 4
gate_to $pmos 6 4
poly_wire 4 1 6
poly_contact 6 4
to_gap $nmos 11 4
to_gap $nmos 15 4
to_gap $pmos 9 4
wire 4 6 15

# CLOCK
gate_to $nmos 8 0
gate_to $pmos 8 0
poly_contact 8 0
pin_bar CLK 8 -1 0 1 input
gate_to $pass 2 1
poly_wire 1 2 8
# Fill the notch where the wire meets the wider NMOS gate under the CLK contact
rect poly [expr {[column 8] - [row_value gate_nmos] / 2.0}] [gap_row 0] [column 8] [gap_row 1]

# INPUTS
foreach {name index side} {A 10 -1 B 12 1 C 14 -1 D 16 1} {
    gate_to $nmos $index 0
    poly_contact $index 0
    pin_bar $name $index $side 0 1 input
}

# KEEPER AND OUTPUT
gate_to $pmos 10 2
poly_contact 10 2
wire 2 5 10
output_bar Y $nmos $pmos 5 -1

cell_write
quit -noprompt
