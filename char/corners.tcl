# Corners from the [[corner]] blocks of a limits file
proc corners_read {path} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [corner_check $path $current]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(name|process)\s*=\s*"([A-Za-z0-9_]+)"$} $line -> key value]
            || [regexp {^(vdd|temp)\s*=\s*(-?[0-9]+(\.[0-9]+)?)$} $line -> key value]} {
            dict set current $key $value
        } elseif {![regexp {^lib\s*=} $line]} {
            error "$path:$number: unexpected line in a corner, '$line'"
        }
    }
    if {$inside} {
        lappend corners [corner_check $path $current]
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] block"
    }
    return $corners
}

proc corner_check {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path: corner [dict get $corner name] has process [dict get $corner process], not one of tt ss ff sf fs"
    }
    return $corner
}

proc corner_find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name"
}

# Retention floor of a held cell at a corner, in seconds: the largest minimum of the
# cell's retention rows that apply there
proc retention_floor {path cell corner} {
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set floor ""
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        if {![regexp -line "^figure\\s*=\\s*\"${cell}_retention\\.retention_us\"\\s*\$" $block]} {
            continue
        }
        if {![regexp -line {^min\s*=\s*([0-9.]+)\s*$} $block -> minimum]} {
            error "$path: a retention row of $cell has no min"
        }
        if {[regexp -line {^corners\s*=\s*\[(.*)\]\s*$} $block -> listed]} {
            if {[lsearch -exact [regexp -all -inline {[A-Za-z0-9_]+} $listed] $corner] < 0} {
                continue
            }
        }
        if {$floor eq "" || $minimum > $floor} {
            set floor $minimum
        }
    }
    if {$floor eq ""} {
        error "$path: no retention row of $cell applies at $corner"
    }
    return [expr {$floor * 1e-6}]
}
