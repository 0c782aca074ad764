source [file join [file dirname [info script]] .. .. magic draw.tcl]

set size [cell_sizes hv_tiehilo {MN MP MD}]
cell_start hv_tiehilo 6
rails
nwell

# DEVICES
set nmos [devices n 1 [list [dict get $size MD] [dict get $size MN]]]
set pmos [devices p 1 [list [dict get $size MP]]]
to_rail $nmos 1
to_rail $nmos 5
to_rail $pmos 1

# LO
# One poly line carries LO to the gates of MD and MP, which share column 2.
gate_to $nmos 2 1
gate_to $pmos 2 1
poly_contact 2 1
to_gap $nmos 3 1
wire 1 2 3
pin_bar LO 3 -1 0 1 output

# HI
gate_to $nmos 4 3
poly_contact 4 3
to_gap $pmos 3 3
wire 3 3 4
pin_bar HI 3 1 3 4 output

cell_write
quit -noprompt
