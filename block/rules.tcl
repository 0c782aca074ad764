# CELLS
# A clock pin is an input that the domino input rules leave alone.
set rules_cells {
    hv_inv_x1      {kind static    pins {A input Y output}}
    hv_inv_x4      {kind static    pins {A input Y output}}
    hv_buf_x2      {kind static    pins {A input Y output}}
    hv_tap         {kind physical  pins {}}
    hv_fill1       {kind physical  pins {}}
    hv_fill4       {kind physical  pins {}}
    dom_or2_std    {kind domino    pins {A input B input CLK clock Y output}}
    dom_or2_hold1  {kind held1     pins {A input B input CLK clock Y output}}
    dom_or2_hold2  {kind held2     pins {A input B input CLK clock Y output}}
}

set rules_identifier {[A-Za-z_][A-Za-z0-9_$]*}

# READER
proc rules_uncomment {path text} {
    set kept ""
    while {[regexp -indices {//|/\*} $text match]} {
        set first [lindex $match 0]
        append kept [string range $text 0 $first-1]
        if {[string range $text $first $first+1] eq "//"} {
            set end [string first "\n" $text $first]
            if {$end < 0} {
                set end [string length $text]
            }
            set text [string range $text $end end]
            continue
        }
        set end [string first "*/" $text $first+2]
        if {$end < 0} {
            set line [expr {[regexp -all {\n} $kept] + 1}]
            error "$path:$line: comment not closed"
        }

        # Blank the comment but keep its line ends, to keep the line numbers of later statements
        append kept [regsub -all {[^\n]} [string range $text $first $end+1] " "]
        set text [string range $text $end+2 end]
    }
    return "$kept$text"
}

proc rules_names {path line text} {
    global rules_identifier
    set names {}
    foreach name [split $text ,] {
        set name [string trim $name]
        if {![regexp "^$rules_identifier\$" $name]} {
            error "$path:$line: '$name' is not a scalar net name"
        }
        lappend names $name
    }
    return $names
}

proc rules_shorten {text} {
    set text [regsub -all {\s+} [string trim $text] " "]
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}

# Module, ports, wires and instances of a one-module structural netlist
proc rules_read {path} {
    global rules_identifier
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path]
    set text [rules_uncomment $path [read $channel]]
    close $channel

    set module ""
    set module_line 0
    set closed 0
    set ports [dict create]
    set wires {}
    set instances [dict create]
    set position 0
    set line 1
    while {[regexp -indices -start $position {\S} $text found]} {
        set start [lindex $found 0]
        incr line [regexp -all {\n} [string range $text $position $start-1]]

        # NEXT STATEMENT
        if {[regexp -start $start {\Aendmodule\M} $text]} {
            set statement endmodule
            set position [expr {$start + 9}]
        } elseif {[regexp -start $start {\A`timescale\M} $text]} {
            set end [string first "\n" $text $start]
            set position [expr {$end < 0 ? [string length $text] : $end}]
            continue
        } else {
            set end [string first ";" $text $start]
            if {$end < 0} {
                error "$path:$line: statement not ended by ';', '[rules_shorten [string range $text $start end]]'"
            }
            set statement [string trimright [string range $text $start $end-1]]
            set position [expr {$end + 1}]
        }
        if {$closed} {
            error "$path:$line: text after endmodule, '[rules_shorten $statement]'"
        }

        # MODULE
        if {[regexp "^module\\s+($rules_identifier)\\s*(?:\\((.*)\\))?\$" $statement -> name list]} {
            if {$module ne ""} {
                error "$path:$line: a second module $name, only one is read"
            }
            set module $name
            set module_line $line
            if {[string trim $list] ne ""} {
                foreach port [rules_names $path $line $list] {
                    if {[dict exists $ports $port]} {
                        error "$path:$line: port $port listed twice"
                    }
                    dict set ports $port ""
                }
            }
            continue
        }
        if {$module eq ""} {
            error "$path:$line: '[rules_shorten $statement]' before any module"
        }

        # DECLARATIONS
        if {$statement eq "endmodule"} {
            set closed 1
            continue
        }
        if {[regexp {^(input|output)\s+(.*)$} $statement -> direction list]} {
            foreach port [rules_names $path $line $list] {
                if {![dict exists $ports $port]} {
                    error "$path:$line: $direction $port is not in the port list of $module"
                }
                if {[dict get $ports $port] ne ""} {
                    error "$path:$line: port $port declared twice"
                }
                dict set ports $port $direction
            }
            continue
        }
        if {[regexp {^wire\s+(.*)$} $statement -> list]} {
            foreach wire [rules_names $path $line $list] {
                if {$wire in $wires} {
                    error "$path:$line: wire $wire declared twice"
                }
                if {![dict exists $ports $wire]} {
                    lappend wires $wire
                }
            }
            continue
        }

        # INSTANCE
        if {![regexp -indices "^($rules_identifier)\\s+($rules_identifier)\\s*\\((.*)\\)\$" $statement -> cell_span instance_span body_span]} {
            error "$path:$line: cannot read '[rules_shorten $statement]'"
        }
        set cell [string range $statement {*}$cell_span]
        set instance [string range $statement {*}$instance_span]
        if {[dict exists $instances $instance]} {
            error "$path:$line: a second instance named $instance"
        }
        set connections [dict create]
        set offset [lindex $body_span 0]
        set body [string range $statement {*}$body_span]
        if {[string trim $body] ne ""} {
            foreach item [split $body ,] {
                set lead [expr {$offset + [string length $item] - [string length [string trimleft $item]]}]
                set item_line [expr {$line + [regexp -all {\n} [string range $statement 0 $lead]]}]
                incr offset [expr {[string length $item] + 1}]
                if {![regexp "^\\s*\\.($rules_identifier)\\s*\\(\\s*($rules_identifier)?\\s*\\)\\s*\$" $item -> pin net]} {
                    error "$path:$item_line: cannot read connection '[rules_shorten $item]' of $instance"
                }
                if {[dict exists $connections $pin]} {
                    error "$path:$item_line: pin $pin of $instance connected twice"
                }
                dict set connections $pin $net
            }
        }
        dict set instances $instance [dict create cell $cell line $line pins $connections]
    }

    # COMPLETENESS
    if {$module eq ""} {
        error "$path: no module"
    }
    if {!$closed} {
        error "$path:$module_line: module $module has no endmodule"
    }
    dict for {port direction} $ports {
        if {$direction eq ""} {
            error "$path:$module_line: port $port has no input or output line"
        }
    }
    return [dict create module $module ports $ports wires $wires instances $instances]
}

# CHECKS
proc rules_kind {cell} {
    global rules_cells
    if {![dict exists $rules_cells $cell]} {
        return ""
    }
    set kind [dict get $rules_cells $cell kind]
    if {$kind ni {static physical domino held1 held2}} {
        error "cell table: $cell has kind '$kind'"
    }
    return $kind
}

proc rules_direction {cell pin} {
    global rules_cells
    set pins [dict get $rules_cells $cell pins]
    if {![dict exists $pins $pin]} {
        return ""
    }
    set direction [dict get $pins $pin]
    if {$direction ni {input clock output}} {
        error "cell table: pin $pin of $cell has direction '$direction'"
    }
    return $direction
}

# An end of a net is {instance pin}, with an empty instance for a block port
proc rules_end {netlist end} {
    lassign $end instance pin
    if {$instance eq ""} {
        return "block [dict get $netlist ports $pin] $pin"
    }
    return "$instance/$pin of [dict get $netlist instances $instance cell]"
}

proc rules_name {end} {
    lassign $end instance pin
    if {$instance eq ""} {
        return $pin
    }
    return $instance/$pin
}

# Breaks of a read netlist
proc rules_breaks {netlist} {
    global rules_cells
    set breaks {}
    set nets [concat [dict keys [dict get $netlist ports]] [dict get $netlist wires]]
    set declared $nets
    set drivers [dict create]
    set loads [dict create]
    set unknown {}
    foreach net $nets {
        dict set drivers $net {}
        dict set loads $net {}
    }

    # BLOCK PORTS
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input"} {
            dict lappend drivers $port [list "" $port]
        } else {
            dict lappend loads $port [list "" $port]
        }
    }

    # INSTANCE PINS
    dict for {instance fields} [dict get $netlist instances] {
        set cell [dict get $fields cell]
        set connections [dict get $fields pins]
        if {[rules_kind $cell] eq ""} {
            lappend breaks "$instance: unknown cell $cell"
            lappend unknown {*}[dict values $connections]
            continue
        }
        dict for {pin net} $connections {
            set direction [rules_direction $cell $pin]
            if {$direction eq ""} {
                lappend breaks "$instance/$pin: no pin $pin on $cell"
                lappend unknown $net
                continue
            }
            if {$net eq ""} {
                continue
            }
            if {$net ni $nets} {
                lappend nets $net
                dict set drivers $net {}
                dict set loads $net {}
            }
            if {$net ni $declared} {
                lappend breaks "$instance/$pin: net $net is not declared"
            }
            if {$direction eq "output"} {
                dict lappend drivers $net [list $instance $pin]
            } else {
                dict lappend loads $net [list $instance $pin]
            }
        }
        dict for {pin direction} [dict get $rules_cells $cell pins] {
            if {$direction ne "output" && (![dict exists $connections $pin] || [dict get $connections $pin] eq "")} {
                lappend breaks "$instance/$pin: not connected"
            }
        }
    }

    # DRIVERS
    foreach net $nets {
        set ends [dict get $drivers $net]
        set names [lmap end [dict get $loads $net] {rules_name $end}]
        if {[llength $ends] > 1} {
            lappend breaks "net $net: driven by [join [lmap end $ends {rules_name $end}] { and }]"
        } elseif {[llength $ends] == 0 && $net ni $unknown} {
            if {[llength $names] > 0} {
                lappend breaks "net $net: no driver for [join $names {, }]"
            } else {
                lappend breaks "net $net: no driver"
            }
        }
    }

    # DOMINO INPUTS AND HELD OUTPUTS
    set domino_cells [lmap {cell fields} $rules_cells {
        if {[dict get $fields kind] ne "domino"} continue
        set cell
    }]
    set domino_sources "a block input or a [join $domino_cells { or }] Y"
    dict for {instance fields} [dict get $netlist instances] {
        set cell [dict get $fields cell]
        set kind [rules_kind $cell]
        if {$kind ni {domino held1 held2}} {
            continue
        }
        dict for {pin net} [dict get $fields pins] {
            set direction [rules_direction $cell $pin]
            if {$net eq "" || $direction eq ""} {
                continue
            }
            if {$direction eq "input" && [llength [dict get $drivers $net]] == 1} {
                set driver [lindex [dict get $drivers $net] 0]
                set source [lindex $driver 0]
                if {$source eq ""} {
                    continue
                }
                if {$kind eq "held2"} {
                    lappend breaks "$instance/$pin: driven by [rules_end $netlist $driver], not a block input"
                } elseif {[rules_kind [dict get $netlist instances $source cell]] ne "domino"} {
                    lappend breaks "$instance/$pin: driven by [rules_end $netlist $driver], not $domino_sources"
                }
            }
            if {$direction eq "output" && $kind in {held1 held2}} {
                foreach load [dict get $loads $net] {
                    lassign $load target target_pin
                    if {$target eq ""} {
                        continue
                    }
                    set target_cell [dict get $netlist instances $target cell]
                    if {[rules_kind $target_cell] ne "static" || [rules_direction $target_cell $target_pin] ne "input"} {
                        lappend breaks "$instance/$pin: held output drives [rules_end $netlist $load], not a static cell input or a block output"
                    }
                }
            }
        }
    }
    return $breaks
}

proc rules_check {path} {
    rules_breaks [rules_read $path]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/rules.tcl NETLIST"
        exit 2
    }
    if {[catch {rules_check [lindex $argv 0]} breaks]} {
        puts stderr "rules: $breaks"
        exit 1
    }
    foreach message $breaks {
        puts $message
    }
    if {[llength $breaks] > 0} {
        puts "rules: [llength $breaks] [expr {[llength $breaks] == 1 ? "break" : "breaks"}]"
        exit 1
    }
    puts "rules: pass"
}
