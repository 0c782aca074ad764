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
