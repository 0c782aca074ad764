# GRID OF A CELL
# A sweep file sets the cell's style and fraction and lists its axes. Each axis moves the
# width of one device (M4) or the length of one (M1.length), or several together, over
# three or more levels:
#   set sweep(style) hold1
#   set sweep(fraction) 3
#   axis output {M4 M5} {{2.40 0.80} {3.20 1.00} {4.00 1.20}}
#   axis precharge_length {M1.length} {0.40 0.50 0.58}
# A point is a list of level indices, one for each axis. A refined point may take a half
# index, which lies midway between two levels.

set sweep_limits(coarse) 81
set sweep_limits(refine) 27
set sweep_limits(centres) 3
set sweep_styles {std hold1 hold2}
set sweep_fractions {1 3 9 27}

proc sweep_read {path} {
    global sweep_styles sweep_fractions sweep_limits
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
            if {$fraction ni $sweep_fractions} {
                error "$path:$number: fraction $fraction is not one of $sweep_fractions"
            }
            dict set sweep fraction $fraction
        } elseif {[regexp {^axis +([a-z_0-9]+) +\{([A-Za-z0-9. ]+)\} +\{(.*)\}$} $line -> name devices levels]} {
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
    set fraction [dict get $sweep fraction]
    if {$fraction > 1} {
        foreach axis [dict get $sweep axes] {
            if {[llength [dict get $axis levels]] != 3} {
                error "$path: fraction $fraction needs three levels on every axis, and axis [dict get $axis name] has [llength [dict get $axis levels]]"
            }
        }
    }
    set points [sweep_coarse $sweep]
    set count [llength $points]
    set full [expr {3 ** [llength [dict get $sweep axes]]}]
    if {$fraction > 1 && $count * $fraction != $full} {
        error "$path: fraction $fraction keeps $count of $full points, too few axes for it"
    }
    set unbalanced [sweep_unbalanced $sweep $points]
    if {[llength $unbalanced] > 0} {
        error "$path: fraction $fraction does not take every level equally often on axis [join $unbalanced {, }]"
    }
    if {$count > $sweep_limits(coarse)} {
        error "$path: $count coarse points, more than $sweep_limits(coarse)"
    }
    return $sweep
}

proc sweep_axis {path number name devices levels} {
    set devices [regexp -all -inline {\S+} $devices]
    foreach device $devices {
        if {![regexp {^[A-Za-z0-9]+(\.length)?$} $device]} {
            error "$path:$number: axis $name moves '$device', which is neither a device nor DEVICE.length"
        }
    }
    if {[catch {llength $levels} count] || $count < 3} {
        error "$path:$number: axis $name needs three levels or more"
    }
    set checked {}
    foreach level $levels {
        if {[llength $level] != [llength $devices]} {
            error "$path:$number: axis $name has a level '$level' for [llength $devices] devices"
        }
        foreach size $level {
            if {![string is double -strict $size] || $size <= 0} {
                error "$path:$number: axis $name has a size '$size' that is not a positive number"
            }
        }
        lappend checked $level
    }
    return [dict create name $name devices $devices levels $checked]
}

# Coarse points in sweep order, the first axis slowest. A fraction keeps the points whose
# level indices i(0), i(1) ... satisfy one equation mod 3 for each factor of 3:
#   sum of i(a) = 0
#   sum of (a mod 3) i(a) = 0
#   sum of (a / 3 mod 3) i(a) = 0
# The first alone is the one-third fraction of the earlier grids. With these forms every
# two axes take each pair of levels equally often, at 3 with three axes or more, at 9 with
# five or more and at 27 with six or more.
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
    set forms [sweep_forms [llength [dict get $sweep axes]] [dict get $sweep fraction]]
    set kept {}
    foreach point $points {
        set keep 1
        foreach form $forms {
            set sum 0
            foreach weight $form index $point {
                incr sum [expr {$weight * $index}]
            }
            if {$sum % 3 != 0} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend kept $point
        }
    }
    return $kept
}

proc sweep_forms {count fraction} {
    set forms {}
    for {set equation 0} {3 ** $equation < $fraction} {incr equation} {
        set form {}
        for {set axis 0} {$axis < $count} {incr axis} {
            lappend form [lindex [list 1 [expr {$axis % 3}] [expr {$axis / 3 % 3}]] $equation]
        }
        lappend forms $form
    }
    return $forms
}

# Axes whose levels the points do not all take equally often
proc sweep_unbalanced {sweep points} {
    set unbalanced {}
    set column 0
    foreach axis [dict get $sweep axes] {
        set counts [lrepeat [llength [dict get $axis levels]] 0]
        foreach point $points {
            set level [lindex $point $column]
            lset counts $level [expr {[lindex $counts $level] + 1}]
        }
        if {[llength [lsort -unique $counts]] > 1} {
            lappend unbalanced [dict get $axis name]
        }
        incr column
    }
    return $unbalanced
}

# Widths and lengths of a point over the cell's present sizes, in um on a 10 nm grid
proc sweep_widths {sweep sizes point} {
    set moved $sizes
    foreach axis [dict get $sweep axes] index $point {
        set levels [dict get $axis levels]
        set low [expr {int(floor($index))}]
        set high [expr {int(ceil($index))}]
        if {$low < 0 || $high >= [llength $levels]} {
            error "[dict get $sweep path]: index $index is off axis [dict get $axis name]"
        }
        set part [expr {$index - $low}]
        foreach key [dict get $axis devices] from [lindex $levels $low] to [lindex $levels $high] {
            if {![dict exists $sizes $key]} {
                error "[dict get $sweep path]: axis [dict get $axis name] moves [size_name $key], which the cell's sizes do not hold"
            }
            dict set moved $key [format %.2f [expr {round(($from + $part * ($to - $from)) * 100) / 100.0}]]
        }
    }
    return $moved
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
proc sizes_text {sizes} {
    set lines {}
    dict for {key size} $sizes {
        lappend lines "set [size_name $key] [format %.2f $size]"
    }
    return "[join $lines \n]\n"
}

# The cell's CDL with each device's width, and length where the point gives one, replaced
# by the point's
proc cdl_text {path sizes} {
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
            if {![dict exists $sizes $device]} {
                error "$path: device $device has no width among the point's sizes"
            }
            set width [format %.2f [dict get $sizes $device]]
            if {![regsub {\mW=[0-9.]+u\M} $line "W=${width}u" line]} {
                error "$path: device line of $device without a width in um"
            }
            if {[dict exists $sizes $device.length]} {
                set length [format %.2f [dict get $sizes $device.length]]
                if {![regsub {\mL=[0-9.]+u\M} $line "L=${length}u" line]} {
                    error "$path: device line of $device without a length in um"
                }
            }
            lappend seen $device
        }
        lappend lines $line
    }
    dict for {key size} $sizes {
        lassign [size_split $key] device kind
        if {$device ni $seen} {
            error "$path: no device $device for its $kind"
        }
    }
    return "[join $lines \n]\n"
}

# Present sizes of a cell, the base of every point
proc sizes_load {path} {
    if {![file readable $path]} {
        error "$path: sizes file missing or unreadable"
    }
    set sizes [numbers_read $path {width length}]
    if {[dict size $sizes] == 0} {
        error "$path: no width in the sizes file"
    }
    dict for {key size} $sizes {
        lassign [size_split $key] device kind
        if {$kind eq "length" && ![dict exists $sizes $device]} {
            error "$path: [size_name $key] is set for a device without a width"
        }
    }
    return $sizes
}
