package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -verbose {error} -testdir [file join $root tests]
set ::env(PYTHON) [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# LISTED MISSES
# A test named in a misses: row of signoff/pending still runs. Its failure counts as a
# miss and not as a failure, and a listed test that passes fails, so that its row goes.
set misses [dict create]
set pending [expr {[info exists ::env(HVLIB_PENDING)] ? $::env(HVLIB_PENDING) : [file join $root signoff pending]}]
set channel [open $pending]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^misses:(\S+)\s+(.*)$} $line -> name reason] && $name ne "*"} {
        dict set misses $name $reason
    }
}
close $channel
set missed 0

namespace forget ::tcltest::test
proc test {name args} {
    global misses missed
    set failed $tcltest::numTests(Failed)
    set passed $tcltest::numTests(Passed)
    uplevel 1 [list tcltest::test $name {*}$args]
    if {![dict exists $misses $name]} {
        return
    }
    if {$tcltest::numTests(Failed) > $failed} {
        incr tcltest::numTests(Failed) -1
        incr missed
        puts "miss $name: [dict get $misses $name]"
    } elseif {$tcltest::numTests(Passed) > $passed} {
        incr tcltest::numTests(Passed) -1
        incr tcltest::numTests(Failed)
        puts "listed miss $name passes: remove its row from signoff/pending"
    }
}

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
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
