# Usage: tclsh loop/loop.tcl CELL ?-j JOBS?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root template numbers.tcl]
source [file join $root char limits.tcl]
source [file join $root char pool.tcl]
source [file join $root loop sweep.tcl]
source [file join $root loop choose.tcl]
source [file join $root loop report.tcl]

set limits_path [file join $root signoff hvlib.limits.toml]
set typical tt_3p30V_25C

# WORKERS
# Each point runs as its own tclsh in its own run folder, at most jobs at once, and
# prints one RESULT line for each corner
proc point_results {result} {
    set results [dict create]
    foreach line [split [dict get $result output] "\n"] {
        if {[regexp {^RESULT (\S+) (.*)$} $line -> corner figures]} {
            dict set results $corner [lindex $figures 0]
        }
    }
    if {[dict get $result status] || [dict size $results] == 0} {
        set results [dict create error "worker stopped: [string range [string trim [dict get $result output]] end-300 end]"]
    }
    return $results
}

proc point_ended {indices position result finished total} {
    progress [lindex $indices $position] [point_results $result] [dict get $result seconds] $finished $total
}

proc progress {index results seconds finished total} {
    global cell points
    set name [dict get [lindex $points $index] name]
    if {[dict exists $results error]} {
        puts "$cell $name $finished/$total [dict get $results error] [format %.1f $seconds] s"
        flush stdout
        return
    }
    dict for {corner figures} $results {
        puts "$cell $name $corner $finished/$total [figures_line $figures] [format %.1f $seconds] s"
    }
    flush stdout
}

proc figures_line {figures} {
    if {[dict exists $figures failed]} {
        return "failed: [dict get $figures failed]"
    }
    set words [list "delay [format %.0f [dict get $figures delay_ps]] ps" \
        "power [format %.1f [dict get $figures power_uw]] uW" "leak [format %.3g [dict get $figures leak_pw]] pW"]
    if {[dict exists $figures droop_pct]} {
        lappend words "droop [format %.1f [dict get $figures droop_pct]]%"
    }
    if {[dict exists $figures glitch_pct]} {
        lappend words "shared fall [format %.0f [dict get $figures share_fall_ps]] ps" "glitch [format %.1f [dict get $figures glitch_pct]]%"
    }
    lappend words "dip [format %.1f [dict get $figures dip_pct]]%" "precharge [format %.3f [dict get $figures precharge_ns]] ns"
    return [join $words ", "]
}

# POINTS
proc point_new {index phase indices} {
    global sweep sizes cell root
    set name [format p%03d $index]
    if {$phase eq "present"} {
        set point_sizes $sizes
    } else {
        set point_sizes [sweep_widths $sweep $sizes $indices]
    }
    set folder [file join $root build loop $cell $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder sizes.tcl] w]
    puts -nonewline $channel [sizes_text $point_sizes]
    close $channel
    set channel [open [file join $folder $cell.cdl] w]
    puts -nonewline $channel [cdl_text [file join $root cells $cell $cell.cdl] $point_sizes]
    close $channel
    return [dict create name $name phase $phase indices $indices sizes $point_sizes folder $folder \
        corners {} verdict {} reasons {} pareto 0 seconds 0 corner_seconds 0]
}

# Runs the given points at the given corners and stores their figures
proc run_points {indices corners} {
    global points jobs typical root cell style
    set batch {}
    foreach index $indices {
        lappend batch [dict create command [list tclsh [file join $root loop point.tcl] $cell $style \
            [dict get [lindex $points $index] folder] {*}$corners]]
    }
    foreach index $indices result [pool::run $batch $jobs [list point_ended $indices]] {
        set results [point_results $result]
        set seconds [dict get $result seconds]
        set point [lindex $points $index]
        if {[dict exists $results error]} {
            foreach corner $corners {
                dict set results $corner [list failed [dict get $results error]]
            }
        }
        foreach corner $corners {
            if {![dict exists $results $corner]} {
                dict set results $corner [list failed "no result at $corner"]
            }
            dict set point corners $corner [dict get $results $corner]
        }
        if {$corners eq [list $typical]} {
            dict set point seconds $seconds
        } else {
            dict set point corner_seconds $seconds
        }
        lset points $index $point
    }
}

