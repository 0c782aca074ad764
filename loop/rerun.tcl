# INDEPENDENT RE-RUN OF THE CHOSEN POINTS
# signoff runs the decks of benches/ on the committed cells. Its report.json holds the
# typical standby row and the verdict, and only the worst corner of the delay and power
# rows, so their typical values come from spec/values.csv of the same run.

package require json

set rerun_tolerance 0.01

proc text_read {path what} {
    if {![file readable $path]} {
        error "$path: $what missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Fields of one CSV line, with quoted fields
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Rows of a CSV file as dicts by header
proc csv_rows {path} {
    set header ""
    set rows {}
    set number 0
    foreach line [split [string trim [text_read $path "CSV file"]] "\n"] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header [csv_fields $line]
            continue
        }
        if {[catch {csv_fields $line} fields] || [llength $fields] != [llength $header]} {
            error "$path:$number: [llength $header] fields expected, '$line'"
        }
        set row [dict create]
        foreach key $header value $fields {
            dict set row $key $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows under the header"
    }
    return $rows
}

# Typical area, delay, power, leakage and dip of the row of the committed sizes: the chosen point, or
# the present sizes where the loop kept them
proc loop_chosen {path} {
    set chosen {}
    foreach row [csv_rows $path] {
        if {![dict exists $row chosen]} {
            error "$path: no column chosen"
        }
        if {[dict get $row chosen] in {yes kept}} {
            lappend chosen $row
        }
    }
    if {[llength $chosen] != 1} {
        error "$path: [llength $chosen] chosen rows, one expected"
    }
    set row [lindex $chosen 0]
    set figures [dict create point [dict get $row point]]
    foreach key {area_um2 delay_ps power_uw leak_pw dip_pct} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            error "$path: the chosen row has no number for $key"
        }
        dict set figures $key [dict get $row $key]
    }
    return $figures
}

# Typical figures of a cell from a signoff run folder
proc signoff_typical {folder cell typical} {
    set report [file join $folder report.json]
    set text [text_read $report "signoff report"]
    if {[catch {json::json2dict $text} data]} {
        error "$report: unreadable report ($data)"
    }
    if {![dict exists $data checks spec] || ![dict exists $data figures]} {
        error "$report: no spec check in the report"
    }
    set leak_row "spec.${cell}_standby_typical"
    if {![dict exists $data figures $leak_row]} {
        error "$report: no figure $leak_row"
    }
    set area_figure "${cell}.area_um2"
    if {![dict exists $data figures $area_figure]} {
        error "$report: no figure $area_figure"
    }
    set figures [dict create area_um2 [dict get $data figures $area_figure] leak_pw [dict get $data figures $leak_row]]

    set values [file join $folder spec values.csv]
    foreach {key row} [list delay_ps ${cell}_delay power_uw ${cell}_power] {
        set found ""
        foreach entry [csv_rows $values] {
            if {[dict get $entry row] eq $row && [dict get $entry where] eq $typical} {
                set found [dict get $entry value]
            }
        }
        if {![string is double -strict $found]} {
            error "$values: no number for $row at $typical"
        }
        dict set figures $key $found
    }
    return $figures
}

# Figures that differ by more than the tolerance, relative to signoff's value
proc rerun_differences {loop signoff} {
    global rerun_tolerance
    set differences {}
    foreach key {area_um2 delay_ps power_uw leak_pw} {
        set ours [dict get $loop $key]
        set theirs [dict get $signoff $key]
        if {$theirs == 0 || abs($ours - $theirs) > $rerun_tolerance * abs($theirs)} {
            lappend differences "$key loop [format %.4g $ours] signoff [format %.4g $theirs]"
        }
    }
    return $differences
}
