# CONSTRAINTS
# setup: how long before CLK rises an input may fall at the latest.
# hold_rising: how long after CLK rises an input must stay high.
# hold_falling (hold2): how long after CLK falls an input must stay high.
# setup_falling: how long before CLK falls an input may rise at the latest.
# pulse_high, pulse_low: the shortest CLK high and low pulses.
# A constraint is {kind pin previous load}. Each is judged at the lightest load and at
# max_capacitance, since the keeper is gated by Y and a slow Y keeps it on longer, and the
# Liberty states the worse.

proc constraint_loads {cell} {
    global tables
    return [list [lindex $tables(loads) 0] [output_limit $cell]]
}

# Largest load on Y, a point of the delay tables
proc output_limit {cell} {
    global cells tables
    if {![dict exists $cells($cell) load_limit]} {
        return [lindex $tables(loads) end]
    }
    set limit [dict get $cells($cell) load_limit]
    if {[lsearch -exact -real $tables(loads) $limit] < 0} {
        error "the load limit $limit of $cell is not a point of the delay tables"
    }
    return $limit
}

proc constraint_list {cell} {
    global cells
    set info $cells($cell)
    if {[dict get $info kind] ni {domino held}} {
        return {}
    }
    set held [expr {[dict get $info kind] eq "held"}]
    set kinds {}
    foreach pin [dict get $info data] {
        if {$held} {
            lappend kinds [list setup $pin 0] [list setup $pin 1] [list hold_rising $pin 0] [list hold_rising $pin 1]
            if {[dict exists $info hold_falling]} {
                lappend kinds [list hold_falling $pin 1]
            }
        } else {
            lappend kinds [list setup $pin 0] [list hold_rising $pin 0]
        }
        lappend kinds [list setup_falling $pin 0]
    }
    lappend kinds [list pulse_high CLK 0] [list pulse_low CLK 0]
    set found {}
    foreach load [constraint_loads $cell] {
        foreach kind $kinds {
            lappend found [concat $kind $load]
        }
    }
    return $found
}

# The widest bracket: a far offset that passes and a near one that fails. Y rises into
# max_capacitance at slow-hot for more than half a phase, so setup_falling may take a
# whole one, as the high pulse does.
proc constraint_bracket {kind slew load} {
    set period [phase_length $slew $load]
    if {$kind in {pulse_high pulse_low}} {
        return [list 0.0 $period]
    }
    if {$kind eq "setup_falling"} {
        return [list [expr {-0.25 * $period}] $period]
    }
    return [list [expr {-0.25 * $period}] [expr {0.5 * $period}]]
}

# Widths of the CLK low pulse scan, longest first, in steps of at most 100 ps from the
# full phase down to none
proc pulse_scan_widths {slew load} {
    global tables
    set period [phase_length $slew $load]
    set step [expr {$tables(resolution_ps) * 1e-12}]
    set count [expr {int(ceil($period / ($tables(scan_ps) * 1e-12) - 1e-9))}]
    set widths {}
    for {set k $count} {$k >= 0} {incr k -1} {
        lappend widths [expr {round($k * $period / $count / $step) * $step}]
    }
    return $widths
}

# Bracket {failing passing} of a scan over widths, longest first, from the verdicts so far,
# or {} while every width has passed and some are left. The full phase must pass, and a scan
# in which every width passes down to none has no failing width, so 2 ps below none stands in.
proc scan_bracket {widths verdicts} {
    set count [llength $verdicts]
    if {$count == 0 || $count > [llength $widths]} {
        error "[llength $verdicts] verdicts for [llength $widths] widths"
    }
    foreach verdict $verdicts {
        if {$verdict ni {0 1}} {
            error "verdict '$verdict' is neither 0 nor 1"
        }
    }
    if {![lindex $verdicts 0]} {
        error "the full phase [format %.4g [expr {[lindex $widths 0] * 1e12}]] ps fails"
    }
    set last [lindex $verdicts end]
    if {!$last} {
        return [list [lindex $widths $count-1] [lindex $widths $count-2]]
    }
    if {$count == [llength $widths]} {
        return [list [expr {[lindex $widths end] - $::tables(resolution_ps) * 1e-12}] [lindex $widths end]]
    }
    return {}
}

