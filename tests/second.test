source [file join $root char specify.tcl]
source [file join $root template numbers.tcl]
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
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {$status || [dict size $figures] == 0} {
        error "ngspice failed on $case: [string range $output end-300 end]"
    }
    return $figures
}

# One deck at an offset or width in ps
proc second_run {case cell value} {
    global scratch
    set folder [file join $scratch [file rootname $case]_$value]
    return [second_deck $folder $case $cell [list {{OFFSET}} ${value}p {{WIDTH}} ${value}p]]
}

# Clock stopped at 125 C from the end state
proc second_retention {case cell value} {
    global scratch
    set folder [file join $scratch [file rootname $case]_$value]
    set state [file join $folder state.ic]
    file delete $state
    set figures [second_run $case $cell $value]
    if {![file exists $state]} {
        error "$case wrote no node state"
    }
    set places [list {{STATE}} $state {{CELL}} $cell]
    return [dict merge $figures [second_deck [file join $folder retention] second_held_retention.sp $cell $places]]
}

# Middle CLK slew point of a constraint, in ps
proc constraint_ps {cell pin type {table ""}} {
    global typical
    foreach entry [liberty_tables $typical $cell] {
        lassign $entry found related kind name matrix
        if {$found eq $pin && $kind eq $type && ($table eq "" || $name eq $table)} {
            return [expr {[lindex $matrix 0 1] * 1000.0}]
        }
    }
    error "no $type $table of $pin in $cell"
}

# Pass rules against a baseline
proc rises {figures level baseline} {
    global vdd
    expr {[dict get $figures $level] >= 0.9 * $vdd && [dict get $figures delay_ps] <= 1.1 * $baseline}
}

proc keeps {figures baseline} {
    global vdd
    expr {[rises $figures y_after $baseline] && [dict get $figures y_retained] > $vdd / 2}
}

proc clears {figures baseline} {
    global vdd
    expr {[dict get $figures y_peak] <= $baseline + 0.1 * $vdd && [dict get $figures y_end] < 0.1 * $vdd}
}

proc drops {figures baseline} {
    global vdd
    expr {[dict get $figures y_end] < 0.1 * $vdd && [dict get $figures delay_ps] > 0
        && [dict get $figures y_kept] >= [dict get $baseline y_kept] - 0.1 * $vdd}
}

