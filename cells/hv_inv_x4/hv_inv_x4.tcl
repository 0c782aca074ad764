source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes hv_inv_x4 {MN MP}]
cell_start hv_inv_x4 10
rails
nwell

# DEVICES
# Four fingers share their contacts, with the rails on columns 1, 5 and 9 and Y on 3 and 7
set nmos [devices n 1 [lrepeat 4 [expr {[dict get $size MN] / 4.0}]]]
set pmos [devices p 1 [lrepeat 4 [expr {[dict get $size MP] / 4.0}]]]
foreach index {1 5 9} {
    to_rail $nmos $index
    to_rail $pmos $index
}

# INPUT
foreach index {2 4 6 8} {
    gate_to $nmos $index 2
    gate_to $pmos $index 2
}
poly_wire 2 2 8
poly_contact 5 2
pin_bar A 5 -1 2 4 input

# OUTPUT
output_bar Y $nmos $pmos 3 -1
contact_bar $nmos $pmos 7
wire 0 3 7

cell_write
quit -noprompt
