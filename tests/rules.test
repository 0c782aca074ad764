source [file join $root block rules.tcl]
set cases [file join $root tests cases]

# Exit status and printed lines of the script itself
proc rules_run {path} {
    global root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root block rules.tcl] $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# DOMINO INPUTS
test rules-held-domino "a held Y straight into a domino input fails" -body {
    rules_check [file join $cases rules_held_domino.v]
} -result [list \
    "u_held/Y: held output drives u_load/A of dom_or2_std, not a static cell input or a block output" \
    "u_load/A: driven by u_held/Y of dom_or2_hold1, not a block input, a tie low or a dom_or2_std Y"]

test rules-std-inverter "an inverter between two domino stages fails" -body {
    rules_check [file join $cases rules_std_inverter.v]
} -result [list "u_second/A: driven by u_inv/Y of hv_inv_x1, not a block input, a tie low or a dom_or2_std Y"]

test rules-held-buffer "a held Y through two inverters into a domino input fails" -body {
    rules_check [file join $cases rules_held_buffer.v]
} -result [list "u_load/A: driven by u_inv2/Y of hv_inv_x1, not a block input, a tie low or a dom_or2_std Y"]

test rules-std-hold2 "a dom_or2_std Y into a hold2 input fails" -body {
    rules_check [file join $cases rules_std_hold2.v]
} -result [list "u_hold/A: driven by u_pair/Y of dom_or2_std, not a block input"]

test rules-std-hold1 "a dom_or2_std Y into a hold1 input passes" -body {
    rules_check [file join $cases rules_std_hold1.v]
} -result {}

# HELD OUTPUTS
test rules-held-output "a held Y into a block output passes" -body {
    rules_check [file join $cases rules_held_output.v]
} -result {}

test rules-held-mixed "a held Y into an inverter and a domino input names only the domino input" -body {
    rules_check [file join $cases rules_held_mixed.v]
} -result [list \
    "u_held/Y: held output drives u_load/B of dom_or2_std, not a static cell input or a block output" \
    "u_load/B: driven by u_held/Y of dom_or2_hold1, not a block input, a tie low or a dom_or2_std Y"]

test rules-held-hold2 "a held Y into a hold2 input breaks both rules" -body {
    rules_check [file join $cases rules_held_hold2.v]
} -result [list \
    "u_held/Y: held output drives u_hold/A of dom_or2_hold2, not a static cell input or a block output" \
    "u_hold/A: driven by u_held/Y of dom_or2_hold1, not a block input"]

# CELLS AND NETS
test rules-unknown-cell "an instance of a cell not in the table fails" -body {
    rules_check [file join $cases rules_unknown_cell.v]
} -result [list "u_latch: unknown cell hv_latch"]

test rules-unknown-pin "a pin not in the cell table fails" -body {
    rules_check [file join $cases rules_unknown_pin.v]
} -result [list "u_inv/Z: no pin Z on hv_inv_x1"]

test rules-two-drivers "a net with two drivers fails" -body {
    rules_check [file join $cases rules_two_drivers.v]
} -result [list "net shared: driven by u_first/Y and u_second/Y"]

test rules-no-driver "a net with no driver fails" -body {
    rules_check [file join $cases rules_no_driver.v]
} -result [list "net floating: no driver for u_inv/A"]

# BROKEN NETLISTS
test rules-missing "a missing netlist fails" -body {
    rules_check [file join $cases rules_no_such.v]
} -returnCodes error -match glob -result "*rules_no_such.v: file missing or unreadable"

test rules-garbled "a connection without its comma fails with its line" -body {
    rules_check [file join $cases rules_garbled.v]
} -returnCodes error -match glob -result "*rules_garbled.v:11: cannot read connection '.CLK(CLK) .Y(y)' of u_pair"

test rules-no-endmodule "a netlist cut short fails with its module line" -body {
    rules_check [file join $cases rules_no_endmodule.v]
} -returnCodes error -match glob -result "*rules_no_endmodule.v:2: module rules_no_endmodule has no endmodule"

# BLOCK
test rules-block "block/ctrl_block.v passes" -body {
    rules_check [file join $root block ctrl_block.v]
} -result {}

test rules-script-pass "the script passes block/ctrl_block.v with status 0" -body {
    rules_run [file join $root block ctrl_block.v]
} -result [list 0 "rules: pass"]

test rules-script-breaks "the script prints each break and a count with status 1" -body {
    rules_run [file join $cases rules_std_hold2.v]
} -result [list 1 "u_hold/A: driven by u_pair/Y of dom_or2_std, not a block input\nrules: 1 break"]

test rules-script-missing "the script fails a missing netlist with status 1" -body {
    rules_run [file join $cases rules_no_such.v]
} -match glob -result "1 {rules: *rules_no_such.v: file missing or unreadable}"

# TIE CELLS AND CLOCK BUFFERS
test rules-tie-low "an input tied low through hv_tiehilo passes" -body {
    rules_check [file join $cases rules_tie_low.v]
} -result {}

test rules-tie-high "a domino input tied high through hv_tiehilo fails" -body {
    rules_check [file join $cases rules_tie_high.v]
} -result [list "u_stage/B: tied high by u_tie/HI of hv_tiehilo"]

test rules-clock-buffer "CLK pins through hv_buf_x2 pass" -body {
    rules_check [file join $cases rules_clock_buffer.v]
} -result {}

test rules-held-clock-buffer "a held Y through hv_buf_x2 into a domino input fails" -body {
    rules_check [file join $cases rules_held_clock_buffer.v]
} -result [list "u_load/A: driven by u_buf/Y of hv_buf_x2, not a block input, a tie low or a dom_or2_std Y"]
