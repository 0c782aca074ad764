# Usage: tclsh char/char.tcl CORNER CELL OUT_FRAGMENT
# Characterises one cell at one corner and writes its Liberty cell group. make runs one of
# these for each cell and corner in parallel, so each runs ngspice one deck at a time.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {tables corners cells waves measure spice plans leakage constraints liberty} {
    source [file join $root char $part.tcl]
}

proc jobs {} {
    global env
    if {[info exists env(HVLIB_JOBS)]} {
        return $env(HVLIB_JOBS)
    }
    return 1
}

# Run lanes in one deck and hand each lane's waves to a command
proc run_lanes {folder corner lanes tstop command} {
    file delete -force $folder
    set names [deck_write $folder $corner $lanes $tstop]
    runner::run [list $folder] 1
    set waves [run_waves $folder $names $tstop]
    set results {}
    set index 0
    foreach lane $lanes {
        lappend results [{*}$command $lane $index $waves]
        incr index
    }
    return $results
}

# TIMING ARCS
proc characterise_arcs {cell corner folder} {
    global tables
    set runs {}
    set lanes_of {}
    set i 0
    foreach slew $tables(slews) {
        set j 0
        foreach load $tables(loads) {
            lassign [arc_plan $cell $slew $load [list $i $j]] lanes tstop
            set path [file join $folder arc_${i}_$j]
            file delete -force $path
            # Fast output edges at light loads need short steps for their slews
            set maxstep [expr {min(50e-12, 10e-12 + 200e-12 * $load)}]
            set trtol [expr {$load <= 0.01 ? 0.15 : ""}]
            set names [deck_write $path $corner $lanes $tstop {} $maxstep $trtol]
            lappend runs [list $path $lanes $names $tstop]
            incr j
        }
        incr i
    }
    runner::run [lmap run $runs {lindex $run 0}] [jobs]
    foreach run $runs {
        lassign $run path lanes names tstop
        set waves [run_waves $path $names $tstop]
        set index 0
        foreach lane $lanes {
            lane_measure $cell $lane $index $waves [dict get $corner vdd]
            incr index
        }
    }
}

# LEAKAGE
proc characterise_leakage {cell corner folder} {
    global found
    set states [leakage_states $cell]
    lassign [leakage_lanes $cell $states] lanes tstop
    set walk [file join $folder leak_walk]
    file delete -force $walk
    deck_write $walk $corner $lanes $tstop [list "wrnodev nodes.txt"]
    runner::run [list $walk] 1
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
        runner::run $folders [jobs]
        set moved {}
        foreach point $folders {
            set index [file tail $point]
            set state [lindex $states $index]
            set figures [log_figures [file join $point run.log]]
            foreach key [list leak "v([lane_node $index y])"] {
                if {![dict exists $figures $key]} {
                    error "$point: ngspice printed no $key"
                }
            }
            set level [dict get $figures "v([lane_node $index y])"]
            set kept [expr {abs($level - [dict get $state y] * $vdd) <= 0.1 * $vdd}]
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
proc characterise_constraints {cell corner folder} {
    global tables found
    set vdd [dict get $corner vdd]
    set constraints [constraint_list $cell]
    if {[llength $constraints] == 0} {
        return
    }
    set previous {}
    set slew_index 0
    foreach slew $tables(clock_slews) {
        set states {}
        foreach constraint $constraints {
            lassign [constraint_bracket $slew] near far
            if {[dict exists $previous $constraint]} {
                set value [dict get $previous $constraint]
                set near [expr {$value - 32e-12}]
                set far [expr {$value + 32e-12}]
            }
            dict set states $constraint [bisect_start $near $far]
        }

        # Baselines and both ends; a seeded bracket that fails falls back to the widest
        set round 0
        set baselines [dict create]
        while {1} {
            set trials {}
            dict for {constraint state} $states {
                if {[dict get $state checked]} {
                    continue
                }
                foreach offset [list "" [dict get $state near] [dict get $state far]] {
                    lappend trials [list $constraint $offset]
                }
            }
            if {[llength $trials] == 0} {
                break
            }
            set judged [run_trials $cell $corner $slew $trials [file join $folder ends_${slew_index}_$round]]
            dict for {constraint state} $states {
                if {[dict get $state checked]} {
                    continue
                }
                lassign [dict get $judged [list $constraint ""]] expect base
                dict set baselines $constraint $base
                set near_passes [constraint_passes $expect [lindex [dict get $judged [list $constraint [dict get $state near]]] 1] $base $vdd]
                set far_passes [constraint_passes $expect [lindex [dict get $judged [list $constraint [dict get $state far]]] 1] $base $vdd]
                if {[catch {bisect_ends $state $near_passes $far_passes} checked]} {
                    if {![dict exists $previous $constraint] || $round > 0} {
                        error "$cell [join $constraint] at CLK slew $slew ns: $checked"
                    }
                    lassign [constraint_bracket $slew] near far
                    dict set states $constraint [bisect_start $near $far]
                } else {
                    dict set states $constraint $checked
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
            set judged [run_trials $cell $corner $slew $trials [file join $folder bisect_${slew_index}_$round]]
            dict for {key outcome} $judged {
                lassign $key constraint offset
                lassign $outcome expect trial
                set passes [constraint_passes $expect $trial [dict get $baselines $constraint] $vdd]
                dict set states $constraint [bisect_update [dict get $states $constraint] $offset $passes]
            }
            incr round
        }
        dict for {constraint state} $states {
            dict set previous $constraint [dict get $state far]
            lassign $constraint kind pin
            dict lappend found [list $cell $kind $pin $slew_index] [expr {[dict get $state far] * 1e9}]
        }
        incr slew_index
    }
}

proc lane_outcome_at {vdd lane index waves} {
    return [lane_outcome $lane $index $waves $vdd]
}

# Outcomes of constraint trials {constraint offset} in one deck, keyed by the trial
proc run_trials {cell corner slew trials folder} {
    set lanes {}
    set tstop 0
    foreach trial $trials {
        lassign [constraint_lane $cell [lindex $trial 0] $slew [lindex $trial 1]] lane end
        lappend lanes $lane
        set tstop [expr {max($tstop, $end)}]
    }
    set outcomes [run_lanes $folder $corner $lanes $tstop [list lane_outcome_at [dict get $corner vdd]]]
    set judged [dict create]
    foreach trial $trials outcome $outcomes {
        dict set judged $trial $outcome
    }
    return $judged
}

# MAIN
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/char.tcl CORNER CELL OUT_FRAGMENT"
    exit 2
}
lassign $argv corner_name cell out
set begin [clock milliseconds]
set found [dict create]
if {[catch {
    set corner [corner_find [corners_read [file join $root signoff hvlib.limits.toml]] $corner_name]
    if {![info exists cells($cell)]} {
        error "no cell $cell in char/cells.tcl"
    }
    if {[dict get $cells($cell) kind] ne "tap"} {
        set folder [file join $root build char $corner_name $cell]
        set ports($cell) [netlist_ports [file join $root build extracted $cell.spice] $cell]
        characterise_arcs $cell $corner $folder
        characterise_leakage $cell $corner $folder
        characterise_constraints $cell $corner $folder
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
puts $channel "$runner::count [format %.1f $seconds]"
close $channel
puts "char $corner_name $cell: $runner::count ngspice runs in [format %.0f $seconds] s"
