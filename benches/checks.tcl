# Checks of bench figures against a second calculation

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# Two positive figures within a factor of each other, either way
proc within_factor {what measured reference factor} {
    if {$measured <= 0 || $reference <= 0} {
        error "$what: $measured against $reference, both must be positive"
    }
    set ratio [expr {$measured / $reference}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error [format "%s: %.4g against %.4g, a ratio of %.3f outside a factor of %g" $what $measured $reference $ratio $factor]
    }
    return $ratio
}

# A figure within a fraction of its reference
proc within_fraction {what measured reference fraction} {
    if {$reference == 0} {
        error "$what: the reference is 0"
    }
    set difference [expr {($measured - $reference) / abs($reference)}]
    if {abs($difference) > $fraction} {
        error [format "%s: %.4g against %.4g, %.1f%% apart, more than %g%%" $what $measured $reference \
            [expr {$difference * 100}] [expr {$fraction * 100}]]
    }
    return $difference
}

# Position of the index value nearest to a value
proc nearest {values value} {
    set best 0
    for {set position 1} {$position < [llength $values]} {incr position} {
        if {abs([lindex $values $position] - $value) < abs([lindex $values $best] - $value)} {
            set best $position
        }
    }
    return $best
}

# Delay table entry of an arc at the grid point nearest to a slew and a load
proc liberty_delay {path cell pin related table slew load} {
    lassign [liberty_index $path delay_template] slews loads
    foreach entry [liberty_tables $path $cell] {
        lassign $entry entry_pin entry_related - entry_table matrix
        if {$entry_pin eq $pin && $entry_related eq $related && $entry_table eq $table} {
            return [lindex $matrix [nearest $slews $slew] [nearest $loads $load]]
        }
    }
    error "$path: $cell has no $table from $related to $pin"
}

# FIGURES THAT A DECK PRINTS
# signoff sim shows the first 30 figures of a bench and then a count of the rest
set sim_shown 30
set toml_keys(bench) {name string deck string as_printed array}
set toml_needed(bench) {name deck}

# Names of a deck's measures and printed vectors, in the order that it prints them
proc deck_measures {path} {
    if {![file readable $path]} {
        error "$path: deck missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*print\s} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                    error "$path: unreadable print '$line'"
                }
                lappend names $word
            }
            continue
        }
        if {![regexp -nocase {^\s*\.meas} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.meas(?:ure)?\s+(?:tran|dc|ac|op)\s+([A-Za-z_][A-Za-z0-9_]*)\s} $line -> name]} {
            error "$path: unreadable measure '$line'"
        }
        lappend names $name
    }
    return $names
}

# A deck must print the figures of its rows among those that signoff sim shows
proc deck_shows {path figures} {
    global sim_shown
    set names [deck_measures $path]
    if {[llength $names] > $sim_shown} {
        error "$path: [llength $names] figures, and signoff sim shows the first $sim_shown"
    }
    foreach figure $figures {
        if {$figure ni $names} {
            error "$path: no figure $figure"
        }
    }
    return [llength $names]
}
