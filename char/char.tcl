# Usage: tclsh char/char.tcl CORNER CELL OUT_FRAGMENT ?TYPICAL_SEEDS?
# Characterises one cell at one corner and writes its Liberty cell group. make runs one of
# these for each cell and corner in parallel, so each runs ngspice one deck at a time.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {tables limits figures pool cells waves measure spice plans leakage constraints liberty specify} {
    source [file join $root char $part.tcl]
}

proc jobs {} {
    global env
    if {[info exists env(HVLIB_JOBS)]} {
        return $env(HVLIB_JOBS)
    }
    return 1
}

# DECKS OF LANES
# Lanes run in decks of their own unless they share every edge time. Each edge forces short
# steps on every lane of its deck, so a deck of lanes with staggered edges cost twice as much
# as the same lanes run one by one. With alone set every lane runs by itself, because the
# steps of a deck, and so a trial's verdict within a picosecond of its limit, depend on the
# other lanes in it. Returns for each lane a dict of the waves of its deck, its index there,
# and with nodes set, its node voltages at the end.
proc run_grouped {folder corner lanes stops options {nodes 0} {alone 0}} {
    set groups [dict create]
    set position 0
    foreach lane $lanes stop $stops {
        dict lappend groups [expr {$alone ? $position : [lane_signature $lane $stop]}] $position
        incr position
    }
    file delete -force $folder
    if {$nodes} {
        dict lappend options extra "wrnodev nodes.txt"
    }
    set decks {}
    set number 0
    dict for {key members} $groups {
        set deck [file join $folder g$number]
        set stop [tcl::mathfunc::max {*}[lmap member $members {lindex $stops $member}]]
        set names [deck_write $deck $corner [lmap member $members {lindex $lanes $member}] $stop $options]
        lappend decks [list $deck $members $names $stop]
        incr number
    }
    spice_runs [lmap deck $decks {lindex $deck 0}] [jobs]

    set results [lrepeat [llength $lanes] {}]
    foreach deck $decks {
        lassign $deck path members names stop
        set waves [run_waves $path $names $stop]
        set saved [expr {$nodes ? [nodes_read [file join $path nodes.txt]] : {}}]
        set index 0
        foreach member $members {
            set result [dict create waves $waves index $index]
            if {$nodes} {
                dict set result nodes [dict get $saved $index]
            }
            lset results $member $result
            incr index
        }
    }
    return $results
}

proc lane_signature {lane stop} {
    set start [expr {[dict exists $lane start] ? [dict get $lane start] : 0.0}]
    set times {}
    dict for {pin source} [dict get $lane sources] {
        foreach point [points_from [pwl_points {*}$source 1.0] $start] {
            lappend times [format %.5e [lindex $point 0]]
        }
    }
    return [list [dict get $lane cell] [dict exists $lane ic] [lsort -unique -real $times] [format %.5e $stop]]
}

# TIMING ARCS
proc characterise_arcs {cell corner folder} {
    global tables
    set walked [arc_walk $cell $corner [file join $folder arc_walk]]
    set i 0
    foreach slew $tables(slews) {
        set j 0
        foreach load $tables(loads) {
            lassign [arc_plan $cell $slew $load [list $i $j]] lanes tstop
            set lanes [lmap lane $lanes {
                expr {[dict exists $lane walk] ? [dict replace $lane ic [dict get $walked [dict get $lane walk]]] : $lane}
            }]

            # trtol 1 keeps the truncation error small at the 20% and 80% crossings of every
            # output edge, at every load
            set maxstep [expr {min(50e-12, 20e-12 + 200e-12 * $load)}]
            set options [dict create maxstep $maxstep trtol 1]
            set stops [lmap lane $lanes {expr {$tstop - ([dict exists $lane start] ? [dict get $lane start] : 0.0)}}]
            set results [run_grouped [file join $folder arc_${i}_$j] $corner $lanes $stops $options]
            foreach lane $lanes result $results {
                lane_measure $cell $lane [dict get $result index] [dict get $result waves] [dict get $corner vdd]
            }
            incr j
        }
        incr i
    }
}

# States that lanes marked walk start from, by their walk, reached at the lightest load and
# quickest slew
proc arc_walk {cell corner folder} {
    global tables
    lassign [arc_plan $cell [lindex $tables(slews) 0] [lindex $tables(loads) 0] {0 0}] lanes
    set walks {}
    set walk_lanes {}
    set stops {}
    foreach lane $lanes {
        if {[dict exists $lane walk] && [dict get $lane walk] ni $walks} {
            lappend walks [dict get $lane walk]
            lappend walk_lanes [dict remove $lane start walk]
            lappend stops [dict get $lane start]
        }
    }
    if {[llength $walks] == 0} {
        return {}
    }
    set results [run_grouped $folder $corner $walk_lanes $stops [dict create probes y] 1]
    set walked [dict create]
    foreach walk $walks result $results {
        dict set walked $walk [dict get $result nodes]
    }
    return $walked
}

