# THE LOOP'S DECKS
# Written here from the paper's sequence and the standby states, apart from the decks of
# benches/, which signoff runs on the committed cells to check the loop's figures.

set paper(period) 5e-9
set paper(edge) 10e-12
set paper(tstop) 28e-9
set paper(step) 5e-12
set paper(load) 100e-15

proc deck_header {title corner netlists} {
    global root
    set lines [list $title]
    lappend lines ".lib [model_library] mos_[dict get $corner process]"
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines ".include [file join $root benches options.inc]"
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# Straight ramps between {time level} points, levels in units of VDD
proc ramp_source {name node points vdd} {
    set words {}
    foreach point $points {
        lassign $point time level
        lappend words [format %.6e $time] [format %.4g [expr {$level * $vdd}]]
    }
    return "$name $node 0 PWL([join $words])"
}

# CLK over the bench: rises centred on 2.5 ns and every period, falls centred half a
# period later with a fall time of its own
proc clock_points {fall} {
    global paper
    set half [expr {$paper(edge) / 2.0}]
    set points {{0 0}}
    for {set rise 2.5e-9} {$rise < $paper(tstop)} {set rise [expr {$rise + $paper(period)}]} {
        set down [expr {$rise + $paper(period) / 2.0}]
        lappend points [list [expr {$rise - $half}] 0] [list [expr {$rise + $half}] 1]
        lappend points [list [expr {$down - $fall / 2.0}] 1] [list [expr {$down + $fall / 2.0}] 0]
    }
    return $points
}

# A level that changes at the given times, each change a fast edge centred on it
proc step_points {times} {
    global paper
    set half [expr {$paper(edge) / 2.0}]
    set points {{0 0}}
    set level 0
    foreach time $times {
        lappend points [list [expr {$time - $half}] $level]
        set level [expr {1 - $level}]
        lappend points [list [expr {$time + $half}] $level]
    }
    return $points
}

# A level from time 0 that changes at the given {time level} points, each change a fast
# edge centred on it
proc level_points {initial changes} {
    global paper
    set half [expr {$paper(edge) / 2.0}]
    set points [list [list 0 $initial]]
    set level $initial
    foreach change $changes {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [list [expr {$time - $half}] $level] [list [expr {$time + $half}] $next]
        set level $next
    }
    return $points
}

# PORTS
# Data pins of a domino cell in port order, at least one, beside one clock and one output
proc deck_data {pins} {
    set data [dict keys [dict filter $pins value data]]
    if {[llength $data] == 0} {
        error "no data pin among the pins {$pins}"
    }
    foreach role {clock output} {
        set count [llength [dict keys [dict filter $pins value $role]]]
        if {$count != 1} {
            error "$count pins of role $role among the pins {$pins}, one expected"
        }
    }
    dict for {pin role} $pins {
        if {$role ni {data clock output}} {
            error "pin $pin has role $role, which the loop's decks do not drive"
        }
    }
    return $data
}

# FUNCTION
# Y of the descriptor's function in evaluation, with the clock high
proc evaluated {function pins levels} {
    dict for {pin role} $pins {
        if {$role eq "clock"} {
            dict set levels $pin 1
        }
    }
    return [function_value $function $levels]
}

# Data pin levels of each state of the given pins, in counting order with the first as the
# highest bit
proc pin_states {names} {
    set states {}
    for {set state 0} {$state < 2 ** [llength $names]} {incr state} {
        set levels [dict create]
        set bit [llength $names]
        foreach pin $names {
            incr bit -1
            dict set levels $pin [expr {$state >> $bit & 1}]
        }
        lappend states $levels
    }
    return $states
}

# Levels of the other data pins under which Y follows the first: the first such state in
# counting order, with Y low for the first pin low and high for it high. Every other pin
# is at 0 for an OR.
proc side_levels {function pins} {
    set data [deck_data $pins]
    set first [lindex $data 0]
    foreach levels [pin_states [lrange $data 1 end]] {
        if {![evaluated $function $pins [dict merge $levels [list $first 0]]]
                && [evaluated $function $pins [dict merge $levels [list $first 1]]]} {
            return $levels
        }
    }
    error "Y of '$function' follows $first in no state of the other data pins"
}

# Input states of the charge-sharing lanes, or none where the first data pin alone raises Y,
# as in an OR. The first data pin drives the device at the dynamic node, as in the cells'
# schematics. Its stack node is discharged in the state with the first pin low and the most
# other pins high that leaves Y low, and it shares charge with the dynamic node with the
# first pin high and the others low.
proc sharing_states {function pins} {
    set data [deck_data $pins]
    set first [lindex $data 0]
    set low [dict create]
    set high [dict create]
    foreach pin $data {
        dict set low $pin 0
        dict set high $pin 1
    }
    set share [dict replace $low $first 1]
    if {[evaluated $function $pins $share]} {
        return {}
    }
    if {![evaluated $function $pins $high]} {
        error "Y of '$function' is low with every data pin high"
    }
    foreach levels [lreverse [lrange [pin_states [lrange $data 1 end]] 1 end]] {
        set discharge [dict merge [dict create $first 0] $levels]
        if {![evaluated $function $pins $discharge]} {
            return [dict create discharge $discharge share $share true $high low $low]
        }
    }
    error "Y of '$function' is high in every state that could discharge the stack below $first"
}

# The data nets of a lane: the first pin on its own net, the other pins high on the net high
proc lane_nets {pin net sides} {
    set nets [dict create $pin $net]
    dict for {side level} $sides {
        if {$level} {
            dict set nets $side high
        }
    }
    return $nets
}

# An instance line in the descriptor's port order. Data pins missing from the nets dict
# are tied to 0.
proc instance_line {name cell pins nets clock output supply} {
    set nodes {}
    dict for {pin role} $pins {
        switch -- $role {
            data {lappend nodes [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : 0}]}
            clock {lappend nodes $clock}
            output {lappend nodes $output}
        }
    }
    return "$name [join $nodes] $supply 0 $cell"
}

