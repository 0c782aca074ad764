source [file join $root block checks.tcl]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests block]
file mkdir $scratch

# ROUTER REPORT
test route-none "an empty router report has no violation" -body {
    route_violations [file join $cases route_drc_none.rpt]
} -result 0

test route-one "one violation is counted" -body {
    route_violations [file join $cases route_drc_one.rpt]
} -result 1

test route-three "the router's own report of three violations is counted" -body {
    route_violations [file join $fixtures route_drc_three.rpt]
} -result 3

test route-garbled "a line that is no part of a violation fails" -body {
    route_violations [file join $cases route_drc_garbled.rpt]
} -returnCodes error -match glob -result "*route_drc_garbled.rpt:3: unexpected line 'routing finished'"

test route-missing "a missing report fails" -body {
    route_violations [file join $cases no_such.rpt]
} -returnCodes error -match glob -result "*no_such.rpt: no router report"

# ROW FILL
set rows {{ROW_0 0 4800 0} {ROW_1 0 4800 6300}}

test fill-full "rows covered end to end have no gap" -body {
    row_gaps $rows {{0 2400 0} {2400 4800 0} {0 4800 6300}}
} -result {}

test fill-one-site "a row one site short is named" -body {
    row_gaps $rows {{0 2400 0} {2400 4320 0} {0 4800 6300}}
} -result {{ROW_0 4320 4800}}

test fill-other-row "a cell in another row does not fill this one" -body {
    row_gaps $rows {{0 4800 0} {0 4800 12600}}
} -result {{ROW_1 0 4800}}

test fill-outside "a cell past the row's end does not count" -body {
    row_gaps $rows {{0 2400 0} {2400 5280 0} {0 4800 6300}}
} -result {{ROW_0 2400 4800}}

# GDS MERGE
proc merge {def gds_files} {
    global root scratch env
    set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set lefs [list $tech [file join $root build lef hv_site.lef] [file join $root build lef hv_inv_x1.lef]]
    set status [catch {exec $env(PYTHON) [file join $root block merge.py] $def [file join $scratch merged.gds] \
        {*}$lefs -- {*}$gds_files 2>@1} output]
    return [list $status [string trim [regsub {\nchild process exited abnormally$} $output ""]]]
}

test merge-one-cell "a placed cell is taken from its GDS" -body {
    file delete [file join $scratch merged.gds]
    lindex [merge [file join $cases merge_one_cell.def] [list [file join $root build gds hv_inv_x1.gds]]] 0
} -result 0

test merge-no-gds "a placed cell with no GDS fails" -body {
    merge [file join $cases merge_one_cell.def] [list [file join $root build gds hv_tap.gds]]
} -result {1 {merge.py: hv_inv_x1 is placed and has no GDS}}

test merge-missing-def "a missing DEF fails" -body {
    merge [file join $cases no_such.def] [list [file join $root build gds hv_inv_x1.gds]]
} -match glob -result {1 {merge.py: *no_such.def: file missing}}

# ELECTRICAL LIMITS
set electrical_corners {tt_3p30V_25C ss_3p00V_125C}

test block-electrical-met "a report with every slew and load inside its limit passes" -body {
    electrical_violations [file join $cases electrical_met.rpt] $electrical_corners
} -result {}

test block-electrical-slew-past "a CLK pin 0.1 ps past its max_transition at ss fails" -body {
    electrical_violations [file join $cases electrical_slew_past.rpt] $electrical_corners
} -result {{ss_3p00V_125C slew u_wake/CLK 0.1000 0.1001}}

test block-electrical-cap-past "an output 0.2 fF past its max_capacitance at tt fails" -body {
    electrical_violations [file join $cases electrical_cap_past.rpt] $electrical_corners
} -result {{tt_3p30V_25C capacitance u_wake/Y 0.1000 0.1002}}

test block-electrical-missing "a missing report fails" -body {
    electrical_violations [file join $cases no_such.rpt] $electrical_corners
} -returnCodes error -match glob -result "*no electrical report"

test block-electrical-corner-missing "a report without the ss corner fails" -body {
    electrical_violations [file join $cases electrical_one_corner.rpt] $electrical_corners
} -returnCodes error -match glob -result "*no max slew of ss_3p00V_125C"

test block-electrical-garbled "a row whose slew is no number fails" -body {
    electrical_violations [file join $cases electrical_garbled.rpt] $electrical_corners
} -returnCodes error -match glob -result "*:6: unexpected line*"
