source [file join $root template numbers.tcl]
source [file join $root template cdl.tcl]

set cases [file join $root tests cases]
set inverter_sizes [file join $root cells hv_inv_x1 sizes.tcl]

test cdl-sizes "the inverter's widths and lengths read" -body {
    cdl_sizes [file join $root cells hv_inv_x1 hv_inv_x1.cdl]
} -result {MN 1.00 MN.length 0.45 MP 2.00 MP.length 0.40}

test cdl-missing "a missing CDL fails" -body {
    cdl_sizes [file join $cases no_such.cdl]
} -returnCodes error -match glob -result "*file missing or unreadable"

test cdl-no-width "a device line without a width fails" -body {
    cdl_sizes [file join $cases inverter_no_width.cdl]
} -returnCodes error -match glob -result "*inverter_no_width.cdl:2: device line without a width*"

test cdl-no-length "a device line without a length fails" -body {
    cdl_sizes [file join $cases inverter_no_length.cdl]
} -returnCodes error -match glob -result "*inverter_no_length.cdl:2: device line without a length*"

test cdl-no-device "a file with no transistor fails" -body {
    cdl_sizes [file join $root cells hv_tap hv_tap.cdl]
} -returnCodes error -match glob -result "*no transistor found"

test cdl-off-by-one-grid "a width 5 nm off sizes.tcl disagrees" -body {
    cdl_sizes_disagree [file join $cases inverter_off_width.cdl] $inverter_sizes
} -match glob -result "{MN is 1.005 um in * and 1.00 um in *}"

test cdl-extra-device "a device missing from sizes.tcl disagrees" -body {
    cdl_sizes_disagree [file join $cases inverter_extra_device.cdl] $inverter_sizes
} -match glob -result "{MX has no width in *}"

test cdl-missing-device "a sizes entry missing from the CDL disagrees" -body {
    cdl_sizes_disagree [file join $root cells hv_inv_x1 hv_inv_x1.cdl] [file join $cases sizes_unknown_device.tcl]
} -match glob -result "{MX of * is not in *}"

test cdl-length-agrees "lengths in sizes.tcl equal to the CDL agree" -body {
    cdl_sizes_disagree [file join $root cells hv_inv_x1 hv_inv_x1.cdl] [file join $cases sizes_length.tcl]
} -result {}

test cdl-length-longer-cdl "a CDL length 5 nm over sizes.tcl disagrees" -body {
    cdl_sizes_disagree [file join $cases inverter_long_length.cdl] [file join $cases sizes_length.tcl]
} -match glob -result "{MN is 0.455 um long in *inverter_long_length.cdl and 0.45 um long in *sizes_length.tcl}"

test cdl-length-longer-sizes "a sizes.tcl length 10 nm over the CDL disagrees" -body {
    cdl_sizes_disagree [file join $root cells hv_inv_x1 hv_inv_x1.cdl] [file join $cases sizes_length_longer.tcl]
} -match glob -result "{MN is 0.45 um long in *hv_inv_x1.cdl and 0.46 um long in *sizes_length_longer.tcl}"

test cdl-length-unknown-device "a length in sizes.tcl for a device the CDL lacks disagrees" -body {
    cdl_sizes_disagree [file join $root cells hv_inv_x1 hv_inv_x1.cdl] [file join $cases sizes_length_unknown.tcl]
} -match glob -result "{length(MX) of * names no device of *}"

# Every cell with sizes keeps its CDL widths, and lengths where it gives them, equal to them
foreach sizes [lsort [glob [file join $root cells * sizes.tcl]]] {
    set cell [file tail [file dirname $sizes]]
    test cdl-agrees-$cell "$cell CDL sizes equal sizes.tcl" -body {
        cdl_sizes_disagree [file join $root cells $cell $cell.cdl] $sizes
    } -result {}
}
