source [file join $root char specify.tcl]
source [file join $root template numbers.tcl]
source [file join $root char figures.tcl]
source [file join $root char limits.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests second]
set typical [file join $root lib hvlib_tt_3p30V_25C.lib]
set vdd 3.3

proc second_deck {folder case cell places} {
    global root cases env
    file mkdir $folder
    set channel [open [file join $cases $case]]
    set text [read $channel]
    close $channel
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set text [string map [list {{MODELS}} $models {{NETLIST}} [file join $root build extracted $cell.spice] \
        {{OPTIONS}} [file join $root benches options.inc] {*}$places] $text]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]'"
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder deck.log] w]
    puts $channel $output
    close $channel
    if {$status || [catch {spice_figures $output} figures] || [dict size $figures] == 0} {
        error "ngspice failed on $case: [string range $output end-300 end]"
    }
    return $figures
}

# CORNERS
set corners [dict create \
    tt [dict create name tt_3p30V_25C liberty $typical places [list {{PROCESS}} mos_tt {{TEMP}} 25 {{VDD}} 3.3] vdd 3.3] \
    ss [dict create name ss_3p00V_125C liberty [file join $root lib hvlib_ss_3p00V_125C.lib] \
        places [list {{PROCESS}} mos_ss {{TEMP}} 125 {{VDD}} 3.0] vdd 3.0]]

# One deck at an offset or width in ps, with a load on Y in F, at a corner. The inputs
# of dom_or4_hold1 and dom_and2_hold1 are wired by input, so their folders are named by it.
proc second_run {case cell value {load 2e-15} {corner tt} {input ""}} {
    global scratch corners
    set folder [file join $scratch [file rootname $case]${input}_${corner}_[format %.0f [expr {$load * 1e15}]]f_$value]
    set places [list {{OFFSET}} ${value}p {{WIDTH}} ${value}p {{LOAD}} $load {*}[dict get $corners $corner places]]
    if {$input ne ""} {
        foreach pin [wired_pins $cell] net [input_nets $cell $input] {
            lappend places "{PORT_$pin}" $net
        }
    }
    return [second_deck $folder $case $cell $places]
}

# The given input on net A and the others on net B, which the decks of dom_or4_hold1 hold
# low and those of dom_and2_hold1 high
proc wired_pins {cell} {
    dict get {dom_or4_hold1 {A B C D} dom_and2_hold1 {A B}} $cell
}

proc input_nets {cell input} {
    if {$input ni [wired_pins $cell]} {
        error "$cell has no input $input"
    }
    lmap pin [wired_pins $cell] {expr {$pin eq $input ? "A" : "B"}}
}

# Clock stopped at 125 C from the end state
proc second_retention {case cell value {load 2e-15} {input ""}} {
    global scratch
    set folder [file join $scratch [file rootname $case]${input}_tt_[format %.0f [expr {$load * 1e15}]]f_$value]
    set state [file join $folder state.ic]
    file delete $state
    set figures [second_run $case $cell $value $load tt $input]
    if {![file exists $state]} {
        error "$case wrote no node state"
    }
    set inputs [expr {$input eq "" ? "A B" : [input_nets $cell $input]}]

    # The retention deck holds net B low, so the side input of dom_and2_hold1 goes to VDD
    if {$cell eq "dom_and2_hold1"} {
        set inputs [lmap net $inputs {expr {$net eq "B" ? "VDD" : $net}}]
    }
    set places [list {{STATE}} $state {{CELL}} $cell {{LOAD}} $load {{INPUTS}} $inputs]
    return [dict merge $figures [second_deck [file join $folder retention] second_held_retention.sp $cell $places]]
}

# CLOCK STOPPED AFTER A TRIAL
# At ss with the first CLK slew point, a held value must stay within 10% of its rail with
# the clock stopped low out to the cell's retention floor. The trial deck runs at the
# corner's temperature and the stop at 125 C, so the stop continues from the trial's node state.
proc second_stopped {case cell value load corner {previous ""} {input ""} {edge 20}} {
    global scratch corners root
    set tag [expr {$previous eq "" ? "" : "_from$previous"}]
    set folder [file join $scratch [file rootname $case]_$cell$input${tag}_${corner}_${edge}ps_[format %.0f [expr {$load * 1e15}]]f_$value]
    set state [file join $folder state.ic]
    file delete $state
    set places [list {{OFFSET}} ${value}p {{LOAD}} $load {{CELL}} $cell {{PREVIOUS}} $previous {{EDGE}} $edge \
        {*}[dict get $corners $corner places]]
    set inputs {A B}
    if {$input ne ""} {
        set inputs [input_nets $cell $input]
        foreach pin [wired_pins $cell] net $inputs {
            lappend places "{PORT_$pin}" $net
        }
    }
    set trial [second_deck $folder $case $cell $places]
    if {![file exists $state]} {
        error "$case wrote no node state"
    }

    # Stop with A at its level at the end of the trial
    set vdd [dict get $corners $corner vdd]
    set floor [retention_floor [file join $root signoff hvlib.limits.toml] $cell [dict get $corners $corner name]]
    set level [expr {round([dict get $trial a_end] / $vdd)}]
    set places [list {{STATE}} $state {{CELL}} $cell {{LOAD}} $load {{INPUTS}} $inputs {{LEVEL}} $level \
        {{FLOOR}} [format %g $floor] {*}[dict get $corners $corner places]]
    set stop [second_deck [file join $folder stopped] second_clock_stopped.sp $cell $places]
    set stretches {}
    foreach figures [list $trial $stop] {
        lappend stretches [list [dict get $figures y_low] [dict get $figures y_high]]
    }
    return [dict create trial $trial stop $stop stretches $stretches]
}

