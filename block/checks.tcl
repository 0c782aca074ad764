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
