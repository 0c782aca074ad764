source [file join $root char limits.tcl]
source [file join $root char figures.tcl]
source [file join $root char liberty_reader.tcl]
source [file join $root loop choose.tcl]
source [file join $root benches report.tcl]
set cases [file join $root tests cases]

# LIMITS FILE
test readers-limits-unknown-key "a key that a spec block does not take fails with its line" -body {
    toml_blocks [file join $cases limits_unknown_key.toml] spec
} -returnCodes error -match glob -result "*limits_unknown_key.toml:7: a \\\[\\\[spec\\\]\\\] block takes no key margin"

test readers-limits-twice "a key given twice in one block fails" -body {
    cell_rows [file join $cases limits_twice.toml] dom_or2_std
} -returnCodes error -match glob -result "*limits_twice.toml:7: max is given twice*"

test readers-limits-quoted-number "a quoted limit is no number" -body {
    cell_rows [file join $cases limits_quoted_number.toml] dom_or2_std
} -returnCodes error -match glob -result "*limits_quoted_number.toml:6: max of a * block must be a number, not '\"1200\"'"

test readers-limits-no-figure "a spec block without its figure fails at its header" -body {
    cell_rows [file join $cases limits_no_figure.toml] dom_or2_std
} -returnCodes error -match glob -result "*limits_no_figure.toml:3: a * block has no figure"

test readers-limits-bad-header "a garbled table header fails" -body {
    spec_rows [file join $cases limits_bad_header.toml]
} -returnCodes error -match glob -result "*limits_bad_header.toml:3: unreadable table header '\\\[\\\[spec\\\]'"

test readers-limits-open-array "an array that never closes fails at its first line" -body {
    retention_floor [file join $cases limits_open_array.toml] dom_or2_hold1 tt_3p30V_25C
} -returnCodes error -match glob -result "*limits_open_array.toml:7: unreadable line in a * block, 'corners = \\\[\"tt_3p30V_25C\",'"

test readers-limits-corner-key "a corner key that the characteriser does not model fails" -body {
    corners_read [file join $cases limits_corner_unknown_key.toml]
} -returnCodes error -match glob -result "*limits_corner_unknown_key.toml:8: a \\\[\\\[corner\\\]\\\] block takes no key res"

test readers-limits-negative-floor "a negative retention floor fails" -body {
    retention_floor [file join $cases limits_negative_floor.toml] dom_or2_hold1 tt_3p30V_25C
} -returnCodes error -match glob -result "*a retention row of dom_or2_hold1 has a negative min"

test readers-limits-long-lines "arrays over several lines and end-of-line comments are read" -body {
    set block [lindex [toml_blocks [file join $cases limits_long_lines.toml] spec] 0]
    list [dict get $block corners] [dict get $block at] [dict get $block stretch] [dict get $block line] \
        [corners_read [file join $cases limits_long_lines.toml]]
} -result {{tt_3p30V_25C ff_3p60V_125C} {temp 125} true 15 {{name tt_3p30V_25C process tt vdd 3.3 temp 25}}}

test readers-limits-temperature-word "a temperature that is no number fails the report" -body {
    spec_rows [file join $cases spec_hot_word.toml]
} -returnCodes error -match glob -result "*temperature 'hot' of row dom_or2_hold1_retention is not a number"

# NGSPICE FIGURES
test readers-figures-failed-named "a named figure that reads failed is a failed measurement" -body {
    figures_read [file join $cases figures_failed_value.log] {y_end delay_ps}
} -returnCodes error -match glob -result "*figures_failed_value.log: ngspice could not measure delay_ps"

test readers-figures-failed-all "without names, a failed figure is left out and the others are read" -body {
    figures_read [file join $cases figures_failed_value.log]
} -result {y_end 3.290000e+00}

test readers-figures-nan "a figure that reads nan fails without names too" -body {
    figures_read [file join $cases loop_paper_precharge_garbled.log]
} -returnCodes error -match glob -result "*precharge_s reads 'nan', not a number"

test readers-figures-missing "a missing log fails" -body {
    figures_read [file join $cases no_such_run.log]
} -returnCodes error -match glob -result "*no_such_run.log: measurement file missing or unreadable"

# LIBERTY
test readers-liberty-open-group "a group that never closes fails" -body {
    liberty_tables [file join $cases liberty_open_group.lib] hv_inv_x1
} -returnCodes error -match glob -result "*cell (hv_inv_x1) of line 2 does not end"

test readers-liberty-stray-brace "a brace that closes no group fails with its line" -body {
    pin_attribute [file join $cases liberty_stray_brace.lib] hv_inv_x1 A capacitance
} -returnCodes error -match glob -result "*liberty_stray_brace.lib:8: a \} closes no group"

test readers-liberty-open-comment "a comment that never ends fails" -body {
    liberty_tables [file join $cases liberty_open_comment.lib] hv_inv_x1
} -returnCodes error -match glob -result "*a comment does not end"

test readers-liberty-pin-own-cell "a pin is read from its own cell and never from the next" -body {
    list [pin_attribute [file join $cases liberty_two_cells.lib] second B capacitance] \
        [catch {pin_attribute [file join $cases liberty_two_cells.lib] first B capacitance} message] $message
} -match glob -result {0.002 1 {*first has no pin B}}

test readers-liberty-no-index-1 "a template without index_1 fails" -body {
    liberty_index [file join $cases liberty_index_2_only.lib] delay_template
} -returnCodes error -match glob -result "*delay_template has no index_1"

test readers-liberty-no-threshold "a missing library attribute fails" -body {
    liberty_number [file join $cases liberty_two_cells.lib] slew_lower_threshold_pct_fall
} -returnCodes error -match glob -result "*no slew_lower_threshold_pct_fall"
