foreach part {tables limits figures pool waves measure spice plans constraints leakage liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root char cells.tcl]
cells_load $root
source [file join $root char specify.tcl]
set cases [file join $root tests cases]
set vdd 3.3

# WORST OF
test char-worst-rising "the worst of unequal values, largest last" -body {
    worst {0.10 0.12 0.15}
} -result 0.15

test char-worst-falling "the worst of unequal values, largest first" -body {
    worst {0.15 0.12 0.10}
} -result 0.15

test char-worst-empty "no value to pick fails" -body {
    worst {}
} -returnCodes error -result "no value to pick the worst of"

test char-worst-garbled "a value that is no number fails" -body {
    worst {0.1 oops}
} -returnCodes error -result "'oops' is not a number"

# CONSTRAINT JUDGEMENT
set base_switch [dict create final 3.3 delay 100e-12 excursion ""]
set base_stand [dict create final 0.0 delay "" excursion 0.05]

test char-pushout-inside "a delay 9.9% over the baseline passes" -body {
    constraint_passes rise [dict create final 3.3 delay 109.9e-12 excursion ""] $base_switch $vdd
} -result 1

test char-pushout-past "a delay 10.1% over the baseline fails" -body {
    constraint_passes rise [dict create final 3.3 delay 110.1e-12 excursion ""] $base_switch $vdd
} -result 0

test char-glitch-inside "a glitch 9.9% of VDD beyond the baseline's passes" -body {
    constraint_passes low [dict create final 0.0 delay "" excursion [expr {0.05 + 0.099 * $vdd}]] $base_stand $vdd
} -result 1

test char-glitch-past "a glitch 10.1% of VDD beyond the baseline's fails" -body {
    constraint_passes low [dict create final 0.0 delay "" excursion [expr {0.05 + 0.101 * $vdd}]] $base_stand $vdd
} -result 0

test char-pulse-inside "a pulse that peaks 0.1% above 90% of VDD passes" -body {
    constraint_passes pulse [dict create final 0.0 delay 100e-12 excursion "" peak [expr {0.901 * $vdd}]] $base_switch $vdd
} -result 1

test char-pulse-past "a pulse that peaks 0.1% below 90% of VDD fails" -body {
    constraint_passes pulse [dict create final 0.0 delay 100e-12 excursion "" peak [expr {0.899 * $vdd}]] $base_switch $vdd
} -result 0

test char-pulse-late "a full pulse 10.1% later than the baseline fails" -body {
    constraint_passes pulse [dict create final 0.0 delay 110.1e-12 excursion "" peak $vdd] $base_switch $vdd
} -result 0

test char-sag-inside "a held 1 that sags 9.9% of VDD more than the baseline's passes" -body {
    constraint_passes fall [dict create final 0.0 delay 100e-12 excursion "" sag [expr {0.05 + 0.099 * $vdd}]] \
        [dict create final 0.0 delay 100e-12 excursion "" sag 0.05] $vdd
} -result 1

test char-sag-past "a held 1 that sags 10.1% of VDD more than the baseline's fails" -body {
    constraint_passes fall [dict create final 0.0 delay 100e-12 excursion "" sag [expr {0.05 + 0.101 * $vdd}]] \
        [dict create final 0.0 delay 100e-12 excursion "" sag 0.05] $vdd
} -result 0

test char-wrong-rail "a Y that ends at the wrong rail fails however fast" -body {
    constraint_passes rise [dict create final 1.0 delay 50e-12 excursion ""] $base_switch $vdd
} -result 0

test char-missing-event "a Y that never switches fails" -body {
    constraint_passes fall [dict create final 0.1 delay "" excursion ""] [dict create final 0.0 delay 100e-12 excursion ""] $vdd
} -result 0

test char-unknown-expectation "an unknown expectation fails" -body {
    constraint_passes sideways $base_switch $base_switch $vdd
} -returnCodes error -result "unknown expectation 'sideways'"

# HELD VALUE WITH THE CLOCK STOPPED
# Ranges are {lowest highest} of Y; a baseline that keeps the band first
set held_full [list $vdd $vdd]
set held_empty {0.0 0.0}

test char-held-one-inside "a held 1 whose lowest Y is 90.1% of VDD passes" -body {
    held_kept 1 [list [expr {0.901 * $vdd}] [expr {1.05 * $vdd}]] $held_full $vdd
} -result 1

test char-held-one-past "a held 1 whose lowest Y is 89.9% of VDD fails" -body {
    held_kept 1 [list [expr {0.899 * $vdd}] $vdd] $held_full $vdd
} -result 0

test char-held-zero-inside "a held 0 whose highest Y is 9.9% of VDD passes" -body {
    held_kept 0 [list 0.0 [expr {0.099 * $vdd}]] $held_empty $vdd
} -result 1

test char-held-zero-past "a held 0 whose highest Y is 10.1% of VDD fails" -body {
    held_kept 0 [list 0.0 [expr {0.101 * $vdd}]] $held_empty $vdd
} -result 0

test char-held-one-sides "a held 1 is judged by its lowest Y, not its highest" -body {
    list [held_kept 1 [list [expr {0.5 * $vdd}] $vdd] $held_full $vdd] [held_kept 1 [list $vdd [expr {0.5 * $vdd}]] $held_full $vdd]
} -result {0 1}

