# Usage: tclsh loop/point.tcl CELL STYLE FOLDER CORNER ...
# The folder holds the point's sizes.tcl and CDL. One RESULT line is printed for each corner.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char tables.tcl]
source [file join $root char cells.tcl]
source [file join $root char limits.tcl]
source [file join $root char figures.tcl]
source [file join $root char spice.tcl]
source [file join $root char liberty.tcl]
source [file join $root char plans.tcl]
source [file join $root loop decks.tcl]
source [file join $root loop measure.tcl]
cells_load $root

proc run_logged {log args} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec {*}$args > $log 2>@1}]
    cd $here
    return $status
}

# The last lines of a log, with paths from the project's root
proc last_lines {path count} {
    global root
    if {![file readable $path]} {
        return "no log"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return [string map [list "$root/" ""] [join [lrange $lines end-[expr {$count - 1}] end] " | "]]
}

# LAYOUT AND EXTRACTION
# The extraction's configuration holds the cell from the point's folder and the tap cell
# that the match needs, with ports in the order of the cell's descriptor.
proc point_config {cell folder relative} {
    global cells
    set tap [lindex [cells_of [array names cells] tap] 0]
    if {$tap eq ""} {
        error "no tap cell has a folder"
    }
    set lines [list {kind = "cells"} {kit = "ihp-sg13g2"} "" {[library]} "cells = \[\"$cell\", \"$tap\"\]" \
        "layout = \"$relative/{cell}.gds\"" "schematic = \"$relative/{cell}.cdl\"" "tap = \"$tap\""]
    lappend lines "" {[[cell]]} "name = \"$cell\"" "ports = \"[dict keys [dict get $cells($cell) pins]] VDD VSS\""
    if {[dict get $cells($cell) kind] in {domino held}} {
        lappend lines {precharge = "!CLK"}
    }
    lappend lines "" {[[cell]]} "name = \"$tap\"" {ports = "VDD VSS"} "layout = \"build/gds/$tap.gds\"" \
        "schematic = \"cells/$tap/$tap.cdl\""
    set path [file join $folder point.toml]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc point_build {cell folder} {
    global root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set raw [file join $folder raw]
    if {[run_logged [file join $folder build.log] sh magic/build.sh $cell $raw [file join $folder sizes.tcl]]} {
        return [list failed "layout: [last_lines [file join $folder build.log] 2]"]
    }
    if {[run_logged [file join $folder finish.log] $python finish/finish.py template/row.tcl \
            [file join $raw $cell.gds] [file join $raw $cell.lef] [file join $folder $cell.gds]]} {
        return [list failed "finishing: [last_lines [file join $folder finish.log] 1]"]
    }
    set relative [string range $folder [expr {[string length $root] + 1}] end]
    set config [point_config $cell $folder $relative]
    if {[run_logged [file join $folder extract.log] signoff extract $config -j 1 \
            --out [file join $folder extract] --to $folder $cell]} {
        return [list failed "match: [last_lines [file join $folder extract.log] 1]"]
    }
    return [list area_um2 [lef_area [file join $raw $cell.lef]]]
}

# DECKS AT ONE CORNER
proc point_corner {cell style folder corner} {
    global paper cells
    set pins [dict get $cells($cell) pins]
    set function [dict get $cells($cell) function]
    set sharing [expr {$style ne "std" && [llength [sharing_states $function $pins]] > 0}]
    set here [file join $folder [dict get $corner name]]
    file mkdir $here
    set netlist [file join $folder $cell.spice]
    set slow [ramp_length [expr {[input_limit $cell CLK] * 1e-9}]]
    set channel [open [file join $here paper.sp] w]
    puts -nonewline $channel [paper_deck $cell $style $pins $function $corner $netlist $slow]
    close $channel
    lassign [standby_deck $cell $style $pins $corner $netlist] text lanes
    set channel [open [file join $here standby.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $here .spiceinit] w]
    puts -nonewline $channel [spice_init]
    close $channel

    set figures [dict create]
    foreach deck {paper standby} {
        set start [pwd]
        cd $here
        set status [catch {exec ngspice -b $deck.sp > $deck.log 2>@1}]
        cd $start
        if {$status} {
            return [list failed "ngspice failed on the $deck deck at [dict get $corner name]: [last_lines [file join $here $deck.log] 1]"]
        }
    }
    if {[catch {
        set figures [paper_scores [file join $here paper.log] $style [dict get $corner vdd] $paper(tstop) $sharing]
        set figures [dict merge $figures [standby_scores [file join $here standby.log] [llength $lanes]]]
    } message]} {
        return [list failed $message]
    }
    return $figures
}

# MAIN
lassign $argv cell style folder
set folder [file normalize $folder]
set corners [corners_read [file join $root signoff hvlib.limits.toml]]
set built {}
if {![file exists [file join $folder $cell.spice]] || ![file exists [file join $folder area.txt]]} {
    set built [point_build $cell $folder]
    if {![dict exists $built failed]} {
        set channel [open [file join $folder area.txt] w]
        puts $channel [dict get $built area_um2]
        close $channel
    }
} else {
    set channel [open [file join $folder area.txt]]
    set built [list area_um2 [string trim [read $channel]]]
    close $channel
}
foreach name [lrange $argv 3 end] {
    if {[dict exists $built failed]} {
        puts "RESULT $name [list $built]"
        continue
    }
    set figures [point_corner $cell $style $folder [corner_find $corners $name]]
    puts "RESULT $name [list [dict merge $built $figures]]"
}