# Typical figures, reasons and verdicts of every point, and the front. The precharge
# reason comes from the slow corner, so a front point that fails it leaves the front once
# it has run there, and the points that it hid are run in turn.
proc judge_points {} {
    global points rows typical corner_names
    set judged {}
    foreach point $points {
        set figures [dict get $point corners $typical]
        if {[dict exists $figures failed]} {
            set reasons [list [dict get $figures failed]]
        } else {
            foreach key [dict keys $figures] {
                dict set point $key [dict get $figures $key]
            }
            set reasons [typical_reasons $figures $rows $typical]
        }
        dict set point reasons [concat $reasons [precharge_reasons [dict get $point corners]]]
        foreach corner $corner_names {
            if {![dict exists $point corners $corner]} {
                dict set point verdict $corner "not run"
                continue
            }
            set figures [dict get $point corners $corner]
            if {[dict exists $figures failed]} {
                dict set point verdict $corner "fail: [dict get $figures failed]"
            } elseif {[llength [dict get $figures missing]] > 0} {
                dict set point verdict $corner "fail: no output event on [join [dict get $figures missing] {, }]"
            } else {
                set failures [concat [corner_failures $rows $corner $figures] [precharge_reasons [list $corner $figures]]]
                dict set point verdict $corner [expr {[llength $failures] ? "fail: [join $failures {; }]" : "pass"}]
            }
        }
        lappend judged $point
    }
    set points {}
    foreach point $judged flag [pareto_flags $judged] {
        dict set point pareto $flag
        lappend points $point
    }
}

# Points that run at the other corners: the present sizes and the front, or where no point
# is feasible at the typical corner, the built points with the least excess over their
# rows at the typical corner, so that the best figures found stand in the table
proc corner_candidates {} {
    global points sweep_limits typical
    set indices {}
    set index 0
    foreach point $points {
        if {[dict get $point pareto] || [dict get $point phase] eq "present"} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] > 1} {
        return $indices
    }
    set ranked {}
    set index 0
    foreach point $points {
        set excess [excess $point [list $typical]]
        if {$excess ne "inf"} {
            lappend ranked [list $excess $index]
        }
        incr index
    }
    foreach entry [lrange [lsort -real -index 0 $ranked] 0 [expr {$sweep_limits(centres) - 1}]] {
        lappend indices [lindex $entry 1]
    }
    return [lsort -integer -unique $indices]
}

proc corners_unrun {} {
    global points corner_names typical
    set indices {}
    foreach index [corner_candidates] {
        foreach corner $corner_names {
            if {$corner ne $typical && ![dict exists [lindex $points $index] corners $corner]} {
                lappend indices $index
                break
            }
        }
    }
    return $indices
}

proc run_front {} {
    global corner_names typical
    while {[llength [set indices [corners_unrun]]] > 0} {
        run_points $indices [lsearch -all -inline -not -exact $corner_names $typical]
        judge_points
    }
}

# Centres of the refinement: the best points that pass every corner in the order of the
# choice, or where none passes, the front points with the least excess over their limits
proc refine_centres {} {
    global points corner_names sweep_limits
    set left {}
    foreach point [choosable $points $corner_names] {
        if {[dict get $point phase] ne "present"} {
            lappend left $point
        }
    }
    set centres {}
    while {[llength $centres] < $sweep_limits(centres) && [llength $left] > 0} {
        set best [choose_point $left]
        lappend centres $best
        set left [lsearch -all -inline -not -exact $left $best]
    }
    if {[llength $centres] > 0} {
        set ordered {}
        foreach point $centres {
            lappend ordered [dict get $point indices]
        }
        return $ordered
    }
    set ranked {}
    foreach index [corner_candidates] {
        set point [lindex $points $index]
        if {[dict get $point phase] eq "present"} {
            continue
        }
        lappend ranked [list [excess $point] [dict get $point indices]]
    }
    set ordered {}
    foreach entry [lrange [lsort -real -index 0 $ranked] 0 [expr {$sweep_limits(centres) - 1}]] {
        lappend ordered [lindex $entry 1]
    }
    return $ordered
}

