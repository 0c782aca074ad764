source [file join $root char limits.tcl]
source [file join $root char figures.tcl]
source [file join $root char specify.tcl]
source [file join $root char spice.tcl]
source [file join $root benches checks.tcl]
source [file join $root benches report.tcl]
source [file join $root benches held_timing.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests bench]
set typical [file join $root lib hvlib_tt_3p30V_25C.lib]
set vdd 3.3

# One bench at the typical corner through signoff sim, as figures
proc bench_figures {bench} {
    global root scratch
    set out [file join $scratch sim_$bench]
    catch {exec signoff sim [file join $root signoff hvlib.toml] $bench --corner tt_3p30V_25C --out $out 2>@1} output
    set line [lsearch -inline -glob [split $output "\n"] "$bench tt_3p30V_25C:*"]
    if {$line eq ""} {
        error "signoff sim printed no figures for $bench\n$output"
    }
    return [sim_figures $line]
}

# One plain ngspice deck in a folder of its own, as figures
proc spice_run {folder text} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spice_init]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set figures [spice_figures $output]
    if {$status || [dict size $figures] == 0} {
        error "ngspice failed in $folder: [string range $output end-300 end]"
    }
    return $figures
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Width and length of a device of the inverter's schematic
proc cdl_size {device} {
    global root
    set text [read_text [file join $root cells hv_inv_x1 hv_inv_x1.cdl]]
    if {![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ \\S+ W=(\\S+) L=(\\S+)\$" $text -> width length]} {
        error "no size of $device in the inverter's schematic"
    }
    return [list $width $length]
}

# STANDBY LEAKAGE AGAINST THE OFF DEVICE ALONE
test bench-leak-inverter {each input state of hv_inv_x1 leaks within a factor of 1.5 of its off device alone} -body {
    global cases root scratch env
    set bench [bench_figures hv_inv_x1_standby]
    lassign [cdl_size MN] nwidth nlength
    lassign [cdl_size MP] pwidth plength
    set text [string map [list {{MODELS}} [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib] \
        {{OPTIONS}} [file join $root benches options.inc] {{NWIDTH}} $nwidth {{NLENGTH}} $nlength \
        {{PWIDTH}} $pwidth {{PLENGTH}} $plength] [read_text [file join $cases second_off_devices.sp]]]
    set devices [spice_run [file join $scratch off_devices] $text]
    within_factor "A low against the off NMOS" [figure $bench state1_pw] [figure $devices nmos_pw] 1.5
    within_factor "A high against the off PMOS" [figure $bench state2_pw] [figure $devices pmos_pw] 1.5
    return ok
} -result ok

test bench-leak-factor-edges {a ratio just past 1.5 fails either way and one just inside passes} -body {
    set verdicts {}
    foreach measured {1.51 1.49 0.6623 0.6667} {
        lappend verdicts [catch {within_factor case $measured 1.0 1.5}]
    }
    return $verdicts
} -result {1 0 1 0}

test bench-leak-garbled {a garbled figure line fails} -body {
    sim_figures "hv_inv_x1_standby tt_3p30V_25C: state1_pw=0.39x, state2_pw=0.88"
} -returnCodes error -match glob -result {*not a number*}

test bench-sim-cut-short {a sim line that ends in a count of the figures left out fails} -body {
    sim_figures "dom_or4_hold1_standby ss_3p00V_125C: state1_pw=135.42, state30_pw=61.549 and 17 more"
} -returnCodes error -match glob -result {*unreadable*}

test bench-leak-missing {a missing state figure fails} -body {
    figure [sim_figures "hv_inv_x1_standby tt_3p30V_25C: state1_pw=0.39, leak_pw=0.39"] state2_pw
} -returnCodes error -result {no figure state2_pw}

test bench-leak-zero {a zero leakage is no agreement} -body {
    within_factor case 0 1e-12 1.5
} -returnCodes error -match glob -result {*must be positive*}

# PAPER BENCH AGAINST THE TYPICAL LIBERTY
# One run of dom_or2_hold1 serves the CLK pin power and the delay checks
set hold1_paper {}
proc paper_figures {} {
    global hold1_paper
    if {$hold1_paper eq ""} {
        set hold1_paper [bench_figures dom_or2_hold1_paper]
    }
    return $hold1_paper
}

test bench-clk-power {CLK pin power of the paper bench is within 20% of C V squared f with the Liberty rise capacitance} -body {
    global typical vdd
    set capacitance [pin_attribute $typical dom_or2_hold1 CLK rise_capacitance]
    set expected [expr {$capacitance * 1e-12 * $vdd * $vdd * 200e6 * 1e6}]
    within_fraction "CLK pin power" [figure [paper_figures] clk_uw] $expected 0.2
    return ok
} -result ok

test bench-clk-power-double {twice the pin capacitance fails} -body {
    global typical vdd
    set capacitance [expr {2 * [pin_attribute $typical dom_or2_hold1 CLK rise_capacitance]}]
    within_fraction "CLK pin power" [figure [paper_figures] clk_uw] [expr {$capacitance * 1e-12 * $vdd * $vdd * 200e6 * 1e6}] 0.2
} -returnCodes error -match glob -result {*more than 20%*}

test bench-clk-power-garbled {a garbled pin capacitance fails} -body {
    global cases
    set path [file join $scratch garbled_capacitance.lib]
    file mkdir $scratch
    set channel [open $path w]
    puts $channel "library (cases) {\n  cell (dom_or2_hold1) {\n    pin (CLK) {\n      rise_capacitance : 0.00x5 ;\n    }\n  }\n}"
    close $channel
    pin_attribute $path dom_or2_hold1 CLK rise_capacitance
} -returnCodes error -match glob -result {*not a number*}

test bench-clk-power-missing {a pin without rise_capacitance fails} -body {
    pin_attribute [file join $cases held_timing_a_longer.lib] dom_or2_hold2 CLK rise_capacitance
} -returnCodes error -match glob -result {*has no rise_capacitance*}

test bench-clk-power-missing-figure {a paper run without clk_uw fails} -body {
    figure [sim_figures "dom_or2_hold1_paper tt_3p30V_25C: power_uw=96.4"] clk_uw
} -returnCodes error -result {no figure clk_uw}

# The bench's 10 ps edge lies nearest the first slew point and 100 fF is a load point
test bench-delay {CLK to Y rise and fall of the paper bench lie within 10% of the Liberty at the nearest point} -body {
    global typical
    foreach {name table} {clk_rise_ps cell_rise clk_fall_ps cell_fall} {
        set expected [expr {[liberty_delay $typical dom_or2_hold1 Y CLK $table 0.006 0.1] * 1000}]
        within_fraction $name [figure [paper_figures] $name] $expected 0.1
    }
    return ok
} -result ok

test bench-delay-swapped {a rise compared with the fall table fails} -body {
    global typical
    within_fraction clk_rise_ps [figure [paper_figures] clk_rise_ps] \
        [expr {[liberty_delay $typical dom_or2_hold1 Y CLK cell_fall 0.006 0.1] * 1000}] 0.1
} -returnCodes error -match glob -result {*more than 10%*}

test bench-delay-garbled {a garbled table fails} -body {
    liberty_delay [file join $cases liberty_garbled.lib] hv_inv_x1 Y A cell_rise 0.02 0.1
} -returnCodes error -match glob -result {*}

test bench-delay-missing {a missing arc fails} -body {
    global typical
    liberty_delay $typical dom_or2_hold1 Y B cell_fall 0.006 0.1
} -returnCodes error -match glob -result {*has no cell_fall from B to Y}

test bench-nearest {the nearest index point is picked from either side} -body {
    list [nearest {0.02 0.05 0.1} 0.006] [nearest {0.02 0.05 0.1} 0.04] [nearest {0.02 0.05 0.1} 0.3] [nearest {0.1 0.05 0.02} 0.006]
} -result {0 1 2 2}

# MISSING EVENT
# Cells whose Y never rises leave every arc of the paper bench without its
# output event, so delay_ps must read the bench length and fail the row.
test bench-missing-event {a held cell whose Y never rises reads the bench length} -body {
    global root cases scratch
    set text [read_text [file join $root benches dom_or2_hold1_paper.sp]]
    set text [string map [list {$ROOT} $root] $text]
    set lines [split $text "\n"]
    set text [join [linsert $lines 1 ".param vdd=3.3" ".include [file join $cases paper_stuck_cells.sp]"] "\n"]
    set figures [spice_run [file join $scratch missing_event] $text]
    lmap name {clk_rise_ps a_rise_ps delay_ps} {expr {round([figure $figures $name])}}
} -result {28000 28000 28000}

test bench-missing-event-and2 {dom_and2_hold1 whose Y never rises reads the bench length on every rising arc} -body {
    global root cases scratch
    set text [read_text [file join $root benches dom_and2_hold1_paper.sp]]
    set text [string map [list {$ROOT} $root] $text]
    set lines [split $text "\n"]
    set text [join [linsert $lines 1 ".param vdd=3.3" ".include [file join $cases paper_stuck_cells.sp]"] "\n"]
    set figures [spice_run [file join $scratch missing_event_and2] $text]
    lmap name {clk_rise_ps a_rise_ps b_rise_ps delay_ps} {expr {round([figure $figures $name])}}
} -result {28000 28000 28000 28000}

# HELD CELL TIMING FOR THE BENCHES
test bench-timing-longer-a {the longer setup_falling and hold_falling are taken when A has them} -body {
    held_values [file join $cases held_timing_a_longer.lib] dom_or2_hold2
} -result {slow_ramp 0.666667 hold_falling 0.6 setup_falling 0.31 setup_on_a 1 setup_on_b 0 pulse_high 0.3}

test bench-timing-longer-b {the longer setup_falling and hold_falling are taken when B has them} -body {
    held_values [file join $cases held_timing_b_longer.lib] dom_or2_hold2
} -result {slow_ramp 0.666667 hold_falling 0.6 setup_falling 0.31 setup_on_a 0 setup_on_b 1 pulse_high 0.3}

test bench-timing-off-grid {a CLK limit that is no constraint slew point fails} -body {
    held_values [file join $cases held_timing_off_grid.lib] dom_or2_hold2
} -returnCodes error -match glob -result {*not a constraint slew point}

test bench-timing-no-template {a Liberty without the constraint template fails} -body {
    liberty_slews [file join $cases held_timing_no_template.lib]
} -returnCodes error -match glob -result {*no constraint_template index}

test bench-timing-no-pulse {a held cell without a CLK high pulse width fails} -body {
    held_values [file join $cases held_timing_no_pulse.lib] dom_or2_hold2
} -returnCodes error -match glob -result {*has no high pulse width on CLK}

# The flags of four inputs, with the longest setup_falling on either of the two longer pins
proc setup_flags_of {name} {
    global cases
    set values [held_values [file join $cases held_timing_$name.lib] dom_or4_hold1]
    return [dict filter $values key setup_*]
}

test bench-timing-four-c {C is flagged when its setup_falling is longer than that of D} -body {
    setup_flags_of or4_c_longer
} -result {setup_falling 0.4 setup_on_a 0 setup_on_b 0 setup_on_c 1 setup_on_d 0}

test bench-timing-four-d {D is flagged when its setup_falling is longer than that of C} -body {
    setup_flags_of or4_d_longer
} -result {setup_falling 0.41 setup_on_a 0 setup_on_b 0 setup_on_c 0 setup_on_d 1}

# The file lists D before B, so only the descriptor's order can pick B
test bench-timing-four-tie {a tie goes to the earlier pin of the descriptor, not of the file} -body {
    setup_flags_of or4_tie
} -result {setup_falling 0.4 setup_on_a 0 setup_on_b 1 setup_on_c 0 setup_on_d 0}

test bench-timing-four-least {the least setup_falling of two corners brings its own flags in either order} -body {
    set paths [list [file join $cases held_timing_or4_c_longer.lib] [file join $cases held_timing_or4_d_longer.lib]]
    list [dict filter [held_least $paths dom_or4_hold1] key setup_*] \
        [dict filter [held_least [lreverse $paths] dom_or4_hold1] key setup_*]
} -result {{setup_falling 0.4 setup_on_a 0 setup_on_b 0 setup_on_c 1 setup_on_d 0} {setup_falling 0.4 setup_on_a 0 setup_on_b 0 setup_on_c 1 setup_on_d 0}}

test bench-timing-four-garbled {a garbled setup_falling fails} -body {
    setup_flags_of or4_garbled
} -returnCodes error -match glob -result {*'0.3x9' in rise_constraint is not a number}

test bench-timing-four-missing {a data pin without setup_falling fails} -body {
    setup_flags_of or4_missing
} -returnCodes error -match glob -result {*data pin C has no setup_falling}

# Side levels of the setup lane, from the function of the descriptor
test bench-side-and-a {an AND with A flagged holds B high} -body {
    setup_sides "A & B" {A B} {setup_on_a 1 setup_on_b 0}
} -result {setup_side_a 0 setup_side_b 1}

test bench-side-and-b {an AND with B flagged holds A high} -body {
    setup_sides "A & B" {A B} {setup_on_a 0 setup_on_b 1}
} -result {setup_side_a 1 setup_side_b 0}

test bench-side-or {an OR holds its other inputs low} -body {
    setup_sides "A | B | C | D" {A B C D} {setup_on_a 0 setup_on_b 0 setup_on_c 1 setup_on_d 0}
} -result {setup_side_a 0 setup_side_b 0 setup_side_c 0 setup_side_d 0}

test bench-side-mixed {each side input takes the level that lets the flagged pin decide Y} -body {
    list [setup_sides "(A & B) | C" {A B C} {setup_on_a 1 setup_on_b 0 setup_on_c 0}] \
        [setup_sides "(A & B) | C" {A B C} {setup_on_a 0 setup_on_b 0 setup_on_c 1}]
} -result {{setup_side_a 0 setup_side_b 1 setup_side_c 0} {setup_side_a 0 setup_side_b 0 setup_side_c 0}}

test bench-side-garbled {a function with a pin that is no data pin fails} -body {
    setup_sides "A & Q" {A B} {setup_on_a 1 setup_on_b 0}
} -returnCodes error -match glob -result {*not an expression of*}

test bench-side-missing {a data pin without a flag fails} -body {
    setup_sides "A & B" {A B} {setup_on_a 1}
} -returnCodes error -result {data pin B has no flag}

test bench-side-two-flagged {two flagged pins fail} -body {
    setup_sides "A & B" {A B} {setup_on_a 1 setup_on_b 1}
} -returnCodes error -result {2 data pins are flagged, not one}

test bench-side-no-effect {a flagged pin that never decides Y fails} -body {
    setup_sides "B" {A B} {setup_on_a 1 setup_on_b 0}
} -returnCodes error -result {'B' does not follow A}

# Side levels reach the file only for a cell with one high, at the first corner or the last
test bench-side-written {side levels all low are left out and a high one at either end keeps them} -body {
    set low {cell_slow_ramp {3.3 0.6n} cell_setup_side_a {3.3 0 3.0 0 3.6 0} cell_setup_side_b {3.3 0 3.0 0 3.6 0}}
    set first {cell_setup_side_a {3.3 1 3.0 0 3.6 0} cell_setup_side_b {3.3 0 3.0 1 3.6 1}}
    set last {cell_setup_side_a {3.3 0 3.0 0 3.6 0} cell_setup_side_b {3.3 0 3.0 0 3.6 1}}
    list [dict keys [sides_written $low cell]] [dict keys [sides_written $first cell]] \
        [dict keys [sides_written $last cell]] [dict keys [sides_written $first other]]
} -result {cell_slow_ramp {cell_setup_side_a cell_setup_side_b} {cell_setup_side_a cell_setup_side_b} {cell_setup_side_a cell_setup_side_b}}

test bench-timing-same-supply {two corners at one supply fail} -body {
    held_timing [file join $cases limits_same_supply.toml] [file join $root lib] [file join $scratch same_supply.inc]
} -returnCodes error -match glob -result {*two corners at 3.3 V*}

test bench-timing-choice {an unknown supply chooses -1} -body {
    choice slow_ramp {3.3 0.6n 3.0 0.7n}
} -result {.param slow_ramp = {abs(vdd - 3.3) < 1m ? 0.6n : abs(vdd - 3.0) < 1m ? 0.7n : -1}}

# FIGURES OF EACH DECK
# Every bench of every descriptor has its deck and [[bench]] entry, and prints the figures
# of its rows among those that signoff sim shows
test bench-decks-shown {every deck of the descriptors prints its rows' figures within what signoff sim shows} -body {
    global root cells
    set config [file join $root signoff hvlib.toml]
    set decks [dict create]
    foreach block [toml_blocks $config bench] {
        dict set decks [dict get $block name] [dict get $block deck]
    }
    set rows [spec_rows $config]
    set failed {}
    foreach cell [cells_load $root] {
        foreach sort [dict get $cells($cell) benches] {
            set bench ${cell}_$sort
            if {![dict exists $decks $bench]} {
                lappend failed "$bench has no \[\[bench\]\] entry"
                continue
            }
            set figures [lsort -unique [lmap row $rows {
                lassign [split [dict get $row figure] .] name figure
                expr {$name eq $bench ? $figure : [continue]}
            }]]
            if {[catch {deck_shows [file join $root [dict get $decks $bench]] $figures} message]} {
                lappend failed $message
            }
        }
    }
    set failed
} -result {}

test bench-decks-many {a deck of 30 figures passes and one of 31 fails} -body {
    global scratch
    file mkdir $scratch
    set found {}
    foreach count {30 31} {
        set path [file join $scratch many_$count.sp]
        set channel [open $path w]
        puts $channel "many figures"
        for {set index 1} {$index <= $count} {incr index} {
            puts $channel ".meas dc figure$index FIND v(a) AT=0"
        }
        close $channel
        lappend found [catch {deck_shows $path figure$count} message] $message
    }
    return $found
} -match glob -result {0 30 1 {*31 figures, and signoff sim shows the first 30}}

test bench-decks-no-figure {a deck without the figure of its row fails} -body {
    global root
    deck_shows [file join $root benches dom_and2_hold1_standby.sp] retention_us
} -returnCodes error -match glob -result {*no figure retention_us}

test bench-decks-garbled {an unreadable measure fails} -body {
    global scratch
    file mkdir $scratch
    set path [file join $scratch garbled.sp]
    set channel [open $path w]
    puts $channel "garbled measure\n.meas tran 9delay TRIG v(a) VAL=1 RISE=1 TARG v(b) VAL=1 RISE=1"
    close $channel
    deck_measures $path
} -returnCodes error -match glob -result {*unreadable measure*}

test bench-decks-print {the vectors of a print line count as figures and a probe in it fails} -body {
    global scratch
    file mkdir $scratch
    set good [file join $scratch print.sp]
    set bad [file join $scratch print_probe.sp]
    foreach {path line} [list $good "print leak_pw hi_v" $bad "print leak_pw v(HI)"] {
        set channel [open $path w]
        puts $channel "printed figures\n.meas dc first FIND v(a) AT=0\n.control\nop\n$line\n.endc"
        close $channel
    }
    list [deck_measures $good] [catch {deck_measures $bad} message] $message
} -match glob -result {{first leak_pw hi_v} 1 {*unreadable print*}}

test bench-decks-missing {a missing deck fails} -body {
    global scratch
    deck_measures [file join $scratch no_such_deck.sp]
} -returnCodes error -match glob -result {*deck missing or unreadable}

# REPORT TABLES
test bench-report-rows {rows are read with their corners, temperatures and samples} -body {
    lmap row [spec_rows [file join $cases spec_rows.toml]] {
        list [dict get $row name] [dict get $row corners] [dict get $row temps] [dict get $row samples]
    }
} -result {{hv_inv_x1_standby {} {} 0} {hv_inv_x1_standby_typical tt_3p30V_25C {} 0} {dom_or2_hold1_retention {} 125 0} {dom_or2_hold1_retention_mismatch ff_3p60V_125C {} 20}}

test bench-report-garbled {a garbled row fails} -body {
    spec_rows [file join $cases spec_garbled.toml]
} -returnCodes error -match glob -result {*unreadable line*}

test bench-report-margin {a figure just past a limit has a negative margin on either bound} -body {
    set ceiling [dict create max 10]
    set floor [dict create min 20]
    lmap value [list [margin $ceiling 10.01] [margin $ceiling 9.99] [margin $floor 19.99] [margin $floor 20.01]] {
        expr {$value < 0}
    }
} -result {1 0 1 0}

test bench-report-corner {a row is reported only at its corners and never for its samples} -body {
    set rows [spec_rows [file join $cases spec_rows.toml]]
    list [llength [report_lines $rows hv_inv_x1_standby ss_3p00V_125C "" {leak_pw 118.4}]] \
        [llength [report_lines $rows hv_inv_x1_standby tt_3p30V_25C "" {leak_pw 0.88}]] \
        [llength [report_lines $rows dom_or2_hold1_retention ff_3p60V_125C 125 {retention_us 31}]]
} -result {1 2 1}

test bench-report-missing {a row whose figure the bench did not print fails} -body {
    report_lines [spec_rows [file join $cases spec_rows.toml]] hv_inv_x1_standby ss_3p00V_125C "" {state1_pw 26}
} -returnCodes error -match glob -result {*printed no leak_pw*}

test bench-timing-least-first {the least values of two corners are taken when the first is faster} -body {
    held_least [list [file join $cases held_timing_a_longer.lib] [file join $cases held_timing_slower.lib]] dom_or2_hold2
} -result {slow_ramp 0.666667 hold_falling 0.6 setup_falling 0.31 setup_on_a 1 setup_on_b 0 pulse_high 0.3}

test bench-timing-least-second {the least values of two corners are taken when the second is faster} -body {
    held_least [list [file join $cases held_timing_slower.lib] [file join $cases held_timing_a_longer.lib]] dom_or2_hold2
} -result {slow_ramp 0.666667 hold_falling 0.6 setup_falling 0.31 setup_on_a 1 setup_on_b 0 pulse_high 0.3}

test bench-timing-temperature {the retention rows give the temperature of the retention bench} -body {
    retention_temperature [file join $root signoff hvlib.limits.toml]
} -result 125

test bench-timing-two-temperatures {retention rows at two temperatures fail} -body {
    retention_temperature [file join $cases spec_two_temperatures.toml]
} -returnCodes error -match glob -result {*2 temperatures, not one}

# HOLD WINDOW OF DOM_OR2_HOLD2
# The retention deck over 2 us at tt and 25 C on the extracted cells, with the
# inputs dropped 200 ps after CLK falls, inside hold_falling (finding R1)
proc hold_window_run {name drop} {
    global root scratch env
    set text [read_text [file join $root benches dom_or2_hold2_retention.sp]]
    set text [string map [list {$ROOT} $root {span=1m} {span=2u}] $text]
    if {$drop ne ""} {
        set text [string map [list "drop=\{stop + hold\}" "drop=\{stop + $drop\}"] $text]
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set header [list ".lib $models mos_tt" ".temp 25" ".param vdd=3.3" \
        ".include [file join $root build extracted dom_or2_hold2.spice]" \
        ".include [file join $root build extracted hv_inv_x1.spice]"]
    set lines [split $text "\n"]
    return [spice_run [file join $scratch $name] [join [linsert $lines 1 {*}$header] "\n"]]
}

test bench-hold-window {hold2 loses a held 1 when its inputs fall inside hold_falling and keeps it when they fall after} -body {
    set inside [hold_window_run hold_window_inside 200p]
    set after [hold_window_run hold_window_after ""]
    list [expr {[figure $inside lane1_us] < 0.1}] [expr {round([figure $after retention_us])}]
} -result {1 1000}

# DIP OF THE DYNAMIC NODE AGAINST A SECOND SIMULATION
# The loop's dip of the committed sizes against a deck of its own on the extracted cell
source [file join $root loop rerun.tcl]

# Nets of the instance in the descriptor's port order, a on the first data pin and the
# others at the level that lets it decide Y
proc second_dip_ports {cell} {
    global cells
    set data [dict get $cells($cell) data]
    set flags [dict create]
    foreach pin $data {
        dict set flags setup_on_[string tolower $pin] [expr {$pin eq [lindex $data 0]}]
    }
    set function [dict get $cells($cell) function]
    dict for {pin role} [dict get $cells($cell) pins] {
        if {$role eq "clock"} {
            set function [regsub -all "\\m$pin\\M" $function 1]
        }
    }
    set sides [setup_sides $function $data $flags]
    set nets {}
    dict for {pin role} [dict get $cells($cell) pins] {
        switch -- $role {
            data {lappend nets [expr {$pin eq [lindex $data 0] ? "a" : ([dict get $sides setup_side_[string tolower $pin]] ? "vdd" : 0)}]}
            clock {lappend nets clk}
            output {lappend nets y}
        }
    }
    return [join $nets]
}

test bench-dip-ports {the side inputs of the dip deck stand low for an OR and high for an AND} -body {
    list [second_dip_ports dom_or2_std] [second_dip_ports dom_or4_hold1] [second_dip_ports dom_and2_hold1]
} -result {{a 0 clk y} {a 0 0 0 clk y} {a vdd clk y}}

proc second_dip {cell} {
    global cases root scratch env
    set text [string map [list {{MODELS}} [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib] \
        {{OPTIONS}} [file join $root benches options.inc] {{NETLIST}} [file join $root build extracted $cell.spice] \
        {{CELL}} $cell {{PORTS}} [second_dip_ports $cell]] [read_text [file join $cases second_dip.sp]]]
    return [figure [spice_run [file join $scratch dip_$cell] $text] dip_pct]
}

foreach cell $held_cells {
    test bench-dip-$cell "the loop's dip of $cell is within 10% of a second simulation" -body {
        set loop [dict get [loop_chosen [file join $root doc loop ${cell}_pareto.csv]] dip_pct]
        within_fraction "dip of $cell" $loop [second_dip $cell] 0.1
        return ok
    } -result ok
}

# dom_or2_std holds no 1 through precharge, and its dynamic node hardly moves
test bench-dip-dom_or2_std "the loop's dip of dom_or2_std and a second simulation are both under 1%" -body {
    set loop [dict get [loop_chosen [file join $root doc loop dom_or2_std_pareto.csv]] dip_pct]
    list [expr {$loop < 1.0}] [expr {[second_dip dom_or2_std] < 1.0}]
} -result {1 1}

test bench-dip-sense "the dynamic node's level in place of its dip fails" -body {
    set loop [dict get [loop_chosen [file join $root doc loop dom_or2_hold1_pareto.csv]] dip_pct]
    within_fraction "dip of dom_or2_hold1" [expr {100.0 - $loop}] [second_dip dom_or2_hold1] 0.1
} -returnCodes error -match glob -result {*more than 10%*}
