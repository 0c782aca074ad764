# JOB POOL
# Runs commands at most limit at once. A job is a dict of its command and, where given,
# the folder that it starts in and a log that takes its output. Each result is a dict of
# status (0 or 1), message, output (empty with a log) and seconds, in the order of the
# jobs. A callback, where given, is called with the job's position, its result and the
# counts of ended and all jobs as each job ends.
namespace eval pool {
    variable queue {}
    variable limit 1
    variable active 0
    variable results {}
    variable outputs {}
    variable callback ""
    variable ended 0
    variable total 0
    variable problems {}
    variable started 0
}

proc pool::run {jobs count {report ""}} {
    variable queue
    variable limit
    variable active
    variable results
    variable outputs
    variable callback
    variable ended
    variable total
    variable problems
    if {$active > 0} {
        error "the job pool is already running"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "the job pool needs a limit of at least 1, not '$count'"
    }
    set queue {}
    set position 0
    foreach job $jobs {
        lappend queue [list $position $job]
        incr position
    }
    set limit $count
    set results [lrepeat [llength $jobs] {}]
    set outputs [dict create]
    set callback $report
    set ended 0
    set total [llength $jobs]
    set problems {}
    fill
    while {$active > 0} {
        vwait [namespace current]::active
    }
    if {[llength $problems] > 0} {
        error [lindex $problems 0]
    }
    return $results
}

proc pool::fill {} {
    variable queue
    variable limit
    variable active
    while {$active < $limit && [llength $queue] > 0} {
        launch
    }
}

# A job that cannot start ends at once with its error
proc pool::launch {} {
    variable queue
    variable active
    variable started
    set queue [lassign $queue entry]
    lassign $entry position job
    incr active
    incr started
    set here [pwd]
    set status [catch {
        if {[dict exists $job folder]} {
            cd [dict get $job folder]
        }
        set channel [open |[concat [dict get $job command] [list 2>@1]] r]
    } message]
    cd $here
    set log ""
    if {!$status && [dict exists $job log] && [catch {open [dict get $job log] w} log]} {
        set status 1
        set message $log
        catch {close $channel}
    }
    if {$status} {
        finish $position [dict create status 1 message $message output "" seconds 0.0]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::drain $channel $log $position [clock milliseconds]]
}

proc pool::drain {channel log position start} {
    variable outputs
    set data [read $channel]
    if {$log ne ""} {
        puts -nonewline $log $data
    } else {
        dict append outputs $position $data
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$log ne ""} {
        close $log
    }
    set output [expr {[dict exists $outputs $position] ? [dict get $outputs $position] : ""}]
    dict unset outputs $position
    finish $position [dict create status $status message [expr {$status ? $message : ""}] output $output \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
    fill
}

proc pool::finish {position result} {
    variable active
    variable results
    variable callback
    variable ended
    variable total
    variable problems
    lset results $position $result
    incr ended
    incr active -1
    if {$callback ne "" && [catch {{*}$callback $position $result $ended $total} message]} {
        lappend problems $message
    }
}
