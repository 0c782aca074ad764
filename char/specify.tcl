# Usage: tclsh char/specify.tcl LIB MODEL_V OUT_V
# Writes the model with its specify block made from the Liberty's middle grid points.

# Tables of one cell: a list of {pin related type table values}
proc liberty_tables {path cell} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set found {}
    set inside 0
    set depth 0
    set pin ""
    set related ""
    set type ""
    set table ""
    set values ""
    set group ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {!$inside} {
            if {$text eq "cell ($cell) \{"} {
                set inside 1
                set depth 1
            }
            continue
        }
        if {$table ne ""} {
            if {$text eq "\}"} {
                error "$path:$number: $table of $pin has no values"
            }
            append values " " $text
            if {[string match {*) ;} $text]} {
                if {![regexp {values \((.*)\) ;} $values -> rows]} {
                    error "$path:$number: unreadable values of $table"
                }
                set matrix {}
                foreach row [regexp -all -inline {"[^"]*"} $rows] {
                    set numbers [split [string trim $row {"}] ,]
                    foreach value $numbers {
                        if {![string is double -strict [string trim $value]]} {
                            error "$path:$number: '$value' in $table is not a number"
                        }
                    }
                    lappend matrix [lmap value $numbers {string trim $value}]
                }
                lappend found [list $pin $related $type $table $matrix]
                if {$group ne ""} {
                    dict incr group tables
                }
                set table ""
            }
            continue
        }
        if {[regexp {^pin \((\w+)\) \{$} $text -> name]} {
            set pin $name
        } elseif {[regexp {^related_pin : "(\w+)" ;$} $text -> name]} {
            set related $name
        } elseif {[regexp {^timing_type : (\w+) ;$} $text -> name]} {
            set type $name
        } elseif {[regexp {^(cell_rise|cell_fall|fall_constraint|rise_constraint) \(\w+\) \{$} $text -> name]} {
            set table $name
            set values ""
            incr depth
            continue
        } elseif {[regexp {^(cell_rise|cell_fall|fall_constraint|rise_constraint)\M} $text -> name]} {
            error "$path:$number: unreadable start of $name"
        } elseif {[regexp {^(min_pulse_width_high|min_pulse_width_low|min_period)\M} $text -> name]} {
            error "$path:$number: no Verilog form for the attribute $name"
        } elseif {[regexp {^timing\s*\(\s*\)\s*\{$} $text]} {
            set related ""
            set type ""
            set group [dict create depth $depth tables 0]
        }
        incr depth [regexp -all {\{} $text]
        incr depth -[regexp -all {\}} $text]

        # A timing group with no table read here would lose its check without a word
        if {$group ne "" && $depth == [dict get $group depth]} {
            if {[dict get $group tables] == 0} {
                error "$path:$number: the $type timing of $pin to $related has no table"
            }
            set group ""
        }
        if {$depth == 0} {
            return $found
        }
    }
    if {$inside} {
        error "$path: cell $cell does not end"
    }
    error "$path: no cell $cell"
}

proc middle {matrix} {
    set row [lindex $matrix [expr {[llength $matrix] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

proc specify_lines {tables} {
    set delays [dict create]
    set lines {}
    foreach entry $tables {
        lassign $entry pin related type table matrix
        set value [middle $matrix]
        switch -- $table {
            cell_rise - cell_fall {
                dict set delays [list $related $pin $type] $table $value
            }
            fall_constraint {
                switch -- $type {
                    setup_rising - non_seq_setup_rising {lappend lines "    \$setup(negedge $pin, posedge $related, $value);"}
                    hold_rising {
                        lappend lines "    \$hold(posedge $related, negedge $pin, $value);"
                        if {$related eq "CLK"} {
                            lappend lines "    \$nochange(posedge $related, negedge $pin, 0, 0);"
                        }
                    }
                    hold_falling {lappend lines "    \$hold(negedge $related, negedge $pin, $value);"}
                    min_pulse_width {lappend lines "    \$width(negedge $pin, $value);"}
                    default {error "no Verilog check for the fall_constraint of $type"}
                }
            }
            rise_constraint {
                switch -- $type {
                    setup_falling {lappend lines "    \$setup(posedge $pin, negedge $related, $value);"}
                    min_pulse_width {lappend lines "    \$width(posedge $pin, $value);"}
                    default {error "no Verilog check for the rise_constraint of $type"}
                }
            }
            default {
                error "no Verilog form for $table"
            }
        }
    }
    set paths {}
    dict for {key edges} $delays {
        lassign $key related pin type
        set rise [expr {[dict exists $edges cell_rise] ? [dict get $edges cell_rise] : [dict get $edges cell_fall]}]
        set fall [expr {[dict exists $edges cell_fall] ? [dict get $edges cell_fall] : $rise}]
        if {$type eq "rising_edge"} {
            lappend paths "    (posedge $related => ($pin +: 1'b1)) = ($rise, $fall);"
        } else {
            lappend paths "    ($related => $pin) = ($rise, $fall);"
        }
    }
    return [concat $paths $lines]
}

proc specify_write {lib model out} {
    if {![file readable $model]} {
        error "$model: file missing or unreadable"
    }
    set channel [open $model]
    set text [read $channel]
    close $channel
    if {![regexp {module\s+(\w+)} $text -> cell]} {
        error "$model: no module"
    }
    set kept {}
    set skipping 0
    foreach line [split [string trimright $text] "\n"] {
        if {[string match "*// SPECIFY BLOCK*" $line]} {
            set skipping 1
        }
        if {!$skipping && [string trim $line] eq "endmodule"} {
            break
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [string trim $line] eq "endspecify"} {
            set skipping 0
        }
    }
    while {[string trim [lindex $kept end]] eq ""} {
        set kept [lrange $kept 0 end-1]
    }
    set checks [specify_lines [liberty_tables $lib $cell]]
    if {[llength $checks] > 0} {
        lappend kept "" "  // SPECIFY BLOCK generated by char/specify.tcl from the middle grid points of the typical Liberty" \
            "  specify" {*}$checks "  endspecify"
    }
    lappend kept "endmodule"
    set channel [open $out w]
    puts $channel [join $kept "\n"]
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/specify.tcl LIB MODEL_V OUT_V"
        exit 2
    }
    if {[catch {specify_write {*}$argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