# A lane for one constraint trial; offset "" is the baseline without a violating event,
# which for the setups and pulse widths is the far end of the widest bracket
proc constraint_lane {cell constraint slew offset} {
    global cells tables
    lassign $constraint kind pin previous load
    set held [expr {[dict get $cells($cell) kind] eq "held"}]
    set s [ns $slew]
    set q [ns $tables(quick)]
    set r [ramp_length $s]
    set period [phase_length $slew $load]
    set t0 [start_time]
    set far [lindex [constraint_bracket $kind $slew $load] 1]
    set baseline [expr {$offset eq ""}]
    if {$baseline && $kind in {setup setup_falling pulse_high pulse_low}} {
        set offset $far
    }
    set judge [dict create retention 0]
    set clock_initial 0

    switch -- $kind {
        setup {
            if {$held} {
                set event [expr {$t0 + 2.5 * $period}]
                set clock [list [list $t0 1 $q] [list [expr {$t0 + $period}] 0 $q] [list $event 1 $s] \
                    [list [expr {$event + $period}] 0 $s]]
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
                    [list [expr {$event + $period}] 0 $s]]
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
            set end [expr {$event + 1.25 * $period}]
        }
        setup_falling {
            # The input rises late in an evaluated 0, then CLK falls. The lane starts from the
            # operating point with CLK high, which is the evaluated 0 settled for as long as an
            # evaluation may last. At slow-hot with 0.1 pF and CLK falling 0.708 ns after the
            # input, dom_or2_hold2 kept 2.70 V from an input two phases after a CLK rise and
            # 2.69 V from the settled 0. The CLK fall moves and the input stays.
            set rise [expr {$t0 + 0.5 * $period}]
            set event [expr {$rise + $offset}]
            set clock_initial 1
            set clock [list [list $event 0 $s]]
            set data [list 0 [list [list $rise 1 $s]]]
            set expect [expr {$held ? "rise" : "pulse"}]
            set end [expr {$event + $period}]
            dict set judge reference $rise
            dict set judge after [expr {$rise - $r / 2.0}]
        }
        pulse_high {
            # Evaluate with an input already high, from a held 0 in the held cells
            set event [expr {$t0 + ($held ? 2.0 : 0.0) * $period}]
            set clock [list [list $event 1 $s] [list [expr {$event + $offset}] 0 $s clip]]
            set data [list 1 {}]
            if {$held} {
                set clock [concat [list [list $t0 1 $q] [list [expr {$t0 + $period}] 0 $q]] $clock]
                set data [list 0 [list [list [expr {$t0 + 1.5 * $period}] 1 $q]]]
            }
            set expect [expr {$held ? "rise" : "pulse"}]
            set end [expr {$event + $offset + 0.5 * $period}]
        }
        pulse_low {
            # Evaluate a 1, precharge for the pulse, then evaluate a 0 with the input dropped
            # just before CLK rises. A held 1 must last to the second evaluation, so in hold2
            # the foot node must charge while the input is still high, and the held Y must
            # then fall with at most the allowed push-out of its CLK to Y delay. The Y of
            # dom_or2_std falls with CLK, so its delay counts from the CLK fall, and Y must
            # then stay low through the second evaluation.
            set fall [expr {$t0 + $period}]
            set event [expr {$fall + $offset}]
            set end [expr {$event + 0.75 * $period}]
            set clock [list [list $t0 1 $q] [list $fall 0 $s] [list $event 1 $s clip]]
            if {$held} {
                lappend clock [list [expr {$end + $r}] 0 $s]
            }
            set drop [expr {max($fall - $r / 2.0, $event - [ramp_length $q] / 2.0 - 0.05e-9)}]
            set data [list 1 [list [list $drop 0 $q]]]
            set expect fall
            if {$held} {
                dict set judge from $event
                dict set judge kept [list $fall $event]
            } else {
                dict set judge from [expr {$fall - $r / 2.0}]
                dict set judge reference $fall
                dict set judge after [expr {$fall - $r / 2.0}]
                dict set judge rebound 1
            }
        }
        default {
            error "unknown constraint $kind"
        }
    }
    # A held value must also last with the clock stopped (retention_run). Where the judged
    # window ends with CLK high, CLK falls after it at the trial's slew and the run goes on
    # through the precharge at the trial's short steps, because in the stop run's 100 ns
    # steps that fall left dom_or2_hold1 a held 1 at 2.70 V where 10 ps steps gave 1.98 V.
    # dom_or2_hold2 loses a held 1 at the CLK fall whenever its input is low by then, at any
    # offset inside the high phase, so its hold_rising is judged with the clock running only.
    set finish $end
    if {$held} {
        set running [expr {$kind eq "hold_rising" && [dict exists $cells($cell) hold_falling]}]
        dict set judge retention [expr {!$running}]
        dict set judge held [expr {$expect in {rise high}}]
        if {!$running && $kind in {setup hold_rising pulse_low}} {
            set finish [expr {$end + 1.5 * $r + [ns $tables(lead)]}]
        }
    }
    dict set judge finish $finish

    # A CLK pulse width drives its data on the first input. The other inputs stand in the
    # first state in which the driven one decides the function, low in an OR and high in an AND.
    set inputs [dict get $cells($cell) data]
    set driven [expr {$pin eq "CLK" ? [lindex $inputs 0] : $pin}]
    set side [lindex [pin_sides $inputs [dict get $cells($cell) function] $driven] 0]
    set sources [dict create CLK [list $clock_initial $clock]]
    foreach other $inputs {
        dict set sources $other [expr {$other eq $driven ? $data : [list [expr {$other in $side}] {}]}]
    }
    if {![dict exists $judge from]} {
        dict set judge from [expr {$event - $r}]
    }
    foreach key {reference after} {
        if {![dict exists $judge $key]} {
            dict set judge $key $event
        }
    }
    dict set judge expect $expect
    dict set judge event $event
    dict set judge end $end
    return [list [lane $cell $sources [dict create Y $load] [list $judge]] [expr {$finish + 0.1e-9}]]
}

