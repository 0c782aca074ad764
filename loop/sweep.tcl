# GRID OF A CELL
# A sweep file sets the cell's style and fraction and lists its axes. Each axis moves one
# device, or several together, over three or more levels:
#   set sweep(style) hold1
#   set sweep(fraction) 3
#   axis output {M4 M5} {{2.40 0.80} {3.20 1.00} {4.00 1.20}}
# A point is a list of level indices, one for each axis. A refined point may take a half
# index, which lies midway between two levels.

set sweep_limits(coarse) 81
set sweep_limits(refine) 27
set sweep_limits(centres) 3
set sweep_styles {std hold1 hold2}

proc sweep_read {path} {
    global sweep_styles sweep_limits
    if {![file readable $path]} {
        error "$path: sweep file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sweep [dict create path $path fraction 1 axes {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^set sweep\(style\) +([a-z0-9]+)$} $line -> style]} {
            if {$style ni $sweep_styles} {
                error "$path:$number: style $style is not one of $sweep_styles"
            }
            dict set sweep style $style
        } elseif {[regexp {^set sweep\(fraction\) +([0-9]+)$} $line -> fraction]} {
            if {$fraction ni {1 3}} {
                error "$path:$number: fraction $fraction is not 1 or 3"
            }
            dict set sweep fraction $fraction
        } elseif {[regexp {^axis +([a-z_0-9]+) +\{([A-Za-z0-9 ]+)\} +\{(.*)\}$} $line -> name devices levels]} {
            dict lappend sweep axes [sweep_axis $path $number $name $devices $levels]
        } else {
            error "$path:$number: expected 'set sweep(style|fraction) VALUE' or 'axis NAME {DEVICES} {LEVELS}', got '$line'"
        }
    }
    if {![dict exists $sweep style]} {
        error "$path: no sweep(style)"
    }
    if {[llength [dict get $sweep axes]] == 0} {
        error "$path: no axis"
    }
    set count [llength [sweep_coarse $sweep]]
    if {$count > $sweep_limits(coarse)} {
        error "$path: $count coarse points, more than $sweep_limits(coarse)"
    }
    return $sweep
}

proc sweep_axis {path number name devices levels} {
    set devices [regexp -all -inline {\S+} $devices]
    if {[catch {llength $levels} count] || $count < 3} {
        error "$path:$number: axis $name needs three levels or more"
    }
    set checked {}
    foreach level $levels {
        if {[llength $level] != [llength $devices]} {
            error "$path:$number: axis $name has a level '$level' for [llength $devices] devices"
        }
        foreach width $level {
            if {![string is double -strict $width] || $width <= 0} {
                error "$path:$number: axis $name has a width '$width' that is not a positive number"
            }
        }
        lappend checked $level
    }
    return [dict create name $name devices $devices levels $checked]
}

# Coarse points in sweep order, the first axis slowest. A fraction of 3 keeps the points
# whose level indices add up to a multiple of 3, one third of the full grid.
proc sweep_coarse {sweep} {
    set points {{}}
    foreach axis [dict get $sweep axes] {
        set grown {}
        foreach point $points {
            for {set level 0} {$level < [llength [dict get $axis levels]]} {incr level} {
                lappend grown [concat $point $level]
            }
        }
        set points $grown
    }
    if {[dict get $sweep fraction] == 1} {
        return $points
    }
    set kept {}
    foreach point $points {
        if {[tcl::mathop::+ {*}$point] % 3 == 0} {
            lappend kept $point
        }
    }
    return $kept
}

# Widths of a point over the cell's present sizes, in um on a 10 nm grid
proc sweep_widths {sweep sizes point} {
    set widths $sizes
    foreach axis [dict get $sweep axes] index $point {
        set levels [dict get $axis levels]
        set low [expr {int(floor($index))}]
        set high [expr {int(ceil($index))}]
        if {$low < 0 || $high >= [llength $levels]} {
            error "[dict get $sweep path]: index $index is off axis [dict get $axis name]"
        }
        set part [expr {$index - $low}]
        foreach device [dict get $axis devices] from [lindex $levels $low] to [lindex $levels $high] {
            if {![dict exists $sizes $device]} {
                error "[dict get $sweep path]: axis [dict get $axis name] moves $device, which the cell's sizes do not hold"
            }
            dict set widths $device [format %.2f [expr {round(($from + $part * ($to - $from)) * 100) / 100.0}]]
        }
    }
    return $widths
}

# Refined points around the best centres: half a coarse step along each axis in turn, both
# ways, taken in the order of the centres and kept only where new
proc sweep_refine {sweep centres known} {
    global sweep_limits
    set added {}
    foreach centre [lrange $centres 0 [expr {$sweep_limits(centres) - 1}]] {
        set axis 0
        foreach index $centre {
            set last [expr {[llength [dict get [lindex [dict get $sweep axes] $axis] levels]] - 1}]
            foreach step {-0.5 0.5} {
                set moved [expr {$index + $step}]
                if {$moved < 0 || $moved > $last} {
                    continue
                }
                set point [lreplace $centre $axis $axis [sweep_index $moved]]
                if {[sweep_known $point $known] || [sweep_known $point $added]} {
                    continue
                }
                lappend added $point
                if {[llength $added] == $sweep_limits(refine)} {
                    return $added
                }
            }
            incr axis
        }
    }
    return $added
}

proc sweep_index {value} {
    if {$value == int($value)} {
        return [expr {int($value)}]
    }
    return $value
}

proc sweep_known {point points} {
    foreach other $points {
        set same 1
        foreach a $point b $other {
            if {$a != $b} {
                set same 0
                break
            }
        }
        if {$same} {
            return 1
        }
    }
    return 0
}

# SIZES AND SCHEMATIC OF A POINT
proc sizes_text {widths} {
    set lines {}
    dict for {device width} $widths {
        lappend lines "set width($device) [format %.2f $width]"
    }
    return "[join $lines \n]\n"
}

# The cell's CDL with each device's width replaced by the point's
proc cdl_text {path widths} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set seen {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[regexp -nocase {^(M\S+)\s} $line -> device]} {
            if {![dict exists $widths $device]} {
                error "$path: device $device has no width among the point's sizes"
            }
            set width [format %.2f [dict get $widths $device]]
            if {![regsub {\mW=[0-9.]+u\M} $line "W=${width}u" line]} {
                error "$path: device line of $device without a width in um"
            }
            lappend seen $device
        }
        lappend lines $line
    }
    dict for {device width} $widths {
        if {$device ni $seen} {
            error "$path: no device $device for its width"
        }
    }
    return "[join $lines \n]\n"
}

# Present sizes of a cell, the base of every point
proc sizes_load {path} {
    if {![file readable $path]} {
        error "$path: sizes file missing or unreadable"
    }
    set sizes [numbers_read $path width]
    if {[dict size $sizes] == 0} {
        error "$path: no width in the sizes file"
    }
    return $sizes
}
