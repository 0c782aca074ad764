# Usage: tclsh benches/held_timing.tcl LIMITS LIB_DIR OUT
# Writes the CLK timing of the held cells at their CLK transition limit as
# ngspice parameters for the benches, for each corner at the temperature of
# the retention rows.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char limits.tcl]
source [file join $here .. char liberty_reader.tcl]
source [file join $here checks.tcl]
source [file join $here report.tcl]
source [file join $here .. char cells.tcl]
source [file join $here .. char plans.tcl]

set held_cells [cells_of [cells_load [file join $here ..]] held]

# Constraint slews and the fraction of a ramp between the slew thresholds
proc liberty_slews {path} {
    set slews [lindex [liberty_index $path constraint_template] 0]
    foreach value $slews {
        if {$value <= 0} {
            error "$path: '$value' in the constraint index is not a slew"
        }
    }
    set span [expr {[liberty_number $path slew_upper_threshold_pct_fall] - [liberty_number $path slew_lower_threshold_pct_fall]}]
    if {$span <= 0} {
        error "$path: slew thresholds do not rise"
    }
    return [list $slews [expr {$span / 100.0}]]
}

# Largest value at one slew point of one constraint, with its pin
proc slowest {tables type table position} {
    set best ""
    set pin ""
    foreach entry $tables {
        lassign $entry entry_pin related entry_type entry_table matrix
        if {$entry_type ne $type || $entry_table ne $table} {
            continue
        }
        if {$related ne "CLK"} {
            error "$type of $entry_pin is related to $related, not CLK"
        }
        set value [lindex $matrix 0 $position]
        if {$value eq ""} {
            error "$type of $entry_pin has no value at slew point $position"
        }
        if {$best eq "" || $value > $best} {
            set best $value
            set pin $entry_pin
        }
    }
    return [list $best $pin]
}

# The data pin with the longest setup_falling at one slew point, with its value. A
# tie goes to the pin that comes first in the cell's descriptor.
proc longest_setup {tables pins position} {
    set values [dict create]
    foreach entry $tables {
        lassign $entry entry_pin related type table matrix
        if {$type ne "setup_falling" || $table ne "rise_constraint"} {
            continue
        }
        if {$related ne "CLK"} {
            error "setup_falling of $entry_pin is related to $related, not CLK"
        }
        if {$entry_pin ni $pins} {
            error "setup_falling on $entry_pin, which is not a data pin ($pins)"
        }
        set value [lindex $matrix 0 $position]
        if {$value eq ""} {
            error "setup_falling of $entry_pin has no value at slew point $position"
        }
        dict set values $entry_pin $value
    }
    set longest ""
    foreach pin $pins {
        if {![dict exists $values $pin]} {
            error "data pin $pin has no setup_falling"
        }
        if {$longest eq "" || [dict get $values $pin] > [dict get $values $longest]} {
            set longest $pin
        }
    }
    return [list [dict get $values $longest] $longest]
}

# A flag for each data pin, 1 on the chosen one
proc setup_flags {pins chosen} {
    set flags [dict create]
    foreach pin $pins {
        dict set flags setup_on_[string tolower $pin] [expr {$pin eq $chosen ? 1 : 0}]
    }
    return $flags
}

# Level of each data pin while the flagged pin rises late, the first state of the other pins
# in which the flagged pin decides Y (char/plans.tcl). The flagged pin itself reads 0.
proc setup_sides {function pins flags} {
    set chosen {}
    foreach pin $pins {
        set key setup_on_[string tolower $pin]
        if {![dict exists $flags $key]} {
            error "data pin $pin has no flag"
        }
        if {[dict get $flags $key] == 1} {
            lappend chosen $pin
        }
    }
    if {[llength $chosen] != 1} {
        error "[llength $chosen] data pins are flagged, not one"
    }
    set side [lindex [pin_sides $pins $function $chosen] 0]
    set sides [dict create]
    foreach pin $pins {
        dict set sides setup_side_[string tolower $pin] [expr {$pin in $side}]
    }
    return $sides
}

# Values of one cell at one corner at the CLK transition limit, in ns
proc held_values {path cell} {
    global cells
    set pins [dict get $cells($cell) data]
    lassign [liberty_slews $path] slews span
    set limit [pin_attribute $path $cell CLK max_transition]
    set position [lsearch -exact -real $slews $limit]
    if {$position < 0} {
        error "$path: the CLK limit $limit of $cell is not a constraint slew point"
    }
    set tables [liberty_tables $path $cell]
    lassign [slowest $tables hold_falling fall_constraint $position] hold
    if {$hold eq ""} {
        set hold 0
    }
    if {[catch {longest_setup $tables $pins $position} found]} {
        error "$path: $cell: $found"
    }
    lassign $found setup pin
    set pulse ""
    foreach entry $tables {
        lassign $entry entry_pin - type table matrix
        if {$entry_pin eq "CLK" && $type eq "min_pulse_width" && $table eq "rise_constraint"} {
            set pulse [lindex $matrix 0 $position]
        }
    }
    if {$pulse eq ""} {
        error "$path: $cell has no high pulse width on CLK"
    }
    return [dict merge [dict create slow_ramp [format %g [expr {$limit / $span}]] hold_falling $hold \
        setup_falling $setup] [setup_flags $pins $pin] [dict create pulse_high $pulse]]
}

