# Transistor widths of a CDL subcircuit, in um, by device name
proc cdl_widths {path} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set widths [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {![string match -nocase M* $line]} {
            continue
        }
        if {![regexp -nocase {^(M\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s.*\mW=([0-9.]+)u\M} $line -> device width]} {
            error "$path:$number: device line without a width in um, '$line'"
        }
        dict set widths $device $width
    }
    if {[dict size $widths] == 0} {
        error "$path: no transistor found"
    }
    return $widths
}

# Errors where the CDL widths and sizes.tcl disagree
proc cdl_sizes_disagree {cdl sizes} {
    set widths [cdl_widths $cdl]
    set values [numbers_read $sizes width]
    set problems {}
    dict for {device width} $widths {
        if {![dict exists $values $device]} {
            lappend problems "$device has no width in $sizes"
        } elseif {abs($width - [dict get $values $device]) > 1e-9} {
            lappend problems "$device is $width um in $cdl and [dict get $values $device] um in $sizes"
        }
    }
    dict for {device width} $values {
        if {![dict exists $widths $device]} {
            lappend problems "$device of $sizes is not in $cdl"
        }
    }
    return $problems
}