# Time before which every trial of a constraint sees the same stimulus, so that trials can
# start from the node voltages of one run up to then
proc constraint_fork {cell constraint slew near far} {
    set lanes {}
    foreach offset [list "" $near $far] {
        lappend lanes [lindex [constraint_lane $cell $constraint $slew $offset] 0]
    }
    set fork inf
    dict for {pin source} [dict get [lindex $lanes 0] sources] {
        set first [pwl_points {*}$source 1.0]
        foreach lane [lrange $lanes 1 end] {
            set other [pwl_points {*}[dict get $lane sources $pin] 1.0]
            set fork [expr {min($fork, [points_agree $first $other])}]
        }
    }
    if {$fork == inf || $fork < 0.2e-9} {
        error "$cell [join $constraint]: its trials share no stimulus to start from"
    }
    return [expr {$fork - 0.02e-9}]
}

# Outcome of a judged lane: final level, delay where Y switches, excursion where Y stands,
# peak where Y makes a pulse
proc lane_outcome {lane index waves vdd} {
    set judge [lindex [dict get $lane measures] 0]
    set start [expr {[dict exists $lane start] ? [dict get $lane start] : 0.0}]
    foreach key {from event end reference after} {
        set $key [expr {[dict get $judge $key] - $start}]
    }
    set expect [dict get $judge expect]
    set name "$index:Y"
    set final [wave_at $waves $name $end]
    lassign [wave_range $waves $name $from $end] low high
    set delay ""
    set excursion ""
    set sag ""
    if {[dict exists $judge kept]} {
        # A pulse of no width leaves no time step inside the window
        set kept_from [expr {[lindex [dict get $judge kept] 0] - $start}]
        set kept_to [expr {[lindex [dict get $judge kept] 1] - $start}]
        set lowest [expr {min([wave_at $waves $name $kept_from], [wave_at $waves $name $kept_to])}]
        if {![catch {wave_range $waves $name $kept_from $kept_to} range]} {
            set lowest [expr {min($lowest, [lindex $range 0])}]
        }
        set sag [expr {$vdd - $lowest}]
    }
    set middle [expr {$vdd / 2.0}]
    switch -- $expect {
        rise - fall - pulse {
            set direction [expr {$expect eq "fall" ? "fall" : "rise"}]
            set crossing [wave_crossing $waves $name $middle $direction $after]
            if {$crossing ne ""} {
                set delay [expr {max(0.0, $crossing - $reference)}]
            }
        }
        high {
            set excursion [expr {$vdd - $low}]
        }
        low {
            set excursion $high
        }
    }
    set rebound ""
    if {[dict exists $judge rebound] && $delay ne ""} {
        set rebound [wave_rebound $waves $name [expr {$reference + $delay}] $end]
    }
    return [list $expect [dict create final $final delay $delay excursion $excursion peak $high sag $sag \
        rebound $rebound]]
}