test char-held-zero-sides "a held 0 is judged by its highest Y, not its lowest" -body {
    list [held_kept 0 [list 0.0 [expr {0.5 * $vdd}]] $held_empty $vdd] [held_kept 0 [list [expr {0.5 * $vdd}] 0.0] $held_empty $vdd]
} -result {0 1}

# A baseline that leaves the band within the floor
set sagged [list [expr {0.70 * $vdd}] $vdd]
set risen [list 0.0 [expr {0.30 * $vdd}]]

test char-held-sag-inside "below the band, a held 1 9.9% of VDD under a sagging baseline passes" -body {
    held_kept 1 [list [expr {0.601 * $vdd}] $vdd] $sagged $vdd
} -result 1

test char-held-sag-past "below the band, a held 1 10.1% of VDD under a sagging baseline fails" -body {
    held_kept 1 [list [expr {0.599 * $vdd}] $vdd] $sagged $vdd
} -result 0

test char-held-sag-half "a held 1 at half of VDD fails however far the baseline sagged" -body {
    held_kept 1 [list [expr {0.5 * $vdd}] $vdd] [list [expr {0.55 * $vdd}] $vdd] $vdd
} -result 0

test char-held-rise-inside "above the band, a held 0 9.9% of VDD over a rising baseline passes" -body {
    held_kept 0 [list 0.0 [expr {0.399 * $vdd}]] $risen $vdd
} -result 1

test char-held-rise-past "above the band, a held 0 10.1% of VDD over a rising baseline fails" -body {
    held_kept 0 [list 0.0 [expr {0.401 * $vdd}]] $risen $vdd
} -result 0

test char-held-rise-half "a held 0 at half of VDD fails however far the baseline rose" -body {
    held_kept 0 [list 0.0 [expr {0.5 * $vdd}]] [list 0.0 [expr {0.45 * $vdd}]] $vdd
} -result 0

test char-held-baseline-kept "a held 1 below the band fails when the baseline kept it" -body {
    held_kept 1 [list [expr {0.85 * $vdd}] $vdd] [list [expr {0.9 * $vdd}] $vdd] $vdd
} -result 0

test char-held-garbled "a level that is no number fails" -body {
    held_kept 1 [list oops $vdd] $held_full $vdd
} -returnCodes error -result "level 'oops' is not a number"

test char-held-short "a range without its highest Y fails" -body {
    held_kept 1 [list $vdd] $held_full $vdd
} -returnCodes error -result "a range is not a lowest and a highest Y"

test char-held-unknown "a held value other than 0 or 1 fails" -body {
    held_kept 2 $held_empty $held_empty $vdd
} -returnCodes error -result "held value '2' is neither 0 nor 1"

# BISECTION
test char-bisect-both-fail "a bisection whose two ends both fail fails" -body {
    bisect_ends [bisect_start -100e-12 400e-12] 0 0
} -returnCodes error -match glob -result "the far end 400 ps fails"

test char-bisect-both-pass "a bisection whose two ends both pass fails" -body {
    bisect_ends [bisect_start -100e-12 400e-12] 1 1
} -returnCodes error -match glob -result "the near end -100 ps passes"

test char-bisect-unchecked "a bisection that skips its ends fails" -body {
    bisect_update [bisect_start 0 1e-9] 0.5e-9 1
} -returnCodes error -result "the ends of the bisection were not checked"

test char-bisect-converges "a bisection ends within 2 ps on the passing side" -body {
    set boundary 123.4e-12
    set state [bisect_ends [bisect_start -100e-12 400e-12] 0 1]
    while {![bisect_done $state]} {
        set offset [bisect_next $state]
        set state [bisect_update $state $offset [expr {$offset >= $boundary}]]
    }
    set far [dict get $state far]
    expr {$far >= $boundary && $far - $boundary <= 2e-12}
} -result 1

# WAVES
test char-waves-missing "a missing waveform file fails" -body {
    waves_read [file join $cases no_such_waves.txt] {a b}
} -returnCodes error -match glob -result "*no waveform file"

test char-waves-garbled "a garbled ngspice output fails with its line" -body {
    waves_read [file join $cases waves_garbled.txt] {a b}
} -returnCodes error -match glob -result "*waves_garbled.txt:2: 'nan-value' is not a number"

test char-waves-short-row "an ngspice row with a column missing fails" -body {
    waves_read [file join $cases waves_short_row.txt] {a b}
} -returnCodes error -match glob -result "*waves_short_row.txt:2: expected 3 numbers, found 2"

test char-edge "delay and slew of a linear edge" -body {
    set waves [waves_read [file join $cases waves_ramp.txt] {in out}]
    set edge [edge_measure $waves out fall 3.3 150e-12 0]
    list [format %.4g [expr {[dict get $edge delay] * 1e12}]] [format %.4g [expr {[dict get $edge slew] * 1e12}]]
} -result {0 60}

test char-edge-missing "an output edge that never comes fails" -body {
    set waves [waves_read [file join $cases waves_ramp.txt] {in out}]
    edge_measure $waves out rise 3.3 150e-12 0
} -returnCodes error -match glob -result "out never makes its rise*"

