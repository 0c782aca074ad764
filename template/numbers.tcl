proc numbers_read {path array} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^set ${array}\\((\[A-Za-z0-9_\]+)\\) +(\[0-9\]+(\\.\[0-9\]+)?)\$" $line -> key value]} {
            error "$path:$number: expected 'set ${array}(NAME) NUMBER', got '$line'"
        }
        if {[dict exists $values $key]} {
            error "$path:$number: ${array}($key) is set twice"
        }
        dict set values $key $value
    }
    return $values
}

proc numbers_require {values path array keys} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: ${array}($key) is missing"
        }
    }
}

proc template_read {path} {
    set values [numbers_read $path row]
    numbers_require $values $path row {
        site_width height rail_width track_offset track_pitch
        nmos_bottom nmos_top pmos_bottom pmos_top gate_nmos gate_pmos
        gap_first_row gap_row_pitch gap_rows nwell_bottom
        nwell_above_top nwell_beyond_side psd_bottom activ_inside tap_pitch
    }
    return $values
}

proc sizes_read {path devices} {
    set values [numbers_read $path width]
    numbers_require $values $path width $devices
    dict for {device width} $values {
        if {$device ni $devices} {
            error "$path: width($device) names no device of the cell"
        }
        if {$width <= 0} {
            error "$path: width($device) is not a positive width"
        }
    }
    return $values
}
