source [file join $root template numbers.tcl]
source [file join $root char limits.tcl]
source [file join $root char figures.tcl]
source [file join $root loop sweep.tcl]
source [file join $root loop measure.tcl]
source [file join $root loop choose.tcl]
source [file join $root loop rerun.tcl]
source [file join $root loop report.tcl]
source [file join $root char cells.tcl]
source [file join $root char spice.tcl]
source [file join $root char plans.tcl]
source [file join $root loop decks.tcl]
set sized [cells_of [cells_load $root] {domino held}]
set cases [file join $root tests cases]
set limits [file join $root signoff hvlib.limits.toml]
set typical tt_3p30V_25C
set corners {tt_3p30V_25C ss_3p00V_125C ff_3p60V_125C}

# A judged point with the figures that the choice reads
proc judged {name leak power area {reasons {}} {verdicts {pass pass pass}}} {
    global corners
    set point [dict create name $name leak_pw $leak power_uw $power area_um2 $area delay_ps 500 \
        reasons $reasons pareto [expr {[llength $reasons] == 0}]]
    foreach corner $corners verdict $verdicts {
        dict set point verdict $corner $verdict
    }
    return $point
}

proc chosen_name {points} {
    global corners
    set point [choose_point [choosable $points $corners]]
    return [expr {$point eq "" ? "none" : [dict get $point name]}]
}

# WORST DELAY
test loop-worst-rise "the worst delay is the rise where the rise is larger" -body {
    set scores [paper_scores [file join $cases loop_paper_rise_larger.log] std 3.3 28e-9]
    list [format %.0f [dict get $scores delay_ps]] [dict get $scores missing]
} -result {700 {}}

test loop-worst-fall "the worst delay is the fall where the fall is larger" -body {
    set scores [paper_scores [file join $cases loop_paper_fall_larger.log] std 3.3 28e-9]
    list [format %.0f [dict get $scores delay_ps]] [dict get $scores missing]
} -result {700 {}}

test loop-arcs-apart "rise and fall are read from their own arcs" -body {
    set scores [paper_scores [file join $cases loop_paper_fall_larger.log] std 3.3 28e-9]
    list [format %.0f [dict get $scores rise_ps]] [format %.0f [dict get $scores fall_ps]]
} -result {500 700}

# Supply 3.3 V x 40 uA, four CLK edges of 10 fC and one A edge of 2 fC in 20 ns
test loop-power-hand "power is the supply mean plus the rising pins' charge" -body {
    set scores [paper_scores [file join $cases loop_paper_rise_larger.log] std 3.3 28e-9]
    format %.3f [dict get $scores power_uw]
} -result [format %.3f [expr {3.3 * (40e-6 + (4 * 10e-15 + 2e-15) / 20e-9) * 1e6}]]

test loop-dip-hand "the dip is the dynamic node's fall below VDD" -body {
    set scores [paper_scores [file join $cases loop_paper_rise_larger.log] std 3.3 28e-9]
    format %.1f [dict get $scores dip_pct]
} -result 5.0

test loop-standby-worst "the standby figure is the worst state, wherever it stands" -body {
    dict get [standby_scores [file join $cases loop_standby_unequal.log] 4] leak_pw
} -result 1.500000e+00

# MISSING EVENT
test loop-no-event-read "an arc with no event reads the run's length and is named" -body {
    set scores [paper_scores [file join $cases loop_paper_no_fall.log] std 3.3 28e-9]
    list [format %.0f [dict get $scores delay_ps]] [dict get $scores missing]
} -result {28000 clk_fall}

test loop-no-event-never-best "a point with no output event is infeasible and never chosen" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_above.toml] dom_or2_std] rows
    set figures [paper_scores [file join $cases loop_paper_no_fall.log] std 3.3 28e-9]
    set reasons [typical_reasons $figures $rows $typical]
    set points [list [judged p000 1.0 100 36 $reasons] [judged p001 1.5 110 36]]
    set flags [pareto_flags $points]
    list $reasons $flags [chosen_name $points]
} -result {{{no output event on clk_fall}} {0 1} p001}

test loop-match-fails "a point whose layout does not match its schematic is infeasible" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_above.toml] dom_or2_std] rows
    typical_reasons {failed {match: the layout does not match the schematic}} $rows $typical
} -result {{match: the layout does not match the schematic}}

# CEILINGS
test loop-ceiling-above "a leakage ceiling just above the point's value passes it" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_above.toml] dom_or2_std] rows
    corner_failures $rows ff_3p60V_125C {delay_ps 900 leak_pw 4890}
} -result {}

test loop-ceiling-below "a leakage ceiling just below the point's value fails it" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_below.toml] dom_or2_std] rows
    corner_failures $rows ff_3p60V_125C {delay_ps 900 leak_pw 4890}
} -result {{dom_or2_std_standby 4890 > 4880}}

test loop-ceiling-at "a point exactly at the ceiling passes" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_at.toml] dom_or2_std] rows
    corner_failures $rows ff_3p60V_125C {delay_ps 900 leak_pw 4890}
} -result {}

test loop-ceiling-flips-choice "the ceiling on either side of the chosen point's leakage flips the choice" -body {
    set choices {}
    foreach case {above below} {
        lassign [cell_rows [file join $cases loop_limits_leak_$case.toml] dom_or2_std] rows
        set points {}
        foreach {name tt ff} {p000 2.0 4890 p001 2.5 4000} {
            set point [judged $name $tt 100 36]
            foreach corner $corners leak [list $tt 200 $ff] {
                set failures [corner_failures $rows $corner [list delay_ps 900 leak_pw $leak]]
                dict set point verdict $corner [expr {[llength $failures] ? "fail" : "pass"}]
            }
            lappend points $point
        }
        lappend choices [chosen_name $points]
    }
    set choices
} -result {p000 p001}