# SEEDS
# Bracket about a value predicted from the previous CLK slew or, for the first slew of another
# corner, from the typical corner's value scaled by the ratio of CLK to Y delays. Returns {}
# where there is nothing to start from.
proc constraint_seed {constraint slew_index previous seeds wide_near wide_far} {
    set typical [expr {[dict exists $seeds values $constraint] ? [dict get $seeds values $constraint] : {}}]
    if {[dict exists $previous $constraint]} {
        set value [dict get $previous $constraint]
        if {[llength $typical] > $slew_index} {
            set value [expr {$value + [lindex $typical $slew_index] - [lindex $typical $slew_index-1]}]
            set half [expr {12e-12 + 0.05 * abs($value)}]
        } else {
            # Pulse widths and the rising setup grow by about a third of the longer ramp
            set longer [expr {[ramp_length [ns [lindex $::tables(clock_slews) $slew_index]]]
                - [ramp_length [ns [lindex $::tables(clock_slews) $slew_index-1]]]}]
            set value [expr {$value + 0.15 * $longer}]
            set half [expr {32e-12 + 0.25 * $longer}]
        }
    } elseif {[llength $typical] > 0} {
        set value [expr {[lindex $typical 0] * [dict get $seeds ratio]}]
        set half [expr {24e-12 + 0.15 * abs($value)}]
    } else {
        return {}
    }
    set near [expr {max($wide_near, $value - $half)}]
    set far [expr {min($wide_far, $value + $half)}]
    if {$far - $near < 4e-12} {
        return {}
    }
    return [list $near $far]
}

# Constraints on their committed bracket whose group of one kind and pin keeps the
# committed value: every member passes at it and one fails 2 ps short of it
proc committed_kept {brackets ends} {
    set groups [dict create]
    dict for {constraint verdicts} $ends {
        if {[lindex [dict get $brackets $constraint] 0 0] eq "committed"} {
            dict lappend groups [lrange $constraint 0 1] $constraint
        }
    }
    set kept {}
    dict for {group members} $groups {
        set all_far 1
        set one_near 0
        foreach constraint $members {
            lassign [dict get $ends $constraint] near_passes far_passes
            set all_far [expr {$all_far && $far_passes}]
            set one_near [expr {$one_near || !$near_passes}]
        }
        set whole [expr {[llength $members] == [llength [dict keys $brackets [concat $group *]]]}]
        if {$all_far && $one_near && $whole} {
            lappend kept {*}$members
        }
    }
    return $kept
}

# Constraint values of a cell in a Liberty file, by {kind pin}, in seconds per CLK slew.
# A file or cell that is missing gives none.
proc committed_constraints {path cell} {
    if {![file readable $path] || [catch {liberty_tables $path $cell} entries]} {
        return {}
    }
    set kinds [dict create setup_rising setup non_seq_setup_rising setup hold_rising hold_rising \
        hold_falling hold_falling setup_falling setup_falling]
    set values [dict create]
    foreach entry $entries {
        lassign $entry pin related type table matrix
        if {$type eq "min_pulse_width"} {
            set kind [expr {$table eq "rise_constraint" ? "pulse_high" : "pulse_low"}]
        } elseif {[dict exists $kinds $type]} {
            set kind [dict get $kinds $type]
        } else {
            continue
        }
        dict set values [list $kind $pin] [lmap value [lindex $matrix 0] {expr {$value * 1e-9}}]
    }
    return $values
}

proc seeds_read {path} {
    if {![file readable $path]} {
        error "$path: no seeds from the typical corner"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict get $text delay} delay] || ![string is double -strict $delay] || $delay <= 0
            || [catch {dict get $text values}]} {
        error "$path: garbled seeds"
    }
    return $text
}

