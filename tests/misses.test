set cases [file join $root tests cases]

proc misses_run {pending} {
    global root
    set ::env(HVLIB_PENDING) $pending
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] -file cases/misses_tests.tcl 2>@1} output]
    unset ::env(HVLIB_PENDING)
    set lines [lsearch -all -inline -regexp [split $output "\n"] {^(miss |listed miss|[0-9]+ listed misses|[0-9]+ passed)}]
    return [list $status $lines]
}

test misses-listed "a listed case that fails is a miss and fails nothing" -body {
    misses_run [file join $cases misses_one.txt]
} -result {0 {{miss case-fails: the case expects 3} {1 listed misses} {1 passed, 0 failed}}}

test misses-listed-passes "a listed case that passes fails, so that its row goes" -body {
    misses_run [file join $cases misses_both.txt]
} -result {1 {{miss case-fails: the case expects 3} {listed miss case-passes passes: remove its row from signoff/pending} {1 listed misses} {0 passed, 1 failed}}}

test misses-unlisted "an unlisted case that fails fails" -body {
    misses_run [file join $cases misses_none.txt]
} -result {1 {{0 listed misses} {1 passed, 1 failed}}}

test misses-no-pending "a missing pending list fails" -body {
    lindex [misses_run [file join $cases no_such_pending.txt]] 0
} -result 1