test loop-ceiling-typical-only "the typical ceiling applies at the typical corner only" -body {
    lassign [cell_rows [file join $cases loop_limits_leak_above.toml] dom_or2_std] rows
    list [corner_failures $rows $typical {delay_ps 900 leak_pw 11}] [corner_failures $rows ss_3p00V_125C {delay_ps 900 leak_pw 11}]
} -result {{{dom_or2_std_standby_typical 11 > 10}} {}}

test loop-ceilings-locked "the loop reads every paper and standby row of a cell from the locked limits" -body {
    lassign [cell_rows $limits dom_or2_hold1] rows others
    list [lmap row $rows {lindex $row 0}] $others
} -result {{dom_or2_hold1_delay dom_or2_hold1_power dom_or2_hold1_power_typical dom_or2_hold1_droop dom_or2_hold1_standby dom_or2_hold1_standby_typical} {dom_or2_hold1_retention dom_or2_hold1_retention_typical dom_or2_hold1_retention_mismatch}}

test loop-droop-limit "a droop over the row's limit makes a point infeasible" -body {
    lassign [cell_rows $limits dom_or2_hold1] rows
    list [typical_reasons {missing {} droop_pct 10.0} $rows $typical] [typical_reasons {missing {} droop_pct 10.01} $rows $typical]
} -result {{} {{droop 10% over 10%}}}

# CORNERS
test loop-slow-hot-decides "the best typical point fails at slow-hot and is not chosen" -body {
    set points [list [judged p000 1.0 100 36 {} {pass {fail: dom_or2_std_delay 1250 > 1200} pass}] [judged p001 1.5 110 36]]
    chosen_name $points
} -result p001

test loop-corner-not-run "a point not run at every corner is not chosen" -body {
    set points [list [judged p000 1.0 100 36 {} {pass {not run} {not run}}] [judged p001 1.5 110 36]]
    chosen_name $points
} -result p001

test loop-none-passes "where no point passes every corner, nothing is chosen" -body {
    chosen_name [list [judged p000 1.0 100 36 {} {pass fail pass}]]
} -result none

# TIE RULE
test loop-tie-power-first "leakage within 2% goes to the lower power, lower power first" -body {
    chosen_name [list [judged p000 1.00 90 36] [judged p001 1.01 100 36]]
} -result p000

test loop-tie-power-second "leakage within 2% goes to the lower power, lower power second" -body {
    chosen_name [list [judged p000 1.00 100 36] [judged p001 1.01 90 36]]
} -result p001

test loop-tie-area-first "leakage and power within 2% go to the smaller area, smaller first" -body {
    chosen_name [list [judged p000 1.01 100 30] [judged p001 1.00 101 36]]
} -result p000

test loop-tie-area-second "leakage and power within 2% go to the smaller area, smaller second" -body {
    chosen_name [list [judged p000 1.00 101 36] [judged p001 1.01 100 30]]
} -result p001

test loop-tie-order "a full tie goes to the earlier point" -body {
    chosen_name [list [judged p000 1.01 100 36] [judged p001 1.00 100 36]]
} -result p000

test loop-no-tie "leakage 3% apart goes to the lower leakage at any power" -body {
    list [chosen_name [list [judged p000 1.03 90 36] [judged p001 1.00 100 36]]] \
        [chosen_name [list [judged p000 1.00 100 36] [judged p001 1.03 90 36]]]
} -result {p001 p000}

# PARETO FRONT
test loop-pareto "a point worse in every figure is off the front, one better in one is on it" -body {
    pareto_flags [list [judged p000 1.0 100 36] [judged p001 1.1 110 36] [judged p002 1.2 90 36]]
} -result {1 0 1}

# GRID
test loop-grid-counts "every domino cell has at most 81 coarse points" -body {
    lmap cell $sized {llength [sweep_coarse [sweep_read [file join $root cells $cell sweep.tcl]]]}
} -result {81 81 81 81 81}

test loop-grid-too-many "a grid of more than 81 points fails" -body {
    sweep_read [file join $cases loop_sweep_too_many.tcl]
} -returnCodes error -match glob -result "*243 coarse points, more than 81"

test loop-grid-fraction "every fraction keeps index sums that are multiples of 3" -body {
    set sums {}
    foreach cell $sized {
        foreach point [sweep_coarse [sweep_read [file join $root cells $cell sweep.tcl]]] {
            lappend sums [expr {[tcl::mathop::+ {*}$point] % 3}]
        }
    }
    lsort -unique $sums
} -result 0

test loop-grid-third-unchanged "the one-third fraction keeps exactly the points of the earlier grids" -body {
    set sweep [sweep_read [file join $cases loop_sweep_seven.tcl]]
    dict set sweep axes [lrange [dict get $sweep axes] 0 4]
    dict set sweep fraction 1
    set full [sweep_coarse $sweep]
    dict set sweep fraction 3
    set kept [lsearch -all -inline -not [lmap point $full {expr {[tcl::mathop::+ {*}$point] % 3 ? "" : $point}}] {}]
    list [llength $kept] [expr {[sweep_coarse $sweep] eq $kept}]
} -result {81 1}

test loop-grid-third-points "the one-third fraction of three axes, point by point" -body {
    sweep_coarse [sweep_read [file join $cases loop_sweep_three.tcl]]
} -result {{0 0 0} {0 1 2} {0 2 1} {1 0 2} {1 1 1} {1 2 0} {2 0 1} {2 1 0} {2 2 2}}

test loop-grid-fraction-counts "seven axes keep 2187, 729, 243 and 81 points" -body {
    set sweep [sweep_read [file join $cases loop_sweep_seven.tcl]]
    lmap fraction {1 3 9 27} {
        dict set sweep fraction $fraction
        llength [sweep_coarse $sweep]
    }
} -result {2187 729 243 81}

