# LEAKAGE BY STATE
# Each state is walked to in a transient, whose final node voltages seed a DC operating
# point with the inputs held. Power counts every source: the supply and the inputs.
# Where the DC point loses the state (in a held cell with CLK low, X and Y may float and
# drift to what only milliseconds reach) the state is solved again with X and Y pinned at
# their held values, and the power of those sources counts too. X is pinned at 0 under a
# held 1, and under a held 0 at the level the walk left, within the rails: the last clock
# edge leaves X a little below 0 V, and pinning it there would count a forward junction.

proc leakage_states {cell} {
    global cells
    set info $cells($cell)
    set states {}
    switch -- [dict get $info kind] {
        static {
            set pin [dict get $info inputs]
            foreach level {0 1} {
                set y [function_value [dict get $info function] [dict create $pin $level]]
                lappend states [dict create when [expr {$level ? $pin : "!$pin"}] \
                    path [list [dict create $pin $level]] outputs [dict create Y $y]]
            }
        }
        tie {
            lappend states [dict create when "" path [list {}] outputs [tie_outputs $cell]]
        }
        domino - held {
            set data [dict get $info data]
            set function [dict get $info function]
            set held [expr {[dict get $info kind] eq "held"}]
            set high [lindex [true_states $data $function] 0]
            foreach clock {0 1} {
                foreach levels [vectors [llength $data]] {
                    set vector [dict create CLK 0]
                    set terms {}
                    foreach pin $data level $levels {
                        dict set vector $pin $level
                        lappend terms [expr {$level ? $pin : "!$pin"}]
                    }
                    set value [function_value $function [dict replace $vector CLK 1]]
                    set when [join [concat [expr {$clock ? "CLK" : "!CLK"}] $terms] " & "]
                    if {$clock || !$held} {
                        set final [dict replace $vector CLK $clock]
                        lappend states [dict create when $when path [list $vector $final] \
                            outputs [dict create Y [expr {$clock && $value}]]]
                        continue
                    }

                    # A held 1 is stored from the first state that makes the function true
                    foreach stored {0 1} {
                        set first [dict create CLK 0]
                        foreach pin $data {
                            dict set first $pin [expr {$stored && $pin in $high}]
                        }
                        set path [list $first [dict replace $first CLK 1] $first $vector]
                        lappend states [dict create when "$when & [expr {$stored ? "Y" : "!Y"}]" path $path \
                            outputs [dict create Y $stored]]
                    }
                }
            }
        }
    }
    return $states
}

# Output levels of a tie cell, each 0 or 1
proc tie_outputs {cell} {
    global cells
    if {![dict exists $cells($cell) outputs] || [dict size [dict get $cells($cell) outputs]] == 0} {
        error "the tie cell $cell has no outputs"
    }
    dict for {pin level} [dict get $cells($cell) outputs] {
        if {$level ni {0 1}} {
            error "output $pin of $cell is at '$level', neither 0 nor 1"
        }
    }
    return [dict get $cells($cell) outputs]
}

# Whether every output of a state ended within 10% of VDD of its rail, by the printed figures
proc outputs_kept {state index figures vdd} {
    set kept 1
    dict for {pin level} [dict get $state outputs] {
        set key "v([lane_node $index $pin])"
        if {![dict exists $figures $key]} {
            error "ngspice printed no $key"
        }
        if {abs([dict get $figures $key] - $level * $vdd) > 0.1 * $vdd} {
            set kept 0
        }
    }
    return $kept
}

proc vectors {count} {
    if {$count == 0} {
        return [list {}]
    }
    set found {}
    foreach rest [vectors [expr {$count - 1}]] {
        lappend found [concat 0 $rest] [concat 1 $rest]
    }
    return $found
}

