# LOCKED ROWS OF A CELL
# The loop judges the paper and standby rows of a cell, each with the limit and corners of
# the specification. Rows of the cell's other benches are returned apart, for the report.

set judged_figures {paper.delay_ps delay_ps paper.power_uw power_uw paper.droop_pct droop_pct standby.leak_pw leak_pw}

# Rows {name figure bound limit corners} that the loop judges, and the names of the others
proc cell_rows {path cell} {
    global judged_figures
    set rows {}
    set others {}
    foreach block [toml_blocks $path spec] {
        if {![string match "${cell}_*" [dict get $block figure]]} {
            continue
        }
        set name [dict get $block name]
        set figure [string range [dict get $block figure] [string length ${cell}_] end]
        if {![dict exists $judged_figures $figure] || [dict exists $block samples] || [dict exists $block stretch]} {
            lappend others $name
            continue
        }
        set bounds {}
        foreach bound {max min} {
            if {[dict exists $block $bound]} {
                lappend bounds $bound [dict get $block $bound]
            }
        }
        if {[llength $bounds] != 2} {
            error "$path:[dict get $block line]: row $name needs one max or one min"
        }
        set corners [expr {[dict exists $block corners] ? [dict get $block corners] : {}}]
        lappend rows [list $name [dict get $judged_figures $figure] {*}$bounds $corners]
    }
    if {[llength $rows] == 0} {
        error "$path: no paper or standby row of $cell"
    }
    return [list $rows $others]
}

# Failed rows of a point's figures at a corner, each as 'ROW VALUE > LIMIT'. A value
# exactly at its limit passes.
proc corner_failures {rows corner figures} {
    set failures {}
    foreach row $rows {
        lassign $row name figure bound limit corners
        if {[llength $corners] > 0 && $corner ni $corners} {
            continue
        }
        if {![dict exists $figures $figure]} {
            error "no $figure for row $name at $corner"
        }
        set value [dict get $figures $figure]
        if {$bound eq "max" && $value > $limit} {
            lappend failures "$name [format %.4g $value] > $limit"
        } elseif {$bound eq "min" && $value < $limit} {
            lappend failures "$name [format %.4g $value] < $limit"
        }
    }
    return $failures
}

# Limit of a figure's row at a corner, or an empty string
proc row_limit {rows corner figure} {
    foreach row $rows {
        lassign $row name rowfigure bound limit corners
        if {$rowfigure eq $figure && $bound eq "max" && ([llength $corners] == 0 || $corner in $corners)} {
            return $limit
        }
    }
    return ""
}

# TYPICAL FEASIBILITY
# Reasons why a point at the typical corner cannot be a candidate: a failed build or match,
# a missing output event or a droop over its limit
proc typical_reasons {point rows corner} {
    if {[dict exists $point failed]} {
        return [list [dict get $point failed]]
    }
    set reasons {}
    foreach arc [dict get $point missing] {
        lappend reasons "no output event on $arc"
    }
    set limit [row_limit $rows $corner droop_pct]
    if {$limit ne "" && [dict exists $point droop_pct] && [dict get $point droop_pct] > $limit} {
        lappend reasons "droop [format %.3g [dict get $point droop_pct]]% over $limit%"
    }
    return $reasons
}

# PRECHARGE
# The loop's own limit, as the locked file has no precharge row: half the precharge phase
# at 200 MHz, judged at the slow corner
set precharge_limit(ns) 1.25
set precharge_limit(corner) ss_3p00V_125C

proc precharge_corner {corners} {
    global precharge_limit
    if {$precharge_limit(corner) ni $corners} {
        error "the precharge corner $precharge_limit(corner) is not one of $corners"
    }
}

# Reasons from a point's figures by corner: a precharge over the limit at the limit's
# corner, or no precharge where the point failed there. A point not run there yet has no
# reason.
proc precharge_reasons {corners} {
    global precharge_limit
    set corner $precharge_limit(corner)
    if {![dict exists $corners $corner]} {
        return {}
    }
    set figures [dict get $corners $corner]
    if {![dict exists $figures precharge_ns]} {
        return [list "no precharge figure at $corner"]
    }
    set value [dict get $figures precharge_ns]
    if {$value > $precharge_limit(ns)} {
        return [list "precharge [format %.4g $value] ns at $corner, above $precharge_limit(ns) ns"]
    }
    return {}
}

# PARETO FLAGS
# Among the points with no typical reason, a point is on the front when no other point is as
# good in delay, power, area and leakage and better in one of them.
set pareto_figures {delay_ps power_uw area_um2 leak_pw}

proc pareto_flags {points} {
    global pareto_figures
    set flags {}
    foreach point $points {
        if {[llength [dict get $point reasons]] > 0} {
            lappend flags 0
            continue
        }
        set front 1
        foreach other $points {
            if {$other eq $point || [llength [dict get $other reasons]] > 0} {
                continue
            }
            set as_good 1
            set better 0
            foreach figure $pareto_figures {
                set a [dict get $other $figure]
                set b [dict get $point $figure]
                if {$a > $b} {
                    set as_good 0
                    break
                }
                if {$a < $b} {
                    set better 1
                }
            }
            if {$as_good && $better} {
                set front 0
                break
            }
        }
        lappend flags $front
    }
    return $flags
}

# CHOICE
# The least leakage at the typical corner. Values within 2% of the least tie and go on to
# lower power, then smaller area, then the earlier point in sweep order. Points are given
# in sweep order and each must hold leak_pw, power_uw and area_um2.
set tie_fraction 0.02

proc choose_point {points} {
    global tie_fraction
    if {[llength $points] == 0} {
        return ""
    }
    set left $points
    foreach figure {leak_pw power_uw area_um2} {
        set least ""
        foreach point $left {
            set value [dict get $point $figure]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        set kept {}
        foreach point $left {
            if {[dict get $point $figure] <= $least + abs($least) * $tie_fraction} {
                lappend kept $point
            }
        }
        set left $kept
    }
    return [lindex $left 0]
}

# Points that may be chosen: on the front and passing every row at every corner
proc choosable {points corners} {
    set chosen {}
    foreach point $points {
        if {![dict get $point pareto]} {
            continue
        }
        set pass 1
        foreach corner $corners {
            if {![dict exists $point verdict $corner] || [dict get $point verdict $corner] ne "pass"} {
                set pass 0
            }
        }
        if {$pass} {
            lappend chosen $point
        }
    }
    return $chosen
}
