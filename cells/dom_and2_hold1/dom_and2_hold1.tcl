source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes dom_and2_hold1 {M1 MK MA MB M3 M4 M5 M6}]
cell_start dom_and2_hold1 14
rails
nwell

# DEVICES
# The NMOS strip runs M5, then M3, MB and MA in series from VSS, so the foot and the
# stack node are diffusions between two gates and carry no contact
set finger [expr {[dict get $size M4] / 2.0}]
set pmos [devices p 3 [list $finger $finger [sized $size M1] [dict get $size MK]]]
set nmos [devices n 5 [list [dict get $size M5] [dict get $size M3] [dict get $size MB] [dict get $size MA]]]
set pass [devices n 1 [list [dict get $size M6]]]
foreach index {3 7 11} {
    to_rail $pmos $index
}
to_rail $nmos 7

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
to_gap $nmos 13 4
to_gap $pmos 9 4
wire 4 6 13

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
gate_to $nmos 10 0
poly_contact 10 0
pin_bar B 10 -1 0 1 input
gate_to $nmos 12 0
poly_contact 12 0
pin_bar A 12 -1 0 1 input

# KEEPER AND OUTPUT
gate_to $pmos 10 2
poly_contact 10 2
wire 2 5 10
output_bar Y $nmos $pmos 5 -1

cell_write
quit -noprompt
