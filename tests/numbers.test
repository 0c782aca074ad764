source [file join $root template numbers.tcl]

set cases [file join $root tests cases]
set devices {MN MP}

test numbers-template "the row template reads with every key" -body {
    dict get [template_read [file join $root template row.tcl]] height
} -result 6.30

test numbers-template-garbled "a garbled template value fails with its line" -body {
    template_read [file join $cases row_garbled.tcl]
} -returnCodes error -match glob -result "*row_garbled.tcl:2: expected 'set row(NAME) NUMBER'*"

test numbers-template-missing-key "a template without a height fails" -body {
    template_read [file join $cases row_no_height.tcl]
} -returnCodes error -match glob -result "*row(height) is missing"

test numbers-template-missing-file "a missing template fails" -body {
    template_read [file join $cases no_such_row.tcl]
} -returnCodes error -match glob -result "*file missing or unreadable"

test numbers-sizes "a cell's sizes read" -body {
    dict get [sizes_read [file join $root cells hv_inv_x1 sizes.tcl] $devices] MP
} -result 2.00

test numbers-sizes-missing-file "a missing sizes file fails" -body {
    sizes_read [file join $cases no_such_sizes.tcl] $devices
} -returnCodes error -match glob -result "*file missing or unreadable"

test numbers-sizes-garbled "a garbled width fails with its line" -body {
    sizes_read [file join $cases sizes_garbled.tcl] $devices
} -returnCodes error -match glob -result "*sizes_garbled.tcl:2: expected 'set width(NAME) NUMBER'*"

test numbers-sizes-twice "a width set twice fails" -body {
    sizes_read [file join $cases sizes_twice.tcl] $devices
} -returnCodes error -match glob -result "*width(MN) is set twice"

test numbers-sizes-missing-device "a device without a width fails" -body {
    sizes_read [file join $cases sizes_missing_device.tcl] $devices
} -returnCodes error -match glob -result "*width(MP) is missing"

test numbers-sizes-zero "a zero width fails" -body {
    sizes_read [file join $cases sizes_zero.tcl] $devices
} -returnCodes error -match glob -result "*width(MN) is not a positive width"

test numbers-sizes-unknown "a width for a device the cell lacks fails" -body {
    sizes_read [file join $cases sizes_unknown_device.tcl] $devices
} -returnCodes error -match glob -result "*width(MX) names no device of the cell"

# LENGTHS
test numbers-sizes-length "a length reads as DEVICE.length beside the widths" -body {
    set sizes [sizes_read [file join $cases sizes_length.tcl] $devices]
    list [dict get $sizes MN] [dict get $sizes MN.length] [dict get $sizes MP.length]
} -result {1.00 0.45 0.40}

test numbers-sizes-length-garbled "a garbled length fails with its line" -body {
    sizes_read [file join $cases sizes_length_garbled.tcl] $devices
} -returnCodes error -match glob -result "*sizes_length_garbled.tcl:3: expected 'set width(NAME) NUMBER' or 'set length(NAME) NUMBER', got 'set length(MN) 0.4x'"

test numbers-sizes-length-twice "a length set twice fails" -body {
    sizes_read [file join $cases sizes_length_twice.tcl] $devices
} -returnCodes error -match glob -result "*sizes_length_twice.tcl:4: length(MN) is set twice"

test numbers-sizes-length-zero "a zero length fails" -body {
    sizes_read [file join $cases sizes_length_zero.tcl] $devices
} -returnCodes error -match glob -result "*length(MN) is not a positive length"

test numbers-sizes-length-unknown "a length for a device the cell lacks fails" -body {
    sizes_read [file join $cases sizes_length_unknown.tcl] $devices
} -returnCodes error -match glob -result "*length(MX) names no device of the cell"
