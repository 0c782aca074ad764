# Delay from an input edge at its 50% time to the output's 50% crossing after the edge
# began, and the output's slew between the library thresholds. An event that does not
# occur is an error.
proc edge_measure {waves output direction vdd edge_time begin} {
    global tables
    set middle [expr {$vdd * $tables(delay) / 100.0}]
    set crossing [wave_crossing $waves $output $middle $direction $begin]
    if {$crossing eq ""} {
        error "$output never makes its $direction after [format %.4g [expr {$edge_time * 1e9}]] ns"
    }
    set lower [expr {$vdd * $tables(slew_lower) / 100.0}]
    set upper [expr {$vdd * $tables(slew_upper) / 100.0}]
    if {$direction eq "rise"} {
        set start [wave_crossing $waves $output $lower rise $begin]
        set end [wave_crossing $waves $output $upper rise $begin]
    } else {
        set start [wave_crossing $waves $output $upper fall $begin]
        set end [wave_crossing $waves $output $lower fall $begin]
    }
    if {$start eq "" || $end eq ""} {
        error "$output does not complete its $direction after [format %.4g [expr {$edge_time * 1e9}]] ns"
    }
    return [dict create delay [expr {$crossing - $edge_time}] slew [expr {$end - $start}] at $crossing]
}

# The largest of several measured values, which is the one a table states
proc worst {values} {
    if {[llength $values] == 0} {
        error "no value to pick the worst of"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value > $found} {
            set found $value
        }
    }
    return $found
}

# CONSTRAINT JUDGEMENT
# A trial passes when Y ends at the expected rail (a pulse must peak within 10% of it), with
# at most the allowed push-out of its delay against the baseline where Y switches, and where
# Y stands, no excursion beyond the baseline's own by more than the allowed share of VDD.
# The baseline may move too: a held Y dips at every CLK rise by charge sharing. Trial and
# baseline are dicts of final, delay ("" where Y does not switch), excursion (volts away
# from the standing rail), peak, sag (how far a held 1 fell before the event) and rebound
# (the largest rise of a falling Y after its crossing).
proc constraint_passes {expect trial baseline vdd} {
    global tables
    set final [dict get $trial final]
    set high [expr {$final > 0.9 * $vdd}]
    set low [expr {$final < 0.1 * $vdd}]
    switch -- $expect {
        rise - high {
            if {!$high} {
                return 0
            }
        }
        fall - low {
            if {!$low} {
                return 0
            }
        }
        pulse {
            if {[dict get $trial peak] <= 0.9 * $vdd} {
                return 0
            }
        }
        default {
            error "unknown expectation '$expect'"
        }
    }
    foreach key {sag rebound} {
        if {![dict exists $trial $key] || [dict get $trial $key] eq ""} {
            continue
        }
        if {![dict exists $baseline $key] || [dict get $baseline $key] eq ""
                || [dict get $trial $key] > [dict get $baseline $key] + $tables(glitch) * $vdd} {
            return 0
        }
    }
    if {$expect in {rise fall pulse}} {
        set delay [dict get $trial delay]
        set base [dict get $baseline delay]
        if {$delay eq "" || $base eq ""} {
            return 0
        }
        return [expr {$delay <= (1.0 + $tables(pushout)) * $base}]
    }
    return [expr {[dict get $trial excursion] <= [dict get $baseline excursion] + $tables(glitch) * $vdd}]
}

# A held value with the clock stopped, from the range {lowest highest} of Y in the trial's
# stop run and in its baseline's. Y must stay within the band of its rail, judged by the
# lowest Y of a held 1 and the highest of a held 0, since a rise above VDD is the droop of the
# benches. Where the baseline itself leaves the band within the floor, Y may lie at most the
# band beyond the baseline's own, and never past half of VDD.
proc held_kept {held range baseline vdd} {
    global tables
    if {$held ni {0 1}} {
        error "held value '$held' is neither 0 nor 1"
    }
    foreach value [concat $range $baseline [list $vdd]] {
        if {![string is double -strict $value]} {
            error "level '$value' is not a number"
        }
    }
    if {[llength $range] != 2 || [llength $baseline] != 2} {
        error "a range is not a lowest and a highest Y"
    }
    set band [expr {$tables(held_band) * $vdd}]
    if {[in_band $held $range $vdd]} {
        return 1
    }
    if {[in_band $held $baseline $vdd]} {
        return 0
    }
    lassign $range low high
    lassign $baseline base_low base_high
    if {$held} {
        return [expr {$low > $vdd / 2.0 && $low >= $base_low - $band}]
    }
    return [expr {$high < $vdd / 2.0 && $high <= $base_high + $band}]
}

proc in_band {held range vdd} {
    global tables
    lassign $range low high
    if {$held} {
        return [expr {$low >= (1.0 - $tables(held_band)) * $vdd}]
    }
    return [expr {$high <= $tables(held_band) * $vdd}]
}

# BISECTION
# Offsets are in seconds; the far end must pass and the near end must fail. Trials lie on a
# grid of the resolution, so that a bracket read back from the committed Liberty is the one
# the bisection ended on.
proc bisect_start {near far} {
    global tables
    set step [expr {$tables(resolution_ps) * 1e-12}]
    set near [expr {floor($near / $step + 1e-6) * $step}]
    set far [expr {ceil($far / $step - 1e-6) * $step}]
    return [dict create near $near far $far checked 0]
}

proc bisect_ends {state near_passes far_passes} {
    if {!$far_passes} {
        error "the far end [format %.4g [expr {[dict get $state far] * 1e12}]] ps fails"
    }
    if {$near_passes} {
        error "the near end [format %.4g [expr {[dict get $state near] * 1e12}]] ps passes"
    }
    dict set state checked 1
    return $state
}

proc bisect_done {state} {
    global tables
    return [expr {[dict get $state far] - [dict get $state near] < 1.5 * $tables(resolution_ps) * 1e-12}]
}

proc bisect_next {state} {
    global tables
    set step [expr {$tables(resolution_ps) * 1e-12}]
    return [expr {round(([dict get $state near] + [dict get $state far]) / 2.0 / $step) * $step}]
}

proc bisect_update {state offset passes} {
    if {![dict get $state checked]} {
        error "the ends of the bisection were not checked"
    }
    dict set state [expr {$passes ? "far" : "near"}] $offset
    return $state
}
