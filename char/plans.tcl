# PLANS
# Each plan is a list of lanes. A lane measures into the global dict found, keyed by cell,
# figure and table point; the worst over a point's lanes is the one the table states.

proc ns {value} {
    return [expr {$value * 1e-9}]
}

proc phase_length {slew load} {
    return [expr {1.5e-9 + 20e-9 * $load + 2.0 * [ramp_length [ns $slew]]}]
}

proc start_time {} {
    global tables
    return [expr {0.3e-9 + [ramp_length [ns [lindex $tables(slews) end]]]}]
}

proc lane {cell sources loads measures} {
    global ports
    set pins [concat [dict keys $sources] [dict keys $loads]]
    return [dict create cell $cell ports $ports($cell) pins $pins sources $sources loads $loads measures $measures]
}

# TIMING ARCS AT ONE TABLE POINT
proc arc_plan {cell slew load point} {
    global cells tables
    set kind [dict get $cells($cell) kind]
    set s [ns $slew]
    set q [ns $tables(quick)]
    set r [ramp_length $s]
    set period [phase_length $slew $load]
    set lead [ns $tables(lead)]
    set t0 [start_time]
    set lanes {}
    set light [expr {$load == [lindex $tables(loads) 0]}]
    set pin_point [expr {$light && $slew == $tables(quick)}]

    switch -- $kind {
        static {
            # The input rises at t1 and falls at t2, and Y follows the function
            set input [dict get $cells($cell) inputs]
            set t1 $t0
            set t2 [expr {$t1 + $period}]
            set tstop [expr {$t2 + $period}]
            set edges [expr {[static_sense $cell] eq "positive_unate" ? {rise fall} : {fall rise}}]
            set charged [lmap edge $edges {expr {$edge eq "rise" ? $load : 0}}]
            lassign $edges first second
            set measures [list \
                [list delay "$input $first" Y $first $t1 $point $r] \
                [list delay "$input $second" Y $second $t2 $point $r] \
                [list energy "$input $first" [expr {$t1 - $r}] [expr {$t2 - $r}] [lindex $charged 0] $point] \
                [list energy "$input $second" [expr {$t2 - $r}] $tstop [lindex $charged 1] $point]]
            if {$pin_point} {
                lappend measures [list charge "$input rise" $input [expr {$t1 - $r}] [expr {$t2 - $r}]]
                lappend measures [list charge "$input fall" $input [expr {$t2 - $r}] $tstop]
            }
            lappend lanes [lane $cell [dict create $input [list 0 [list [list $t1 1 $s] [list $t2 0 $s]]]] \
                [dict create Y $load] $measures]
        }
        domino {
            set data [dict get $cells($cell) data]
            set function [dict get $cells($cell) function]
            set t1 [expr {$t0 + $lead}]
            set t2 [expr {$t1 + $period}]
            set tstop [expr {$t2 + $period}]

            # Clock arcs, one lane for each side state
            foreach side [true_states $data $function] {
                set sources [dict create CLK [list 0 [list [list $t1 1 $s] [list $t2 0 $s]]]]
                foreach pin $data {
                    dict set sources $pin [list [expr {$pin in $side}] {}]
                }
                lappend lanes [lane $cell $sources [dict create Y $load] [list \
                    [list delay "CLK rise" Y rise $t1 $point $r] \
                    [list delay "CLK fall" Y fall $t2 $point $r] \
                    [list energy "CLK rise" [expr {$t1 - $r}] [expr {$t2 - $r}] $load $point] \
                    [list energy "CLK fall" [expr {$t2 - $r}] $tstop 0 $point]]]
            }

            # Data arcs with CLK high, one lane for each side state of the other inputs
            foreach pin $data {
                foreach side [pin_sides $data $function $pin] {
                    set sources [data_arc_sources $data $pin $side $t0 $q $t1 $s]
                    lappend lanes [lane $cell $sources [dict create Y $load] [list \
                        [list delay "$pin rise" Y rise $t1 $point $r] \
                        [list energy "$pin rise" [expr {$t1 - $r}] $tstop $load $point]]]
                }
            }
            lappend lanes {*}[quiet_lanes $cell $data $t0 $t1 $t2 $tstop $s $r $slew $light $pin_point 0]
        }
        held {
            # Clock and data lanes start from states that one walk at the lightest load reaches
            # by the fork time, whatever the table point: a held 0 with the side inputs high
            # for the settle time, or a 0 evaluated with CLK still high. The operating point
            # with CLK low may hold a 1, which the walk's first evaluation sheds.
            set data [dict get $cells($cell) data]
            set function [dict get $cells($cell) function]
            set fork [expr {$t0 + 3.25 * $lead + [ns $tables(settle)]}]
            set t2 [expr {$fork + $r / 2.0 + 0.02e-9}]
            set t4 [expr {$t2 + $period + 2.0 * $lead}]
            set tstop [expr {$t4 + $period}]

            # Clock arcs: evaluate a 0, store a 1 through precharge, then evaluate a 0. The
            # inputs move to each state that makes the function false in the precharge before
            # the second evaluation, so that the fall takes the slowest of them.
            foreach side [true_states $data $function] {
                foreach low [false_states $data $function] {
                    set clock [list [list $t0 1 $q] [list [expr {$t0 + 3.0 * $lead}] 0 $q] [list $t2 1 $s] \
                        [list [expr {$t2 + $period}] 0 $q] [list $t4 1 $s]]
                    set sources [dict create CLK [list 0 $clock]]
                    foreach pin $data {
                        set edges {}
                        if {$pin in $side} {
                            lappend edges [list [expr {$t0 + 3.25 * $lead}] 1 $q]
                        }
                        if {($pin in $side) != ($pin in $low)} {
                            lappend edges [list [expr {$t2 + $period + $lead}] [expr {$pin in $low}] $q]
                        }
                        dict set sources $pin [list 0 $edges]
                    }
                    set clocked [lane $cell $sources [dict create Y $load] [list \
                        [list delay "CLK rise" Y rise $t2 $point $r] \
                        [list delay "CLK fall" Y fall $t4 $point $r] \
                        [list energy "CLK rise" [expr {$t2 - $r}] [expr {$t2 + $period - $q}] $load $point] \
                        [list energy "CLK fall" [expr {$t4 - $r}] $tstop 0 $point]]]
                    lappend lanes [dict replace $clocked walk [list side {*}$side] start $fork]
                }
            }

            # Data arcs with CLK high after a 0 was evaluated, one lane for each side state
            set t1 [expr {$fork + $r / 2.0 + 0.02e-9}]
            foreach pin $data {
                foreach side [pin_sides $data $function $pin] {
                    set sources [data_arc_sources $data $pin $side $t0 $q $t1 $s]
                    set rising [lane $cell $sources [dict create Y $load] [list \
                        [list delay "$pin rise" Y rise $t1 $point $r] \
                        [list energy "$pin rise" [expr {$t1 - $r}] [expr {$t1 + $period}] $load $point]]]
                    lappend lanes [dict replace $rising walk [list evaluated {*}$side] start $fork]
                }
            }
            lappend lanes {*}[quiet_lanes $cell $data $t0 $t2 [expr {$t2 + $period}] [expr {$t2 + 2.0 * $period}] $s $r $slew $light $pin_point 1]
        }
    }
    return [list $lanes $tstop]
}

