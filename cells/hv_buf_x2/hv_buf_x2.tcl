source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes hv_buf_x2 {MN1 MP1 MN2 MP2}]
cell_start hv_buf_x2 8
rails
nwell

# DEVICES
# The x1 stage drives inner from column 1 and shares the rail contact on column 3
# with the two fingers of the x2 stage, which drive Y on column 5.
set nmos_finger [expr {[dict get $size MN2] / 2.0}]
set pmos_finger [expr {[dict get $size MP2] / 2.0}]
set nmos [devices n 1 [list [dict get $size MN1] $nmos_finger $nmos_finger]]
set pmos [devices p 1 [list [dict get $size MP1] $pmos_finger $pmos_finger]]
foreach index {3 7} {
    to_rail $nmos $index
    to_rail $pmos $index
}

# INPUT
gate_to $nmos 2 1
gate_to $pmos 2 1
poly_contact 2 1
pin_bar A 2 1 0 2 input

# INNER
# The inner node crosses over the poly of A on gap row 4, above the A pin
contact_bar $nmos $pmos 1
foreach index {4 6} {
    gate_to $nmos $index 4
    gate_to $pmos $index 4
}
poly_wire 4 4 6
poly_contact 4 4
wire 4 1 4

# OUTPUT
output_bar Y $nmos $pmos 5 1

cell_write
quit -noprompt
