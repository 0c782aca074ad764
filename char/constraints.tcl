# CONSTRAINTS
# setup_rising: how long before CLK rises an input may fall at the latest.
# hold_rising: how long after CLK rises an input must stay high.
# hold_falling (hold2): how long after CLK falls an input must stay high.
# Each is judged at Y against a baseline run of the same cell with no violating event.

proc constraint_list {cell} {
    global cells
    set info $cells($cell)
    set found {}
    if {![dict exists $info data]} {
        return {}
    }
    foreach pin [dict get $info data] {
        if {[dict get $info kind] eq "domino"} {
            lappend found [list setup $pin 0] [list hold_rising $pin 0]
            continue
        }
        lappend found [list setup $pin 0] [list setup $pin 1] [list hold_rising $pin 0] [list hold_rising $pin 1]
        if {[dict exists $info hold_falling]} {
            lappend found [list hold_falling $pin 1]
        }
    }
    return $found
}

# The widest bracket: a far offset that passes and a near one that fails
proc constraint_bracket {slew} {
    set period [phase_length $slew [lindex $::tables(loads) 0]]
    return [list [expr {-0.25 * $period}] [expr {0.5 * $period}]]
}

# A lane for one constraint trial; offset "" is the baseline without a violating event
proc constraint_lane {cell constraint slew offset} {
    global cells tables
    lassign $constraint kind pin previous
    set held [expr {[dict get $cells($cell) kind] eq "held"}]
    set load [lindex $tables(loads) 0]
    set s [ns $slew]
    set q [ns $tables(quick)]
    set r [ramp_length $s]
    set period [phase_length $slew $load]
    set t0 [start_time]
    set baseline [expr {$offset eq ""}]
    if {$baseline && $kind eq "setup"} {
        set offset [lindex [constraint_bracket $slew] 1]
    }

    switch -- $kind {
        setup {
            if {$held} {
                set event [expr {$t0 + 2.5 * $period}]
                set clock [list [list $t0 1 $q] [list [expr {$t0 + $period}] 0 $q] [list $event 1 $s]]
                if {$previous} {
                    set data [list 1 [list [list [expr {$event - $offset}] 0 $s]]]
                    set expect fall
                } else {
                    set data [list 0 [list [list [expr {$t0 + 1.25 * $period}] 1 $q] [list [expr {$event - $offset}] 0 $s]]]
                    set expect low
                }
            } else {
                set event [expr {$t0 + $period}]
                set clock [list [list $event 1 $s] [list [expr {$event + $period}] 0 $q]]
                set data [list 1 [list [list [expr {$event - $offset}] 0 $s]]]
                set expect low
            }
            set end [expr {$event + $period - $r}]
        }
        hold_rising {
            set fall [expr {$baseline ? {} : [list [list [expr {$t0 + ($held ? 2.5 : 1.0) * $period + $offset}] 0 $s]]}]
            if {$held} {
                set event [expr {$t0 + 2.5 * $period}]
                set clock [list [list $t0 1 $q] [list [expr {$t0 + $period}] 0 $q] [list $event 1 $s] \
                    [list [expr {$event + $period}] 0 $q]]
                if {$previous} {
                    set data [list 1 $fall]
                    set expect high
                } else {
                    set data [list 0 [concat [list [list [expr {$t0 + 1.25 * $period}] 1 $q]] $fall]]
                    set expect rise
                }
            } else {
                set event [expr {$t0 + $period}]
                set clock [list [list $event 1 $s] [list [expr {$event + $period}] 0 $q]]
                set data [list 1 $fall]
                set expect rise
            }
            set end [expr {$event + $period - $r}]
        }
        hold_falling {
            set event [expr {$t0 + $period}]
            set clock [list [list $t0 1 $q] [list $event 0 $s]]
            set data [list 1 [expr {$baseline ? {} : [list [list [expr {$event + $offset}] 0 $s]]}]]
            set expect high
            set end [expr {$event + 2.0 * $period}]
        }
        default {
            error "unknown constraint $kind"
        }
    }
    set sources [dict create CLK [list 0 $clock]]
    foreach other [dict get $cells($cell) data] {
        dict set sources $other [expr {$other eq $pin ? $data : [list 0 {}]}]
    }
    set measure [list judge $expect [expr {$event - $r}] $event $end]
    return [list [lane $cell $sources [dict create Y $load] [list $measure]] [expr {$end + 0.1e-9}]]
}

# Outcome of a judged lane: final level, delay where Y switches, excursion where Y stands
proc lane_outcome {lane index waves vdd} {
    lassign [lindex [dict get $lane measures] 0] - expect from event end
    set name "$index:Y"
    set final [wave_at $waves $name $end]
    lassign [wave_range $waves $name $from $end] low high
    set delay ""
    set excursion ""
    switch -- $expect {
        rise - fall {
            set crossing [wave_crossing $waves $name [expr {$vdd / 2.0}] $expect $event]
            if {$crossing ne ""} {
                set delay [expr {$crossing - $event}]
            }
        }
        high {
            set excursion [expr {$vdd - $low}]
        }
        low {
            set excursion $high
        }
    }
    return [list $expect [dict create final $final delay $delay excursion $excursion]]
}