# LEAKAGE
proc characterise_leakage {cell corner folder} {
    global found cells
    set states [leakage_states $cell]
    lassign [leakage_lanes $cell $states] lanes tstop
    set walk [file join $folder leak_walk]
    file delete -force $walk
    deck_write $walk $corner $lanes $tstop [dict create extra [list "wrnodev nodes.txt"]]
    spice_runs [list $walk] 1
    set channel [open [file join $walk nodes.txt]]
    set nodes [read $channel]
    close $channel

    set walked [dict create]
    foreach line [split $nodes "\n"] {
        if {[regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            dict set walked $node $value
        }
    }

    # Free operating points first, then the lost states again with X and Y pinned
    set vdd [dict get $corner vdd]
    set lost {}
    foreach pass {free pinned} {
        set folders {}
        set index 0
        foreach lane $lanes state $states {
            if {$pass eq "free" || $index in $lost} {
                set point [file join $folder leak_$pass $index]
                file delete -force $point
                leakage_deck $point $corner $lane $index $state $walked [expr {$pass eq "pinned"}]
                lappend folders $point
            }
            incr index
        }
        spice_runs $folders [jobs]
        set moved {}
        foreach point $folders {
            set index [file tail $point]
            set state [lindex $states $index]
            operating_point_solved [file join $point run.log]
            set figures [figures_read [file join $point run.log]]
            if {![dict exists $figures leak]} {
                error "$point: ngspice printed no leak"
            }
            if {[catch {outputs_kept $state $index $figures $vdd} kept]} {
                error "$point: $kept"
            }
            if {[dict exists $figures "v(x$index.dyn)"] && [dict exists $walked "x$index.dyn"]} {
                set drift [expr {abs([dict get $figures "v(x$index.dyn)"] - [dict get $walked "x$index.dyn"])}]
                set kept [expr {$kept && $drift <= 0.1 * $vdd}]
            }
            if {[dict exists $figures "v(x$index.x)"] && [dict exists $walked "x$index.x"]} {
                set before [expr {[dict get $walked "x$index.x"] > $vdd / 2.0}]
                set after [expr {[dict get $figures "v(x$index.x)"] > $vdd / 2.0}]
                set kept [expr {$kept && $before == $after}]
            }
            if {!$kept} {
                if {$pass eq "pinned"} {
                    error "$cell: even with X and Y pinned the operating point of '[dict get $state when]' leaves the walked state"
                }
                if {[dict get $cells($cell) kind] ne "held"} {
                    error "$cell: the operating point of state '[dict get $state when]' leaves the walked state"
                }
                lappend moved $index
            }
            dict set found [list $cell leakage [dict get $state when]] [expr {[dict get $figures leak] * 1e12}]
        }
        set lost $moved
        if {[llength $lost] == 0} {
            break
        }
    }
}

# CONSTRAINTS
# Each bisection tries brackets in turn until both of its ends hold: a 2 ps bracket at the
# committed Liberty's value, then one about the value predicted from the typical corner or the
# previous CLK slew, then the widest. The CLK low pulse takes the bracket of its scan in place
# of the last two. Constraints that the Liberty states as one worst value (over held values
# and loads) keep the committed value together when every one passes there and one fails 2 ps
# short of it.
proc characterise_constraints {cell corner folder seeds committed} {
    global tables found judged
    set vdd [dict get $corner vdd]
    set constraints [constraint_list $cell]
    if {[llength $constraints] == 0} {
        return
    }
    set step [expr {$tables(resolution_ps) * 1e-12}]
    set previous {}
    set slew_index 0
    foreach slew $tables(clock_slews) {
        set forks {}
        foreach constraint $constraints {
            lassign $constraint kind pin previous_value load
            lassign [constraint_bracket $kind $slew $load] near far
            dict set forks $constraint [constraint_fork $cell $constraint $slew $near $far]
        }
        set starts [fork_run $cell $corner $slew $constraints $forks [file join $folder fork_$slew_index]]
        set context [dict create cell $cell corner $corner slew $slew forks $forks starts $starts]
        lassign [pulse_scan $context $constraints [file join $folder scan_$slew_index]] scanned baselines

        set states {}
        set brackets {}
        foreach constraint $constraints {
            lassign $constraint kind pin previous_value load
            lassign [constraint_bracket $kind $slew $load] near far
            if {[dict exists $scanned $constraint]} {
                lassign [dict get $scanned $constraint] near far
            }
            set tries {}
            if {[dict exists $committed [list $kind $pin]]} {
                set value [lindex [dict get $committed [list $kind $pin]] $slew_index]
                if {$value - $step > $near && $value < $far} {
                    lappend tries [list committed [expr {$value - $step}] $value]
                }
            }
            if {[dict exists $scanned $constraint]} {
                lappend tries [list scanned $near $far]
            } else {
                set seed [constraint_seed $constraint $slew_index $previous $seeds $near $far]
                if {[llength $seed] == 2} {
                    lappend tries [list predicted {*}$seed]
                }
                lappend tries [list widest $near $far]
            }
            dict set brackets $constraint $tries
            dict set states $constraint [bracket_start [lindex $tries 0]]
        }

        # Baselines and both ends, until every bisection has a bracket
        set round 0
        while {1} {
            set trials {}
            dict for {constraint state} $states {
                if {![dict get $state checked]} {
                    foreach offset [list "" [dict get $state near] [dict get $state far]] {
                        lappend trials [list $constraint $offset]
                    }
                }
            }
            if {[llength $trials] == 0} {
                break
            }
            set judged_ends [run_trials $context $trials {} [file join $folder ends_${slew_index}_$round]]
            set ends [dict create]
            dict for {constraint state} $states {
                if {![dict get $state checked]} {
                    dict set baselines $constraint [dict get $judged_ends [list $constraint baseline]]
                    dict set ends $constraint [list [dict get $judged_ends [list $constraint [dict get $state near]]] \
                        [dict get $judged_ends [list $constraint [dict get $state far]]]]
                }
            }
            set kept [committed_kept $brackets $ends]
            dict for {constraint verdicts} $ends {
                lassign $verdicts near_passes far_passes
                set state [dict get $states $constraint]
                set tries [dict get $brackets $constraint]
                if {$constraint in $kept} {
                    dict set states $constraint [dict replace $state checked 1]
                } elseif {![catch {bisect_ends $state $near_passes $far_passes} checked]} {
                    dict set states $constraint $checked
                } elseif {[llength $tries] > 1} {
                    set tries [lrange $tries 1 end]
                    dict set brackets $constraint $tries
                    dict set states $constraint [bracket_start [lindex $tries 0]]
                } else {
                    error "$cell [join $constraint] at CLK slew $slew ns: $checked"
                }
            }
            incr round
        }

        # Bisection rounds
        set round 0
        while {1} {
            set trials {}
            dict for {constraint state} $states {
                if {![bisect_done $state]} {
                    lappend trials [list $constraint [bisect_next $state]]
                }
            }
            if {[llength $trials] == 0} {
                break
            }
            set judged_round [run_trials $context $trials $baselines [file join $folder bisect_${slew_index}_$round]]
            foreach trial $trials {
                lassign $trial constraint offset
                dict set states $constraint [bisect_update [dict get $states $constraint] $offset [dict get $judged_round $trial]]
            }
            incr round
        }
        dict for {constraint state} $states {
            dict set previous $constraint [dict get $state far]
            dict lappend judged $constraint [dict get $state far]
            lassign $constraint kind pin
            dict lappend found [list $cell $kind $pin $slew_index] [expr {[dict get $state far] * 1e9}]
        }
        incr slew_index
    }
}

# A bisection state on a bracket {source near far}. The ends of a scanned bracket were
# judged by the scan.
proc bracket_start {try} {
    lassign $try source near far
    if {$source ne "scanned"} {
        return [bisect_start $near $far]
    }
    return [dict replace [bisect_start $near $far] checked 1]
}

# CLK LOW PULSE SCAN
# The CLK to Y delay after a low pulse does not shrink steadily with the width in
# dom_or2_hold2, so a bisection from the widest bracket could stop on any change of verdict.
# Widths from the full phase down, in steps of at most 100 ps, run until one fails, which
# leaves the least width from which every longer width of the scan passes. Returns the
# bracket {failing passing} of each low pulse constraint and the baselines of the scan.
proc pulse_scan {context constraints folder} {
    set widths [dict create]
    set verdicts [dict create]
    foreach constraint $constraints {
        lassign $constraint kind pin previous load
        if {$kind eq "pulse_low"} {
            dict set widths $constraint [pulse_scan_widths [dict get $context slew] $load]
            dict set verdicts $constraint {}
        }
    }
    set scanned [dict create]
    set baselines [dict create]
    set round 0
    while {[dict size $scanned] < [dict size $widths]} {
        set trials {}
        dict for {constraint list} $widths {
            if {![dict exists $scanned $constraint]} {
                if {$round == 0} {
                    lappend trials [list $constraint ""]
                }
                lappend trials [list $constraint [lindex $list $round]]
            }
        }
        set judged_round [run_trials $context $trials $baselines [file join $folder round_$round]]
        foreach trial $trials {
            lassign $trial constraint width
            if {$width eq ""} {
                dict set baselines $constraint [dict get $judged_round [list $constraint baseline]]
                continue
            }
            dict lappend verdicts $constraint [dict get $judged_round $trial]
            if {[catch {scan_bracket [dict get $widths $constraint] [dict get $verdicts $constraint]} bracket]} {
                error "[dict get $context cell] [join $constraint] at CLK slew [dict get $context slew] ns: $bracket"
            }
            if {[llength $bracket] == 2} {
                dict set scanned $constraint $bracket
            }
        }
        incr round
    }
    return [list $scanned $baselines]
}

# Runs of every constraint's baseline up to its fork, returning the node voltages there
proc fork_run {cell corner slew constraints forks folder} {
    global tables
    set lanes {}
    set stops {}
    foreach constraint $constraints {
        set lane [lindex [constraint_lane $cell $constraint $slew ""] 0]
        lappend lanes $lane
        lappend stops [dict get $forks $constraint]
    }
    set options [dict create probes y maxstep [expr {$tables(trial_step_ps) * 1e-12}]]
    set results [run_grouped $folder $corner $lanes $stops $options 1]
    set starts [dict create]
    foreach constraint $constraints result $results {
        dict set starts $constraint [dict get $result nodes]
    }
    return $starts
}

# Verdicts of constraint trials {constraint offset}, each started from its constraint's
# fork. Offset "" is the baseline, whose outcome is returned under the key
# {constraint baseline}; trials without their baseline among them are judged against
# baselines. A trial that holds a value must then keep it through a clock-stopped run.
proc run_trials {context trials baselines folder} {
    global tables
    set cell [dict get $context cell]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set lanes {}
    set stops {}
    set retain 0
    foreach trial $trials {
        lassign $trial constraint offset
        lassign [constraint_lane $cell $constraint [dict get $context slew] $offset] lane end
        set fork [dict get $context forks $constraint]
        dict set lane start $fork
        dict set lane ic [dict get $context starts $constraint]
        lappend lanes $lane
        lappend stops [expr {$end - $fork}]
        set retain [expr {$retain || [dict get [lindex [dict get $lane measures] 0] retention]}]
    }
    set options [dict create maxstep [expr {$tables(trial_step_ps) * 1e-12}]]
    set results [run_grouped $folder $corner $lanes $stops $options $retain 1]

    set outcomes {}
    foreach trial $trials lane $lanes result $results {
        lassign $trial constraint offset
        set outcome [lane_outcome $lane [dict get $result index] [dict get $result waves] $vdd]
        if {$offset eq ""} {
            dict set baselines $constraint [lindex $outcome 1]
        }
        lappend outcomes $outcome
    }

    set judged [dict create]
    set kept {}
    set held [dict create]
    foreach trial $trials lane $lanes outcome $outcomes result $results {
        lassign $trial constraint offset
        lassign $outcome expect measured
        set retention [dict get [lindex [dict get $lane measures] 0] retention]
        if {$offset eq ""} {
            dict set judged [list $constraint baseline] $measured
        } else {
            set passes [constraint_passes $expect $measured [dict get $baselines $constraint] $vdd]
            dict set judged $trial $passes
            if {!$passes} {
                set retention 0
            }
        }
        if {$retention} {
            lappend kept $trial $lane [dict get $result nodes]
            dict set held $trial [dict get [lindex [dict get $lane measures] 0] held]
        }
    }

    # Held values with the clock stopped, baselines first
    if {[llength $kept] == 0} {
        return $judged
    }
    set ranges [retention_run $corner $kept [file join $folder retention]]
    dict for {trial range} $ranges {
        lassign $trial constraint offset
        if {$offset eq ""} {
            dict set judged [list $constraint baseline] stopped $range
            dict set baselines $constraint stopped $range
            if {![in_band [dict get $held $trial] $range $vdd]} {
                puts "char [dict get $corner name] $cell: [join $constraint] at CLK slew [dict get $context slew] ns\
                    leaves the band without a violation, Y [format %.3f [lindex $range 0]] to [format %.3f [lindex $range 1]] V"
            }
        }
    }
    dict for {trial range} $ranges {
        lassign $trial constraint offset
        if {$offset ne ""} {
            dict set judged $trial [held_kept [dict get $held $trial] $range [dict get $baselines $constraint stopped] $vdd]
        }
    }
    return $judged
}

# Clock-stopped runs at 125 C out to the retention floor, from the node voltages at the end
# of each kept trial {trial lane nodes}, with CLK low and the inputs dropped. Returns a dict
# of trial to the range {lowest highest} of Y.
proc retention_run {corner kept folder} {
    global tables cells
    set vdd [dict get $corner vdd]
    set floor [dict get $corner retention_floor]
    set quick [ns $tables(quick)]
    set lanes {}
    set trials {}
    foreach {trial lane nodes} $kept {
        set cell [dict get $lane cell]
        set finish [dict get [lindex [dict get $lane measures] 0] finish]
        if {[points_at [pwl_points {*}[dict get $lane sources CLK] 1.0] $finish] > 0.5} {
            error "[join [lindex $trial 0]]: CLK is high at the end of the trial"
        }
        set sources [dict create CLK [list 0 {}]]
        foreach pin [dict get $cells($cell) data] {
            set level [expr {round([points_at [pwl_points {*}[dict get $lane sources $pin] 1.0] $finish])}]
            dict set sources $pin [list $level [expr {$level ? [list [list 1e-9 0 $quick]] : {}}]]
        }
        set held [lane $cell $sources [dict get $lane loads] {}]
        dict set held ic $nodes
        lappend lanes $held
        lappend trials $trial
    }
    set options [dict create probes y maxstep 100e-9 temp 125]
    set results [run_grouped $folder $corner $lanes [lrepeat [llength $lanes] $floor] $options 0 1]
    set ranges [dict create]
    foreach trial $trials result $results {
        dict set ranges $trial [wave_range [dict get $result waves] "[dict get $result index]:Y" 0 $floor]
    }
    return $ranges
}

# Values that the typical corner's run hands to the others
proc seeds_write {cell path} {
    global judged
    set values [dict create]
    foreach constraint [constraint_list $cell] {
        dict set values $constraint [dict get $judged $constraint]
    }
    set channel [open $path w]
    puts $channel [dict create delay [found_value [list $cell delay "CLK rise" 2 2]] values $values]
    close $channel
}

# MAIN
if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh char/char.tcl CORNER CELL OUT_FRAGMENT ?TYPICAL_SEEDS?"
    exit 2
}
lassign $argv corner_name cell out typical_seeds
set begin [clock milliseconds]
set found [dict create]
set judged [dict create]
if {[catch {
    set limits [file join $root signoff hvlib.limits.toml]
    set corner [corner_find [corners_read $limits] $corner_name]
    if {$cell ni [cells_load $root]} {
        error "no cell $cell with a folder in the cell list of $limits"
    }
    if {[dict get $cells($cell) kind] ni {tap fill}} {
        set folder [file join $root build char $corner_name $cell]
        set ports($cell) [netlist_ports [file join $root build extracted $cell.spice] $cell]
        if {[dict get $cells($cell) kind] eq "held"} {
            dict set corner retention_floor [retention_floor $limits $cell $corner_name]
        }
        if {[dict get $cells($cell) kind] ne "tie"} {
            characterise_arcs $cell $corner $folder
        }
        characterise_leakage $cell $corner $folder
        set seeds {}
        if {$typical_seeds ne "" && [llength [constraint_list $cell]] > 0} {
            set seeds [seeds_read $typical_seeds]
            dict set seeds ratio [expr {[found_value [list $cell delay "CLK rise" 2 2]] / [dict get $seeds delay]}]
        }
        set committed [committed_constraints [file join $root lib hvlib_$corner_name.lib] $cell]
        characterise_constraints $cell $corner $folder $seeds $committed
        if {[llength [constraint_list $cell]] > 0} {
            seeds_write $cell [file rootname $out].seeds
        }
    }
    set channel [open $out w]
    puts $channel [join [liberty_cell $cell] "\n"]
    close $channel
} message]} {
    puts stderr "char $corner_name $cell: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
set channel [open [file rootname $out].runs w]
puts $channel "$pool::started [format %.1f $seconds]"
close $channel
puts "char $corner_name $cell: $pool::started ngspice runs in [format %.0f $seconds] s"