# PAPER DECK
# Lane 1 runs the stated sequence at 100 fF on a supply of its own, for power. Lane 2
# raises the first data pin 200 ps after CLK rises. Held cells add the sequence with the
# cell's slowest CLK fall at 100 fF and at one hv_inv_x1 input, and with fast edges at one
# input. The sequence runs on the first data pin, and the other data pins stay at the
# levels under which Y follows it. Held cells with a stack under the first data pin add
# the charge-sharing sequence at 100 fF and at one hv_inv_x1 input.
proc paper_deck {cell style pins function corner netlist slow} {
    global paper root
    set data [deck_data $pins]
    set pin [lindex $data 0]
    set first [string tolower $pin]
    set sides [side_levels $function $pins]
    set sharing [expr {$style eq "std" ? {} : [sharing_states $function $pins]}]
    set vdd [dict get $corner vdd]
    set inverter [file join $root build extracted hv_inv_x1.spice]
    set lines [deck_header "$cell loop paper deck at [dict get $corner name]" $corner [list $netlist $inverter]]

    # SOURCES
    lappend lines "* SOURCES"
    lappend lines [ramp_source vclk_fast clk_fast [clock_points $paper(edge)] $vdd]
    lappend lines [ramp_source vclk_power clk_power [clock_points $paper(edge)] $vdd]
    lappend lines [ramp_source v${first}_power ${first}_power [step_points {6.25e-9 16.25e-9 26.25e-9}] $vdd]
    lappend lines [ramp_source v${first}_sequence ${first}_sequence [step_points {6.25e-9 16.25e-9 26.25e-9}] $vdd]
    lappend lines [ramp_source v${first}_late ${first}_late [step_points {7.7e-9 11.25e-9}] $vdd]
    lappend lines "vdd_power vdd_power 0 $vdd" "vdd vdd 0 $vdd"
    if {[lsearch -exact [dict values $sides] 1] >= 0} {
        lappend lines "vhigh high 0 $vdd"
    }

    # LANES
    lappend lines "* LANES"
    lappend lines [instance_line x1 $cell $pins [lane_nets $pin ${first}_power $sides] clk_power y1 vdd_power] "c1 y1 0 $paper(load)"
    lappend lines [instance_line x2 $cell $pins [lane_nets $pin ${first}_late $sides] clk_fast y2 vdd] "c2 y2 0 $paper(load)"
    set droop_lanes {1}
    if {$style ne "std"} {
        set nets [lane_nets $pin ${first}_sequence $sides]
        lappend lines [ramp_source vclk_slow clk_slow [clock_points $slow] $vdd]
        lappend lines [instance_line x3 $cell $pins $nets clk_slow y3 vdd] "c3 y3 0 $paper(load)"
        lappend lines [instance_line x4 $cell $pins $nets clk_slow y4 vdd] "xload4 y4 load4 vdd 0 hv_inv_x1"
        lappend lines [instance_line x5 $cell $pins $nets clk_fast y5 vdd] "xload5 y5 load5 vdd 0 hv_inv_x1"
        lappend droop_lanes 3 4 5
    }

    # CHARGE SHARING
    # The evaluation from 2.5 ns discharges the stack node with the first pin low, the
    # other pins fall at 6.25 ns, and the first pin rises 50 ps after CLK at 7.5 ns, so the
    # dynamic node shares its charge with the empty stack while Y is held low. All pins high
    # from 11.25 ns raise Y at 12.5 ns. They fall 50 ps after CLK at 15 ns, before M1 has
    # charged the stack through the first pin's device, and the first pin rises again 20 ps
    # before CLK at 17.5 ns, so the dynamic node shares its charge while Y falls from a held 1.
    # The paper bench found that rise the slowest from 60 ps before to 800 ps after the CLK
    # rise at ss and ff. Inputs that fall at the same instant as CLK couple the dynamic node
    # to -1.3 V through three 10 ps edges and pull a held 1 down by 11% of VDD at one
    # hv_inv_x1 input, so the fall keeps 50 ps from the CLK edge, as a real input keeps.
    if {[llength $sharing] > 0} {
        set changes [list 6.25e-9 low 7.55e-9 share 11.25e-9 true 15.05e-9 low 17.48e-9 share 21.25e-9 low]
        set nets [dict create]
        foreach data_pin $data {
            set net [string tolower $data_pin]_share
            set steps {}
            foreach {time state} $changes {
                lappend steps [list $time [dict get $sharing $state $data_pin]]
            }
            lappend lines [ramp_source v$net $net [level_points [dict get $sharing discharge $data_pin] $steps] $vdd]
            dict set nets $data_pin $net
        }
        lappend lines [instance_line x6 $cell $pins $nets clk_fast y6 vdd] "c6 y6 0 $paper(load)"
        lappend lines [instance_line x7 $cell $pins $nets clk_fast y7 vdd] "xload7 y7 load7 vdd 0 hv_inv_x1"
    }

    # ARC WINDOWS
    # Each event net crosses half VDD only if Y does inside the arc's window, or else at the
    # end of the run, which the reader takes as no event.
    set end [format %.6e [expr {$paper(tstop) - 10e-12}]]
    if {$style eq "std"} {
        set fall_window {10e-9 12.5e-9 2}
        set fall_trigger "FALL=2"
    } else {
        set fall_window {17.5e-9 20e-9 4}
        set fall_trigger "RISE=4"
    }
    lassign $fall_window fall_from fall_to
    lappend lines "* ARC WINDOWS"
    lappend lines "b_rise event_rise 0 V = time < 7.5e-9 ? 0 : (time < 10e-9 ? v(y1) : (time < $end ? 0 : $vdd))"
    lappend lines "b_fall event_fall 0 V = time < $fall_from ? $vdd : (time < $fall_to ? v(y1) : (time < $end ? $vdd : 0))"
    lappend lines "b_late event_late 0 V = time < 7.7e-9 ? 0 : (time < 10e-9 ? v(y2) : (time < $end ? 0 : $vdd))"
    if {[llength $sharing] > 0} {
        lappend lines "b_share event_share 0 V = time < 17.5e-9 ? $vdd : (time < 20e-9 ? v(y6) : (time < $end ? $vdd : 0))"
    }

    lappend lines ".tran [format %.3e $paper(step)] [format %.3e $paper(tstop)]"
    set half [expr {$vdd / 2.0}]
    lappend lines "* DELAYS"
    lappend lines ".meas tran clk_rise_s TRIG v(clk_power) VAL=$half RISE=2 TARG v(event_rise) VAL=$half RISE=1"
    lappend lines ".meas tran clk_fall_s TRIG v(clk_power) VAL=$half $fall_trigger TARG v(event_fall) VAL=$half FALL=1"
    lappend lines ".meas tran a_rise_s TRIG v(${first}_late) VAL=$half RISE=1 TARG v(event_late) VAL=$half RISE=1"
    if {[llength $sharing] > 0} {
        lappend lines ".meas tran share_fall_s TRIG v(clk_fast) VAL=$half RISE=4 TARG v(event_share) VAL=$half FALL=1"
    }

    # POWER
    # Supply mean over four periods from 6 ns, and the charge of each rising pin edge up to
    # the next fall
    lappend lines "* POWER"
    lappend lines ".meas tran supply_a AVG i(vdd_power) FROM=6e-9 TO=26e-9"
    set clock {}
    foreach rise {7.495e-9 12.495e-9 17.495e-9 22.495e-9} {
        set name "clk_q[expr {[llength $clock] + 1}]"
        lappend lines ".meas tran $name INTEG i(vclk_power) FROM=$rise TO=[format %.6e [expr {$rise + 2.5e-9}]]"
        lappend clock $name
    }
    lappend lines ".meas tran a_q INTEG i(v${first}_power) FROM=6.245e-9 TO=16.245e-9"

    # HELD OUTPUT
    # Precharge phases with Y held high from 10 and 15 ns, held low from 5, 20 and 25 ns,
    # each to the 50% point of the next CLK rise
    if {$style ne "std"} {
        lappend lines "* HELD OUTPUT"
        lappend lines "b_high held_high 0 V = (time > 10e-9 && time < 12.5e-9) || (time > 15e-9 && time < 17.5e-9) ? 1 : 0"
        lappend lines "b_low held_low 0 V = (time > 5e-9 && time < 7.5e-9) || (time > 20e-9 && time < 22.5e-9) || (time > 25e-9 && time < 27.5e-9) ? 1 : 0"
        foreach lane $droop_lanes {
            lappend lines "b_droop$lane droop$lane 0 V = v(held_high)*abs($vdd - v(y$lane)) + v(held_low)*abs(v(y$lane))"
            lappend lines ".meas tran droop${lane}_v MAX v(droop$lane) FROM=5e-9 TO=27.5e-9"
        }
    }

    # SHARED HELD OUTPUT
    # Y held low from 5 to 12.5 ns, through the evaluation that shares charge, held high from
    # 15 ns, and low again from 20 and 25 ns. The glitch is the rise of Y in that evaluation.
    if {[llength $sharing] > 0} {
        lappend lines "b_share_high share_high 0 V = time > 15e-9 && time < 17.5e-9 ? 1 : 0"
        lappend lines "b_share_low share_low 0 V = (time > 5e-9 && time < 12.5e-9) || (time > 20e-9 && time < 22.5e-9) || (time > 25e-9 && time < 27.5e-9) ? 1 : 0"
        foreach lane {6 7} {
            lappend lines "b_droop$lane droop$lane 0 V = v(share_high)*abs($vdd - v(y$lane)) + v(share_low)*abs(v(y$lane))"
            lappend lines ".meas tran droop${lane}_v MAX v(droop$lane) FROM=5e-9 TO=27.5e-9"
            lappend lines ".meas tran glitch${lane}_v MAX v(y$lane) FROM=7.5e-9 TO=10e-9"
        }
    }

    # DYNAMIC NODE
    # Lowest point after CLK rises at 17.5 ns with the first data pin low, after a held 1 in
    # the held cells. The window ends before CLK falls at 20 ns, which pulls the dynamic node
    # down through M1.
    lappend lines ".meas tran dyn_low MIN v(x1.dyn) FROM=17.5e-9 TO=19.5e-9"

    # PRECHARGE
    # From the 50% point of lane 1's CLK fall at 10 ns until its dynamic node is back at
    # 90% of VDD. The evaluation from 7.5 ns has discharged the node through MA, and A stays
    # high until 16.25 ns, so M1 charges the nodes below MA as well. Counting starts
    # at 9 ns, after the node has fallen.
    lappend lines ".meas tran precharge_s TRIG v(clk_power) VAL=$half TD=9e-9 FALL=1 TARG v(x1.dyn) VAL=[format %.4g [expr {0.9 * $vdd}]] TD=9e-9 RISE=1"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# STANDBY DECK
# One operating point with CLK low for every input state and held value, each lane on a
# supply of its own. Pins hold the inner nets that float at DC, and the power of every
# source counts. The states count up with the first data pin as the highest bit.
proc standby_groups {style} {
    switch -- $style {
        std {
            return {{held0 {} {}}}
        }
        hold1 {
            return {{held0 {x 1} {}} {held1 {} {x 0 Y 1}}}
        }
        hold2 {
            return {{held0 {foot 0} {x 1 Y 0}} {held0 {foot 1} {x 1 Y 0}} {held1 {foot 1 x 0} {Y 1}}}
        }
    }
    error "no standby states for style $style"
}

proc standby_deck {cell style pins corner netlist} {
    set data [deck_data $pins]
    set vdd [dict get $corner vdd]
    set lines [deck_header "$cell loop standby deck at [dict get $corner name]" $corner [list $netlist]]

    # The leakage currents are a few tenths of a pA, near the shared abstol of 0.1 pA, and
    # an operating point stops up to 10% short of them there. The bench's DC sweep does
    # not, so the loop's decks solve to a tighter abstol.
    lappend lines ".option abstol=1e-16"
    set lane 0
    set lanes {}
    foreach group [standby_groups $style] {
        lassign $group held nodesets forced
        for {set state 0} {$state < 2 ** [llength $data]} {incr state} {
            incr lane
            set sources [list "vs$lane"]
            lappend lines "vs$lane s$lane 0 $vdd"
            set nets {}
            set bit [llength $data]
            foreach pin $data {
                incr bit -1
                if {$state >> $bit & 1} {
                    set net [string tolower $pin]$lane
                    lappend lines "v$net $net 0 $vdd"
                    lappend sources "v$net"
                    dict set nets $pin $net
                }
            }
            lappend lines [instance_line x$lane $cell $pins $nets 0 y$lane s$lane]
            foreach {node level} $nodesets {
                lappend lines ".nodeset v(x$lane.$node)=[expr {$level * $vdd}]"
            }
            foreach {node level} $forced {
                set net [expr {$node eq "Y" ? "y$lane" : "x$lane.$node"}]
                lappend lines "vpin${node}$lane $net 0 [expr {$level * $vdd}]"
                lappend sources "vpin${node}$lane"
            }
            lappend lanes [list $lane $held $sources]
        }
    }

    lappend lines ".control" "op"
    foreach entry $lanes {
        lassign $entry lane held sources
        set terms {}
        foreach source $sources {
            lappend terms "v([lindex [source_nodes $lines $source] 0])*i($source)"
        }
        lappend lines "let state${lane}_pw = -([join $terms { + }])*1e12"
        lappend lines "print state${lane}_pw"
    }
    lappend lines "quit" ".endc" ".end"
    return [list "[join $lines \n]\n" $lanes]
}

proc source_nodes {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 2]
        }
    }
    error "no source $name"
}
