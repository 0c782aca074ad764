foreach part {tables corners waves measure spice constraints} {
    source [file join $root char $part.tcl]
}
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

test char-wrong-rail "a Y that ends at the wrong rail fails however fast" -body {
    constraint_passes rise [dict create final 1.0 delay 50e-12 excursion ""] $base_switch $vdd
} -result 0

test char-missing-event "a Y that never switches fails" -body {
    constraint_passes fall [dict create final 0.1 delay "" excursion ""] [dict create final 0.0 delay 100e-12 excursion ""] $vdd
} -result 0

test char-unknown-expectation "an unknown expectation fails" -body {
    constraint_passes sideways $base_switch $base_switch $vdd
} -returnCodes error -result "unknown expectation 'sideways'"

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

test char-bisect-converges "a bisection ends within 1 ps on the passing side" -body {
    set boundary 123.4e-12
    set state [bisect_ends [bisect_start -100e-12 400e-12] 0 1]
    while {![bisect_done $state]} {
        set offset [bisect_next $state]
        set state [bisect_update $state $offset [expr {$offset >= $boundary}]]
    }
    set far [dict get $state far]
    expr {$far >= $boundary && $far - $boundary <= 1e-12}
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
