# BLOCKS OF A LIMITS FILE
# Keys of each kind of block with the type of their values, and the keys it must have
set toml_keys(corner) {name string process string vdd number temp number lib array}
set toml_keys(spec) {name string figure string unit string about string reason string cell string
    statistic string min number max number samples number corners array at table stretch boolean
    out_of_reach array}
set toml_keys(library) {cells array}
set toml_keys(cell) {name string ports string precharge string layout string schematic string lef string
    verilog string extracted string parasitics string row string bench string reason string legal string
    fixture string density number step_ns number bias table levels table start table vectors array joined array}
set toml_needed(corner) {name process vdd temp}
set toml_needed(spec) {name figure}
set toml_needed(library) {cells}
set toml_needed(cell) {name}

# Blocks [[KIND]] of a TOML file, each a dict of its keys and of line, the line of its
# header, or the one table [library]. Lines outside these are not read beyond their table
# headers.
proc toml_blocks {path kind} {
    global toml_keys toml_needed
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set label "\[\[$kind\]\]"
    set blocks {}
    set current ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Table headers
        if {[string index $line 0] eq "\["} {
            if {![regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open name close]
                    || [string length $open] != [string length $close]} {
                error "$path:$number: unreadable table header '$line'"
            }
            if {$current ne ""} {
                lappend blocks [toml_complete $path $kind $current]
            }
            set table [expr {$kind eq "library" ? "\[" : "\[\["}]
            set current [expr {$open eq $table && $name eq $kind ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }

        # Keys, with an array that stays open running on over the next lines
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            error "$path:$number: unreadable line in a $label block, '$line'"
        }
        while {[catch {toml_value $text} parsed options]} {
            if {[dict get $options -errorcode] ne {TOML OPEN} || $index + 1 >= [llength $lines]} {
                error "$path:$number: unreadable line in a $label block, '$line'"
            }
            incr index
            append text "\n" [lindex $lines $index]
        }
        lassign $parsed type value
        if {![dict exists $toml_keys($kind) $key]} {
            error "$path:$number: a $label block takes no key $key"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key is given twice in one $label block"
        }
        set wanted [dict get $toml_keys($kind) $key]
        if {$type ne $wanted} {
            error "$path:$number: $key of a $label block must be a $wanted, not '[string trim $text]'"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend blocks [toml_complete $path $kind $current]
    }
    return $blocks
}

proc toml_complete {path kind block} {
    global toml_needed
    foreach key $toml_needed($kind) {
        if {![dict exists $block $key]} {
            error "$path:[dict get $block line]: a \[\[$kind\]\] block has no $key"
        }
    }
    return $block
}

# One value that fills the text but for spaces and a comment, as {type value}
proc toml_value {text} {
    lassign [toml_parse $text 0] type value position
    if {[toml_skip $text $position] < [string length $text]} {
        error "more after the value"
    }
    return [list $type $value]
}

proc toml_skip {text position} {
    while {[regexp -start $position -indices {\A(?:\s+|#[^\n]*)} $text span]} {
        set position [expr {[lindex $span 1] + 1}]
    }
    return $position
}

# A value from a position, as {type value next}: a string, number, boolean, array or inline
# table. Text that ends inside an array or table fails with the error code TOML OPEN.
proc toml_parse {text position} {
    set position [toml_skip $text $position]
    set char [string index $text $position]
    if {$char eq ""} {
        return -code error -errorcode {TOML OPEN} "no value"
    }
    if {[regexp -start $position {\A"((?:[^"\\\n]|\\.)*)"} $text whole body]} {
        set value [subst -nocommands -novariables $body]
        return [list string $value [expr {$position + [string length $whole]}]]
    }
    if {[regexp -start $position {\A[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?(?=[\s,\]\}#]|$)} $text whole]} {
        return [list number $whole [expr {$position + [string length $whole]}]]
    }
    if {[regexp -start $position {\A(true|false)(?=[\s,\]\}#]|$)} $text whole]} {
        return [list boolean $whole [expr {$position + [string length $whole]}]]
    }
    if {$char eq "\["} {
        set values {}
        set position [toml_skip $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\]"} {
            lassign [toml_parse $text $position] - value position
            lappend values $value
            set position [toml_skip $text $position]
            set char [string index $text $position]
            if {$char eq ","} {
                set position [toml_skip $text [expr {$position + 1}]]
            } elseif {$char eq ""} {
                return -code error -errorcode {TOML OPEN} "open array"
            } elseif {$char ne "\]"} {
                error "unreadable array"
            }
        }
        return [list array $values [expr {$position + 1}]]
    }
    if {$char eq "\{"} {
        set table [dict create]
        set position [toml_skip $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\}"} {
            if {![regexp -start $position {\A([A-Za-z0-9_-]+)\s*=} $text whole key]} {
                error "unreadable inline table"
            }
            lassign [toml_parse $text [expr {$position + [string length $whole]}]] - value position
            dict set table $key $value
            set position [toml_skip $text $position]
            set char [string index $text $position]
            if {$char eq ","} {
                set position [toml_skip $text [expr {$position + 1}]]
            } elseif {$char eq ""} {
                return -code error -errorcode {TOML OPEN} "open table"
            } elseif {$char ne "\}"} {
                error "unreadable inline table"
            }
        }
        return [list table $table [expr {$position + 1}]]
    }
    error "unreadable value"
}

# CORNERS
proc corners_read {path} {
    set corners {}
    foreach block [toml_blocks $path corner] {
        set where "$path:[dict get $block line]"
        foreach key {name process} {
            if {![regexp {^[A-Za-z0-9_]+$} [dict get $block $key]]} {
                error "$where: corner $key '[dict get $block $key]' is not a plain name"
            }
        }
        if {[dict get $block process] ni {tt ss ff sf fs}} {
            error "$path: corner [dict get $block name] has process [dict get $block process], not one of tt ss ff sf fs"
        }
        set corner [dict create]
        foreach key {name process vdd temp} {
            dict set corner $key [dict get $block $key]
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] block"
    }
    return $corners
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
    set floor ""
    foreach block [toml_blocks $path spec] {
        if {[dict get $block figure] ne "${cell}_retention.retention_us"} {
            continue
        }
        if {![dict exists $block min]} {
            error "$path: a retention row of $cell has no min"
        }
        if {[dict get $block min] < 0} {
            error "$path: a retention row of $cell has a negative min"
        }
        if {[dict exists $block corners] && $corner ni [dict get $block corners]} {
            continue
        }
        set minimum [dict get $block min]
        if {$floor eq "" || $minimum > $floor} {
            set floor $minimum
        }
    }
    if {$floor eq ""} {
        error "$path: no retention row of $cell applies at $corner"
    }
    return [expr {$floor * 1e-6}]
}
