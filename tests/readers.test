foreach part {limits figures liberty_reader pool spice} {
    source [file join $root char $part.tcl]
}
source [file join $root loop choose.tcl]
source [file join $root benches report.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests readers]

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

test readers-liberty-open-quote "a quote that never ends fails with its line" -body {
    liberty_tables [file join $cases liberty_open_quote.lib] hv_inv_x1
} -returnCodes error -match glob -result "*liberty_open_quote.lib:4: a quote does not end"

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

# JOB POOL
proc pool_heard {position result ended total} {
    global heard
    lappend heard [list $position $ended $total]
}

proc pool_refuse {args} {
    error "no progress line"
}

test readers-pool-order-slow-first "results come in the order of the jobs when the first ends last" -body {
    set heard {}
    set results [pool::run [list [dict create command {sh -c "sleep 0.4; echo slow"}] \
        [dict create command {sh -c "echo quick"}]] 2 pool_heard]
    list [lmap result $results {string trim [dict get $result output]}] $heard
} -result {{slow quick} {{1 1 2} {0 2 2}}}

test readers-pool-order-slow-last "the same with the slow job last" -body {
    set heard {}
    set results [pool::run [list [dict create command {sh -c "echo quick"}] \
        [dict create command {sh -c "sleep 0.4; echo slow"}]] 2 pool_heard]
    list [lmap result $results {string trim [dict get $result output]}] $heard
} -result {{quick slow} {{0 1 2} {1 2 2}}}

test readers-pool-limit "no more jobs run at once than the limit" -body {
    file delete -force $scratch
    file mkdir $scratch
    set marks [file join $scratch marks.txt]
    set command [list sh -c "echo + >> $marks; sleep 0.2; echo - >> $marks"]
    pool::run [lrepeat 5 [dict create command $command]] 2
    set running 0
    set most 0
    set channel [open $marks]
    foreach mark [split [string trim [read $channel]] "\n"] {
        incr running [expr {$mark eq "+" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    close $channel
    list $most $running
} -result {2 0}

test readers-pool-folder-log "a job starts in its folder and its output goes to its log" -body {
    file mkdir [file join $scratch folder]
    set log [file join $scratch folder out.log]
    set result [lindex [pool::run [list [dict create command {sh -c "pwd"} folder [file join $scratch folder] log $log]] 1] 0]
    set channel [open $log]
    set text [string trim [read $channel]]
    close $channel
    list [dict get $result status] [dict get $result output] [expr {[file normalize $text] eq [file normalize [file join $scratch folder]]}]
} -result {0 {} 1}

test readers-pool-failed "a job that exits non-zero fails and the others still run" -body {
    set results [pool::run [list [dict create command {sh -c "exit 3"}] [dict create command {sh -c "echo fine"}]] 1]
    lmap result $results {dict get $result status}
} -result {1 0}

test readers-pool-no-folder "a job whose folder is missing fails without stopping the pool" -body {
    set results [pool::run [list [dict create command {sh -c "echo lost"} folder [file join $scratch no_such]] \
        [dict create command {sh -c "echo fine"}]] 1]
    list [dict get [lindex $results 0] status] [string trim [dict get [lindex $results 1] output]]
} -result {1 fine}

test readers-pool-no-limit "a limit under 1 fails" -body {
    pool::run [list [dict create command {sh -c "echo lost"}]] 0
} -returnCodes error -result "the job pool needs a limit of at least 1, not '0'"

test readers-pool-callback-error "an error of the callback stops the run once the jobs have ended" -body {
    pool::run [list [dict create command {sh -c "echo one"}] [dict create command {sh -c "echo two"}]] 1 pool_refuse
} -returnCodes error -result "no progress line"

test readers-spice-runs-missing-deck "an ngspice run without its deck fails and names its folder" -body {
    file mkdir [file join $scratch nodeck]
    spice_runs [list [file join $scratch nodeck]] 1
} -returnCodes error -match glob -result "1 ngspice runs failed, first: *nodeck: ngspice failed*"
