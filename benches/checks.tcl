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

# Index values of a Liberty table template
proc liberty_index {path template} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern [format {lu_table_template \(%s\) \{([^\}]*)\}} $template]
    if {![regexp $pattern $text -> body]} {
        error "$path: no template $template"
    }
    set index {}
    foreach key {index_1 index_2} {
        if {[regexp [format {%s \("([^"]*)"\)} $key] $body -> values]} {
            set numbers [lmap value [split $values ,] {string trim $value}]
            foreach value $numbers {
                if {![string is double -strict $value]} {
                    error "$path: '$value' in $key of $template is not a number"
                }
            }
            lappend index $numbers
        }
    }
    if {[llength $index] == 0} {
        error "$path: template $template has no index"
    }
    return $index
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

# One attribute of one pin, as a number
proc pin_attribute {path cell pin attribute} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell) \{" $text]
    if {$start < 0} {
        error "$path: no cell $cell"
    }
    set start [string first "pin ($pin) \{" $text $start]
    if {$start < 0} {
        error "$path: $cell has no pin $pin"
    }
    # The pin's own attributes come before its first timing group and the next pin
    set end [string length $text]
    foreach mark [list "timing () \{" "pin ("] {
        set found [string first $mark $text [expr {$start + 1}]]
        if {$found >= 0 && $found < $end} {
            set end $found
        }
    }
    set group [string range $text $start $end]
    if {![regexp [format {\m%s : ([^ ;]+) ;} $attribute] $group -> value]} {
        error "$path: pin $pin of $cell has no $attribute"
    }
    if {![string is double -strict $value]} {
        error "$path: $attribute of $pin is '$value', not a number"
    }
    return $value
}
