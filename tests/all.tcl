package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -verbose {error} -testdir [file join $root tests]
set ::env(PYTHON) [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

set pattern *.test
if {$argc == 2 && [lindex $argv 0] eq "-file"} {
    set pattern [lindex $argv 1]
} elseif {$argc != 0} {
    puts stderr "usage: tclsh tests/all.tcl ?-file PATTERN?"
    exit 2
}

foreach file [lsort [glob [file join $root tests $pattern]]] {
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