# A held 1 never below 90% of VDD and a held 0 never above 10% of it, over every stretch
# {lowest highest} of Y
proc stretches_kept {held stretches vdd} {
    if {$held ni {0 1}} {
        error "held value '$held' is neither 0 nor 1"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "VDD '$vdd' is no positive number"
    }
    if {[llength $stretches] == 0} {
        error "no stretch of Y"
    }
    set kept 1
    foreach stretch $stretches {
        if {[llength $stretch] != 2} {
            error "stretch '$stretch' is not a lowest and a highest Y"
        }
        foreach value $stretch {
            if {![string is double -strict $value]} {
                error "Y reads '$value', not a number"
            }
        }
        lassign $stretch lowest highest
        if {$held ? $lowest < 0.9 * $vdd : $highest > 0.1 * $vdd} {
            set kept 0
        }
    }
    return $kept
}

# An evaluated 1 from a held 0 and from a held 1, each kept with the clock stopped
proc stopped_keeps {case cell offset load {input ""} {corner ss} {edge 20}} {
    global corners
    set vdd [dict get $corners $corner vdd]
    set verdicts {}
    foreach previous {0 1} {
        set run [second_stopped $case $cell $offset $load $corner $previous $input $edge]
        if {[stretches_kept 1 [dict get $run stretches] $vdd]} {
            lappend verdicts 1
            continue
        }

        # Out of the band, against a baseline whose input falls after the CLK fall
        set base [second_stopped $case $cell 4500 $load $corner $previous $input $edge]
        lappend verdicts [retained [stretches_lowest [dict get $run stretches]] [stretches_lowest [dict get $base stretches]] $vdd]
    }
    every $verdicts
}

proc stretches_lowest {stretches} {
    tcl::mathfunc::min {*}[lmap stretch $stretches {lindex $stretch 0}]
}

# Input and hold_rising at ss's first CLK slew point: A of the two-input cells and the
# longest input of dom_or4_hold1
proc stopped_hold_point {cell} {
    if {$cell eq "dom_or4_hold1"} {
        return [slowest_input $cell hold_rising "" ss 0]
    }
    return [list "" [constraint_ps $cell A hold_rising "" ss 0]]
}

# A CLK slew point of a constraint, the middle one unless named, in ps
proc constraint_ps {cell pin type {table ""} {corner tt} {index 1}} {
    global corners
    foreach entry [liberty_tables [dict get $corners $corner liberty] $cell] {
        lassign $entry found related kind name matrix
        if {$found eq $pin && $kind eq $type && ($table eq "" || $name eq $table)} {
            if {![string is integer -strict $index] || $index < 0
                    || ![string is double -strict [lindex $matrix 0 $index]]} {
                error "no point $index in the $type of $pin in $cell"
            }
            return [expr {[lindex $matrix 0 $index] * 1000.0}]
        }
    }
    error "no $type $table of $pin in $cell"
}

# The loads at which the characteriser judges constraints, in F: the lightest and max_capacitance
proc judged_loads {cell {corner tt}} {
    global corners
    set limit [pin_attribute [dict get $corners $corner liberty] $cell Y max_capacitance]
    return [list 2e-15 [expr {$limit * 1e-12}]]
}

proc every {verdicts} {
    expr {[llength $verdicts] > 0 && 0 ni $verdicts}
}

proc some {verdicts} {
    expr {1 in $verdicts}
}

# Pass rules against a baseline
proc rises {figures level baseline {vdd 3.3}} {
    expr {[dict get $figures $level] >= 0.9 * $vdd && [dict get $figures delay_ps] <= 1.1 * $baseline}
}

# A held 1 that rises in time against the baseline's delay and then stays within 10% of VDD
# with the clock stopped, or where the baseline itself sags further, at most 10% of VDD under
# the baseline's lowest and above half of VDD
proc keeps {figures baseline} {
    expr {[rises $figures y_after [dict get $baseline delay_ps]]
        && [retained [dict get $figures y_retained] [dict get $baseline y_retained] 3.3]}
}

proc retained {lowest baseline vdd} {
    foreach value [list $lowest $baseline $vdd] {
        if {![string is double -strict $value]} {
            error "Y reads '$value', not a number"
        }
    }
    if {$lowest >= 0.9 * $vdd} {
        return 1
    }
    expr {$baseline < 0.9 * $vdd && $lowest > 0.5 * $vdd && $lowest >= $baseline - 0.1 * $vdd}
}

proc clears {figures baseline} {
    expr {[dict get $figures y_peak] <= $baseline + 0.1 * 3.3 && [dict get $figures y_end] < 0.1 * 3.3}
}

# A Y that falls within 10% of its delay after a full phase and ends low, and for the held
# cells, a held 1 that does not sag by 10% of VDD more than after a full phase
proc falls {figures baseline vdd} {
    if {![dict exists $figures delay_ps] || [dict get $figures y_end] >= 0.1 * $vdd
            || [dict get $figures delay_ps] > 1.1 * [dict get $baseline delay_ps]} {
        return 0
    }
    expr {![dict exists $figures y_kept] || [dict get $figures y_kept] >= [dict get $baseline y_kept] - 0.1 * $vdd}
}

test second-retained-band "a held 1 at 90.1% of VDD is kept whatever the baseline" -body {
    retained [expr {0.901 * 3.3}] 3.3 3.3
} -result 1

test second-retained-band-past "a held 1 at 89.9% of VDD is lost where the baseline stays in the band" -body {
    retained [expr {0.899 * 3.3}] 3.3 3.3
} -result 0

test second-retained-sag-inside "a held 1 9.9% of VDD under a sagging baseline is kept" -body {
    retained [expr {0.601 * 3.3}] [expr {0.7 * 3.3}] 3.3
} -result 1

test second-retained-sag-past "a held 1 10.1% of VDD under a sagging baseline is lost" -body {
    retained [expr {0.599 * 3.3}] [expr {0.7 * 3.3}] 3.3
} -result 0

