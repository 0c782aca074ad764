source [file join [file dirname [info script]] config.tcl]
set report [file join $out sta.rpt]
set rules [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]

# CORNERS
set corners {tt_3p30V_25C ss_3p00V_125C}
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner [file join $root build lib hvlib_$corner.lib]
}
read_db [file join $out $design.odb]
read_sdc $sdc

# PARASITICS
# The clock is propagated so that the slew check reaches the CLK pins
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rules
set spef [file join $out $design.spef]
write_spef $spef
foreach corner $corners {
    read_spef -corner $corner $spef
}
set_propagated_clock [all_clocks]

# REPORTS
# The electrical report puts each corner's max slew and max capacitance under a line of its
# own, for the check that fails the block on any pin past its limit.
set electrical [file join $out electrical.rpt]
file delete $report $electrical
foreach corner $corners {
    puts "corner $corner"
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -group_path_count 20 -format end >> $report
    }
    report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3 >> $report
    report_check_types -corner $corner -max_slew -max_capacitance -digits 4 >> $report
    set channel [open $electrical a]
    puts $channel "corner $corner"
    close $channel
    report_check_types -corner $corner -max_slew -max_capacitance -digits 4 >> $electrical
}