# INPUTS
test char-netlist-missing "a missing netlist fails with a clear message" -body {
    netlist_ports [file join $cases no_such.spice] hv_inv_x1
} -returnCodes error -match glob -result "*no netlist of hv_inv_x1 (run signoff extract first)"

test char-corners-none "a limits file without corners fails" -body {
    corners_read [file join $cases limits_no_corner.toml]
} -returnCodes error -match glob -result "*no \\\[\\\[corner\\\]\\\] block"

test char-corners-process "a corner of an unknown process fails" -body {
    corners_read [file join $cases limits_nokit_process.toml]
} -returnCodes error -match glob -result "*process nokit, not one of*"

test char-liberty-garbled "a garbled Liberty table stops the specify writer" -body {
    liberty_tables [file join $cases liberty_garbled.lib] hv_inv_x1
} -returnCodes error -match glob -result "*'*x0.4' in cell_rise is not a number"

test char-liberty-missing-cell "a Liberty without the cell stops the specify writer" -body {
    liberty_tables [file join $cases liberty_garbled.lib] dom_or2_std
} -returnCodes error -match glob -result "*no cell dom_or2_std"

# NARROW PULSES AND FORKS
set tables(slew_lower) 20
set tables(slew_upper) 80

test char-pulse-clipped "a pulse narrower than its edges peaks where the ramps cross" -body {
    lmap point [pwl_points 0 {{1e-9 1 0.06e-9} {1.05e-9 0 0.06e-9 clip}} 1.0] {
        format "%.4g %.3g" [expr {[lindex $point 0] * 1e9}] [lindex $point 1]
    }
} -result {{0 0} {0.95 0} {1.025 0.75} {1.1 0}}

test char-pulse-overlap "overlapping edges without clip fail" -body {
    pwl_points 0 {{1e-9 1 0.06e-9} {1.05e-9 0 0.06e-9}} 1.0
} -returnCodes error -match glob -result "edges overlap near*"

test char-agree-later "waveforms that part at a later edge agree until its start" -body {
    points_agree {{0 1} {5 1} {6 0}} {{0 1} {3 1} {4 0}}
} -result 3

test char-agree-earlier "the same, with the earlier edge first" -body {
    points_agree {{0 1} {3 1} {4 0}} {{0 1} {5 1} {6 0}}
} -result 3

test char-agree-still "a still waveform agrees with one that moves until the move" -body {
    points_agree {{0 1}} {{0 1} {5 1} {6 0}}
} -result 5

test char-moved "a waveform moved to start at 2 begins with its level there" -body {
    points_from {{0 0} {1 0} {3 1}} 2
} -result {{0.0 0.5} {1 1}}

test char-nodes-missing "missing node voltages fail" -body {
    nodes_read [file join $cases no_such_nodes.txt]
} -returnCodes error -match glob -result "*no node voltages"

test char-nodes-garbled "a garbled node voltage fails with its line" -body {
    nodes_read [file join $cases nodes_garbled.txt]
} -returnCodes error -match glob -result "*nodes_garbled.txt:5: unreadable node voltage*"

test char-nodes-lanes "node voltages sort into lanes" -body {
    dict get [nodes_read [file join $cases nodes_two_lanes.txt]] 1
} -result {{pin y} 3.3 {cell dyn} 0.1}

# RETENTION FLOOR
test char-floor-largest "the largest retention minimum that applies is the floor, typical row last" -body {
    retention_floor [file join $cases limits_floors.toml] dom_or2_hold1 tt_3p30V_25C
} -result 9.999999999999999e-5

test char-floor-largest-first "the same with the typical row first" -body {
    retention_floor [file join $cases limits_floors.toml] dom_or2_hold2 tt_3p30V_25C
} -result 9.999999999999999e-5

test char-floor-corner "a row for another corner does not apply" -body {
    retention_floor [file join $cases limits_floors.toml] dom_or2_hold1 ss_3p00V_125C
} -result 1.9999999999999998e-5

test char-floor-none "a cell without a retention row fails" -body {
    retention_floor [file join $cases limits_floors.toml] dom_or2_std tt_3p30V_25C
} -returnCodes error -match glob -result "*no retention row of dom_or2_std applies at tt_3p30V_25C"

test char-floor-no-min "a retention row without a minimum fails" -body {
    retention_floor [file join $cases limits_floors.toml] dom_or4_hold1 tt_3p30V_25C
} -returnCodes error -match glob -result "*a retention row of dom_or4_hold1 has no min"

# SEEDS
test char-committed-read "committed constraints by kind and pin, in seconds" -body {
    set values [committed_constraints [file join $cases specify_window.lib] dom_window]
    lmap key {{pulse_high CLK} {pulse_low CLK} {hold_rising A} {setup_falling A}} {
        format %.3g [expr {[lindex [dict get $values $key] 1] * 1e9}]
    }
} -result {0.32 0.42 0.12 0.22}

test char-committed-missing "a Liberty without the cell gives no committed values" -body {
    committed_constraints [file join $cases specify_window.lib] dom_or2_std
} -result {}

