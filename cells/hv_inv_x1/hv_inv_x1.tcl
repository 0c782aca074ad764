source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes hv_inv_x1 {MN MP}]
cell_start hv_inv_x1 4
rails
nwell

# DEVICES
set nmos [devices n 1 [list [dict get $size MN]]]
set pmos [devices p 1 [list [dict get $size MP]]]
to_rail $nmos 1
to_rail $pmos 1

# INPUT
gate_to $nmos 2 2
gate_to $pmos 2 2
poly_contact 2 2
pin_bar A 2 -1 1 3 input

# OUTPUT
output_bar Y $nmos $pmos 3 1

cell_write
quit -noprompt
