source [file join $root template numbers.tcl]
source [file join $root template cdl.tcl]

set cases [file join $root tests cases]
set inverter_sizes [file join $root cells hv_inv_x1 sizes.tcl]

test cdl-widths "the inverter's widths read" -body {
    cdl_widths [file join $root cells hv_inv_x1 hv_inv_x1.cdl]
} -result {MN 1.00 MP 2.00}

test cdl-missing "a missing CDL fails" -body {
    cdl_widths [file join $cases no_such.cdl]
} -returnCodes error -match glob -result "*file missing or unreadable"

test cdl-no-width "a device line without a width fails" -body {
    cdl_widths [file join $cases inverter_no_width.cdl]
} -returnCodes error -match glob -result "*inverter_no_width.cdl:2: device line without a width*"

test cdl-no-device "a file with no transistor fails" -body {
    cdl_widths [file join $root cells hv_tap hv_tap.cdl]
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

# Every cell with sizes keeps its CDL widths equal to them
foreach sizes [lsort [glob [file join $root cells * sizes.tcl]]] {
    set cell [file tail [file dirname $sizes]]
    test cdl-agrees-$cell "$cell CDL widths equal sizes.tcl" -body {
        cdl_sizes_disagree [file join $root cells $cell $cell.cdl] $sizes
    } -result {}
}