# The first grid point of the inverter's energy tables is slew 20 ps and load 2 fF
test second-inverter-energy "inverter energy in the Liberty against ngspice's own integral" -body {
    set channel [open $typical]
    set text [read $channel]
    close $channel
    regexp {cell \(hv_inv_x1\).*?rise_power \(energy_template\) \{\s*values \("([-0-9.e]+),} $text -> rise
    regexp {cell \(hv_inv_x1\).*?fall_power \(energy_template\) \{\s*values \("([-0-9.e]+),} $text -> fall
    set liberty_fj [expr {($rise + $fall) * 1000.0 + 2.0 * $vdd * $vdd}]
    set measured [dict get [second_run second_inverter_energy.sp hv_inv_x1 0] energy_fj]
    expr {abs($liberty_fj - $measured) <= 0.05 * $measured ? "agree" : "Liberty $liberty_fj fJ, ngspice $measured fJ"}
} -result agree

test second-std-setup "dom_or2_std stays low with A falling just within setup_rising, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_std A setup_rising]
    set inside [dict get [second_run second_std_setup.sp dom_or2_std [expr {round($setup + 5)}]] y_peak]
    set outside [dict get [second_run second_std_setup.sp dom_or2_std [expr {round($setup - 30)}]] y_peak]
    list [expr {$inside < 0.1 * $vdd}] [expr {$outside > 0.1 * $vdd}]
} -result {1 1}

test second-std-hold "dom_or2_std rises with A held just past hold_rising, not 30 ps short of it" -body {
    set hold [constraint_ps dom_or2_std A hold_rising]
    set inside [dict get [second_run second_std_hold.sp dom_or2_std [expr {round($hold + 5)}]] y_end]
    set outside [dict get [second_run second_std_hold.sp dom_or2_std [expr {round($hold - 30)}]] y_end]
    list [expr {$inside > 0.9 * $vdd}] [expr {$outside < 0.9 * $vdd}]
} -result {1 1}

test second-hold2-hold-falling "dom_or2_hold2 keeps a 1 with A held just past hold_falling, not 30 ps short of it" -body {
    set hold [constraint_ps dom_or2_hold2 A hold_falling]
    set inside [dict get [second_run second_hold2_hold_falling.sp dom_or2_hold2 [expr {round($hold + 5)}]] y_low]
    set outside [dict get [second_run second_hold2_hold_falling.sp dom_or2_hold2 [expr {round($hold - 30)}]] y_low]
    list [expr {$inside > 0.9 * $vdd}] [expr {$outside < 0.9 * $vdd}]
} -result {1 1}

test second-hold1-setup "dom_or2_hold1 drops a held 1 in time with A falling just within its setup, late 30 ps past it" -body {
    set setup [constraint_ps dom_or2_hold1 A non_seq_setup_rising]
    set baseline [dict get [second_run second_hold1_setup.sp dom_or2_hold1 1000] fall_ps]
    set inside [dict get [second_run second_hold1_setup.sp dom_or2_hold1 [expr {round($setup + 5)}]] fall_ps]
    set outside [dict get [second_run second_hold1_setup.sp dom_or2_hold1 [expr {round($setup - 30)}]] fall_ps]
    list [expr {$inside <= 1.1 * $baseline}] [expr {$outside > 1.1 * $baseline}]
} -result {1 1}

test second-std-setup-falling "dom_or2_std rises in time with A rising just within setup_falling, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_std A setup_falling rise_constraint]
    set baseline [dict get [second_run second_std_setup_falling.sp dom_or2_std 1000] delay_ps]
    set inside [second_run second_std_setup_falling.sp dom_or2_std [expr {round($setup + 5)}]]
    set outside [second_run second_std_setup_falling.sp dom_or2_std [expr {round($setup - 30)}]]
    list [rises $inside y_peak $baseline] [expr {![rises $outside y_peak $baseline]}]
} -result {1 1}

test second-hold1-setup-falling "dom_or2_hold1 keeps a 1 with A rising just within setup_falling, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_hold1 A setup_falling rise_constraint]
    set baseline [dict get [second_run second_hold1_setup_falling.sp dom_or2_hold1 1000] delay_ps]
    set inside [second_retention second_hold1_setup_falling.sp dom_or2_hold1 [expr {round($setup + 5)}]]
    set outside [second_retention second_hold1_setup_falling.sp dom_or2_hold1 [expr {round($setup - 30)}]]
    list [keeps $inside $baseline] [expr {![keeps $outside $baseline]}]
} -result {1 1}

test second-hold2-setup-falling "dom_or2_hold2 keeps a 1 with A rising just within setup_falling, not 30 ps past it" -body {
    set setup [constraint_ps dom_or2_hold2 A setup_falling rise_constraint]
    set baseline [dict get [second_run second_hold2_setup_falling.sp dom_or2_hold2 1000] delay_ps]
    set inside [second_retention second_hold2_setup_falling.sp dom_or2_hold2 [expr {round($setup + 5)}]]
    set outside [second_retention second_hold2_setup_falling.sp dom_or2_hold2 [expr {round($setup - 30)}]]
    list [keeps $inside $baseline] [expr {![keeps $outside $baseline]}]
} -result {1 1}

test second-std-pulse-high "dom_or2_std evaluates a 1 in a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_std CLK min_pulse_width rise_constraint]
    set baseline [dict get [second_run second_std_pulse_high.sp dom_or2_std 1500] delay_ps]
    set inside [second_run second_std_pulse_high.sp dom_or2_std [expr {round($width + 5)}]]
    set outside [second_run second_std_pulse_high.sp dom_or2_std [expr {round($width - 30)}]]
    list [rises $inside y_peak $baseline] [expr {![rises $outside y_peak $baseline]}]
} -result {1 1}

test second-hold1-pulse-high "dom_or2_hold1 keeps a 1 from a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_hold1 CLK min_pulse_width rise_constraint]
    set baseline [dict get [second_run second_hold1_pulse_high.sp dom_or2_hold1 1500] delay_ps]
    set inside [second_retention second_hold1_pulse_high.sp dom_or2_hold1 [expr {round($width + 5)}]]
    set outside [second_retention second_hold1_pulse_high.sp dom_or2_hold1 [expr {round($width - 30)}]]
    list [keeps $inside $baseline] [expr {![keeps $outside $baseline]}]
} -result {1 1}

test second-hold2-pulse-high "dom_or2_hold2 keeps a 1 from a CLK pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_hold2 CLK min_pulse_width rise_constraint]
    set baseline [dict get [second_run second_hold2_pulse_high.sp dom_or2_hold2 1500] delay_ps]
    set inside [second_retention second_hold2_pulse_high.sp dom_or2_hold2 [expr {round($width + 5)}]]
    set outside [second_retention second_hold2_pulse_high.sp dom_or2_hold2 [expr {round($width - 30)}]]
    list [keeps $inside $baseline] [expr {![keeps $outside $baseline]}]
} -result {1 1}

# The 2 ns baseline stays over 1 ns clear of every CLK low limit
test second-std-pulse-low "dom_or2_std evaluates a 0 after a CLK low pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_std CLK min_pulse_width fall_constraint]
    set baseline [dict get [second_run second_std_pulse_low.sp dom_or2_std 2000] y_peak]
    set inside [second_run second_std_pulse_low.sp dom_or2_std [expr {round($width + 5)}]]
    set outside [second_run second_std_pulse_low.sp dom_or2_std [expr {round($width - 30)}]]
    list [clears $inside $baseline] [expr {![clears $outside $baseline]}]
} -result {1 1}

test second-hold1-pulse-low "dom_or2_hold1 drops a held 1 after a CLK low pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_hold1 CLK min_pulse_width fall_constraint]
    set baseline [second_run second_hold1_pulse_low.sp dom_or2_hold1 2000]
    set inside [second_run second_hold1_pulse_low.sp dom_or2_hold1 [expr {round($width + 5)}]]
    set outside [second_run second_hold1_pulse_low.sp dom_or2_hold1 [expr {round($width - 30)}]]
    list [drops $inside $baseline] [expr {![drops $outside $baseline]}]
} -result {1 1}

test second-hold2-pulse-low "dom_or2_hold2 drops a held 1 after a CLK low pulse just over its min_pulse_width, not 30 ps under it" -body {
    set width [constraint_ps dom_or2_hold2 CLK min_pulse_width fall_constraint]
    set baseline [second_run second_hold2_pulse_low.sp dom_or2_hold2 2000]
    set inside [second_run second_hold2_pulse_low.sp dom_or2_hold2 [expr {round($width + 5)}]]
    set outside [second_run second_hold2_pulse_low.sp dom_or2_hold2 [expr {round($width - 30)}]]
    list [drops $inside $baseline] [expr {![drops $outside $baseline]}]
} -result {1 1}