# Counts of each level on every axis, and of each level pair on every two axes, that are
# not all equal
proc grid_imbalance {sweep} {
    set points [sweep_coarse $sweep]
    set count [llength [dict get $sweep axes]]
    set uneven {}
    for {set first 0} {$first < $count} {incr first} {
        for {set second $first} {$second < $count} {incr second} {
            set tally [dict create]
            foreach point $points {
                dict incr tally "[lindex $point $first] [lindex $point $second]"
            }
            set expected [expr {$first == $second ? 3 : 9}]
            if {[dict size $tally] != $expected || [llength [lsort -unique [dict values $tally]]] != 1} {
                lappend uneven [list $first $second]
            }
        }
    }
    return $uneven
}

test loop-grid-balance "every level and every level pair is kept equally often in each fraction" -body {
    set uneven {}
    foreach cell $sized {
        lappend uneven $cell [grid_imbalance [sweep_read [file join $root cells $cell sweep.tcl]]]
    }
    set sweep [sweep_read [file join $cases loop_sweep_seven.tcl]]
    foreach fraction {1 3 9 27} {
        dict set sweep fraction $fraction
        lappend uneven $fraction [grid_imbalance $sweep]
    }
    set uneven
} -result {dom_or2_std {} dom_or2_hold1 {} dom_or2_hold2 {} dom_or4_hold1 {} dom_and2_hold1 {} 1 {} 3 {} 9 {} 27 {}}

test loop-grid-cell-fractions "the domino cells take the fractions 9, 27, 27, 27 and 27" -body {
    lmap cell $sized {
        set sweep [sweep_read [file join $root cells $cell sweep.tcl]]
        list [dict get $sweep fraction] [llength [dict get $sweep axes]]
    }
} -result {{9 6} {27 7} {27 7} {27 7} {27 7}}

test loop-grid-fraction-unknown "a fraction other than 1, 3, 9 or 27 fails" -body {
    sweep_read [file join $cases loop_sweep_fraction_two.tcl]
} -returnCodes error -match glob -result "*loop_sweep_fraction_two.tcl:2: fraction 2 is not one of 1 3 9 27"

test loop-grid-fraction-unbalanced "a fraction that leaves an axis unbalanced fails" -body {
    sweep_read [file join $cases loop_sweep_fraction_few.tcl]
} -returnCodes error -match glob -result "*loop_sweep_fraction_few.tcl: fraction 27 does not take every level equally often on axis output_nmos"

test loop-grid-fraction-few-axes "a fraction larger than the axes allow fails" -body {
    sweep_read [file join $cases loop_sweep_fraction_three_axes.tcl]
} -returnCodes error -match glob -result "*loop_sweep_fraction_three_axes.tcl: fraction 27 keeps 3 of 27 points, too few axes for it"

test loop-grid-fraction-levels "a fraction with four levels on an axis fails" -body {
    sweep_read [file join $cases loop_sweep_four_levels.tcl]
} -returnCodes error -match glob -result "*fraction 3 needs three levels on every axis, and axis footer has 4"

test loop-refine-count "refinement adds at most 27 new points at half steps" -body {
    set sweep [sweep_read [file join $root cells dom_or2_hold1 sweep.tcl]]
    set coarse [sweep_coarse $sweep]
    set added [sweep_refine $sweep {{1 1 1 1 2 1 2} {1 1 1 2 1 2 1} {1 1 2 1 1 1 1}} $coarse]
    list [llength $added] [lindex $added 0] [lindex $added end]
} -result {27 {0.5 1 1 1 2 1 2} {1 0.5 2 1 1 1 1}}

test loop-refine-pair "a half step moves both devices of a pair midway" -body {
    set sweep [sweep_read [file join $cases loop_sweep_pair.tcl]]
    sweep_widths $sweep {MK 0.40 M4 4.00 M5 1.20 M6 0.40} {0.5 1.5}
} -result {MK 0.35 M4 3.60 M5 1.50 M6 0.40}

test loop-refine-edge "no refined point leaves the grid" -body {
    set sweep [sweep_read [file join $cases loop_sweep_pair.tcl]]
    sweep_refine $sweep {{0 2}} {{0 2}}
} -result {{0.5 2} {0 1.5}}

test loop-cdl-widths "the point's CDL takes the point's widths" -body {
    set sizes [sizes_load [file join $root cells dom_or2_std sizes.tcl]]
    dict set sizes M4 2.80
    set text [cdl_text [file join $root cells dom_or2_std dom_or2_std.cdl] $sizes]
    regexp -inline -line {^M4 .*$} $text
} -result {{M4 Y dyn VDD VDD sg13_hv_pmos W=2.80u L=0.40u}}

# LENGTHS
test loop-sizes-length "a length in the sizes file reads as DEVICE.length" -body {
    set sizes [sizes_load [file join $cases loop_sizes_length.tcl]]
    list [dict get $sizes M1] [dict get $sizes M1.length]
} -result {1.00 0.40}

test loop-sizes-length-text "a point's sizes file keeps its lengths" -body {
    set sizes [sizes_load [file join $cases loop_sizes_length.tcl]]
    dict set sizes M1.length 0.58
    lrange [split [sizes_text $sizes] \n] 0 2
} -result {{set width(M1) 1.00} {set length(M1) 0.58} {set width(MK) 0.30}}

test loop-sizes-length-orphan "a length for a device without a width fails" -body {
    sizes_load [file join $cases loop_sizes_length_orphan.tcl]
} -returnCodes error -match glob -result "*loop_sizes_length_orphan.tcl: length(MX) is set for a device without a width"

