# DECKS
# A run holds one or more lanes, each an instance of a cell with its own sources, supply and
# loads, so that side states and table points that share a timeline simulate together.

proc ramp_length {slew} {
    global tables
    return [expr {$slew / (($tables(slew_upper) - $tables(slew_lower)) / 100.0)}]
}

# Points {time level} of a straight-ramp waveform for edges {time level slew ?clip?}, each
# centred on its 50% time. An edge marked clip may overlap the one before it, and the two
# ramps then meet where they cross, as a pulse narrower than its edges does.
proc pwl_points {initial edges vdd} {
    set level $initial
    set points [list [list 0.0 [expr {$initial * $vdd}]]]
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time target slew clip
        set half [expr {[ramp_length $slew] / 2.0}]
        set begin [expr {$time - $half}]
        set finish [expr {$time + $half}]
        if {$begin <= $last} {
            if {$clip ne "clip" || [llength $points] < 3} {
                error "edges overlap near [format %.4g [expr {$time * 1e9}]] ns"
            }
            lassign [lindex $points end-1] t1 v1
            lassign [lindex $points end] t2 v2
            set slope [expr {($target - $level) * $vdd / ($finish - $begin)}]
            set before [expr {($v2 - $v1) / ($t2 - $t1)}]
            set meet [expr {($v1 - $level * $vdd + $slope * $begin - $before * $t1) / ($slope - $before)}]
            if {$meet <= $t1} {
                error "edges overlap near [format %.4g [expr {$time * 1e9}]] ns"
            }
            lset points end [list $meet [expr {$v1 + $before * ($meet - $t1)}]]
        } else {
            lappend points [list $begin [expr {$level * $vdd}]]
        }
        lappend points [list $finish [expr {$target * $vdd}]]
        set level $target
        set last $finish
    }
    return $points
}