# The least values of one cell over several Liberty files, the strictest test
# of a design that meets all of them. The input flags of the shorter
# setup_falling are those of the file that has it.
proc held_least {paths cell} {
    set least ""
    foreach path $paths {
        set values [held_values $path $cell]
        if {$least eq ""} {
            set least $values
            continue
        }
        if {[dict get $values slow_ramp] != [dict get $least slow_ramp]} {
            error "$path: the CLK limit of $cell differs between corners"
        }
        foreach key {hold_falling pulse_high} {
            dict set least $key [expr {min([dict get $least $key], [dict get $values $key])}]
        }
        if {[dict get $values setup_falling] < [dict get $least setup_falling]} {
            dict set least setup_falling [dict get $values setup_falling]
            dict for {key value} $values {
                if {[string match setup_on_* $key]} {
                    dict set least $key $value
                }
            }
        }
    }
    return $least
}

# Temperature of the retention rows of the held cells
proc retention_temperature {limits} {
    global held_cells
    set temps {}
    foreach row [spec_rows $limits] {
        foreach cell $held_cells {
            if {[dict get $row figure] eq "${cell}_retention.retention_us"} {
                lappend temps {*}[dict get $row temps]
            }
        }
    }
    set temps [lsort -unique -real $temps]
    if {[llength $temps] != 1} {
        error "$limits: the retention rows of the held cells give [llength $temps] temperatures, not one"
    }
    return [lindex $temps 0]
}

# One parameter chosen by the supply of the corner, or -1 at any other supply
proc choice {name pairs} {
    set text "-1"
    for {set index [expr {[llength $pairs] - 2}]} {$index >= 0} {incr index -2} {
        lassign [lrange $pairs $index $index+1] vdd value
        set text "abs(vdd - $vdd) < 1m ? $value : $text"
    }
    return ".param $name = {$text}"
}

# Side levels are written only for a cell with a side input high at some corner. The
# decks of the OR cells tie their other inputs low and read none.
proc sides_written {params cell} {
    set high 0
    dict for {name pairs} [dict filter $params key ${cell}_setup_side_*] {
        foreach {vdd value} $pairs {
            set high [expr {$high || $value != 0}]
        }
    }
    if {!$high} {
        foreach name [dict keys $params ${cell}_setup_side_*] {
            dict unset params $name
        }
    }
    return $params
}

proc held_timing {limits folder out} {
    global held_cells cells
    set corners [corners_read $limits]
    set supplies {}
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        if {[lsearch -exact -real $supplies $vdd] >= 0} {
            error "$limits: two corners at $vdd V, so the supply cannot choose the corner"
        }
        lappend supplies $vdd
    }

    # A corner whose Liberty is at another temperature than the retention rows
    # takes the least values of the corners at that temperature.
    set temperature [retention_temperature $limits]
    set hot {}
    foreach corner $corners {
        if {[dict get $corner temp] == $temperature} {
            lappend hot [file join $folder hvlib_[dict get $corner name].lib]
        }
    }
    if {[llength $hot] == 0} {
        error "$limits: no corner at $temperature C"
    }

    set params [dict create]
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        set paths [list [file join $folder hvlib_[dict get $corner name].lib]]
        if {[dict get $corner temp] != $temperature} {
            set paths $hot
        }
        foreach cell $held_cells {
            set values [held_least $paths $cell]
            if {[catch {setup_sides [dict get $cells($cell) function] [dict get $cells($cell) data] $values} sides]} {
                error "$cell: $sides"
            }
            dict for {key value} [dict merge $values $sides] {
                set unit [expr {[regexp {^setup_(on|side)_} $key] ? "" : "n"}]
                dict lappend params ${cell}_$key $vdd $value$unit
            }
        }
    }

    foreach cell $held_cells {
        set params [sides_written $params $cell]
    }

    set lines [list \
        "* Generated by benches/held_timing.tcl from the Liberty files in $folder" \
        "* CLK timing of the held cells at their CLK transition limit, chosen by the supply of the corner" \
        "* A corner whose Liberty is at another temperature than the retention rows ($temperature C) takes the least values of those at it" \
        "* slow_ramp is the CLK ramp at that limit, and setup_on_PIN is 1 on the data pin with the longest setup_falling, the first of the cell's pins at a tie"]
    if {[llength [dict keys $params *_setup_side_*]]} {
        lappend lines "* setup_side_PIN is the level of each other data pin while that pin rises, given for cells with a side input high"
    }
    dict for {name pairs} $params {
        lappend lines [choice $name $pairs]
    }
    set channel [open $out w]
    puts $channel [join $lines "\n"]
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/held_timing.tcl LIMITS LIB_DIR OUT"
        exit 2
    }
    if {[catch {held_timing {*}$argv} message]} {
        puts stderr "held_timing: $message"
        exit 1
    }
}