set pair [dict create {setup A 0} {{committed 0 1}} {setup A 1} {{committed 0 1}}]

test char-kept-second "a group keeps its value when its second member fails 2 ps short" -body {
    committed_kept $pair [dict create {setup A 0} {1 1} {setup A 1} {0 1}]
} -result {{setup A 0} {setup A 1}}

test char-kept-first "the same with its first member failing 2 ps short" -body {
    committed_kept $pair [dict create {setup A 0} {0 1} {setup A 1} {1 1}]
} -result {{setup A 0} {setup A 1}}

test char-kept-none-short "a group that passes 2 ps short everywhere is bisected again" -body {
    committed_kept $pair [dict create {setup A 0} {1 1} {setup A 1} {1 1}]
} -result {}

test char-kept-far-fails "a group with a member failing at the value is bisected again" -body {
    committed_kept $pair [dict create {setup A 0} {0 1} {setup A 1} {0 0}]
} -result {}

test char-kept-partial "a group with a member on another bracket is bisected again" -body {
    committed_kept [dict replace $pair {setup A 1} {{widest -1 1}}] [dict create {setup A 0} {0 1}]
} -result {}

test char-seed-typical "the first CLK slew of a corner starts about the typical value scaled" -body {
    set seeds [dict create delay 0.2 ratio 1.5 values [dict create {hold_falling A 1} {360e-12 380e-12 450e-12}]]
    lmap value [constraint_seed {hold_falling A 1} 0 {} $seeds -1e-9 1e-9] {format %.4g [expr {$value * 1e12}]}
} -result {435 645}

test char-seed-clamped "a seed is clamped to the widest bracket" -body {
    set seeds [dict create delay 0.2 ratio 1.5 values [dict create {hold_falling A 1} {360e-12 380e-12 450e-12}]]
    lmap value [constraint_seed {hold_falling A 1} 0 {} $seeds -1e-9 500e-12] {format %.4g [expr {$value * 1e12}]}
} -result {435 500}

test char-seed-none "nothing to start from gives no seed" -body {
    constraint_seed {hold_falling A 1} 0 {} {} -1e-9 1e-9
} -result {}

test char-seeds-missing "a missing seed file fails" -body {
    seeds_read [file join $cases no_such.seeds]
} -returnCodes error -match glob -result "*no seeds from the typical corner"

test char-seeds-garbled "a garbled seed file fails" -body {
    seeds_read [file join $cases seeds_garbled.seeds]
} -returnCodes error -match glob -result "*garbled seeds"

# FALLING Y AFTER A CLK LOW PULSE
set base_fall [dict create final 0.0 delay 100e-12 excursion "" rebound 0.05]

test char-rebound-inside "a Y that rises 9.9% of VDD more than the baseline's after falling passes" -body {
    constraint_passes fall [dict create final 0.0 delay 100e-12 excursion "" rebound [expr {0.05 + 0.099 * $vdd}]] \
        $base_fall $vdd
} -result 1

test char-rebound-past "a Y that rises 10.1% of VDD more than the baseline's after falling fails" -body {
    constraint_passes fall [dict create final 0.0 delay 100e-12 excursion "" rebound [expr {0.05 + 0.101 * $vdd}]] \
        $base_fall $vdd
} -result 0

test char-rebound-no-baseline "a baseline that never fell fails every trial" -body {
    constraint_passes fall [dict create final 0.0 delay 100e-12 excursion "" rebound 0.0] \
        [dict create final 3.3 delay "" excursion "" rebound ""] $vdd
} -result 0

test char-low-pulse-pushout "a held Y that falls 10.1% later than after a full phase fails" -body {
    constraint_passes fall [dict create final 0.0 delay 110.1e-12 excursion "" sag 0.0] \
        [dict create final 0.0 delay 100e-12 excursion "" sag 0.0] $vdd
} -result 0

set rebound_waves [dict create time {0 1 2 3 4 5} y {3.0 2.0 0.5 0.2 0.9 0.4}]

test char-wave-rebound "the largest rise of a wave above its lowest value so far" -body {
    format %.3g [wave_rebound $rebound_waves y 0 5]
} -result 0.7

test char-wave-rebound-window "a rise before the window does not count" -body {
    format %.3g [wave_rebound $rebound_waves y 4 5]
} -result 0

test char-wave-rebound-empty "a window without a point fails" -body {
    wave_rebound $rebound_waves y 6 7
} -returnCodes error -match glob -result "*has no point between*"

# LOADS AND THE CLK LOW PULSE SCAN
test char-constraint-loads "every constraint is judged at the lightest load and at max_capacitance" -body {
    set cells(dom_test) {kind held data {A} function "A"}
    lsort -unique [lmap constraint [constraint_list dom_test] {lindex $constraint 3}]
} -result {0.002 0.2}

test char-scan-widths "scan widths fall from the full phase to none in steps of at most 100 ps" -body {
    set widths [pulse_scan_widths 0.1 0.002]
    set steps [lmap longer [lrange $widths 0 end-1] shorter [lrange $widths 1 end] {expr {$longer - $shorter}}]
    list [expr {abs([lindex $widths 0] - [phase_length 0.1 0.002]) <= 1.001e-12}] [lindex $widths end] \
        [expr {[tcl::mathfunc::max {*}$steps] <= 100.001e-12}] [expr {[tcl::mathfunc::min {*}$steps] > 0}]
} -result {1 0.0 1 1}