# Level of a waveform at a time
proc points_at {points at} {
    set previous [lindex $points 0]
    foreach point $points {
        lassign $point time value
        if {$time >= $at} {
            lassign $previous t1 v1
            if {$time == $t1} {
                return $value
            }
            return [expr {$v1 + ($value - $v1) * ($at - $t1) / double($time - $t1)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# The part of a waveform from a start time on, moved so that the start is at 0. A start
# before 0 delays the waveform.
proc points_from {points start} {
    set moved [list [list 0.0 [points_at $points $start]]]
    foreach point $points {
        lassign $point time value
        if {$time - $start > 0} {
            lappend moved [list [expr {$time - $start}] $value]
        }
    }
    return $moved
}

# Time up to which two waveforms agree. A waveform whose points run out stays at its last level.
proc points_agree {first second} {
    set agreed 0.0
    set count [expr {max([llength $first], [llength $second])}]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $first $i]
        set b [lindex $second $i]
        if {$a eq ""} {
            set a [list [lindex $b 0] [lindex $first end 1]]
        }
        if {$b eq ""} {
            set b [list [lindex $a 0] [lindex $second end 1]]
        }
        if {[lindex $a 1] != [lindex $b 1]} {
            return $agreed
        }
        if {[lindex $a 0] != [lindex $b 0]} {
            return [expr {min([lindex $a 0], [lindex $b 0])}]
        }
        set agreed [lindex $a 0]
    }
    return inf
}

proc pwl {initial edges vdd {start 0.0}} {
    set words {}
    foreach point [points_from [pwl_points $initial $edges $vdd] $start] {
        lassign $point time value
        lappend words [format %.9e $time] [format %.6g $value]
    }
    return "PWL([join $words])"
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

# Wave names that deck_write probes for each lane: pins, input source currents and supply
# current, or with probes y only the output Y
proc lane_probes {lanes {probes all}} {
    set names {}
    set vectors {}
    set index 0
    foreach lane $lanes {
        if {$probes eq "y"} {
            lappend names "$index:Y"
            lappend vectors "v([lane_node $index Y])"
            incr index
            continue
        }
        foreach pin [dict get $lane pins] {
            lappend names "$index:$pin"
            lappend vectors "v([lane_node $index $pin])"
        }
        foreach pin [dict keys [dict get $lane sources]] {
            lappend names "$index:i:$pin"
            lappend vectors "i(v[lane_node $index $pin])"
        }
        lappend names "$index:i:VDD"
        lappend vectors "i(v[lane_node $index vdd])"
        incr index
    }
    return [list $names $vectors]
}

# Options: extra (control lines after the run), maxstep, trtol, temp (default the corner's),
# probes. A lane may start from saved node voltages (key ic, local node names) at its time
# start. The operating point then holds those nodes, because starting with uic stalled the
# foot node of dom_or2_hold2 in its first femtoseconds.
proc deck_write {folder corner lanes tstop {options {}}} {
    global root
    set options [dict merge [dict create extra {} maxstep 50e-12 trtol "" temp [dict get $corner temp] probes all] $options]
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
    if {[dict get $options trtol] ne ""} {
        lappend lines ".option trtol=[dict get $options trtol]"
    }
    lappend lines ".temp [dict get $options temp]"

    set started 0
    set index 0
    foreach lane $lanes {
        set start [expr {[dict exists $lane start] ? [dict get $lane start] : 0.0}]
        set supply [lane_node $index vdd]
        lappend lines "v$supply $supply 0 $vdd"
        dict for {pin source} [dict get $lane sources] {
            lassign $source initial edges
            set node [lane_node $index $pin]
            lappend lines "v$node $node 0 [pwl $initial $edges $vdd $start]"
        }
        lappend lines "x$index [lane_ports $lane $index] [dict get $lane cell]"
        dict for {pin load} [dict get $lane loads] {
            lappend lines "c[lane_node $index $pin] [lane_node $index $pin] 0 ${load}p"
        }
        if {[dict exists $lane ic]} {
            incr started
            foreach {node value} [dict get $lane ic] {
                lassign $node kind name
                set global [expr {$kind eq "pin" ? [lane_node $index $name] : "x$index.$name"}]
                lappend lines ".ic v($global)=$value"
            }
        }
        incr index
    }
    if {$started != 0 && $started != [llength $lanes]} {
        error "$folder: either every lane or none starts from saved voltages"
    }

    lassign [lane_probes $lanes [dict get $options probes]] names probes
    lappend lines ".control" "set wr_singlescale"
    lappend lines "tran 1p [format %.6e $tstop] 0 [format %.3e [dict get $options maxstep]]"
    lappend lines "wrdata out.txt $probes" {*}[dict get $options extra] "quit" ".endc" ".end"

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spice_init]
    close $channel
    return $names
}

# Node voltages that wrnodev wrote, by lane: a dict of lane index to a flat list of
# {kind name} value, kind pin for a lane's pin nodes and cell for the cell's inner nets
proc nodes_read {path} {
    if {![file readable $path]} {
        error "$path: no node voltages"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lanes [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$} [string trim $line] -> node value]
                || ![string is double -strict $value]} {
            error "$path:$number: unreadable node voltage '$line'"
        }
        if {[regexp {^l([0-9]+)_(.+)$} $node -> index name]} {
            dict lappend lanes $index [list pin $name] $value
        } elseif {[regexp {^x([0-9]+)\.(.+)$} $node -> index name]} {
            dict lappend lanes $index [list cell $name] $value
        } else {
            error "$path:$number: node $node belongs to no lane"
        }
    }
    if {[dict size $lanes] == 0} {
        error "$path: no node voltages"
    }
    return $lanes
}

proc model_library {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
}

# RUNS
# Runs ngspice in each folder, at most jobs at once, one thread each, with its output in run.log
proc spice_runs {folders jobs} {
    set batch [lmap folder $folders {
        dict create command {ngspice -b deck.sp} folder $folder log [file join $folder run.log]
    }]
    set failed {}
    foreach folder $folders result [pool::run $batch $jobs] {
        if {[dict get $result status]} {
            lappend failed "$folder: ngspice failed ([dict get $result message])"
        }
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
