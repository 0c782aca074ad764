# ROUTER REPORT
# Violations left in a detailed_route -output_drc report
proc route_violations {path} {
    if {![file readable $path]} {
        error "$path: no router report"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = |comment:)} $line] || $count == 0} {
            error "$path:$number: unexpected line '$line'"
        }
    }
    return $count
}

# ROW FILL
# Rows given as {name x_min x_max y}, cells as {x_min x_max y}; returns the rows not covered end to end
proc row_gaps {rows cells} {
    set gaps {}
    foreach row $rows {
        lassign $row name row_min row_max row_y
        set covered 0
        foreach cell $cells {
            lassign $cell cell_min cell_max cell_y
            if {$cell_y == $row_y && $cell_min >= $row_min && $cell_max <= $row_max} {
                incr covered [expr {$cell_max - $cell_min}]
            }
        }
        if {$covered != $row_max - $row_min} {
            lappend gaps [list $name $covered [expr {$row_max - $row_min}]]
        }
    }
    return $gaps
}

# ELECTRICAL LIMITS
# An OpenSTA report of max slew and max capacitance for each corner, each section under a line
# "corner NAME". Returns the rows {corner check pin limit value} over their limit.
proc electrical_violations {path corners} {
    if {![file readable $path]} {
        error "$path: no electrical report"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set found {}
    set rows [dict create]
    set corner ""
    set check ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Pin\s+Limit\s+(Slew|Cap)\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            set check ""
            continue
        }
        if {$line in {{max slew} {max capacitance}}} {
            if {$corner eq ""} {
                error "$path:$number: '$line' before any corner"
            }
            set check [lindex $line 1]
            dict set rows [list $corner $check] 0
            continue
        }
        if {$check eq "" || ![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)$} $line -> pin limit value slack verdict]
                || ![string is double -strict $limit] || ![string is double -strict $value]} {
            error "$path:$number: unexpected line '$line'"
        }
        dict incr rows [list $corner $check]
        if {$verdict eq "VIOLATED" || $value > $limit} {
            lappend found [list $corner $check $pin $limit $value]
        }
    }
    foreach corner $corners {
        foreach check {slew capacitance} {
            if {![dict exists $rows [list $corner $check]] || [dict get $rows [list $corner $check]] == 0} {
                error "$path: no max $check of $corner"
            }
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh block/checks.tcl ELECTRICAL_REPORT CORNER ..."
        exit 2
    }
    if {[catch {electrical_violations [lindex $argv 0] [lrange $argv 1 end]} found]} {
        puts stderr "electrical: $found"
        exit 1
    }
    foreach row $found {
        lassign $row corner check pin limit value
        puts "electrical: $pin at $corner has $check $value over its limit $limit"
    }
    exit [expr {[llength $found] > 0}]
}