set scan_widths {400e-12 300e-12 200e-12 100e-12 0.0}

test char-scan-going "a scan in which every width so far passed goes on" -body {
    scan_bracket $scan_widths {1 1}
} -result {}

test char-scan-first-fail "the first failing width and the one above it bracket the value" -body {
    scan_bracket $scan_widths {1 1 0}
} -result {200e-12 300e-12}

test char-scan-all-pass "a scan that passes down to no width brackets none" -body {
    lmap value [scan_bracket $scan_widths {1 1 1 1 1}] {format %.3g [expr {$value * 1e12}]}
} -result {-2 0}

test char-scan-full-fails "a full phase that fails is an error" -body {
    scan_bracket $scan_widths {0}
} -returnCodes error -match glob -result "*the full phase 400 ps fails"

test char-scan-garbled "a verdict that is neither 0 nor 1 fails" -body {
    scan_bracket $scan_widths {1 maybe}
} -returnCodes error -result "verdict 'maybe' is neither 0 nor 1"

test char-scan-too-many "more verdicts than widths fail" -body {
    scan_bracket {100e-12 0.0} {1 1 1}
} -returnCodes error -result "3 verdicts for 2 widths"

# SENSE OF STATIC CELLS
source [file join $root char cells.tcl]
source [file join $root char leakage.tcl]
source [file join $root char liberty.tcl]
set cells(test_constant) {kind static inputs {A} function "A | !A"}
set cells(test_garbled) {kind static inputs {A} function "A &"}
set cells(test_other_pin) {kind static inputs {A} function "!B"}
foreach cell {hv_inv_x1 hv_buf_x2} {
    set ports($cell) {A Y VDD VSS}
}

# Delays and energies of a static plan as {key output edge, energy key and load}
proc static_plan {cell} {
    lassign [arc_plan $cell 0.1 0.03 {2 2}] lanes
    set found {}
    foreach measure [dict get [lindex $lanes 0] measures] {
        switch -- [lindex $measure 0] {
            delay {lappend found [lrange $measure 1 3]}
            energy {lappend found [list [lindex $measure 1] [lindex $measure 4]]}
        }
    }
    return $found
}

test char-sense-inverter "an inverting static cell is negative_unate" -body {
    static_sense hv_inv_x1
} -result negative_unate

test char-sense-buffer "a buffer is positive_unate" -body {
    static_sense hv_buf_x2
} -result positive_unate

test char-sense-constant "a function that does not follow its input fails" -body {
    static_sense test_constant
} -returnCodes error -result "test_constant: Y of 'A | !A' does not follow A"

test char-sense-garbled "a garbled function fails" -body {
    static_sense test_garbled
} -returnCodes error -result "function 'A &' is not an expression of A"

test char-sense-other-pin "a function of a pin the cell lacks fails" -body {
    static_sense test_other_pin
} -returnCodes error -result "function '!B' is not an expression of A"

test char-plan-inverter "the inverter's Y falls as A rises, and the rise into the load counts its energy" -body {
    static_plan hv_inv_x1
} -result {{{A fall} Y fall} {{A rise} Y rise} {{A fall} 0} {{A rise} 0.03}}

test char-plan-buffer "the buffer's Y rises as A rises, and the rise into the load counts its energy" -body {
    static_plan hv_buf_x2
} -result {{{A rise} Y rise} {{A fall} Y fall} {{A rise} 0.03} {{A fall} 0}}

test char-leakage-states "Y of each leakage state follows the function" -body {
    lmap cell {hv_inv_x1 hv_buf_x2} {
        lmap state [leakage_states $cell] {list [dict get $state when] [dict get $state outputs Y]}
    }
} -result {{{!A 1} {A 0}} {{!A 0} {A 1}}}

# A Liberty group from stand-in figures, on the built abstract
proc static_liberty {cell} {
    global found tables
    set found [dict create]
    foreach key [list "A rise" "A fall"] {
        foreach figure {delay slew energy} {
            for {set i 0} {$i < [llength $tables(slews)]} {incr i} {
                for {set j 0} {$j < [llength $tables(loads)]} {incr j} {
                    dict set found [list $cell $figure $key $i $j] 0.1
                }
            }
        }
        dict set found [list $cell capacitance $key] 0.002
    }
    foreach state [leakage_states $cell] {
        dict set found [list $cell leakage [dict get $state when]] 1.0
    }
    regexp -all -inline {function : "[^"]*"|timing_sense : \w+} [join [liberty_cell $cell] "\n"]
}

test char-liberty-sense "the Liberty's timing sense of a static cell follows its function" -body {
    list [static_liberty hv_inv_x1] [static_liberty hv_buf_x2]
} -result {{{function : "!A"} {timing_sense : negative_unate}} {{function : "A"} {timing_sense : positive_unate}}}
# TIE CELLS
set cells(tie_test) {kind tie outputs {HI 1 LO 0}}
set ports(tie_test) {HI LO VDD VSS}