# Sources of a data arc: CLK rises at t0, the pin at t1, and the other inputs stand in the
# side state
proc data_arc_sources {data pin side t0 q t1 s} {
    set sources [dict create CLK [list 0 [list [list $t0 1 $q]]]]
    foreach other $data {
        dict set sources $other [expr {$other eq $pin ? [list 0 [list [list $t1 1 $s]]] : [list [expr {$other in $side}] {}]}]
    }
    return $sources
}

# STATIC CELLS
# Level of a function for input levels {pin level ...}, in the Liberty operators ! & | ^
proc function_value {function levels} {
    set expression $function
    dict for {pin level} $levels {
        set expression [regsub -all "\\m$pin\\M" $expression [expr {$level ? 1 : 0}]]
    }
    if {![regexp {^[01!&|^() ]+$} $expression] || [catch {expr "($expression) ? 1 : 0"} value]} {
        error "function '$function' is not an expression of [join [dict keys $levels] {, }]"
    }
    return $value
}

# Timing sense of a static cell's input, from its function
proc static_sense {cell} {
    global cells
    set info $cells($cell)
    set pin [dict get $info inputs]
    set function [dict get $info function]
    set low [function_value $function [dict create $pin 0]]
    set high [function_value $function [dict create $pin 1]]
    if {$low == $high} {
        error "$cell: Y of '$function' does not follow $pin"
    }
    return [expr {$high ? "positive_unate" : "negative_unate"}]
}

