# Transistor sizes of a CDL subcircuit in um, widths by device and lengths by device.length
proc cdl_sizes {path} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sizes [dict create]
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
        if {![regexp -nocase {\mL=([0-9.]+)u\M} $line -> length]} {
            error "$path:$number: device line without a length in um, '$line'"
        }
        dict set sizes $device $width
        dict set sizes $device.length $length
    }
    if {[dict size $sizes] == 0} {
        error "$path: no transistor found"
    }
    return $sizes
}

# Errors where the CDL and sizes.tcl disagree. Every width is compared, and a length only
# where sizes.tcl gives one.
proc cdl_sizes_disagree {cdl sizes} {
    set drawn [cdl_sizes $cdl]
    set values [numbers_read $sizes {width length}]
    set problems {}
    dict for {key size} $drawn {
        lassign [size_split $key] device kind
        if {![dict exists $values $key]} {
            if {$kind eq "width"} {
                lappend problems "$device has no width in $sizes"
            }
        } elseif {abs($size - [dict get $values $key]) > 1e-9} {
            set long [expr {$kind eq "length" ? " long" : ""}]
            lappend problems "$device is $size um$long in $cdl and [dict get $values $key] um$long in $sizes"
        }
    }
    dict for {key size} $values {
        lassign [size_split $key] device kind
        if {[dict exists $drawn $key]} {
            continue
        } elseif {$kind eq "width"} {
            lappend problems "$device of $sizes is not in $cdl"
        } else {
            lappend problems "[size_name $key] of $sizes names no device of $cdl"
        }
    }
    return $problems
}