test second-retained-half "a held 1 at half of VDD is lost under any baseline" -body {
    retained [expr {0.5 * 3.3}] [expr {0.55 * 3.3}] 3.3
} -result 0

test second-retained-garbled "a level that is no number is an error" -body {
    retained failed 3.3 3.3
} -returnCodes error -result "Y reads 'failed', not a number"

# The first grid point of the inverter's energy tables is slew 20 ps and load 2 fF
test second-inverter-energy "inverter energy in the Liberty against ngspice's own integral" -body {
    set pin [lindex [liberty_groups [liberty_cell_group $typical hv_inv_x1] pin Y] 0]
    set power [lindex [liberty_groups $pin internal_power] 0]
    set rise [lindex [liberty_matrix $typical [lindex [liberty_groups $power rise_power] 0] Y] 0 0]
    set fall [lindex [liberty_matrix $typical [lindex [liberty_groups $power fall_power] 0] Y] 0 0]
    set liberty_fj [expr {($rise + $fall) * 1000.0 + 2.0 * $vdd * $vdd}]
    set measured [dict get [second_run second_inverter_energy.sp hv_inv_x1 0] energy_fj]
    expr {abs($liberty_fj - $measured) <= 0.05 * $measured ? "agree" : "Liberty $liberty_fj fJ, ngspice $measured fJ"}
} -result agree

# CONSTRAINTS AT BOTH JUDGED LOADS
# The Liberty states the worse of the lightest load and max_capacitance, so each point must
# hold at both loads and fail 30 ps past the value at one of them at least.

