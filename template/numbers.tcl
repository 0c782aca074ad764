# Values of 'set ARRAY(NAME) NUMBER' lines, keyed by NAME for the first array and by
# NAME.ARRAY for the others
proc numbers_read {path arrays} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pattern "^set ([join $arrays |])\\((\[A-Za-z0-9_\]+)\\) +(\[0-9\]+(\\.\[0-9\]+)?)\$"
    set expected [join [lmap array $arrays {format "'set %s(NAME) NUMBER'" $array}] " or "]
    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp $pattern $line -> array name value]} {
            error "$path:$number: expected $expected, got '$line'"
        }
        set key [expr {$array eq [lindex $arrays 0] ? $name : "$name.$array"}]
        if {[dict exists $values $key]} {
            error "$path:$number: ${array}($name) is set twice"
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

# SIZES OF A CELL
# Widths are keyed by device (M1) and the optional lengths by device and .length (M1.length)
proc size_split {key} {
    if {[regexp {^(.+)\.length$} $key -> device]} {
        return [list $device length]
    }
    return [list $key width]
}

proc size_name {key} {
    lassign [size_split $key] device kind
    return "${kind}($device)"
}

proc sizes_read {path devices} {
    set values [numbers_read $path {width length}]
    numbers_require $values $path width $devices
    dict for {key value} $values {
        lassign [size_split $key] device kind
        if {$device ni $devices} {
            error "$path: [size_name $key] names no device of the cell"
        }
        if {$value <= 0} {
            error "$path: [size_name $key] is not a positive $kind"
        }
    }
    return $values
}