test loop-cdl-length "the point's CDL takes the point's length of M1 and keeps the others" -body {
    set sizes [sizes_load [file join $cases loop_sizes_length.tcl]]
    dict set sizes M1 0.60
    dict set sizes M1.length 0.58
    set text [cdl_text [file join $root cells dom_or2_std dom_or2_std.cdl] $sizes]
    list {*}[regexp -inline -line {^M1 .*$} $text] {*}[regexp -inline -line {^MK .*$} $text]
} -result {{M1 dyn CLK VDD VDD sg13_hv_pmos W=0.60u L=0.58u} {MK dyn Y VDD VDD sg13_hv_pmos W=0.30u L=0.40u}}

test loop-cdl-length-no-device "a length for a device the CDL lacks fails" -body {
    set sizes [sizes_load [file join $cases loop_sizes_length.tcl]]
    dict set sizes MX.length 0.40
    cdl_text [file join $root cells dom_or2_std dom_or2_std.cdl] $sizes
} -returnCodes error -match glob -result "*dom_or2_std.cdl: no device MX for its length"

test loop-sweep-length "an axis moves M1's width and length, midway on a half step" -body {
    set sweep [sweep_read [file join $cases loop_sweep_precharge.tcl]]
    sweep_widths $sweep {M1 1.00 M1.length 0.40 MK 0.30} {0.5 1.5}
} -result {M1 0.48 M1.length 0.54 MK 0.30}

test loop-sweep-length-not-held "an axis on a length that the sizes do not give fails" -body {
    set sweep [sweep_read [file join $cases loop_sweep_precharge.tcl]]
    sweep_widths $sweep {M1 1.00 MK 0.30} {0 0}
} -returnCodes error -match glob -result "*axis precharge_length moves length(M1), which the cell's sizes do not hold"

test loop-sweep-length-garbled "an axis on a garbled length name fails" -body {
    sweep_read [file join $cases loop_sweep_bad_length.tcl]
} -returnCodes error -match glob -result "*loop_sweep_bad_length.tcl:3: axis precharge_length moves 'M1.len', which is neither a device nor DEVICE.length"