# INPUT STATES
# A state is the list of data inputs that are high. Subsets come by size, then in pin order.
proc subsets {pins} {
    set found [list {}]
    foreach pin $pins {
        set found [concat $found [lmap subset $found {concat $subset $pin}]]
    }
    return [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $found]
}

# Level of the function in evaluation, with CLK high where the function names it
proc state_value {data function state} {
    set levels [dict create CLK 1]
    foreach pin $data {
        dict set levels $pin [expr {$pin in $state}]
    }
    return [function_value $function $levels]
}

# States that make the function true: the least ones (each input alone in an OR, all in
# an AND), then all inputs high
proc true_states {data function} {
    set states {}
    foreach state [subsets $data] {
        if {![state_value $data $function $state]} {
            continue
        }
        set least 1
        foreach pin $state {
            if {[state_value $data $function [lsearch -all -inline -exact -not $state $pin]]} {
                set least 0
            }
        }
        if {$least} {
            lappend states $state
        }
    }
    if {[llength $states] == 0} {
        error "'$function' is never true"
    }
    if {![state_value $data $function $data]} {
        error "'$function' is not true with every input high"
    }
    if {$data ni $states} {
        lappend states $data
    }
    return $states
}

# States that make the function false: the greatest ones (each input low with the others
# high in an AND), then all inputs low
proc false_states {data function} {
    if {[state_value $data $function {}]} {
        error "'$function' is not false with every input low"
    }
    set states {}
    foreach state [subsets $data] {
        if {[state_value $data $function $state]} {
            continue
        }
        set greatest 1
        foreach pin $data {
            if {$pin ni $state && ![state_value $data $function [concat $state $pin]]} {
                set greatest 0
            }
        }
        if {$greatest} {
            lappend states $state
        }
    }
    if {{} ni $states} {
        lappend states {}
    }
    return $states
}

# States of the other inputs in which a rising pin makes the function true
proc pin_sides {data function pin} {
    set others [lsearch -all -inline -exact -not $data $pin]
    set sides {}
    foreach state [subsets $others] {
        if {![state_value $data $function $state] && [state_value $data $function [concat $state $pin]]} {
            lappend sides $state
        }
    }
    if {[llength $sides] == 0} {
        error "'$function' does not follow $pin"
    }
    return $sides
}