test char-tie-state "a tie cell has one state, with no inputs and its outputs at their levels" -body {
    leakage_states tie_test
} -result {{when {} path {{}} outputs {HI 1 LO 0}}}

test char-tie-lane "the lane of a tie cell drives no input and loads each output" -body {
    lassign [leakage_lanes tie_test [leakage_states tie_test]] lanes tstop
    list [dict get [lindex $lanes 0] sources] [dict get [lindex $lanes 0] loads] [format %.3g $tstop]
} -result {{} {HI 0.002 LO 0.002} 6e-09}

test char-tie-level-garbled "a tie output level that is neither 0 nor 1 fails" -body {
    set cells(tie_garbled) {kind tie outputs {HI 1 LO x}}
    leakage_states tie_garbled
} -returnCodes error -result "output LO of tie_garbled is at 'x', neither 0 nor 1"

test char-tie-no-outputs "a tie cell without outputs fails" -body {
    set cells(tie_empty) {kind tie}
    leakage_states tie_empty
} -returnCodes error -result "the tie cell tie_empty has no outputs"

# Output levels at the operating point, in fractions of VDD
proc tie_figures {high low} {
    global vdd
    dict create leak 1e-17 v(l0_hi) [expr {$high * $vdd}] v(l0_lo) [expr {$low * $vdd}]
}
set tie_state [lindex [leakage_states tie_test] 0]

test char-tie-kept-inside "HI at 90.1% and LO at 9.9% of VDD keep the state" -body {
    outputs_kept $tie_state 0 [tie_figures 0.901 0.099] $vdd
} -result 1

test char-tie-high-past "HI at 89.9% of VDD loses the state, the failing output first" -body {
    outputs_kept $tie_state 0 [tie_figures 0.899 0.0] $vdd
} -result 0

test char-tie-low-past "LO at 10.1% of VDD loses the state, the failing output last" -body {
    outputs_kept $tie_state 0 [tie_figures 1.0 0.101] $vdd
} -result 0

test char-tie-level-missing "an output level that ngspice did not print fails" -body {
    outputs_kept $tie_state 0 [dict remove [tie_figures 1.0 0.0] v(l0_lo)] $vdd
} -returnCodes error -result "ngspice printed no v(l0_lo)"

test char-tie-deck "the DC deck of a tie cell prints both outputs and has no input source" -body {
    set folder [file join $root build tests tie_deck]
    set lane [lindex [lindex [leakage_lanes tie_test [leakage_states tie_test]] 0] 0]
    leakage_deck $folder [dict create vdd 3.3 process tt temp 25] $lane 0 $tie_state {} 0
    set channel [open [file join $folder deck.sp]]
    set deck [read $channel]
    close $channel
    list [regexp -all -inline -line {^print .*$} $deck] [regexp -all -inline -line {^v\S+ .*$} $deck]
} -result {{{print leak} {print v(l0_hi)} {print v(l0_lo)}} {{vl0_vdd l0_vdd 0 3.3}}}

