# LIBERTY FILES
# A file reads as a tree of groups. A group is a dict of kind, args, line, attributes and
# groups, and an attribute is a list {name form values lines}: form simple for
# 'name : value ;' and complex for 'name (value, ...) ;', with the line of each value.

proc liberty_read {path} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Comments go, and their line breaks stay for the line numbers
    set start 0
    while {[set start [string first "/*" $text $start]] >= 0} {
        set end [string first "*/" $text [expr {$start + 2}]]
        if {$end < 0} {
            error "$path: a comment does not end"
        }
        set breaks [regsub -all {[^\n]} [string range $text $start [expr {$end + 1}]] ""]
        set text [string replace $text $start [expr {$end + 1}] $breaks]
    }

    # Tokens with their lines. A backslash that continues a line is no token.
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices {"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|"|\\} $text] {
        lassign $span first final
        incr line [regexp -all {\n} [string range $text $last [expr {$first - 1}]]]
        set last $first
        set word [string range $text $first $final]
        if {$word eq "\""} {
            error "$path:$line: a quote does not end"
        }
        if {$word ne "\\"} {
            lappend tokens [list $word $line]
        }
    }
    set index 0
    return [liberty_body $path tokens index [dict create kind "" args {} line 0 attributes {} groups {}]]
}

# Statements of one group up to its closing brace, or for the file up to the end
proc liberty_body {path tokens_name index_name group} {
    upvar 1 $tokens_name tokens $index_name index
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] word line
        if {$word eq "\}"} {
            if {[dict get $group kind] eq ""} {
                error "$path:$line: a \} closes no group"
            }
            incr index
            return $group
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $word]} {
            error "$path:$line: unreadable Liberty at '$word'"
        }
        set next [lindex $tokens [expr {$index + 1}] 0]

        # Simple attribute
        if {$next eq ":"} {
            set values {}
            set index [expr {$index + 2}]
            while {$index < $count && [lindex $tokens $index 0] ni {; \{ \} ( ) : ,}} {
                lappend values [liberty_unquote [lindex $tokens $index 0]]
                incr index
            }
            if {[lindex $tokens $index 0] ne ";" || [llength $values] == 0} {
                error "$path:$line: unreadable attribute $word"
            }
            incr index
            dict lappend group attributes [list $word simple [list [join $values " "]] [list $line]]
            continue
        }
        if {$next ne "("} {
            error "$path:$line: unreadable Liberty at '$word'"
        }

        # Values in parentheses, of a complex attribute or a group
        set values {}
        set lines {}
        set words {}
        set index [expr {$index + 2}]
        while {$index < $count && [lindex $tokens $index 0] ne ")"} {
            lassign [lindex $tokens $index] token token_line
            if {$token eq ","} {
                lappend values [join $words " "]
                set words {}
            } elseif {$token in {; \{ \} ( :}} {
                error "$path:$token_line: unreadable values of $word"
            } else {
                if {[llength $words] == 0} {
                    lappend lines $token_line
                }
                lappend words [liberty_unquote $token]
            }
            incr index
        }
        if {[llength $words] > 0 || [llength $values] > 0} {
            lappend values [join $words " "]
        }
        set after [lindex $tokens [expr {$index + 1}] 0]
        set index [expr {$index + 2}]
        if {$after eq ";"} {
            dict lappend group attributes [list $word complex $values $lines]
        } elseif {$after eq "\{"} {
            set child [liberty_body $path tokens index [dict create kind $word args $values line $line attributes {} groups {}]]
            dict lappend group groups $child
        } else {
            error "$path:$line: $word ($values) is neither an attribute nor a group"
        }
    }
    if {[dict get $group kind] ne ""} {
        error "$path: [dict get $group kind] ([join [dict get $group args] {, }]) of line [dict get $group line] does not end"
    }
    return $group
}

