source [file join [file dirname [info script]] .. .. magic draw.tcl]

cell_start hv_tap 3
rails
nwell

# NWELL TIE
rect hvnsd 0.32 3.60 1.12 5.90
rect hvnsc 0.64 3.67 0.80 5.83
rect metal1 0.64 3.62 0.80 [row_value height]

# SUBSTRATE TIE
rect hvpsd 0.32 0.40 1.12 1.60
rect hvpsc 0.64 0.47 0.80 1.53
rect metal1 0.64 0 0.80 1.58

cell_write
quit -noprompt