proc leakage_lanes {cell states} {
    global tables
    set q [ns $tables(quick)]
    set step 3e-9
    set lanes {}
    foreach state $states {
        set sources [dict create]
        set path [dict get $state path]
        foreach pin [dict keys [lindex $path 0]] {
            set level [dict get [lindex $path 0] $pin]
            set edges {}
            set time $step
            foreach vector [lrange $path 1 end] {
                if {[dict get $vector $pin] != $level} {
                    set level [dict get $vector $pin]
                    lappend edges [list $time $level $q]
                }
                set time [expr {$time + $step}]
            }
            dict set sources $pin [list [dict get [lindex $path 0] $pin] $edges]
        }
        set loads [dict map {pin level} [dict get $state outputs] {lindex $tables(loads) 0}]
        lappend lanes [lane $cell $sources $loads {}]
    }
    set longest [tcl::mathfunc::max {*}[lmap state $states {llength [dict get $state path]}]]
    return [list $lanes [expr {($longest + 1) * $step}]]
}

# A DC deck for one state: inputs at their final levels, nodes set from the walk. Each state
# has a deck of its own, since with several lanes in one deck ngspice's operating point
# kept currents from the released node settings (240 pW on a 1.4 pW state in a probe).
proc leakage_deck {folder corner lane index state values pinned} {
    global root
    set vdd [dict get $corner vdd]
    set cell [dict get $lane cell]
    set netlist [file join $root build extracted $cell.spice]
    set title "* leakage of $cell"
    if {[dict get $state when] ne ""} {
        append title " in state [dict get $state when]"
    }
    set lines [list $title]
    lappend lines ".lib [model_library] mos_[dict get $corner process]" ".include $netlist"
    lappend lines ".include [file join $root benches options.inc]" ".temp [dict get $corner temp]"
    if {$pinned} {
        file mkdir $folder
        pinned_netlist $netlist $cell [file join $folder pinned.spice]
        lappend lines ".include [file join $folder pinned.spice]"
    }

    set supply [lane_node $index vdd]
    lappend lines "v$supply $supply 0 $vdd"
    set power "-$vdd * i(v$supply)"
    dict for {pin level} [lindex [dict get $state path] end] {
        set node [lane_node $index $pin]
        lappend lines "v$node $node 0 [expr {$level * $vdd}]"
        append power " - [expr {$level * $vdd}] * i(v$node)"
    }
    set connected [lane_ports $lane $index]
    if {$pinned} {
        if {![dict exists $values "x$index.x"]} {
            error "the walk left no voltage on x$index.x"
        }
        set y [expr {[dict get $state outputs Y] * $vdd}]
        set x [expr {$y > 0 ? 0.0 : min($vdd, max(0.0, [dict get $values "x$index.x"]))}]
        set node [lane_node $index x]
        lappend lines "v$node $node 0 $x" "v[lane_node $index y] [lane_node $index y] 0 $y"
        append power " - $x * i(v$node) - $y * i(v[lane_node $index y])"
        lappend lines "x$index $connected $node ${cell}_pinned"
    } else {
        lappend lines "x$index $connected $cell"
    }
    set outputs [lmap pin [dict keys [dict get $state outputs]] {lane_node $index $pin}]
    dict for {node value} $values {
        if {[string match "x$index.*" $node] || $node in $outputs} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    set prints [list "let leak = $power" "print leak"]
    foreach node $outputs {
        lappend prints "print v($node)"
    }
    foreach node {dyn x} {
        if {[dict exists $values "x$index.$node"]} {
            lappend prints "print v(x$index.$node)"
        }
    }
    lappend lines ".control" "op" {*}$prints "quit" ".endc" ".end"
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spice_init]
    close $channel
}

# An operating point that ngspice reached through its transient fallback is refused. The
# fallback's gmin shunts stay in its solution, and their current would count as leakage
# (65 pW on hv_tiehilo at tt in a probe).
proc operating_point_solved {path} {
    if {![file readable $path]} {
        error "$path: no log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string match "*Transient op started*" $text]} {
        error "$path: the operating point did not converge and ngspice fell back to a transient"
    }
}

# The cell's netlist with X brought out as a last port
proc pinned_netlist {netlist cell out} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+.*\$" $text line]} {
        error "$netlist: no .subckt line for $cell"
    }
    if {![regexp -nocase {\sX(\s|$)} [string map [list $line ""] $text]]} {
        error "$netlist: $cell has no net X"
    }
    set text [string map [list $line [regsub -nocase "^\\.subckt\\s+$cell" $line ".subckt ${cell}_pinned"]\ X] $text]
    set channel [open $out w]
    puts $channel $text
    close $channel
}