proc liberty_unquote {word} {
    if {[string index $word 0] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# Child groups of a kind, and of a first value where given
proc liberty_groups {group kind {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

# The last attribute of a name in a group, or an empty list
proc liberty_attribute {group name} {
    set found {}
    foreach attribute [dict get $group attributes] {
        if {[lindex $attribute 0] eq $name} {
            set found $attribute
        }
    }
    return $found
}

proc liberty_library {path} {
    set library [lindex [liberty_groups [liberty_read $path] library] 0]
    if {$library eq ""} {
        error "$path: no library group"
    }
    return $library
}

proc liberty_cell_group {path cell} {
    set group [lindex [liberty_groups [liberty_library $path] cell $cell] 0]
    if {$group eq ""} {
        error "$path: no cell $cell"
    }
    return $group
}

# A simple attribute of the library, as a number
proc liberty_number {path name} {
    set attribute [liberty_attribute [liberty_library $path] $name]
    if {[lindex $attribute 1] ne "simple"} {
        error "$path: no $name"
    }
    set value [lindex $attribute 2 0]
    if {![string is double -strict $value]} {
        error "$path: $name is '$value', not a number"
    }
    return $value
}

# Index values of a table template, index_1 first
proc liberty_index {path template} {
    set group [lindex [liberty_groups [liberty_library $path] lu_table_template $template] 0]
    if {$group eq ""} {
        error "$path: no $template index"
    }
    set index {}
    foreach key {index_1 index_2} {
        set attribute [liberty_attribute $group $key]
        if {$attribute eq "" && $key eq "index_2"} {
            continue
        }
        if {[lindex $attribute 1] ne "complex"} {
            error "$path: $template has no $key"
        }
        set numbers [lmap value [split [lindex $attribute 2 0] ,] {string trim $value}]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "$path:[lindex $attribute 3 0]: '$value' in $key of $template is not a number"
            }
        }
        lappend index $numbers
    }
    return $index
}

# One simple attribute of one pin, as a number
proc pin_attribute {path cell pin attribute} {
    set group [lindex [liberty_groups [liberty_cell_group $path $cell] pin $pin] 0]
    if {$group eq ""} {
        error "$path: $cell has no pin $pin"
    }
    set found [liberty_attribute $group $attribute]
    if {[lindex $found 1] ne "simple"} {
        error "$path: pin $pin of $cell has no $attribute"
    }
    set value [lindex $found 2 0]
    if {![string is double -strict $value]} {
        error "$path: $attribute of $pin is '$value', not a number"
    }
    return $value
}

# DELAY AND CONSTRAINT TABLES
# Tables of one cell in the order of the file: a list of {pin related type table values}.
# An attribute that the specify writer has no form for fails, and so does a timing group
# with no table read here, which would lose its check without a word.
proc liberty_tables {path cell} {
    return [liberty_walk $path [liberty_cell_group $path $cell] "" "" ""]
}

proc liberty_walk {path group pin related type} {
    set tables {cell_rise cell_fall fall_constraint rise_constraint}
    foreach attribute [dict get $group attributes] {
        lassign $attribute name - - lines
        if {$name in {min_pulse_width_high min_pulse_width_low min_period}} {
            error "$path:[lindex $lines 0]: no Verilog form for the attribute $name"
        }
        if {$name in $tables} {
            error "$path:[lindex $lines 0]: unreadable start of $name"
        }
    }
    set found {}
    foreach child [dict get $group groups] {
        set kind [dict get $child kind]
        switch -- $kind {
            pin {
                lappend found {*}[liberty_walk $path $child [lindex [dict get $child args] 0] "" ""]
            }
            timing {
                set related [lindex [liberty_attribute $child related_pin] 2 0]
                set type [lindex [liberty_attribute $child timing_type] 2 0]
                set entries [liberty_walk $path $child $pin $related $type]
                if {[llength $entries] == 0} {
                    error "$path:[dict get $child line]: the $type timing of $pin to $related has no table"
                }
                lappend found {*}$entries
            }
            cell_rise - cell_fall - fall_constraint - rise_constraint {
                lappend found [list $pin $related $type $kind [liberty_matrix $path $child $pin]]
            }
            min_pulse_width_high - min_pulse_width_low - min_period {
                error "$path:[dict get $child line]: no Verilog form for the attribute $kind"
            }
            default {
                lappend found {*}[liberty_walk $path $child $pin $related $type]
            }
        }
    }
    return $found
}

proc liberty_matrix {path table pin} {
    set kind [dict get $table kind]
    set values [liberty_attribute $table values]
    if {$values eq ""} {
        error "$path:[dict get $table line]: $kind of $pin has no values"
    }
    lassign $values - form rows lines
    if {$form ne "complex"} {
        error "$path:[lindex $lines 0]: unreadable values of $kind"
    }
    set matrix {}
    foreach row $rows line $lines {
        set numbers [lmap value [split $row ,] {string trim $value}]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "$path:$line: '$value' in $kind is not a number"
            }
        }
        lappend matrix $numbers
    }
    return $matrix
}