# MISSING AND GARBLED INPUTS
test loop-sizes-missing "a missing sizes file fails" -body {
    sizes_load [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result "*no_such_sizes.tcl: sizes file missing or unreadable"

test loop-sizes-garbled "a garbled sizes file fails" -body {
    sizes_load [file join $cases loop_sizes_garbled.tcl]
} -returnCodes error -match glob -result "*loop_sizes_garbled.tcl:2: expected 'set width(NAME) NUMBER' or 'set length(NAME) NUMBER', got 'set width(MK) one'"

test loop-sweep-missing "a missing sweep file fails" -body {
    sweep_read [file join $cases no_such_sweep.tcl]
} -returnCodes error -match glob -result "*no_such_sweep.tcl: sweep file missing or unreadable"

test loop-sweep-garbled "a garbled sweep file fails" -body {
    sweep_read [file join $cases loop_sweep_garbled.tcl]
} -returnCodes error -match glob -result "*loop_sweep_garbled.tcl:3: expected * got 'axis keeper MK 0.30 0.40 0.60'"

test loop-measure-missing "a missing measurement file fails" -body {
    paper_scores [file join $cases no_such_paper.log] std 3.3 28e-9
} -returnCodes error -match glob -result "*no_such_paper.log: measurement file missing or unreadable"

test loop-measure-garbled "a garbled measurement fails" -body {
    paper_scores [file join $cases loop_paper_garbled.log] std 3.3 28e-9
} -returnCodes error -match glob -result "*loop_paper_garbled.log: clk_fall_s reads '7.0e-10x', not a number"

test loop-measure-short "a measurement file without a state fails" -body {
    standby_scores [file join $cases loop_standby_short.log] 4
} -returnCodes error -match glob -result "*loop_standby_short.log: no figure state4_pw"

test loop-limits-garbled "a garbled limits file fails" -body {
    cell_rows [file join $cases loop_limits_garbled.toml] dom_or2_std
} -returnCodes error -match glob -result "*loop_limits_garbled.toml:6: unreadable line in a \\\[\\\[spec\\\]\\\] block, 'max = twelve hundred'"

test loop-limits-no-rows "a limits file without the cell's rows fails" -body {
    cell_rows [file join $cases loop_limits_leak_above.toml] dom_or2_hold1
} -returnCodes error -match glob -result "*no paper or standby row of dom_or2_hold1"

# PRECHARGE
set slow ss_3p00V_125C

test loop-precharge-read "the precharge time reads in ns" -body {
    dict get [paper_scores [file join $cases loop_paper_precharge_inside.log] std 3.0 28e-9] precharge_ns
} -result 1.24

test loop-precharge-above "a precharge just above 1.25 ns at slow-hot is infeasible" -body {
    precharge_reasons [list $slow [paper_scores [file join $cases loop_paper_precharge_above.log] std 3.0 28e-9]]
} -result {{precharge 1.26 ns at ss_3p00V_125C, above 1.25 ns}}

test loop-precharge-inside "a precharge just inside 1.25 ns at slow-hot is feasible" -body {
    precharge_reasons [list $slow [paper_scores [file join $cases loop_paper_precharge_inside.log] std 3.0 28e-9]]
} -result {}

test loop-precharge-at "a precharge exactly at 1.25 ns passes" -body {
    precharge_reasons [list $slow {precharge_ns 1.25}]
} -result {}

test loop-precharge-slow-only "the precharge is judged at slow-hot only" -body {
    precharge_reasons [list $typical {precharge_ns 1.26} ff_3p60V_125C {precharge_ns 1.26}]
} -result {}

test loop-precharge-run-failed "a point that failed at slow-hot has no precharge and is infeasible" -body {
    precharge_reasons [list $typical {precharge_ns 0.2} $slow {failed {ngspice failed on the paper deck}}]
} -result {{no precharge figure at ss_3p00V_125C}}

test loop-precharge-failed "a precharge that ngspice could not measure fails" -body {
    paper_scores [file join $cases loop_paper_precharge_failed.log] std 3.0 28e-9
} -returnCodes error -match glob -result "*loop_paper_precharge_failed.log: ngspice could not measure precharge_s"

test loop-precharge-garbled "a garbled precharge fails" -body {
    paper_scores [file join $cases loop_paper_precharge_garbled.log] std 3.0 28e-9
} -returnCodes error -match glob -result "*loop_paper_precharge_garbled.log: precharge_s reads 'nan', not a number"

test loop-precharge-negative "a precharge that ends before the CLK fall fails" -body {
    paper_scores [file join $cases loop_paper_precharge_negative.log] std 3.0 28e-9
} -returnCodes error -match glob -result "*loop_paper_precharge_negative.log: precharge_s reads -1.000000e-11, not a time after the CLK fall"

test loop-precharge-never-best "a point over the precharge limit is off the front and never chosen" -body {
    set reasons [precharge_reasons [list $slow {precharge_ns 1.26}]]
    set points [list [judged p000 1.0 100 36 $reasons] [judged p001 1.5 110 36]]
    list [pareto_flags $points] [chosen_name $points]
} -result {{0 1} p001}

test loop-precharge-corner "the precharge corner must be a corner of the limits" -body {
    list [precharge_corner $corners] [catch {precharge_corner {tt_3p30V_25C ff_3p60V_125C}} message] $message
} -result {{} 1 {the precharge corner ss_3p00V_125C is not one of tt_3p30V_25C ff_3p60V_125C}}

# DECKS
set tt [corner_find [corners_read $limits] $typical]
set four [dict get [cell_read [file join $root cells dom_or4_hold1 cell.tcl]] pins]
set or4 "A | B | C | D"

# Instance lines of the cell in a deck
proc deck_instances {text cell} {
    lmap line [split $text \n] {expr {[string match x* $line] && [lindex $line end] eq $cell ? $line : [continue]}}
}

test loop-deck-four-lanes "a four-input deck has 5 paper lanes and 16 standby states for each held group" -body {
    set counts {}
    foreach style {std hold1 hold2} {
        set deck [paper_deck dom_or4_hold1 $style $four $or4 $tt net.spice 5e-10]
        lassign [standby_deck dom_or4_hold1 $style $four $tt net.spice] text lanes
        set held [dict create]
        foreach lane $lanes {
            dict incr held [lindex $lane 1]
        }
        lappend counts $style [llength [deck_instances $deck dom_or4_hold1]] \
            [llength [deck_instances $text dom_or4_hold1]] [regexp -all -line {^print state} $text] $held
    }
    set counts
} -result {std 2 16 16 {held0 16} hold1 5 32 32 {held0 16 held1 16} hold2 5 48 48 {held0 32 held1 16}}

# The input state of each standby lane read from its instance line, with its held value
# read from the pin that holds Y
test loop-deck-four-states "the standby deck holds each of the 16 input states once with each held value" -body {
    lassign [standby_deck dom_or4_hold1 hold1 $four $tt net.spice] text
    set states {}
    foreach line [deck_instances $text dom_or4_hold1] {
        set lane [string range [lindex $line 0] 1 end]
        set bits [lmap node [lrange $line 1 4] {expr {$node eq "0" ? 0 : 1}}]
        set held [regexp -line "^vpinY$lane y$lane 0 3.3\$" $text]
        foreach node [lrange $line 1 4] pin {a b c d} {
            if {$node ne "0" && ($node ne "$pin$lane" || ![regexp -line "^v$node $node 0 3.3\$" $text])} {
                error "lane $lane drives $pin from '$node'"
            }
        }
        lappend states "$held [join $bits {}]"
    }
    set expected {}
    foreach held {0 1} {
        for {set state 0} {$state < 16} {incr state} {
            lappend expected "$held [format %04b $state]"
        }
    }
    list [llength $states] [expr {[lsort $states] eq $expected}]
} -result {32 1}

test loop-deck-port-order "every lane follows the descriptor's port order" -body {
    set clock_first [dict get [cell_read [file join $cases loop_cell_clock_first.tcl]] pins]
    set lines {}
    foreach pins [list $four $clock_first] {
        lappend lines [lindex [deck_instances [paper_deck dom_or4_hold1 hold1 $pins $or4 $tt net.spice 5e-10] dom_or4_hold1] 0]
        lassign [standby_deck dom_or4_hold1 hold1 $pins $tt net.spice] text
        lappend lines [lindex [deck_instances $text dom_or4_hold1] 1]
    }
    set lines
} -result {{x1 a_power 0 0 0 clk_power y1 vdd_power 0 dom_or4_hold1} {x2 0 0 0 d2 0 y2 s2 0 dom_or4_hold1} {x1 clk_power d_power 0 0 0 y1 vdd_power 0 dom_or4_hold1} {x2 0 0 0 0 a2 y2 s2 0 dom_or4_hold1}}

test loop-deck-sequence-first "the paper sequence runs on the first data pin and the others stay at 0" -body {
    set deck [paper_deck dom_or4_hold1 hold1 $four $or4 $tt net.spice 5e-10]
    set first {}
    set others {}
    foreach line [deck_instances $deck dom_or4_hold1] {
        lappend first [lindex $line 1]
        lappend others {*}[lrange $line 2 4]
    }
    set sources [lmap line [split $deck \n] {expr {[string match v* $line] && [string match *PWL* $line] ? [lindex $line 0] : [continue]}}]
    list $first [lsort -unique $others] [lsort $sources] [regexp -all {a_q INTEG i\(va_power\)} $deck]
} -result {{a_power a_late a_sequence a_sequence a_sequence} 0 {va_late va_power va_sequence vclk_fast vclk_power vclk_slow} 1}

test loop-deck-two-inputs "the two-input standby lanes keep their states and port order" -body {
    set pins [dict get [cell_read [file join $root cells dom_or2_hold1 cell.tcl]] pins]
    lassign [standby_deck dom_or2_hold1 hold1 $pins $tt net.spice] text
    lrange [deck_instances $text dom_or2_hold1] 0 4
} -result {{x1 0 0 0 y1 s1 0 dom_or2_hold1} {x2 0 b2 0 y2 s2 0 dom_or2_hold1} {x3 a3 0 0 y3 s3 0 dom_or2_hold1} {x4 a4 b4 0 y4 s4 0 dom_or2_hold1} {x5 0 0 0 y5 s5 0 dom_or2_hold1}}

test loop-deck-no-data-descriptor "a descriptor with no data pin fails" -body {
    cell_read [file join $cases loop_cell_no_data.tcl]
} -returnCodes error -match glob -result "*loop_cell_no_data.tcl: a held cell needs a pin of role data"

test loop-deck-no-data "decks for pins with no data pin fail" -body {
    set pins {CLK clock Y output}
    list [catch {paper_deck dom_test hold1 $pins "A | B" $tt net.spice 5e-10} message] $message \
        [catch {standby_deck dom_test hold1 $pins $tt net.spice} message] $message
} -result {1 {no data pin among the pins {CLK clock Y output}} 1 {no data pin among the pins {CLK clock Y output}}}

test loop-deck-two-clocks "decks for pins with two clocks fail" -body {
    standby_deck dom_test hold1 {A data CLK clock CLKB clock Y output} $tt net.spice
} -returnCodes error -result {2 pins of role clock among the pins {A data CLK clock CLKB clock Y output}, one expected}

test loop-deck-input-role "decks for a pin of role input fail" -body {
    paper_deck dom_test hold1 {A data E input CLK clock Y output} "A | E" $tt net.spice 5e-10
} -returnCodes error -result {pin E has role input, which the loop's decks do not drive}

# DECKS FROM THE FUNCTION
set and2 [cell_read [file join $root cells dom_and2_hold1 cell.tcl]]
set and2_pins [dict get $and2 pins]

# Level of a PWL source of a deck at a time, in units of VDD
proc source_level {deck name time vdd} {
    foreach line [split $deck \n] {
        if {[lindex $line 0] eq $name && [regexp {PWL\((.*)\)} $line -> words]} {
            set level [lindex $words 1]
            foreach {at value} $words {
                if {$at <= $time} {
                    set level $value
                }
            }
            return [expr {round($level / $vdd)}]
        }
    }
    error "no source $name"
}

test loop-side-levels "the other data pins stay where Y follows the first, from the function" -body {
    list [side_levels "A | B" {A data B data CLK clock Y output}] \
        [side_levels "A & B" $and2_pins] \
        [side_levels "CLK & (A | B)" {A data B data CLK clock Y output}] \
        [side_levels $or4 $four] \
        [side_levels "(A & B) | C" {A data B data C data CLK clock Y output}]
} -result {{B 0} {B 1} {B 0} {B 0 C 0 D 0} {B 1 C 0}}

test loop-sharing-states "only a stack under the first data pin has charge-sharing states" -body {
    list [sharing_states "A | B" {A data B data CLK clock Y output}] [sharing_states $or4 $four] \
        [sharing_states "A & B" $and2_pins]
} -result {{} {} {discharge {A 0 B 1} share {A 1 B 0} true {A 1 B 1} low {A 0 B 0}}}

test loop-deck-and-sequence "the AND's paper sequence runs on A with B held high" -body {
    set deck [paper_deck dom_and2_hold1 hold1 $and2_pins [dict get $and2 function] $tt net.spice 5e-10]
    set lanes [lrange [deck_instances $deck dom_and2_hold1] 0 4]
    set levels {}
    foreach time {5e-9 7e-9 15e-9 20e-9 27e-9} {
        lappend levels [source_level $deck va_power $time 3.3]
    }
    list [lmap line $lanes {lrange $line 1 2}] [regexp -line {^vhigh high 0 3.3$} $deck] $levels
} -result {{{a_power high} {a_late high} {a_sequence high} {a_sequence high} {a_sequence high}} 1 {0 1 1 0 1}}

# Levels of A and B in the charge-sharing lanes: B alone high in the first evaluation,
# both low in the next precharge, A alone from 50 ps after CLK rises at 7.5 ns, both high
# for the evaluation at 12.5 ns, both low from 50 ps after CLK falls at 15 ns and A alone
# again from 50 ps after CLK rises at 17.5 ns
test loop-deck-and-sharing "the AND's charge-sharing lanes discharge the stack, then raise A early" -body {
    set deck [paper_deck dom_and2_hold1 hold1 $and2_pins [dict get $and2 function] $tt net.spice 5e-10]
    set lanes [lrange [deck_instances $deck dom_and2_hold1] 5 end]
    set levels {}
    foreach time {3e-9 6.5e-9 7.54e-9 7.56e-9 12e-9 15.04e-9 15.06e-9 17.47e-9 17.49e-9 22e-9} {
        lappend levels [source_level $deck va_share $time 3.3][source_level $deck vb_share $time 3.3]
    }
    list [lmap line $lanes {lrange $line 1 4}] $levels [regexp -line {^c6 y6 0 100e-15$} $deck] \
        [regexp -line {^xload7 y7 load7 vdd 0 hv_inv_x1$} $deck] \
        [regexp -line {^\.meas tran share_fall_s TRIG v\(clk_fast\) VAL=1.65 RISE=4 TARG v\(event_share\) VAL=1.65 FALL=1$} $deck] \
        [regexp -all -line {^\.meas tran glitch[67]_v MAX v\(y[67]\) FROM=7.5e-9 TO=10e-9$} $deck]
} -result {{{a_share b_share clk_fast y6} {a_share b_share clk_fast y7}} {01 00 00 10 11 11 00 00 10 00} 1 1 1 2}

test loop-deck-and-standby "the AND's standby deck holds each of the four input states with both held values" -body {
    lassign [standby_deck dom_and2_hold1 hold1 $and2_pins $tt net.spice] text lanes
    set states {}
    foreach line [deck_instances $text dom_and2_hold1] {
        set lane [string range [lindex $line 0] 1 end]
        set held [regexp -line "^vpinY$lane y$lane 0 3.3\$" $text]
        lappend states "$held [lmap node [lrange $line 1 2] {expr {$node eq "0" ? 0 : 1}}]"
    }
    list [llength $lanes] $states
} -result {8 {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}}}

test loop-deck-or-unchanged "the OR cells' paper decks are those of the decks before the function was read" -body {
    set changed {}
    foreach cell {dom_or2_std dom_or2_hold1 dom_or4_hold1} {
        set info [cell_read [file join $root cells $cell cell.tcl]]
        set deck [paper_deck $cell [dict get $info stage] [dict get $info pins] [dict get $info function] $tt net.spice 4e-10]
        set channel [open [file join $cases loop_deck_${cell}_paper.sp]]
        set expected [string map [list @ROOT@ $root @MODELS@ [model_library]] [read $channel]]
        close $channel
        if {$deck ne $expected} {
            lappend changed $cell
        }
    }
    set changed
} -result {}

test loop-deck-function-garbled "a garbled function fails" -body {
    set info [cell_read [file join $cases loop_cell_garbled_function.tcl]]
    paper_deck dom_test hold1 [dict get $info pins] [dict get $info function] $tt net.spice 5e-10
} -returnCodes error -result {function 'A + B' is not an expression of B, A, CLK}

test loop-deck-function-unrelated "a function that Y does not follow on the first data pin fails" -body {
    paper_deck dom_test hold1 $and2_pins "B" $tt net.spice 5e-10
} -returnCodes error -result {Y of 'B' follows A in no state of the other data pins}

test loop-sharing-worst-share "the worst delay, glitch and droop come from the sharing lanes where they are larger" -body {
    set scores [paper_scores [file join $cases loop_paper_share_larger.log] hold1 3.3 28e-9 1]
    lmap key {delay_ps fall_ps share_fall_ps glitch_pct droop_pct} {format %.1f [dict get $scores $key]}
} -result {800.0 700.0 800.0 6.0 9.0}

test loop-sharing-worst-other "the worst delay and droop come from the other lanes, and the glitch from lane 7, where those are larger" -body {
    set scores [paper_scores [file join $cases loop_paper_share_smaller.log] hold1 3.3 28e-9 1]
    lmap key {delay_ps fall_ps share_fall_ps glitch_pct droop_pct} {format %.1f [dict get $scores $key]}
} -result {700.0 700.0 600.0 7.0 10.0}

test loop-sharing-off "a deck read without the sharing lanes ignores their figures" -body {
    set scores [paper_scores [file join $cases loop_paper_share_larger.log] hold1 3.3 28e-9]
    list [format %.1f [dict get $scores delay_ps]] [format %.1f [dict get $scores droop_pct]] [dict exists $scores glitch_pct]
} -result {700.0 8.0 0}

test loop-sharing-no-event "a shared fall with no event is named" -body {
    set scores [paper_scores [file join $cases loop_paper_share_no_event.log] hold1 3.3 28e-9 1]
    list [format %.0f [dict get $scores delay_ps]] [dict get $scores missing]
} -result {28000 share_fall}

test loop-sharing-no-glitch "a sharing deck's output without a glitch figure fails" -body {
    paper_scores [file join $cases loop_paper_share_no_glitch.log] hold1 3.3 28e-9 1
} -returnCodes error -match glob -result "*loop_paper_share_no_glitch.log: no figure glitch7_v"

test loop-sharing-columns "the Pareto table has the sharing columns only where points hold them" -body {
    set point [judged p001 1.0 100 36]
    dict set point phase coarse
    dict set point sizes {M1 0.60 MK 0.30}
    dict set point seconds 9.0
    foreach key {rise_ps fall_ps a_rise_ps droop_pct dip_pct precharge_ns} {
        dict set point $key 1.0
    }
    dict set point corners $slow {delay_ps 900 power_uw 80 leak_pw 200 precharge_ns 1.1}
    set plain [lindex [split [pareto_csv dom_or2_hold1 [list $point] {M1 1.00 MK 0.30} $corners $typical ""] \n] 1]
    dict set point share_fall_ps 812.0
    dict set point glitch_pct 4.5
    dict set point corners $slow {delay_ps 900 power_uw 80 leak_pw 200 precharge_ns 1.1 share_fall_ps 1190 glitch_pct 5.2}
    set table [pareto_csv dom_and2_hold1 [list $point] {M1 1.00 MK 0.30} $corners $typical ""]
    lassign [lrange [split $table \n] 1 2] header line
    set row [dict create]
    foreach key [csv_fields $header] value [csv_fields $line] {
        dict set row $key $value
    }
    list [lsearch -all -inline -glob [csv_fields $plain] *share*] [dict get $row share_fall_ps] [dict get $row glitch_pct] \
        [dict get $row "$slow share_fall_ps"] [dict get $row "ff_3p60V_125C glitch_pct"]
} -result {{} 812.0 4.50 1190.0 {}}

test loop-grid-and-data "the AND's data axis gives MA and MB one width at every point" -body {
    set sweep [sweep_read [file join $root cells dom_and2_hold1 sweep.tcl]]
    set sizes [sizes_load [file join $root cells dom_and2_hold1 sizes.tcl]]
    set widths {}
    foreach point [concat [sweep_coarse $sweep] {{0 0 0.5 0 0 0 0} {0 0 1.5 0 0 0 0}}] {
        set moved [sweep_widths $sweep $sizes $point]
        if {[dict get $moved MA] ne [dict get $moved MB]} {
            error "MA [dict get $moved MA] and MB [dict get $moved MB] at $point"
        }
        lappend widths [dict get $moved MA]
    }
    lsort -unique $widths
} -result {0.80 0.90 1.00 1.10 1.20}

# PARETO TABLE
test loop-pareto-columns "the table has M1's width and length and the precharge at each corner" -body {
    set point [judged p001 1.0 100 36]
    dict set point phase coarse
    dict set point sizes {M1 0.60 M1.length 0.58 MK 0.30}
    dict set point seconds 9.0
    dict set point precharge_ns 0.512
    dict set point corners $slow {delay_ps 900 power_uw 80 leak_pw 200 precharge_ns 1.1}
    set table [pareto_csv dom_or2_std [list $point] {M1 1.00 M1.length 0.40 MK 0.30} $corners $typical ""]
    lassign [lrange [split $table \n] 1 2] header line
    set row [dict create]
    foreach key [csv_fields $header] value [csv_fields $line] {
        dict set row $key $value
    }
    list [lrange [dict keys $row] 0 4] [dict get $row M1] [dict get $row M1_length] [dict get $row precharge_ns] \
        [dict get $row "$slow precharge_ns"] [dict get $row "ff_3p60V_125C precharge_ns"]
} -result {{point phase M1 M1_length MK} 0.60 0.58 0.512 1.100 {}}

# INDEPENDENT RE-RUN
test rerun-signoff-typical "signoff's typical figures come from its report and values" -body {
    signoff_typical [file join $cases rerun] dom_or2_std $typical
} -result {area_um2 36.288 leak_pw 2.12329 delay_ps 453.627 power_uw 152.569}

test rerun-chosen "the chosen row of a Pareto table, with quoted fields" -body {
    loop_chosen [file join $cases rerun_pareto.csv]
} -result {point p001 area_um2 36.288 delay_ps 453.6 power_uw 152.57 leak_pw 2.123 dip_pct 3.37}

test rerun-within "figures within 1% of signoff's agree" -body {
    rerun_differences {area_um2 36.3 delay_ps 504.9 power_uw 99.1 leak_pw 2.019} {area_um2 36.288 delay_ps 500 power_uw 100 leak_pw 2.0}
} -result {}

test rerun-past-loop-larger "figures just past 1% over signoff's differ" -body {
    rerun_differences {area_um2 36.7 delay_ps 505.1 power_uw 101.01 leak_pw 2.021} {area_um2 36.288 delay_ps 500 power_uw 100 leak_pw 2.0}
} -result {{area_um2 loop 36.7 signoff 36.29} {delay_ps loop 505.1 signoff 500} {power_uw loop 101 signoff 100} {leak_pw loop 2.021 signoff 2}}

test rerun-past-signoff-larger "figures just past 1% under signoff's differ" -body {
    rerun_differences {area_um2 35.9 delay_ps 494.9 power_uw 98.99 leak_pw 1.979} {area_um2 36.288 delay_ps 500 power_uw 100 leak_pw 2.0}
} -result {{area_um2 loop 35.9 signoff 36.29} {delay_ps loop 494.9 signoff 500} {power_uw loop 98.99 signoff 100} {leak_pw loop 1.979 signoff 2}}

test rerun-report-missing "a missing signoff report fails" -body {
    signoff_typical [file join $cases no_such_run] dom_or2_std $typical
} -returnCodes error -match glob -result "*report.json: signoff report missing or unreadable"

test rerun-report-garbled "a garbled signoff report fails" -body {
    signoff_typical [file join $cases rerun_garbled] dom_or2_std $typical
} -returnCodes error -match glob -result "*rerun_garbled/report.json: unreadable report*"

test rerun-report-no-spec "a report without the spec check fails" -body {
    signoff_typical [file join $cases rerun_no_spec] dom_or2_std $typical
} -returnCodes error -match glob -result "*no spec check in the report"

test rerun-cell-missing "a cell that the run did not judge fails" -body {
    signoff_typical [file join $cases rerun] dom_or2_hold1 $typical
} -returnCodes error -match glob -result "*no figure spec.dom_or2_hold1_standby_typical"

test rerun-kept "the present row stands for the committed sizes where the loop kept them" -body {
    dict get [loop_chosen [file join $cases rerun_pareto_kept.csv]] point
} -result p000

test rerun-two-chosen "a table with two chosen rows fails" -body {
    loop_chosen [file join $cases rerun_pareto_two_chosen.csv]
} -returnCodes error -match glob -result "*2 chosen rows, one expected"

test rerun-pareto-garbled "a garbled Pareto table fails" -body {
    loop_chosen [file join $cases rerun_pareto_garbled.csv]
} -returnCodes error -match glob -result "*rerun_pareto_garbled.csv:4: 9 fields expected*"

test rerun-pareto-missing "a missing Pareto table fails" -body {
    loop_chosen [file join $cases no_such_pareto.csv]
} -returnCodes error -match glob -result "*no_such_pareto.csv: CSV file missing or unreadable"
