source [file join [file dirname [info script]] .. .. magic draw.tcl]

cell_start hv_fill4 4
rails
nwell
cell_write "CORE SPACER"
quit -noprompt
