source [file join $root char specify.tcl]
set cases [file join $root tests cases]

proc specify_checks {path cell pattern} {
    lsearch -all -inline [specify_lines [liberty_tables $path $cell]] $pattern
}

# EVALUATION WINDOW
test specify-nochange "an input with a hold to CLK rising may not fall while CLK is high" -body {
    specify_checks [file join $cases specify_window.lib] dom_window {*(posedge CLK, negedge A*}
} -result [list {    $hold(posedge CLK, negedge A, 0.12);} {    $nochange(posedge CLK, negedge A, 0, 0);}]

test specify-setup-falling "a rising input's setup to CLK falling" -body {
    specify_checks [file join $cases specify_window.lib] dom_window {*$setup*}
} -result [list {    $setup(posedge A, negedge CLK, 0.22);}]

test specify-width "the high and low pulse widths of CLK" -body {
    specify_checks [file join $cases specify_window.lib] dom_window {*$width*}
} -result [list {    $width(posedge CLK, 0.32);} {    $width(negedge CLK, 0.42);}]

# BROKEN FORMS
test specify-width-garbled "a garbled pulse width table fails with its line" -body {
    liberty_tables [file join $cases specify_broken.lib] dom_width_garbled
} -returnCodes error -match glob -result "*specify_broken.lib:8: '*0.3x2' in rise_constraint is not a number"

test specify-no-table "a setup to CLK falling without a table fails" -body {
    liberty_tables [file join $cases specify_broken.lib] dom_setup_no_table
} -returnCodes error -match glob -result "*the setup_falling timing of A to CLK has no table"

test specify-no-values "a pulse width table without values fails" -body {
    liberty_tables [file join $cases specify_broken.lib] dom_width_no_values
} -returnCodes error -match glob -result "*rise_constraint of CLK has no values"

test specify-unknown-check "a rising hold has no Verilog check" -body {
    specify_lines [liberty_tables [file join $cases specify_broken.lib] dom_rising_hold]
} -returnCodes error -result "no Verilog check for the rise_constraint of hold_rising"

test specify-width-attribute "a pulse width given as an attribute is refused, not dropped" -body {
    liberty_tables [file join $cases specify_broken.lib] dom_width_attribute
} -returnCodes error -match glob -result "*no Verilog form for the attribute min_pulse_width_high"

# CELLS WITHOUT TIMING
proc specify_written {lib model} {
    global root
    set out [file join $root build tests specify_[file tail $model]]
    file mkdir [file dirname $out]
    specify_write $lib $model $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

test specify-tie-none "a cell with no timing in the Liberty keeps its model with no specify block" -body {
    set model [file join $root cells hv_tiehilo hv_tiehilo.v]
    set channel [open $model]
    set original [read $channel]
    close $channel
    expr {[specify_written [file join $cases specify_tie.lib] $model] eq $original}
} -result 1

test specify-tie-old-block "an old specify block goes when the Liberty has no timing for the cell" -body {
    regexp {specify} [specify_written [file join $cases specify_tie.lib] [file join $cases specify_tie_old.v]]
} -result 0

test specify-tie-missing-cell "a Liberty without the model's cell fails" -body {
    specify_written [file join $cases specify_window.lib] [file join $root cells hv_tiehilo hv_tiehilo.v]
} -returnCodes error -match glob -result "*no cell hv_tiehilo"