# Sum of the relative excess of every failed row and of the precharge at the given
# corners, by default all
proc excess {point {corners ""}} {
    global rows corner_names precharge_limit
    if {$corners eq ""} {
        set corners $corner_names
    }
    set total 0.0
    foreach corner $corners {
        if {![dict exists $point corners $corner]} {
            continue
        }
        set figures [dict get $point corners $corner]
        if {[dict exists $figures failed] || [llength [dict get $figures missing]] > 0} {
            return inf
        }
        foreach row $rows {
            lassign $row name figure bound limit applies
            if {[llength $applies] > 0 && $corner ni $applies} {
                continue
            }
            set value [dict get $figures $figure]
            if {$bound eq "max" && $value > $limit} {
                set total [expr {$total + $value / double($limit) - 1.0}]
            } elseif {$bound eq "min" && $value < $limit} {
                set total [expr {$total + 1.0 - $value / double($limit)}]
            }
        }
        if {$corner eq $precharge_limit(corner) && [dict get $figures precharge_ns] > $precharge_limit(ns)} {
            set total [expr {$total + [dict get $figures precharge_ns] / $precharge_limit(ns) - 1.0}]
        }
    }
    return $total
}

# MAIN
if {[llength $argv] ni {1 3} || ([llength $argv] == 3 && [lindex $argv 1] ne "-j")} {
    puts stderr "usage: tclsh loop/loop.tcl CELL ?-j JOBS?"
    exit 2
}
set cell [lindex $argv 0]
set jobs [expr {[llength $argv] == 3 ? [lindex $argv 2] : [exec nproc]}]
set begin [clock milliseconds]

set sweep [sweep_read [file join $root cells $cell sweep.tcl]]
set style [dict get $sweep style]
set sizes [sizes_load [file join $root cells $cell sizes.tcl]]
lassign [cell_rows $limits_path $cell] rows other_rows
set corner_names {}
foreach corner [corners_read $limits_path] {
    lappend corner_names [dict get $corner name]
}
precharge_corner $corner_names
if {![file exists [file join $root build extracted hv_inv_x1.spice]] || ![file exists [file join $root build gds hv_tap.gds]]} {
    puts stderr "loop: run make first, as the decks load build/extracted/hv_inv_x1.spice and the match needs build/gds/hv_tap.gds"
    exit 1
}
file delete -force [file join $root build loop $cell]

# PRESENT SIZES AND COARSE GRID
# The committed sizes run first as a point of their own, outside the grid
set points [list [point_new 0 present {}]]
set coarse [sweep_coarse $sweep]
foreach indices $coarse {
    lappend points [point_new [llength $points] coarse $indices]
}
puts "$cell: the present sizes and [llength $coarse] coarse points at $typical on $jobs workers"
set all {}
for {set index 0} {$index < [llength $points]} {incr index} {
    lappend all $index
}
run_points $all $typical
judge_points
run_front

# REFINEMENT
set known {}
foreach point [lrange $points 1 end] {
    lappend known [dict get $point indices]
}
set refined [sweep_refine $sweep [refine_centres] $known]
set first [llength $points]
foreach indices $refined {
    lappend points [point_new [llength $points] refine $indices]
}
puts "$cell: [llength $refined] refined points"
if {[llength $refined] > 0} {
    set new {}
    for {set index $first} {$index < [llength $points]} {incr index} {
        lappend new $index
    }
    run_points $new $typical
    judge_points
    run_front
}

# CHOICE
set chosen [choose_point [choosable $points $corner_names]]
set csv [file join $root doc loop ${cell}_pareto.csv]
file mkdir [file dirname $csv]
set channel [open $csv w]
puts -nonewline $channel [pareto_csv $cell $points $sizes $corner_names $typical $chosen]
close $channel
set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
set best ""
if {$chosen eq ""} {
    set least inf
    foreach point $points {
        if {[dict size [dict get $point corners]] == [llength $corner_names] && [excess $point] < $least} {
            set least [excess $point]
            set best $point
        }
    }
}
puts [loop_summary $cell $points $chosen $best $rows $other_rows $corner_names $typical $seconds $jobs]
if {$chosen ne ""} {
    set channel [open [file join $root cells $cell sizes.tcl] w]
    puts -nonewline $channel [sizes_text [dict get $chosen sizes]]
    close $channel
    set text [cdl_text [file join $root cells $cell $cell.cdl] [dict get $chosen sizes]]
    set channel [open [file join $root cells $cell $cell.cdl] w]
    puts -nonewline $channel $text
    close $channel
}
