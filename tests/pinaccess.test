set cases [file join $root tests cases]
set scratch [file join $root build tests pin_access]
set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set site_lef [file join $root build lef hv_site.lef]

proc pin_access_run {name lefs} {
    global root scratch tech_lef site_lef
    set out [file join $scratch $name]
    file delete -force $out
    file mkdir $out
    set ::env(HVLIB_LEFS) [list $tech_lef $site_lef {*}$lefs]
    set ::env(HVLIB_OUT) $out
    set status [catch {exec openroad -no_init -exit [file join $root block pin_access.tcl] 2>@1} output options]
    unset ::env(HVLIB_LEFS) ::env(HVLIB_OUT)
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        set code 0
    }
    set lines [lsearch -all -inline -regexp [split $output "\n"] {^pin access:|No access point}]
    return [list $code $lines]
}

# EVERY CELL
test pin-access-library "every pin of every built cell has an access point in every orientation" -body {
    set lefs [lsearch -all -inline -not [lsort [glob [file join $root build lef *.lef]]] *hv_site.lef]
    pin_access_run library $lefs
} -match glob -result {0 {{pin access: * pins reached, 0 without an access point}}}

# FAILURES
test pin-access-jumper "the earlier dom_or2_hold2, whose jumper covers CLK, fails" -body {
    pin_access_run jumper [list [file join $cases pin_access_jumper.lef]]
} -match glob -result {1 {*No access point for dom_or2_hold2_R0/CLK* {pin access: stopped by DRT-0073}}}

test pin-access-no-signal "a library with no signal pin fails" -body {
    pin_access_run tap [list [file join $root build lef hv_tap.lef]]
} -result {1 {{pin access: no cell with a signal pin}}}

test pin-access-missing "a missing LEF fails" -body {
    pin_access_run missing [list [file join $cases no_such.lef]]
} -match glob -result {2 {{pin access: *no_such.lef: no LEF}}}

test pin-access-garbled "a garbled LEF fails" -body {
    pin_access_run garbled [list [file join $cases pin_access_garbled.lef]]
} -match glob -result {2 {{pin access: *pin_access_garbled.lef: ODB-0292}}}