test char-tie-liberty "the Liberty group of hv_tiehilo has HI at 1, LO at 0, its leakage and no input or arc" -body {
    set found [dict create [list hv_tiehilo leakage ""] 1.5e-05]
    set text [join [liberty_cell hv_tiehilo] "\n"]
    list [regexp -all -inline {\mpin \(\w+\)|function : "[^"]*"|direction : \w+} $text] \
        [regexp -all {pg_pin \(} $text] [regexp -inline {cell_leakage_power : \S+} $text] \
        [regexp {timing \(|leakage_power \(} $text] [regexp {area : [0-9.]+ ;} $text]
} -result {{{pin (HI)} {direction : output} {function : "1"} {pin (LO)} {direction : output} {function : "0"}} 2 {{cell_leakage_power : 1.5e-05}} 0 1}

test char-tie-liberty-no-leakage "a tie cell without a leakage measurement fails" -body {
    set found [dict create]
    liberty_cell hv_tiehilo
} -returnCodes error -result "no leakage of hv_tiehilo"

# OPERATING POINTS
test char-op-solved "an operating point that ngspice solved passes" -body {
    operating_point_solved [file join $cases op_solved.log]
} -result {}

test char-op-fallback "an operating point reached through the transient fallback fails" -body {
    operating_point_solved [file join $cases op_fallback.log]
} -returnCodes error -match glob -result "*op_fallback.log: the operating point did not converge and ngspice fell back to a transient"

test char-op-missing "a missing log fails" -body {
    operating_point_solved [file join $cases no_such_op.log]
} -returnCodes error -match glob -result "*no_such_op.log: no log"

# PIN ENERGY OF HELD CELLS
# found holds every energy key of a cell at every slew, here all 1e-3 pJ
proc pin_energies {cell pins names} {
    global tables
    set found [dict create]
    foreach pin $pins {
        foreach name $names {
            foreach edge {rise fall} {
                foreach slew $tables(slews) {
                    dict set found [list $cell energy "$pin $name $edge" $slew] 0.001
                }
            }
        }
    }
    return $found
}

test char-held-clock-power "a held cell's CLK energy is stated with the data inputs all low and with any high" -body {
    set found [pin_energies dom_or4_hold1 CLK {quiet active}]
    regexp -all -inline {when : "[^"]*"} [join [held_pin_power dom_or4_hold1 CLK] "\n"]
} -result {{when : "!A & !B & !C & !D"} {when : "A | B | C | D"}}

test char-held-input-power "a held input's energy is stated with the other inputs all low and with any high" -body {
    set found [pin_energies dom_or4_hold1 C {quiet side}]
    regexp -all -inline {when : "[^"]*"} [join [held_pin_power dom_or4_hold1 C] "\n"]
} -result {{when : "!A & !B & !D"} {when : "A | B | D"}}

test char-held-input-power-missing "a held input without its energy beside high inputs fails" -body {
    set found [pin_energies dom_or2_hold1 A quiet]
    held_pin_power dom_or2_hold1 A
} -returnCodes error -result "no measurement of dom_or2_hold1 energy A side rise 0.02"

test char-held-clock-power-and "an AND cell's CLK energy is stated with its function false and true" -body {
    set found [pin_energies dom_and2_hold1 CLK {quiet active}]
    regexp -all -inline {when : "[^"]*"} [join [held_pin_power dom_and2_hold1 CLK] "\n"]
} -result {{when : "!A | !B"} {when : "A & B"}}

# INPUT STATES
test char-states-or "an OR is true with each input alone and with all, and false with none" -body {
    list [true_states {A B C} "A | B | C"] [false_states {A B C} "A | B | C"] [pin_sides {A B C} "A | B | C" B]
} -result {{A B C {A B C}} {{}} {{}}}

test char-states-and "an AND is true with all, and false with each input low and with none" -body {
    list [true_states {A B} "A & B"] [false_states {A B} "A & B"] [pin_sides {A B} "A & B" A] [pin_sides {A B} "A & B" B]
} -result {{{A B}} {A B {}} B A}

test char-states-clock "a function that names CLK is judged with CLK high" -body {
    list [true_states {A B} "CLK & (A | B)"] [false_states {A B} "CLK & (A | B)"]
} -result {{A B {A B}} {{}}}

test char-states-never-true "a function that is never true fails" -body {
    true_states {A B} "A & !A & B"
} -returnCodes error -result "'A & !A & B' is never true"

test char-states-low-true "a function that is true with every input low fails" -body {
    false_states {A B} "!A | B"
} -returnCodes error -result "'!A | B' is not false with every input low"

test char-states-garbled "a garbled function fails" -body {
    true_states {A B} "A &"
} -returnCodes error -result "function 'A &' is not an expression of CLK, A, B"

test char-states-ignored-pin "a pin that the function does not follow fails" -body {
    pin_sides {A B} "A" B
} -returnCodes error -result "'A' does not follow B"

test char-negation "the negation of an OR is an AND of the inverted pins, and the other way round" -body {
    list [function_negation "A | B | C"] [function_negation "A & B"]
} -result {{!A & !B & !C} {!A | !B}}

test char-negation-mixed "a function of both operators has no negation here" -body {
    function_negation "A | B & C"
} -returnCodes error -result "function 'A | B & C' is neither an OR nor an AND of pins"

test char-negation-empty "a function that names no pin fails" -body {
    function_negation "1"
} -returnCodes error -result "function '1' names no pin"

set ports(dom_or4_hold1) {A B C D CLK Y VDD VSS}
set ports(dom_or2_std) {A B CLK Y VDD VSS}

test char-held-lanes "the light lanes of a held cell add a CLK lane with A high and a lane for each input with the others high" -body {
    set lanes [quiet_lanes dom_or4_hold1 {A B C D} 1e-9 3e-9 5e-9 7e-9 2e-11 3e-11 0.02 1 0 1]
    set active [lindex $lanes 5]
    set side [lindex $lanes 8]
    list [llength $lanes] [lmap pin {A B C D} {dict get $active sources $pin}] \
        [lmap pin {A B D} {dict get $side sources $pin}] [lindex [dict get $side measures] 0 1]
} -result {10 {{1 {}} {0 {}} {0 {}} {0 {}}} {{1 {}} {1 {}} {1 {}}} {C side rise}}

set ports(dom_and2_hold1) {A B CLK Y VDD VSS}

proc lane_levels {lane pins} {
    lmap pin $pins {dict get $lane sources $pin}
}

test char-and-clock-lanes "an AND cell's clock lanes evaluate a 1, then a 0 in each state that keeps the function false" -body {
    lassign [arc_plan dom_and2_hold1 0.02 0.002 {0 0}] lanes
    set clocked [lsearch -all -inline -glob $lanes "*CLK rise*CLK fall*"]
    lmap lane $clocked {
        set late [expr {[lindex [dict get $lane measures] 1 4] - 0.1e-9}]
        lmap pin {A B} {expr {round([points_at [pwl_points {*}[dict get $lane sources $pin] 1.0] $late])}}
    }
} -result {{1 0} {0 1} {0 0}}

test char-held-settle "a held cell's side inputs rise the settle time before the CLK rise of its clock lanes" -body {
    global tables
    set ports(dom_or2_hold2) {A B CLK Y VDD VSS}
    lassign [arc_plan dom_or2_hold2 0.02 0.002 {0 0}] lanes
    set clocked [lsearch -all -inline -glob $lanes "*CLK rise*CLK fall*"]
    set gaps {}
    foreach lane $clocked {
        set rise [lindex [dict get $lane measures] 0 4]
        foreach pin {A B} {
            foreach edge [lindex [dict get $lane sources $pin] 1] {
                if {[lindex $edge 0] < $rise} {
                    lappend gaps [expr {($rise - [lindex $edge 0]) * 1e9 >= $tables(settle)}]
                }
            }
        }
    }
    list [llength $clocked] $gaps
} -result {3 {1 1 1 1}}

test char-and-data-lanes "an AND cell's data arcs hold the other input high" -body {
    lassign [arc_plan dom_and2_hold1 0.02 0.002 {0 0}] lanes
    lmap pin {A B} {
        set lane [lsearch -inline -glob $lanes "*delay {$pin rise}*"]
        list [dict get $lane walk] [lindex [dict get $lane sources [expr {$pin eq "A" ? "B" : "A"}]] 0]
    }
} -result {{{evaluated B} 1} {{evaluated A} 1}}

test char-and-quiet-lanes "an AND cell's CLK quiet energy takes each state that keeps Y at 0" -body {
    set lanes [quiet_lanes dom_and2_hold1 {A B} 1e-9 3e-9 5e-9 7e-9 2e-11 3e-11 0.02 1 0 1]
    set quiet [lsearch -all -inline -glob $lanes "*CLK quiet rise*"]
    set active [lsearch -inline -glob $lanes "*CLK active rise*"]
    list [lmap lane $quiet {lane_levels $lane {A B}}] [lane_levels $active {A B}]
} -result {{{{1 {}} {0 {}}} {{0 {}} {1 {}}} {{0 {}} {0 {}}}} {{1 {}} {1 {}}}}

test char-and-constraint-side "an AND cell's constraint drives one input with the other high" -body {
    lassign [constraint_lane dom_and2_hold1 {hold_rising B 0 0.002} 0.1 1e-10] lane
    lassign [constraint_lane dom_and2_hold1 {pulse_low CLK 0 0.002} 0.1 1e-10] pulse
    list [dict get $lane sources A] [dict get $pulse sources B]
} -result {{1 {}} {1 {}}}

test char-stopped-kinds "every constraint of a held cell has the clock-stopped run but hold2's hold_rising" -body {
    set ports(dom_or2_hold1) {A B CLK Y VDD VSS}
    set ports(dom_or2_hold2) {A B CLK Y VDD VSS}
    set found {}
    foreach {cell constraint} {dom_or2_hold1 {hold_rising A 0 0.002} dom_or2_hold1 {setup A 1 0.1}
            dom_or2_hold1 {pulse_low CLK 0 0.1} dom_or2_hold2 {hold_falling A 1 0.1}
            dom_or2_hold2 {hold_rising A 1 0.1} dom_or2_std {hold_rising A 0 0.1}} {
        lassign [constraint_lane $cell $constraint 0.1 1e-10] lane
        set judge [lindex [dict get $lane measures] 0]
        lappend found [dict get $judge retention] [expr {[dict exists $judge held] ? [dict get $judge held] : "-"}]
    }
    set found
} -result {1 1 1 0 1 0 1 1 0 1 0 -}

test char-stopped-finish "a held trial that ends its judged window in evaluation runs on past the CLK fall" -body {
    set ports(dom_or2_hold1) {A B CLK Y VDD VSS}
    set ports(dom_or2_hold2) {A B CLK Y VDD VSS}
    set found {}
    foreach {cell constraint} {dom_or2_hold1 {hold_rising A 0 0.1} dom_or2_hold1 {setup A 1 0.1}
            dom_or2_hold1 {pulse_low CLK 0 0.1} dom_or2_hold1 {setup_falling A 0 0.1}
            dom_or2_hold2 {hold_rising A 1 0.1}} {
        lassign [constraint_lane $cell $constraint 0.1 1e-10] lane
        set judge [lindex [dict get $lane measures] 0]
        set clock [pwl_points {*}[dict get $lane sources CLK] 1.0]
        lappend found [expr {round([points_at $clock [dict get $judge end]])}] \
            [expr {round([points_at $clock [dict get $judge finish]])}]
    }
    set found
} -result {1 0 1 0 1 0 0 0 1 1}

test char-and-leakage "an AND cell stores its held 1 from both inputs high and judges Y by the function" -body {
    set held {}
    set clocked {}
    foreach state [leakage_states dom_and2_hold1] {
        set when [dict get $state when]
        if {$when eq "!CLK & A & !B & Y"} {
            set held [lindex [dict get $state path] 0]
        } elseif {[string match "CLK *" $when]} {
            lappend clocked [dict get $state outputs Y]
        }
    }
    list $held $clocked
} -result {{CLK 0 A 1 B 1} {0 0 0 1}}

test char-domino-lanes "a domino cell that holds nothing has only the quiet lanes" -body {
    llength [quiet_lanes dom_or2_std {A B} 1e-9 3e-9 5e-9 7e-9 2e-11 3e-11 0.02 1 0 0]
} -result 3
