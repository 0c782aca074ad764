# Second simulations of figures that signoff does not simulate again, each at one point of
# the typical Liberty, in decks written apart from the characteriser.
source [file join $root char specify.tcl]
source [file join $root template numbers.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests second]
set typical [file join $root lib hvlib_tt_3p30V_25C.lib]
set vdd 3.3

proc second_run {case cell offset} {
    global root cases scratch env
    set folder [file join $scratch [file rootname $case]_$offset]
    file mkdir $folder
    set channel [open [file join $cases $case]]
    set text [read $channel]
    close $channel
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set text [string map [list {{MODELS}} $models {{NETLIST}} [file join $root build extracted $cell.spice] \
        {{OPTIONS}} [file join $root benches options.inc] {{OFFSET}} ${offset}p] $text]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]'"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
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

# Middle CLK slew point of a constraint, in ps
proc constraint_ps {cell pin type} {
    global typical
    foreach entry [liberty_tables $typical $cell] {
        lassign $entry found related kind table matrix
        if {$found eq $pin && $kind eq $type} {
            return [expr {[lindex $matrix 0 1] * 1000.0}]
        }
    }
    error "no $type of $pin in $cell"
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