# Input energy with Y standing, and pin capacitance, at the lightest load.
# A held cell first evaluates a 0 so that Y stands at 0.
proc quiet_lanes {cell data t0 t1 t2 tstop s r slew light pin_point held} {
    global tables cells
    if {!$light} {
        return {}
    }
    set q [ns $tables(quick)]
    set load [lindex $tables(loads) 0]
    set lanes {}
    set first [expr {$held ? [list [list $t0 1 $q] [list [expr {$t0 + ($t1 - $t0) / 2.0}] 0 $q]] : {}}]

    # CLK with Y standing at 0, in each state of the inputs that keeps it there
    set function [dict get $cells($cell) function]
    foreach low [false_states $data $function] {
        set sources [dict create CLK [list 0 [concat $first [list [list $t1 1 $s] [list $t2 0 $s]]]]]
        foreach pin $data {
            dict set sources $pin [list [expr {$pin in $low}] {}]
        }
        set measures [list \
            [list energy "CLK quiet rise" [expr {$t1 - $r}] [expr {$t2 - $r}] 0 $slew] \
            [list energy "CLK quiet fall" [expr {$t2 - $r}] $tstop 0 $slew]]
        if {$pin_point && [llength $low] == 0} {
            lappend measures [list charge "CLK rise" CLK [expr {$t1 - $r}] [expr {$t2 - $r}]]
            lappend measures [list charge "CLK fall" CLK [expr {$t2 - $r}] $tstop]
        }
        lappend lanes [lane $cell $sources [dict create Y $load] $measures]
    }

    foreach pin $data {
        set sources [dict create CLK [list 0 $first]]
        foreach other $data {
            dict set sources $other [list 0 [expr {$other eq $pin ? [list [list $t1 1 $s] [list $t2 0 $s]] : {}}]]
        }
        set measures [list \
            [list energy "$pin quiet rise" [expr {$t1 - $r}] [expr {$t2 - $r}] 0 $slew] \
            [list energy "$pin quiet fall" [expr {$t2 - $r}] $tstop 0 $slew]]
        if {$pin_point} {
            lappend measures [list charge "$pin rise" $pin [expr {$t1 - $r}] [expr {$t2 - $r}]]
            lappend measures [list charge "$pin fall" $pin [expr {$t2 - $r}] $tstop]
        }
        lappend lanes [lane $cell $sources [dict create Y $load] $measures]
    }
    if {!$held} {
        return $lanes
    }

    # A held 1 with the inputs of the first state that makes the function true. Every
    # evaluation then discharges the dynamic node and every precharge restores it, while Y
    # does not move.
    set high [lindex [true_states $data $function] 0]
    set sources [dict create CLK [list 0 [concat $first [list [list $t1 1 $s] [list $t2 0 $s]]]]]
    foreach pin $data {
        dict set sources $pin [list [expr {$pin in $high}] {}]
    }
    lappend lanes [lane $cell $sources [dict create Y $load] [list \
        [list energy "CLK active rise" [expr {$t1 - $r}] [expr {$t2 - $r}] 0 $slew] \
        [list energy "CLK active fall" [expr {$t2 - $r}] $tstop 0 $slew]]]

    # An input edge in precharge with the other data inputs high, which have charged the foot
    # node already
    if {[llength $data] < 2} {
        return $lanes
    }
    foreach pin $data {
        set sources [dict create CLK [list 0 $first]]
        foreach other $data {
            dict set sources $other [expr {$other eq $pin ? [list 0 [list [list $t1 1 $s] [list $t2 0 $s]]] : [list 1 {}]}]
        }
        lappend lanes [lane $cell $sources [dict create Y $load] [list \
            [list energy "$pin side rise" [expr {$t1 - $r}] [expr {$t2 - $r}] 0 $slew] \
            [list energy "$pin side fall" [expr {$t2 - $r}] $tstop 0 $slew]]]
    }
    return $lanes
}

# Measures of one lane into found
proc lane_measure {cell lane index waves vdd} {
    global found
    set start [expr {[dict exists $lane start] ? [dict get $lane start] : 0.0}]
    foreach measure [dict get $lane measures] {
        set type [lindex $measure 0]
        switch -- $type {
            delay {
                lassign $measure - key output direction time point ramp
                set time [expr {$time - $start}]
                set edge [edge_measure $waves "$index:$output" $direction $vdd $time [expr {$time - $ramp}]]
                dict lappend found [list $cell delay $key {*}$point] [expr {[dict get $edge delay] * 1e9}]
                dict lappend found [list $cell slew $key {*}$point] [expr {[dict get $edge slew] * 1e9}]
            }
            energy {
                lassign $measure - key from to load point
                set from [expr {$from - $start}]
                set to [expr {$to - $start}]
                set charge [wave_integral $waves "$index:i:VDD" $from $to]
                set joules [expr {-$vdd * $charge - $load * 1e-12 * $vdd * $vdd}]
                dict lappend found [list $cell energy $key {*}$point] [expr {$joules * 1e12}]
            }
            charge {
                lassign $measure - key pin from to
                set from [expr {$from - $start}]
                set to [expr {$to - $start}]
                set charge [wave_integral $waves "$index:i:$pin" $from $to]
                dict lappend found [list $cell capacitance $key] [expr {abs($charge) / $vdd * 1e12}]
            }
            default {
                error "unknown measure $type"
            }
        }
    }
}
