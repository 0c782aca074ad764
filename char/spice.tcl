# DECKS
# A run holds one or more lanes, each an instance of a cell with its own sources, supply and
# loads, so that side states and table points that share a timeline simulate together.

proc ramp_length {slew} {
    global tables
    return [expr {$slew / (($tables(slew_upper) - $tables(slew_lower)) / 100.0)}]
}

# Straight-ramp PWL for edges {time level slew}, each centred on its 50% time
proc pwl {initial edges vdd} {
    set level $initial
    set points [list 0 [format %.6g [expr {$initial * $vdd}]]]
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time target slew
        set half [expr {[ramp_length $slew] / 2.0}]
        if {$time - $half <= $last} {
            error "edges overlap near [format %.4g [expr {$time * 1e9}]] ns"
        }
        lappend points [format %.9e [expr {$time - $half}]] [format %.6g [expr {$level * $vdd}]]
        lappend points [format %.9e [expr {$time + $half}]] [format %.6g [expr {$target * $vdd}]]
        set level $target
        set last [expr {$time + $half}]
    }
    return "PWL([join $points])"
}

proc netlist_ports {path cell} {
    if {![file readable $path]} {
        error "$path: no netlist of $cell (run signoff extract first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$path: no .subckt line for $cell"
}

proc spice_init {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    return "osdi '[file join $osdi psp103.osdi]'\nset num_threads=1\n"
}

proc lane_node {lane pin} {
    return "l${lane}_[string tolower $pin]"
}

# Nodes of a lane's instance, in the cell's port order
proc lane_ports {lane index} {
    set nodes {}
    foreach port [dict get $lane ports] {
        switch -- $port {
            VDD {lappend nodes [lane_node $index vdd]}
            VSS {lappend nodes 0}
            default {lappend nodes [lane_node $index $port]}
        }
    }
    return $nodes
}

# Wave names that deck_write probes for each lane: pins, input source currents and supply current
proc lane_probes {lanes} {
    set names {}
    set probes {}
    set index 0
    foreach lane $lanes {
        foreach pin [dict get $lane pins] {
            lappend names "$index:$pin"
            lappend probes "v([lane_node $index $pin])"
        }
        foreach pin [dict keys [dict get $lane sources]] {
            lappend names "$index:i:$pin"
            lappend probes "i(v[lane_node $index $pin])"
        }
        lappend names "$index:i:VDD"
        lappend probes "i(v[lane_node $index vdd])"
        incr index
    }
    return [list $names $probes]
}

proc deck_write {folder corner lanes tstop {extra {}} {maxstep 50e-12} {trtol ""}} {
    global root
    file mkdir $folder
    set vdd [dict get $corner vdd]
    set lines [list "* characterisation run [file tail $folder]"]
    lappend lines ".lib [model_library] mos_[dict get $corner process]"
    set netlists {}
    foreach lane $lanes {
        set netlist [file join $root build extracted [dict get $lane cell].spice]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
            lappend lines ".include $netlist"
        }
    }
    lappend lines ".include [file join $root benches options.inc]"
    if {$trtol ne ""} {
        lappend lines ".option trtol=$trtol"
    }
    lappend lines ".temp [dict get $corner temp]"

    set index 0
    foreach lane $lanes {
        set supply [lane_node $index vdd]
        lappend lines "v$supply $supply 0 $vdd"
        dict for {pin source} [dict get $lane sources] {
            lassign $source initial edges
            set node [lane_node $index $pin]
            lappend lines "v$node $node 0 [pwl $initial $edges $vdd]"
        }
        lappend lines "x$index [lane_ports $lane $index] [dict get $lane cell]"
        dict for {pin load} [dict get $lane loads] {
            lappend lines "c[lane_node $index $pin] [lane_node $index $pin] 0 ${load}p"
        }
        incr index
    }

    lassign [lane_probes $lanes] names probes
    lappend lines ".control" "set wr_singlescale"
    lappend lines "tran 1p [format %.6e $tstop] 0 [format %.3e $maxstep]"
    lappend lines "wrdata out.txt $probes" {*}$extra "quit" ".endc" ".end"

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spice_init]
    close $channel
    return $names
}

proc model_library {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
}

# RUNNER
# Runs ngspice in each folder, at most jobs at once, one thread each
namespace eval runner {
    variable queue {}
    variable active 0
    variable failed {}
    variable count 0
}

proc runner::launch {} {
    variable queue
    variable active
    variable count
    set folder [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b deck.sp 2>@1" r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runner::drain $channel $log $folder]
    incr active
    incr count
}

proc runner::drain {channel log folder} {
    variable active
    variable failed
    variable queue
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$folder: ngspice failed ($message)"
    }
    close $log
    if {[llength $queue] > 0} {
        launch
    }
    incr active -1
}

proc runner::run {folders jobs} {
    variable queue
    variable active
    variable failed
    set queue $folders
    set failed {}
    while {$active < $jobs && [llength $queue] > 0} {
        launch
    }
    while {$active > 0} {
        vwait ::runner::active
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] ngspice runs failed, first: [lindex $failed 0]"
    }
}

# Waves of a finished run, which must reach the end of its transient
proc run_waves {folder names tstop} {
    set waves [waves_read [file join $folder out.txt] $names]
    set last [lindex [dict get $waves time] end]
    if {$last < $tstop * 0.9999} {
        error "$folder: ngspice stopped at [format %.4g [expr {$last * 1e9}]] ns of [format %.4g [expr {$tstop * 1e9}]] ns"
    }
    return $waves
}
