source [file join $root char cells.tcl]
set cases [file join $root tests cases]

# DESCRIPTORS
test cells-read-held "a held cell's descriptor gives its data pins, benches and limit" -body {
    set found [cell_read [file join $cases cell_held.tcl]]
    list [dict get $found kind] [dict get $found data] [dict get $found outputs] [dict get $found benches] \
        [dict get $found clock_limit]
} -result {held {A B} Y {paper standby retention} 0.1}

test cells-read-missing "a missing descriptor fails" -body {
    cell_read [file join $cases no_such_cell.tcl]
} -returnCodes error -match glob -result "*no_such_cell.tcl: no cell descriptor"

foreach {case message} {
    unknown_command {*invalid command name "set"*}
    unknown_kind {*kind must be one of*}
    unknown_role {*pin Y has role 'drive'*}
    odd_pins {*pins must pair each pin with its role}
    no_function {*a static cell needs a function}
    no_clock {*a held cell needs a pin of role clock}
    twice {*kind is given twice}
    bad_limit {*load_limit 'tenth' is not a number}
    unclosed {*missing close-brace*}
} {
    test cells-read-$case "a garbled descriptor ($case) fails" -body {
        cell_read [file join $cases cell_$case.tcl]
    } -returnCodes error -match glob -result $message
}

test cells-read-every-folder "every cell folder of the project has a descriptor that reads" -body {
    set failed {}
    foreach folder [glob -type d [file join $root cells *]] {
        if {[catch {cell_read [file join $folder cell.tcl]} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

# FOLDERS AND ENTRIES
test cells-agree-project {the [[cell]] entries of signoff/hvlib.toml and the cell folders agree} -body {
    cells_agree [file join $root signoff hvlib.toml] [cells_load $root]
} -result {}

test cells-agree-extra-entry "an entry without a folder fails" -body {
    cells_agree [file join $cases cells_extra_entry.toml] {hv_inv_x1}
} -result {{dom_or9_hold1 has a [[cell]] entry and no folder}}

test cells-agree-extra-folder "a folder without an entry fails" -body {
    cells_agree [file join $cases cells_extra_entry.toml] {hv_inv_x1 dom_or9_hold1 hv_inv_x4}
} -result {{hv_inv_x4 has a folder and no [[cell]] entry}}

test cells-agree-unnamed "an entry without a name fails" -body {
    cells_agree [file join $cases cells_unnamed_entry.toml] {hv_inv_x1}
} -returnCodes error -match glob -result {*a \[\[cell\]\] block has no name}

test cells-agree-missing "a missing configuration fails" -body {
    cells_agree [file join $cases no_such.toml] {hv_inv_x1}
} -returnCodes error -match glob -result "*file missing or unreadable"

# LIBRARY LIST
test cells-library-order "the cell list of the locked limits file, in its order" -body {
    lrange [library_cells [file join $root signoff hvlib.limits.toml]] 0 2
} -result {hv_inv_x1 hv_tap dom_or2_std}

test cells-library-missing "a limits file without a cell list fails" -body {
    library_cells [file join $cases spec_rows.toml]
} -returnCodes error -match glob -result {*0 \[library\] tables}

test cells-kinds "cells of some kinds, in the order of the list" -body {
    cells_of [cells_load $root] {held static}
} -result {hv_inv_x1 dom_or2_hold1 dom_or2_hold2 hv_inv_x4 hv_buf_x2 dom_or4_hold1 dom_and2_hold1}
