# Usage: tclsh char/cells.tcl cells|modelled|KIND...|benches BENCH
# Prints the cells of the locked limits file that have a folder, in its order: every one,
# the ones with a Liberty function, those of the given kinds, or the bench names of one sort.

# DESCRIPTORS
# cells/CELL/cell.tcl holds one command a line: kind, stage, pins, function, benches and the
# optional limits. It runs in an interpreter that knows no other command, so a stray one is an
# error and not an effect.
source [file join [file dirname [file normalize [info script]]] limits.tcl]

set cell_kinds {tap fill static tie domino held}
set pin_roles {input data clock output}
set bench_sorts {paper standby retention stopped}

proc cell_read {path} {
    global cell_kinds pin_roles bench_sorts
    if {![file readable $path]} {
        error "$path: no cell descriptor"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set reader [interp create -safe]
    foreach command [interp eval $reader {info commands}] {
        interp hide $reader $command
    }
    set ::cell_fields [dict create]
    foreach key {kind stage pins function benches clock_limit load_limit hold_falling} {
        interp alias $reader $key {} cell_field $key
    }
    set failed [catch {interp eval $reader $text} message]
    interp delete $reader
    if {$failed} {
        error "$path: $message"
    }
    set found $::cell_fields

    if {![dict exists $found kind] || [dict get $found kind] ni $cell_kinds} {
        error "$path: kind must be one of $cell_kinds"
    }
    set kind [dict get $found kind]
    set pins [expr {[dict exists $found pins] ? [dict get $found pins] : {}}]
    if {[llength $pins] % 2} {
        error "$path: pins must pair each pin with its role"
    }
    dict for {pin role} $pins {
        if {$role ni $pin_roles} {
            error "$path: pin $pin has role '$role', not one of $pin_roles"
        }
    }
    set roles [lsort -unique [dict values $pins]]
    set needed [dict get {tap {} fill {} static {input output} tie {output} domino {clock data output}
        held {clock data output}} $kind]
    foreach role $needed {
        if {$role ni $roles} {
            error "$path: a $kind cell needs a pin of role $role"
        }
    }
    if {$kind in {tap fill} && [llength $pins] > 0} {
        error "$path: a $kind cell has no signal pins"
    }
    if {$kind ni {tap fill} && ![dict exists $found function]} {
        error "$path: a $kind cell needs a function"
    }
    if {$kind in {domino held} && ![dict exists $found stage]} {
        error "$path: a $kind cell needs its output stage"
    }
    foreach bench [expr {[dict exists $found benches] ? [dict get $found benches] : {}}] {
        if {$bench ni $bench_sorts} {
            error "$path: bench '$bench' is not one of $bench_sorts"
        }
    }
    foreach key {clock_limit load_limit} {
        if {[dict exists $found $key] && ![string is double -strict [dict get $found $key]]} {
            error "$path: $key '[dict get $found $key]' is not a number"
        }
    }

    # The characteriser's view: inputs of a static cell, data pins of a domino cell, and the
    # outputs of a tie cell with the level of each
    dict set found pins $pins
    foreach {role key} {input inputs data data output outputs} {
        dict set found $key [dict keys [dict filter $pins value $role]]
    }
    if {$kind eq "tie"} {
        set levels [dict get $found function]
        if {[llength $levels] % 2 || [lsort [dict keys $levels]] ne [lsort [dict get $found outputs]]} {
            error "$path: a tie cell's function gives each output its level"
        }
        dict for {pin level} $levels {
            if {$level ni {0 1}} {
                error "$path: output $pin is at '$level', neither 0 nor 1"
            }
        }
        dict set found outputs $levels
    }
    if {![dict exists $found benches]} {
        dict set found benches {}
    }
    return $found
}

proc cell_field {key args} {
    if {[llength $args] != 1} {
        error "$key takes one value"
    }
    if {[dict exists $::cell_fields $key]} {
        error "$key is given twice"
    }
    dict set ::cell_fields $key [lindex $args 0]
}

# LIBRARY
# The cell list of the locked limits file, from its [library] table
proc library_cells {path} {
    set tables [toml_blocks $path library]
    if {[llength $tables] != 1} {
        error "$path: [llength $tables] \[library\] tables"
    }
    set names [dict get [lindex $tables 0] cells]
    foreach name $names {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path: '$name' in the cell list is not a plain name"
        }
    }
    return $names
}

# Descriptors of the listed cells that have a folder, into the array cells
proc cells_load {root} {
    global cells
    set names {}
    foreach name [library_cells [file join $root signoff hvlib.limits.toml]] {
        set folder [file join $root cells $name]
        if {![file isdirectory $folder]} {
            continue
        }
        set cells($name) [cell_read [file join $folder cell.tcl]]
        lappend names $name
    }
    return $names
}

# Disagreements between the [[cell]] entries of a configuration and the cell folders
proc cells_agree {config folders} {
    set entries [lmap block [toml_blocks $config cell] {dict get $block name}]
    set found {}
    foreach name $entries {
        if {$name ni $folders} {
            lappend found "$name has a \[\[cell\]\] entry and no folder"
        }
    }
    foreach name $folders {
        if {$name ni $entries} {
            lappend found "$name has a folder and no \[\[cell\]\] entry"
        }
    }
    return $found
}

proc cells_of {names kinds} {
    global cells
    return [lmap name $names {expr {[dict get $cells($name) kind] in $kinds ? $name : [continue]}}]
}

set cells_root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set names [cells_load $cells_root]
        switch -- [lindex $argv 0] {
            cells {
                set found $names
            }
            modelled {
                set found [cells_of $names {static tie domino held}]
            }
            benches {
                set sort [lindex $argv 1]
                if {$sort ni $bench_sorts} {
                    error "bench sort must be one of $bench_sorts"
                }
                set found [lmap name $names {
                    expr {$sort in [dict get $cells($name) benches] ? "${name}_$sort" : [continue]}
                }]
            }
            "" {
                error "usage: tclsh char/cells.tcl cells|modelled|KIND...|benches BENCH"
            }
            default {
                foreach kind $argv {
                    if {$kind ni $cell_kinds} {
                        error "kind '$kind' is not one of $cell_kinds"
                    }
                }
                set found [cells_of $names $argv]
            }
        }
    } message]} {
        puts stderr "cells: $message"
        exit 1
    }
    puts [join $found " "]
}