test second-std-setup "dom_or2_std stays low with A falling just within setup_rising, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_std A setup_rising]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_std] {
        lappend inside [expr {[dict get [second_run second_std_setup.sp dom_or2_std [expr {round($setup + 5)}] $load] y_peak] < 0.1 * $vdd}]
        lappend outside [expr {[dict get [second_run second_std_setup.sp dom_or2_std [expr {round($setup - 30)}] $load] y_peak] > 0.1 * $vdd}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

test second-std-hold "dom_or2_std rises with A held just past hold_rising, not 30 ps short of it" -body {
    set hold [constraint_ps dom_or2_std A hold_rising]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_std] {
        lappend inside [expr {[dict get [second_run second_std_hold.sp dom_or2_std [expr {round($hold + 5)}] $load] y_end] > 0.9 * $vdd}]
        lappend outside [expr {[dict get [second_run second_std_hold.sp dom_or2_std [expr {round($hold - 30)}] $load] y_end] < 0.9 * $vdd}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

# The held 1 dips at the CLK fall by itself, so Y is judged against a baseline whose A
# falls 4 ns after CLK, as the characteriser judges it
test second-hold2-hold-falling "dom_or2_hold2 keeps a 1 with A held just past hold_falling, not 30 ps short of it" -body {
    set hold [constraint_ps dom_or2_hold2 A hold_falling]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_hold2] {
        set floor [expr {[dict get [second_run second_hold2_hold_falling.sp dom_or2_hold2 4000 $load] y_low] - 0.1 * $vdd}]
        lappend inside [expr {[dict get [second_run second_hold2_hold_falling.sp dom_or2_hold2 [expr {round($hold + 5)}] $load] y_low] >= $floor}]
        lappend outside [expr {[dict get [second_run second_hold2_hold_falling.sp dom_or2_hold2 [expr {round($hold - 30)}] $load] y_low] < $floor}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

test second-hold1-setup "dom_or2_hold1 drops a held 1 in time with A falling just within its setup, late 30 ps past it" -body {
    set setup [constraint_ps dom_or2_hold1 A non_seq_setup_rising]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_hold1] {
        set baseline [dict get [second_run second_hold1_setup.sp dom_or2_hold1 1000 $load] fall_ps]
        lappend inside [expr {[dict get [second_run second_hold1_setup.sp dom_or2_hold1 [expr {round($setup + 5)}] $load] fall_ps] <= 1.1 * $baseline}]
        lappend outside [expr {[dict get [second_run second_hold1_setup.sp dom_or2_hold1 [expr {round($setup - 30)}] $load] fall_ps] > 1.1 * $baseline}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

test second-std-setup-falling "dom_or2_std rises in time with A rising just within setup_falling, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_std A setup_falling rise_constraint]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_std] {
        set baseline [dict get [second_run second_std_setup_falling.sp dom_or2_std 3000 $load] delay_ps]
        lappend inside [rises [second_run second_std_setup_falling.sp dom_or2_std [expr {round($setup + 5)}] $load] y_peak $baseline]
        lappend outside [expr {![rises [second_run second_std_setup_falling.sp dom_or2_std [expr {round($setup - 30)}] $load] y_peak $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

foreach cell {dom_or2_hold1 dom_or2_hold2} short {hold1 hold2} {
    test second-$short-setup-falling "$cell keeps a 1 with A rising just within setup_falling, not 30 ps past it" -body {
        set setup [constraint_ps $cell A setup_falling rise_constraint]
        set inside {}
        set outside {}
        foreach load [judged_loads $cell] {
            set baseline [second_retention second_${short}_setup_falling.sp $cell 3000 $load]
            lappend inside [keeps [second_retention second_${short}_setup_falling.sp $cell [expr {round($setup + 5)}] $load] $baseline]
            lappend outside [expr {![keeps [second_retention second_${short}_setup_falling.sp $cell [expr {round($setup - 30)}] $load] $baseline]}]
        }
        list [every $inside] [some $outside]
    } -result {1 1}
}

test second-std-pulse-high "dom_or2_std evaluates a 1 in a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_std CLK min_pulse_width rise_constraint]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_std] {
        set baseline [dict get [second_run second_std_pulse_high.sp dom_or2_std 3000 $load] delay_ps]
        lappend inside [rises [second_run second_std_pulse_high.sp dom_or2_std [expr {round($width + 5)}] $load] y_peak $baseline]
        lappend outside [expr {![rises [second_run second_std_pulse_high.sp dom_or2_std [expr {round($width - 30)}] $load] y_peak $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

foreach cell {dom_or2_hold1 dom_or2_hold2} short {hold1 hold2} {
    test second-$short-pulse-high "$cell keeps a 1 from a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
        set width [constraint_ps $cell CLK min_pulse_width rise_constraint]
        set inside {}
        set outside {}
        foreach load [judged_loads $cell] {
            set baseline [second_retention second_${short}_pulse_high.sp $cell 3000 $load]
            lappend inside [keeps [second_retention second_${short}_pulse_high.sp $cell [expr {round($width + 5)}] $load] $baseline]
            lappend outside [expr {![keeps [second_retention second_${short}_pulse_high.sp $cell [expr {round($width - 30)}] $load] $baseline]}]
        }
        list [every $inside] [some $outside]
    } -result {1 1}
}

# SLOWEST INPUT
# Each constraint of an input is tried on the input with the longest value, the one that
# binds, and on the first of equal ones
proc longest {values} {
    if {[dict size $values] == 0} {
        error "no values to choose from"
    }
    set chosen ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "$name reads '$value', not a number"
        }
        if {$chosen eq "" || $value > [dict get $values $chosen]} {
            set chosen $name
        }
    }
    return [list $chosen [dict get $values $chosen]]
}

proc slowest_input {cell type {table ""} {corner tt} {index 1}} {
    set values [dict create]
    foreach pin [wired_pins $cell] {
        dict set values $pin [constraint_ps $cell $pin $type $table $corner $index]
    }
    return [longest $values]
}

test second-longest-first "the longest value is chosen when it comes first" -body {
    longest {A 20 B 10}
} -result {A 20}

test second-longest-last "the longest value is chosen when it comes last" -body {
    longest {A 10 B 20 C 15}
} -result {B 20}

test second-longest-tie "the first of equal values is chosen" -body {
    longest {A 20 B 20}
} -result {A 20}

test second-longest-none "no values is an error" -body {
    longest {}
} -returnCodes error -result "no values to choose from"

test second-longest-garbled "a value that is no number is an error" -body {
    longest {A 20 B 1o}
} -returnCodes error -result "B reads '1o', not a number"

test second-input-nets-unknown "an input that the cell does not have is an error" -body {
    input_nets dom_and2_hold1 C
} -returnCodes error -result "dom_and2_hold1 has no input C"

# DOM_OR4_HOLD1

test second-or4-setup "dom_or4_hold1 drops a held 1 in time with its slowest input falling just within its setup, late 30 ps past it" -body {
    lassign [slowest_input dom_or4_hold1 non_seq_setup_rising] input setup
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or4_hold1] {
        set baseline [dict get [second_run second_or4_setup.sp dom_or4_hold1 1000 $load tt $input] fall_ps]
        lappend inside [expr {[dict get [second_run second_or4_setup.sp dom_or4_hold1 [expr {round($setup + 5)}] $load tt $input] fall_ps] <= 1.1 * $baseline}]
        lappend outside [expr {[dict get [second_run second_or4_setup.sp dom_or4_hold1 [expr {round($setup - 30)}] $load tt $input] fall_ps] > 1.1 * $baseline}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

# The stated value of dom_or4_hold1 is set with the clock stopped, where Y is lost 30 ps
# short of it, while with the clock running Y still evaluates its 1 there
test second-or4-hold "dom_or4_hold1 at tt keeps an evaluated 1 from a held 0 and a held 1 with the clock stopped after its slowest input falls at hold_rising, not 30 ps sooner" -body {
    lassign [slowest_input dom_or4_hold1 hold_rising "" tt 0] input hold
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or4_hold1] {
        lappend inside [stopped_keeps second_stopped_or4_hold.sp dom_or4_hold1 [expr {round($hold)}] $load $input tt]
        lappend outside [stopped_keeps second_stopped_or4_hold.sp dom_or4_hold1 [expr {round($hold - 30)}] $load $input tt]
    }
    list [every $inside] [expr {0 in $outside}]
} -result {1 1}

test second-or4-setup-falling "dom_or4_hold1 keeps a 1 with its slowest input rising just within setup_falling, not 30 ps past it" -body {
    lassign [slowest_input dom_or4_hold1 setup_falling rise_constraint] input setup
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or4_hold1] {
        set baseline [second_retention second_or4_setup_falling.sp dom_or4_hold1 3000 $load $input]
        lappend inside [keeps [second_retention second_or4_setup_falling.sp dom_or4_hold1 [expr {round($setup + 5)}] $load $input] $baseline]
        lappend outside [expr {![keeps [second_retention second_or4_setup_falling.sp dom_or4_hold1 [expr {round($setup - 30)}] $load $input] $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

test second-or4-pulse-high "dom_or4_hold1 keeps a 1 from a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or4_hold1 CLK min_pulse_width rise_constraint]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or4_hold1] {
        set baseline [second_retention second_or4_pulse_high.sp dom_or4_hold1 3000 $load A]
        lappend inside [keeps [second_retention second_or4_pulse_high.sp dom_or4_hold1 [expr {round($width + 5)}] $load A] $baseline]
        lappend outside [expr {![keeps [second_retention second_or4_pulse_high.sp dom_or4_hold1 [expr {round($width - 30)}] $load A] $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

foreach corner {tt ss} {
    set corner_vdd [dict get $corners $corner vdd]
    test second-or4-pulse-low-$corner "dom_or4_hold1 at $corner brings Y to 0 within 10% of its full-phase delay after a CLK low pulse of its min_pulse_width, not 30 ps under it" -body {
        set width [constraint_ps dom_or4_hold1 CLK min_pulse_width fall_constraint $corner]
        set inside {}
        set outside {}
        foreach load [judged_loads dom_or4_hold1 $corner] {
            set baseline [second_run second_or4_pulse_low.sp dom_or4_hold1 4000 $load $corner A]
            lappend inside [falls [second_run second_or4_pulse_low.sp dom_or4_hold1 [expr {round($width)}] $load $corner A] $baseline $corner_vdd]
            lappend outside [expr {![falls [second_run second_or4_pulse_low.sp dom_or4_hold1 [expr {round($width - 30)}] $load $corner A] $baseline $corner_vdd]}]
        }
        list [every $inside] [some $outside]
    } -result {1 1}
}

# CLK TO Y AT LOADS OFF THE GRID
# The worst of the four inputs alone, against the Liberty at the 0.1 ns CLK slew with the
# load interpolated linearly between its grid points. 100 fF is a grid point.
proc liberty_between {path cell table slew load {related CLK}} {
    lassign [liberty_index $path delay_template] slews loads
    set row [lsearch -exact -real $slews $slew]
    if {$row < 0} {
        error "$path: $slew ns is no slew of the delay grid"
    }
    foreach entry [liberty_tables $path $cell] {
        lassign $entry pin entry_related - name matrix
        if {$pin ne "Y" || $entry_related ne $related || $name ne $table} {
            continue
        }
        for {set index 0} {$index < [llength $loads] - 1} {incr index} {
            set low [lindex $loads $index]
            set high [lindex $loads [expr {$index + 1}]]
            if {$load >= $low && $load <= $high} {
                set from [lindex $matrix $row $index]
                set to [lindex $matrix $row [expr {$index + 1}]]
                return [expr {$from + ($to - $from) * ($load - $low) / ($high - $low)}]
            }
        }
        error "$path: $load pF lies outside the load grid"
    }
    error "$path: $cell has no $table from $related to Y"
}

foreach corner {tt ss} {
    foreach femto {5 25 100} {
        test second-or4-clock-delay-$corner-${femto}f "dom_or4_hold1 CLK to Y rise and fall at $corner with $femto fF, within 5% of the Liberty" -body {
            set liberty [dict get $corners $corner liberty]
            set figures [second_run second_or4_clock_delay.sp dom_or4_hold1 0 [expr {$femto * 1e-15}] $corner]
            set problems {}
            foreach table {cell_rise cell_fall} name {rise_ps fall_ps} {
                set stated [expr {[liberty_between $liberty dom_or4_hold1 $table 0.1 [expr {$femto / 1000.0}]] * 1000.0}]
                set measured [dict get $figures $name]
                if {abs($measured - $stated) > 0.05 * $stated} {
                    lappend problems "$table [format %.1f $measured] ps against [format %.1f $stated] ps"
                }
            }
            expr {[llength $problems] ? [join $problems "; "] : "agree"}
        } -result agree
    }
}

# DOM_AND2_HOLD1
# Each constraint of an input is tried on the input with the longest value, with the other
# input high. A CLK pulse width is tried on A.
test second-and2-setup "dom_and2_hold1 drops a held 1 in time with its slowest input falling just within its setup and the other high, late 30 ps past it" -body {
    lassign [slowest_input dom_and2_hold1 non_seq_setup_rising] input setup
    set inside {}
    set outside {}
    foreach load [judged_loads dom_and2_hold1] {
        set baseline [dict get [second_run second_and2_setup.sp dom_and2_hold1 1000 $load tt $input] fall_ps]
        lappend inside [expr {[dict get [second_run second_and2_setup.sp dom_and2_hold1 [expr {round($setup + 5)}] $load tt $input] fall_ps] <= 1.1 * $baseline}]
        lappend outside [expr {[dict get [second_run second_and2_setup.sp dom_and2_hold1 [expr {round($setup - 30)}] $load tt $input] fall_ps] > 1.1 * $baseline}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

# As in dom_or4_hold1, the stated value is set with the clock stopped
test second-and2-hold "dom_and2_hold1 at tt keeps an evaluated 1 from a held 0 and a held 1 with the clock stopped after its slowest input falls at hold_rising and the other is high, not 30 ps sooner" -body {
    lassign [slowest_input dom_and2_hold1 hold_rising "" tt 0] input hold
    set inside {}
    set outside {}
    foreach load [judged_loads dom_and2_hold1] {
        lappend inside [stopped_keeps second_stopped_and2_hold.sp dom_and2_hold1 [expr {round($hold)}] $load $input tt]
        lappend outside [stopped_keeps second_stopped_and2_hold.sp dom_and2_hold1 [expr {round($hold - 30)}] $load $input tt]
    }
    list [every $inside] [expr {0 in $outside}]
} -result {1 1}

test second-and2-setup-falling "dom_and2_hold1 keeps a 1 with its slowest input rising just within setup_falling and the other high, not 30 ps past it" -body {
    lassign [slowest_input dom_and2_hold1 setup_falling rise_constraint] input setup
    set inside {}
    set outside {}
    foreach load [judged_loads dom_and2_hold1] {
        set baseline [second_retention second_and2_setup_falling.sp dom_and2_hold1 3000 $load $input]
        lappend inside [keeps [second_retention second_and2_setup_falling.sp dom_and2_hold1 [expr {round($setup + 5)}] $load $input] $baseline]
        lappend outside [expr {![keeps [second_retention second_and2_setup_falling.sp dom_and2_hold1 [expr {round($setup - 30)}] $load $input] $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

test second-and2-pulse-high "dom_and2_hold1 keeps a 1 from a CLK pulse just over its min_pulse_width with B high, not 30 ps under it" -body {
    set width [constraint_ps dom_and2_hold1 CLK min_pulse_width rise_constraint]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_and2_hold1] {
        set baseline [second_retention second_and2_pulse_high.sp dom_and2_hold1 3000 $load A]
        lappend inside [keeps [second_retention second_and2_pulse_high.sp dom_and2_hold1 [expr {round($width + 5)}] $load A] $baseline]
        lappend outside [expr {![keeps [second_retention second_and2_pulse_high.sp dom_and2_hold1 [expr {round($width - 30)}] $load A] $baseline]}]
    }
    list [every $inside] [some $outside]
} -result {1 1}

foreach corner {tt ss} {
    set corner_vdd [dict get $corners $corner vdd]
    test second-and2-pulse-low-$corner "dom_and2_hold1 at $corner brings Y to 0 within 10% of its full-phase delay after a CLK low pulse of its min_pulse_width with B high, not 30 ps under it" -body {
        set width [constraint_ps dom_and2_hold1 CLK min_pulse_width fall_constraint $corner]
        set inside {}
        set outside {}
        foreach load [judged_loads dom_and2_hold1 $corner] {
            set baseline [second_run second_and2_pulse_low.sp dom_and2_hold1 4000 $load $corner A]
            lappend inside [falls [second_run second_and2_pulse_low.sp dom_and2_hold1 [expr {round($width)}] $load $corner A] $baseline $corner_vdd]
            lappend outside [expr {![falls [second_run second_and2_pulse_low.sp dom_and2_hold1 [expr {round($width - 30)}] $load $corner A] $baseline $corner_vdd]}]
        }
        list [every $inside] [some $outside]
    } -result {1 1}
}

# CLK TO Y OF DOM_AND2_HOLD1
# The rise with A and B high, and the fall from the slowest of the false input states
foreach corner {tt ss} {
    foreach femto {5 25 100} {
        test second-and2-clock-delay-$corner-${femto}f "dom_and2_hold1 CLK to Y rise and slowest fall at $corner with $femto fF, within 5% of the Liberty" -body {
            set liberty [dict get $corners $corner liberty]
            set figures [second_run second_and2_clock_delay.sp dom_and2_hold1 0 [expr {$femto * 1e-15}] $corner]
            set fall [lindex [longest [dict filter $figures key fall_*_ps]] 1]
            set problems {}
            foreach table {cell_rise cell_fall} measured [list [dict get $figures rise_ps] $fall] {
                set stated [expr {[liberty_between $liberty dom_and2_hold1 $table 0.1 [expr {$femto / 1000.0}]] * 1000.0}]
                if {abs($measured - $stated) > 0.05 * $stated} {
                    lappend problems "$table [format %.1f $measured] ps against [format %.1f $stated] ps"
                }
            }
            expr {[llength $problems] ? [join $problems "; "] : "agree"}
        } -result agree
    }
}

# SLOWEST SIDE STATE
# Every lane may be at most the margin above the stated delay, and the stated delay at most
# the margin above the slowest lane, so that a delay taken from a faster state fails.
proc side_state_verdict {stated lanes margin} {
    if {![string is double -strict $stated]} {
        error "the stated delay '$stated' is not a number"
    }
    lassign [longest $lanes] slowest value
    set problems {}
    dict for {name delay} $lanes {
        if {$delay > (1.0 + $margin) * $stated} {
            lappend problems [format "%s %.1f ps above the stated %.1f ps" $name $delay $stated]
        }
    }
    if {$stated > (1.0 + $margin) * $value} {
        lappend problems [format "the stated %.1f ps above the slowest state, %s at %.1f ps" $stated $slowest $value]
    }
    expr {[llength $problems] ? [join $problems "; "] : "agree"}
}

test second-side-state-first "a stated delay of the slowest state agrees when that state comes first" -body {
    side_state_verdict 120 {a_high 120 b_high 100} 0.02
} -result agree

test second-side-state-last "a stated delay of the slowest state agrees when that state comes last" -body {
    side_state_verdict 120 {a_high 100 b_high 120} 0.02
} -result agree

test second-side-state-faster-first "a stated delay of the faster state fails when the slower state comes first" -body {
    side_state_verdict 100 {a_high 120 b_high 100} 0.02
} -result "a_high 120.0 ps above the stated 100.0 ps"

test second-side-state-faster-last "a stated delay of the faster state fails when the slower state comes last" -body {
    side_state_verdict 100 {a_high 100 b_high 120} 0.02
} -result "b_high 120.0 ps above the stated 100.0 ps"

test second-side-state-lane-within "a lane just within the margin above the stated delay agrees" -body {
    side_state_verdict 100 {a_high 101.9} 0.02
} -result agree

test second-side-state-lane-past "a lane just past the margin above the stated delay fails" -body {
    side_state_verdict 100 {a_high 102.1} 0.02
} -result "a_high 102.1 ps above the stated 100.0 ps"

test second-side-state-stated-within "a stated delay just within the margin above the slowest lane agrees" -body {
    side_state_verdict 101.9 {a_high 100 b_high 90} 0.02
} -result agree

test second-side-state-stated-past "a stated delay just past the margin above the slowest lane fails" -body {
    side_state_verdict 102.1 {a_high 100 b_high 90} 0.02
} -result "the stated 102.1 ps above the slowest state, a_high at 100.0 ps"

test second-side-state-no-lanes "no lanes is an error" -body {
    side_state_verdict 100 {} 0.02
} -returnCodes error -result "no values to choose from"

test second-side-state-garbled-lane "a lane that is no number is an error" -body {
    side_state_verdict 100 {a_high 100 b_high failed} 0.02
} -returnCodes error -result "b_high reads 'failed', not a number"

test second-side-state-garbled-stated "a stated delay that is no number is an error" -body {
    side_state_verdict "" {a_high 100} 0.02
} -returnCodes error -result "the stated delay '' is not a number"

# The lanes and the characteriser agree within 0.2% on dom_or2_hold1, and the fall of A high
# and B low is 3% faster at ss, so the margin is 2%.
foreach corner {tt ss} {
    test second-and2-side-fall-$corner "dom_and2_hold1 CLK to Y fall at $corner with 100 fF from A high and B low, A low and B high, and both low, against the Liberty's slowest state" -body {
        set liberty [dict get $corners $corner liberty]
        set figures [second_run second_and2_clock_delay.sp dom_and2_hold1 0 100e-15 $corner]
        set lanes [dict create]
        foreach state {a_high b_high both_low} {
            dict set lanes $state [dict get $figures fall_${state}_ps]
        }
        side_state_verdict [expr {[liberty_between $liberty dom_and2_hold1 cell_fall 0.1 0.1] * 1000.0}] $lanes 0.02
    } -result agree

    test second-and2-side-rise-$corner "dom_and2_hold1 A to Y rise with B high and B to Y rise with A high at $corner with 100 fF, within 2% of the Liberty" -body {
        set liberty [dict get $corners $corner liberty]
        set figures [second_run second_and2_data_delay.sp dom_and2_hold1 0 100e-15 $corner]
        set problems {}
        foreach pin {A B} {
            set stated [expr {[liberty_between $liberty dom_and2_hold1 cell_rise 0.1 0.1 $pin] * 1000.0}]
            set measured [dict get $figures [string tolower $pin]_rise_ps]
            if {abs($measured - $stated) > 0.02 * $stated} {
                lappend problems "$pin to Y [format %.1f $measured] ps against [format %.1f $stated] ps"
            }
        }
        expr {[llength $problems] ? [join $problems "; "] : "agree"}
    } -result agree
}

# HOLD AT SS INTO 100 fF AND MAX_CAPACITANCE
# The loads are the same point while max_capacitance is 100 fF. The value of dom_or2_hold1
# is set with the clock stopped, so its held 1 is judged there, at the 0.1 ns CLK slew.
foreach cell {dom_or2_std dom_or2_hold1} short {std hold1} {
    set slow_loads [lsort -unique -real [list 100e-15 [lindex [judged_loads $cell ss] 1]]]
    foreach load $slow_loads {
        set femto [format %.0f [expr {$load * 1e15}]]
        test second-$short-hold-ss-${femto}f "$cell at ss with $femto fF keeps an evaluated 1 with A falling at hold_rising, not 30 ps sooner" -body {
            set hold [constraint_ps $cell A hold_rising "" ss]
            set verdicts {}
            foreach offset [list [expr {round($hold)}] [expr {round($hold - 30)}]] {
                if {$cell eq "dom_or2_hold1"} {
                    lappend verdicts [stopped_keeps second_stopped_hold.sp $cell $offset $load "" ss 100]
                    continue
                }
                set figures [second_run second_${short}_hold.sp $cell $offset $load ss]
                set levels [dict values [dict filter $figures key y_*]]
                lappend verdicts [expr {[tcl::mathfunc::min {*}$levels] > 0.9 * 3.0}]
            }
            set verdicts
        } -result {1 0}
    }
}

# CLK LOW PULSE
# The 4 ns full phase is longer than the characteriser's phase at max_capacitance.
foreach corner {tt ss} {
    set corner_vdd [dict get $corners $corner vdd]
    foreach cell {dom_or2_std dom_or2_hold1 dom_or2_hold2} short {std hold1 hold2} {
        test second-$short-pulse-low-$corner "$cell at $corner brings Y to 0 within 10% of its full-phase delay after a CLK low pulse of its min_pulse_width, not 30 ps under it" -body {
            set width [constraint_ps $cell CLK min_pulse_width fall_constraint $corner]
            set inside {}
            set outside {}
            foreach load [judged_loads $cell $corner] {
                set baseline [second_run second_${short}_pulse_low.sp $cell 4000 $load $corner]
                lappend inside [falls [second_run second_${short}_pulse_low.sp $cell [expr {round($width)}] $load $corner] $baseline $corner_vdd]
                lappend outside [expr {![falls [second_run second_${short}_pulse_low.sp $cell [expr {round($width - 30)}] $load $corner] $baseline $corner_vdd]}]
            }
            list [every $inside] [some $outside]
        } -result {1 1}
    }
}

# A TO Y DELAY OF THE STATIC CELLS
# The decks drive A with a 100 ps slew, and the table point is that slew at 30 fF
source [file join $root benches checks.tcl]

foreach cell {hv_inv_x4 hv_buf_x2} case {second_inverter_x4_delay.sp second_buffer_delay.sp} {
    test second-$cell-delay "$cell A to Y rise and fall at 0.1 ns and 30 fF, within 5% of the typical Liberty" -body {
        lassign [liberty_index $typical delay_template] slews loads
        if {[lsearch -exact -real $slews 0.1] < 0 || [lsearch -exact -real $loads 0.03] < 0} {
            error "0.1 ns and 0.03 pF are no grid point of $typical"
        }
        set figures [second_run $case $cell 0 30e-15]
        foreach table {cell_rise cell_fall} name {rise_ps fall_ps} {
            set stated [expr {[liberty_delay $typical $cell Y A $table 0.1 0.03] * 1000.0}]
            within_fraction "$cell $table" [figure $figures $name] $stated 0.05
        }
        return agree
    } -result agree
}

# CLOCK STOPPED AFTER A TRIAL
test second-stretches-kept-one-within "a held 1 just above 90% of VDD in every stretch is kept" -body {
    stretches_kept 1 {{2.701 3.1} {2.75 3.0}} 3.0
} -result 1

test second-stretches-kept-one-past-first "a held 1 just below 90% of VDD in the first stretch is lost" -body {
    stretches_kept 1 {{2.699 3.1} {2.75 3.0}} 3.0
} -result 0

test second-stretches-kept-one-past-last "a held 1 just below 90% of VDD in the last stretch is lost" -body {
    stretches_kept 1 {{2.75 3.0} {2.699 3.1}} 3.0
} -result 0

test second-stretches-kept-zero-within "a held 0 just under 10% of VDD in every stretch is kept" -body {
    stretches_kept 0 {{-0.05 0.299} {0.0 0.1}} 3.0
} -result 1

test second-stretches-kept-zero-past-first "a held 0 just over 10% of VDD in the first stretch is lost" -body {
    stretches_kept 0 {{0.0 0.301} {0.0 0.1}} 3.0
} -result 0

test second-stretches-kept-zero-past-last "a held 0 just over 10% of VDD in the last stretch is lost" -body {
    stretches_kept 0 {{0.0 0.1} {0.0 0.301}} 3.0
} -result 0

test second-stretches-kept-no-stretch "no stretch of Y is an error" -body {
    stretches_kept 1 {} 3.0
} -returnCodes error -result "no stretch of Y"

test second-stretches-kept-garbled "a Y that is no number is an error" -body {
    stretches_kept 1 {{2.9 3.0} {failed 3.0}} 3.0
} -returnCodes error -result "Y reads 'failed', not a number"

test second-stretches-kept-short-stretch "a stretch without its highest Y is an error" -body {
    stretches_kept 1 {{2.9 3.0} {2.9}} 3.0
} -returnCodes error -result "stretch '2.9' is not a lowest and a highest Y"

test second-stretches-kept-unknown-value "a held value that is neither 0 nor 1 is an error" -body {
    stretches_kept 2 {{2.9 3.0}} 3.0
} -returnCodes error -result "held value '2' is neither 0 nor 1"

test second-stretches-kept-no-vdd "a VDD that is no number is an error" -body {
    stretches_kept 1 {{2.9 3.0}} ""
} -returnCodes error -result "VDD '' is no positive number"

test second-constraint-last-point "the last CLK slew point of a constraint reads as a number" -body {
    string is double -strict [constraint_ps dom_or2_hold1 A hold_rising "" ss 2]
} -result 1

test second-constraint-past-last-point "a point past the last CLK slew of a constraint is an error" -body {
    constraint_ps dom_or2_hold1 A hold_rising "" ss 3
} -returnCodes error -result "no point 3 in the hold_rising of A in dom_or2_hold1"

test second-constraint-negative-point "a point before the first CLK slew of a constraint is an error" -body {
    constraint_ps dom_or2_hold1 A hold_rising "" ss -1
} -returnCodes error -result "no point -1 in the hold_rising of A in dom_or2_hold1"

test second-constraint-garbled-point "a point that is no index is an error" -body {
    constraint_ps dom_or2_hold1 A hold_rising "" ss first
} -returnCodes error -result "no point first in the hold_rising of A in dom_or2_hold1"

test second-stopped-hold1-hold "dom_or2_hold1 at ss keeps an evaluated 1 with the clock stopped after A falls at hold_rising, at 2 fF and 100 fF, and loses it 30 ps sooner" -body {
    lassign [stopped_hold_point dom_or2_hold1] input hold
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_hold1 ss] {
        lappend inside [stopped_keeps second_stopped_hold.sp dom_or2_hold1 [expr {round($hold)}] $load $input]
        lappend outside [stopped_keeps second_stopped_hold.sp dom_or2_hold1 [expr {round($hold - 30)}] $load $input]
    }
    list [every $inside] [expr {0 in $outside}]
} -result {1 1}

test second-stopped-or4-hold "dom_or4_hold1 at ss keeps an evaluated 1 with the clock stopped after its slowest input falls at hold_rising, at 2 fF and 100 fF, and loses it 30 ps sooner" -body {
    lassign [stopped_hold_point dom_or4_hold1] input hold
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or4_hold1 ss] {
        lappend inside [stopped_keeps second_stopped_or4_hold.sp dom_or4_hold1 [expr {round($hold)}] $load $input]
        lappend outside [stopped_keeps second_stopped_or4_hold.sp dom_or4_hold1 [expr {round($hold - 30)}] $load $input]
    }
    list [every $inside] [expr {0 in $outside}]
} -result {1 1}

test second-stopped-hold2-setup-falling "dom_or2_hold2 at ss keeps a 1 with the clock stopped after A rises at setup_falling before the CLK fall, at 2 fF and 100 fF, and loses it 30 ps later" -body {
    set setup [constraint_ps dom_or2_hold2 A setup_falling rise_constraint ss 0]
    set inside {}
    set outside {}
    foreach load [judged_loads dom_or2_hold2 ss] {
        foreach offset [list [expr {round($setup)}] [expr {round($setup - 30)}]] verdicts {inside outside} {
            set run [second_stopped second_stopped_hold2_setup_falling.sp dom_or2_hold2 $offset $load ss]
            lappend $verdicts [stretches_kept 1 [dict get $run stretches] [dict get $corners ss vdd]]
        }
    }
    list [every $inside] [expr {0 in $outside}]
} -result {1 1}

# HOLD WITH THE CLOCK STOPPED AT LOADS BETWEEN
foreach cell {dom_or2_hold1 dom_or4_hold1} short {hold1 or4} case {second_stopped_hold.sp second_stopped_or4_hold.sp} {
    foreach femto {10 30 50 75 90} {
        test second-stopped-$short-hold-${femto}f "$cell at ss with $femto fF keeps an evaluated 1 with the clock stopped after its input falls at hold_rising" -body {
            lassign [stopped_hold_point $cell] input hold
            stopped_keeps $case $cell [expr {round($hold)}] [expr {$femto * 1e-15}] $input
        } -result 1
    }
}

# dom_or2_hold2 loses a held 1 at the CLK fall when its input is low by then, because the
# foot node stays low and M6 stays on
test second-stopped-hold2-hold "dom_or2_hold2 at ss with 100 fF keeps an evaluated 1 with the clock stopped after A falls at hold_rising" -body {
    lassign [stopped_hold_point dom_or2_hold2] input hold
    stopped_keeps second_stopped_hold.sp dom_or2_hold2 [expr {round($hold)}] 100e-15 $input
} -result 1
