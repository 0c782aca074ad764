source [file join [file dirname [info script]] .. .. magic draw.tcl]

cell_start hv_fill1 1
rails
nwell
cell_write "CORE SPACER"
quit -noprompt
