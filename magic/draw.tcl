set draw_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $draw_root template numbers.tcl]

# KIT RULES USED BY THE DRAWING
set rule(cont) 0.16
set rule(cont_in_activ) 0.07
set rule(cont_to_gate) 0.11
set rule(gate_endcap) 0.18
set rule(poly_over_cont) 0.07
set rule(metal1_endcap) 0.05
set rule(metal1_wide_space) 0.22
set rule(pin_half) 0.145
set rule(via) 0.20
set rule(via_cut) 0.19
set rule(via_side) 0.005
set rule(via_endcap) 0.045
set rule(metal1_area) 0.095

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc row_value {key} {
    global row
    return [dict get $row $key]
}

proc column {index} {
    return [expr {$index * [row_value site_width]}]
}

proc gap_row {index} {
    if {$index < 0 || $index >= [row_value gap_rows]} {
        error "gap row $index is outside the routing gap"
    }
    return [expr {[row_value gap_first_row] + $index * [row_value gap_row_pitch]}]
}

# CELL
proc cell_start {name sites} {
    global row cell draw_root
    set row [template_read [file join $draw_root template row.tcl]]
    set cell(name) $name
    set cell(width) [expr {$sites * [row_value site_width]}]
    set cell(ports) 0
    set cell(cuts) {}

    # Start from an empty cell because loading an old layout paints over it
    file delete -force $name.mag
    load $name
    select top cell
    erase *
}

proc cell_sizes {name devices} {
    global env draw_root
    if {[info exists env(HVLIB_SIZES)]} {
        set path $env(HVLIB_SIZES)
    } else {
        set path [file join $draw_root cells $name sizes.tcl]
    }
    return [sizes_read $path $devices]
}

# A device of the sizes as devices takes it, with its length where the sizes give one
proc sized {size device} {
    if {[dict exists $size $device.length]} {
        return [list [dict get $size $device] [dict get $size $device.length]]
    }
    return [dict get $size $device]
}

proc pin {name x1 y1 x2 y2 class use} {
    global cell
    rect metal1 $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c metal1
    port make [incr cell(ports)]
    port class $class
    port use $use
}

proc rails {} {
    global cell
    set half [expr {[row_value rail_width] / 2.0}]
    set height [row_value height]
    pin VSS 0 -$half $cell(width) $half inout ground
    pin VDD 0 [expr {$height - $half}] $cell(width) [expr {$height + $half}] inout power
}

proc nwell {} {
    global cell
    set side [row_value nwell_beyond_side]
    set top [expr {[row_value height] + [row_value nwell_above_top]}]
    rect nwell -$side [row_value nwell_bottom] [expr {$cell(width) + $side}] $top
}

proc cell_write {{class CORE}} {
    global env cell
    set out [expr {[info exists env(HVLIB_OUT)] ? $env(HVLIB_OUT) : "."}]
    select top cell
    property FIXED_BBOX "0 0 $cell(width) [row_value height]"
    property LEFsite HvCoreSite
    property LEFclass $class
    property LEFsymmetry "X Y"
    drc check
    drc catchup
    set errors [drc listall why]
    foreach {why boxes} $errors {
        puts stderr "$cell(name): Magic rule error: $why at [lindex $boxes 0]"
    }
    gds write [file join $out $cell(name).gds]
    lef write [file join $out $cell(name).lef]
    lef_add_cuts [file join $out $cell(name).lef] $cell(cuts)
    if {[llength $errors] > 0} {
        quit -noprompt
    }
}

# Magic's LEF leaves out the Via1 cuts, so a router could set its own via
# beside one and merge the two cuts. Each cut is added as a Via1 obstruction.
proc lef_add_cuts {path cuts} {
    global rule
    if {[llength $cuts] == 0} {
        return
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [list "      LAYER Via1 ;"]
    set half [expr {$rule(via_cut) / 2.0}]
    foreach cut $cuts {
        lassign $cut x y
        lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" \
            [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    set block [join $lines "\n"]
    if {[regexp {\n  OBS\n} $text]} {
        set text [regsub {\n  OBS\n} $text "\n  OBS\n$block\n"]
    } elseif {![regsub {\nEND ([A-Za-z0-9_]+)\n} $text "\n  OBS\n$block\n  END\nEND \\1\n" text]} {
        error "$path: no END of the macro to add the Via1 cuts before"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DEVICES
# A strip of devices of one kind: contacts on columns first, first+2, ...
# and one gate between each pair of contacts. A device is its width, or
# {width length} for a gate longer than the row's. A gate too long for two
# columns takes four or more, with its contacts that far apart.
proc devices {kind first devices} {
    global rule
    if {$kind eq "n"} {
        set diffusion hvndiff
        set row_length [row_value gate_nmos]
    } else {
        set diffusion hvpdiff
        set row_length [row_value gate_pmos]
    }
    set outer [expr {$rule(cont) / 2.0 + $rule(cont_in_activ)}]
    set strip [dict create kind $kind length $row_length]
    set index $first
    foreach device $devices {
        lassign $device width length
        if {$length eq ""} {
            set length $row_length
        }
        set span [gate_span $length]
        set middle [expr {$index + $span / 2}]
        set far [expr {$index + $span}]
        dict set strip gate_length $middle $length
        lassign [band $kind $width] bottom top
        rect $diffusion [expr {[column $index] - $outer}] $bottom [expr {[column $far] + $outer}] $top
        set gate [column $middle]
        set half [expr {$length / 2.0}]
        rect poly [expr {$gate - $half}] [expr {$bottom - $rule(gate_endcap)}] \
            [expr {$gate + $half}] [expr {$top + $rule(gate_endcap)}]
        dict set strip gate $middle $width
        foreach side [list $index $far] {
            set old [expr {[dict exists $strip contact $side] ? [dict get $strip contact $side] : 0}]
            dict set strip contact $side [expr {max($old, $width)}]
        }
        set index $far
    }
    return $strip
}

# Columns between the two contacts of a gate of this length, an even number
proc gate_span {length} {
    global rule
    set span 2
    while {[column $span] - $rule(cont) - 2 * $rule(cont_to_gate) < $length - 1e-9} {
        incr span 2
    }
    return $span
}

proc gate_length {strip index} {
    return [dict get $strip gate_length $index]
}

# Bottom and top of a device of this width, drawn against the gap
proc band {kind width} {
    if {$kind eq "n"} {
        set top [row_value nmos_top]
        return [list [expr {$top - $width}] $top]
    }
    set bottom [row_value pmos_bottom]
    return [list $bottom [expr {$bottom + $width}]]
}

# Contact column with its Metal1, returns the Metal1 box
proc contact {strip index} {
    global rule
    set kind [dict get $strip kind]
    lassign [band $kind [dict get $strip contact $index]] bottom top
    set y1 [expr {$bottom + $rule(cont_in_activ)}]
    set y2 [expr {$top - $rule(cont_in_activ)}]
    set x [column $index]
    set half [expr {$rule(cont) / 2.0}]
    rect [expr {$kind eq "n" ? "hvndc" : "hvpdc"}] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set box [list [expr {$x - $half}] [expr {$y1 - $rule(metal1_endcap)}] \
        [expr {$x + $half}] [expr {$y2 + $rule(metal1_endcap)}]]
    rect metal1 {*}$box
    return $box
}

proc to_rail {strip index} {
    lassign [contact $strip $index] x1 y1 x2 y2
    if {[dict get $strip kind] eq "n"} {
        rect metal1 $x1 0 $x2 $y2
    } else {
        rect metal1 $x1 $y1 $x2 [row_value height]
    }
}

# Metal1 from a contact into the gap, up to gap row index
proc to_gap {strip index row_index} {
    global rule
    lassign [contact $strip $index] x1 y1 x2 y2
    set y [gap_row $row_index]
    set half [expr {$rule(cont) / 2.0}]
    if {[dict get $strip kind] eq "n"} {
        rect metal1 $x1 $y1 $x2 [expr {$y + $half}]
    } else {
        rect metal1 $x1 [expr {$y - $half}] $x2 $y2
    }
}

# BOTTOM ROW
# Under the NMOS devices one Metal1 row runs above the VSS rail
proc bottom_row {} {
    global rule
    return [expr {[row_value rail_width] / 2.0 + $rule(metal1_wide_space) + $rule(cont) / 2.0}]
}

# Contact column with Metal1 down to the bottom row
proc to_bottom {strip index} {
    global rule
    lassign [contact $strip $index] x1 y1 x2 y2
    rect metal1 $x1 [expr {[bottom_row] - $rule(cont) / 2.0}] $x2 $y2
}

# Contacts joined along the bottom row
proc strap_below {strip indices} {
    foreach index $indices {
        to_bottom $strip $index
    }
    bottom_wire [lindex $indices 0] [lindex $indices end]
}

proc bottom_wire {from to} {
    global rule
    set half [expr {$rule(cont) / 2.0}]
    set y [bottom_row]
    rect metal1 [expr {[column $from] - $half}] [expr {$y - $half}] [expr {[column $to] + $half}] [expr {$y + $half}]
}

# NMOS gate poly down to a poly contact on the bottom row
proc gate_to_bottom {strip index} {
    global rule
    set half [expr {[gate_length $strip $index] / 2.0}]
    set x [column $index]
    set y [bottom_row]
    set pad [expr {$rule(cont) / 2.0 + $rule(poly_over_cont)}]
    rect poly [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [row_value nmos_top]
    poly_contact_at $x $y
}

# GAP WIRING
# Gate poly from its strip into the gap, to cover gap row index
proc gate_to {strip index row_index} {
    global rule
    set half [expr {[gate_length $strip $index] / 2.0}]
    set x [column $index]
    set pad [expr {$rule(cont) / 2.0 + $rule(poly_over_cont)}]
    set y [gap_row $row_index]
    if {[dict get $strip kind] eq "n"} {
        rect poly [expr {$x - $half}] [row_value nmos_top] [expr {$x + $half}] [expr {$y + $pad}]
    } else {
        rect poly [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [row_value pmos_bottom]
    }
}

proc poly_contact {index row_index} {
    poly_contact_at [column $index] [gap_row $row_index]
}

proc poly_contact_at {x y} {
    global rule
    set half [expr {$rule(cont) / 2.0}]
    set pad [expr {$half + $rule(poly_over_cont)}]
    set endcap [expr {$half + $rule(metal1_endcap)}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $endcap}] [expr {$y - $half}] [expr {$x + $endcap}] [expr {$y + $half}]
}

proc poly_wire {row_index from to} {
    global rule
    set y [gap_row $row_index]
    set pad [expr {$rule(cont) / 2.0 + $rule(poly_over_cont)}]
    rect poly [column $from] [expr {$y - $pad}] [column $to] [expr {$y + $pad}]
}

proc wire {row_index from to} {
    global rule
    set y [gap_row $row_index]
    set half [expr {$rule(cont) / 2.0}]
    rect metal1 [expr {[column $from] - $half}] [expr {$y - $half}] [expr {[column $to] + $half}] [expr {$y + $half}]
}

# Metal2 jumper on a gap row between two columns, with a Via1 at each end.
# Each Metal1 landing pad reaches inward along the jumper to meet M1.d.
proc jumper {row_index from to} {
    jumper_at [gap_row $row_index] [list $from $to]
}

# Metal2 jumper at height y over the given columns, the first and the last at
# its ends, with a Via1 and a Metal1 landing pad at each. A pad reaches toward
# the first column, and the first pad toward the second.
proc jumper_at {y indices} {
    global rule cell
    set half [expr {$rule(via) / 2.0}]
    set y1 [expr {$y - $half - $rule(via_side)}]
    set y2 [expr {$y + $half + $rule(via_side)}]
    set length [expr {$rule(metal1_area) / ($y2 - $y1)}]
    set first [lindex $indices 0]
    set towards [lindex $indices 1]
    foreach index $indices {
        set x [column $index]
        set inward [expr {$towards > $index ? 1 : -1}]
        set towards $first
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        lappend cell(cuts) [list $x $y]
        set outer [expr {$x - $inward * ($half + $rule(via_endcap))}]
        set inner [expr {$outer + $inward * $length}]
        rect metal1 [expr {min($outer, $inner)}] $y1 [expr {max($outer, $inner)}] $y2
    }
    set columns [lmap index $indices {column $index}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$columns] - $half - $rule(via_endcap)}] \
        [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$columns] + $half + $rule(via_endcap)}] [expr {$y + $half}]
}

# Y above the PMOS devices: a Metal1 strip from the output column up to the
# height of a Metal2 jumper under the VDD rail, and the keeper gate's poly
# up to a contact there. Returns the jumper's height.
proc output_to_keeper {output keeper} {
    global rule
    set top [expr {[row_value height] - [row_value rail_width] / 2.0 - $rule(metal1_wide_space) \
        - $rule(via) / 2.0 - $rule(via_side)}]
    set pad [expr {$rule(via) / 2.0 + $rule(via_endcap)}]
    rect metal1 [expr {[column $output] - $pad}] [row_value pmos_bottom] [expr {[column $output] + $rule(cont) / 2.0}] $top
    set half [expr {[row_value gate_pmos] / 2.0}]
    rect poly [expr {[column $keeper] - $half}] [row_value pmos_bottom] [expr {[column $keeper] + $half}] $top
    poly_contact_at [column $keeper] $top
    return $top
}

# Pin bar over column index from gap row first to last, widened to the
# Metal2 track on the given side (-1 or 1) so that a Via1 fits
proc pin_bar {name index side first last class} {
    global rule
    set x [column $index]
    set track [expr {$x + $side * [row_value track_pitch] / 2.0}]
    set half [expr {$rule(cont) / 2.0}]
    lassign [bar_span $name $x $track] x1 x2
    pin $name $x1 [expr {[gap_row $first] - $half}] $x2 [expr {[gap_row $last] + $half}] $class signal
}

# Output bar joining an NMOS and a PMOS contact on one column
proc output_bar {name nmos pmos index side} {
    lassign [contact $nmos $index] x1 y1
    lassign [contact $pmos $index] - - - y2
    set x [column $index]
    set track [expr {$x + $side * [row_value track_pitch] / 2.0}]
    lassign [bar_span $name $x $track] x1 x2
    pin $name $x1 $y1 $x2 $y2 output signal
}

# Left and right of a pin bar from a contact column to a track. The bar stops
# metal1_side short of a side edge, so that two cells abut clean under M1.e,
# and must still hold a Via1 with its endcaps along the bar there.
proc bar_span {name x track} {
    global rule cell
    set half [expr {$rule(cont) / 2.0}]
    set side [row_value metal1_side]
    set x1 [expr {max(min($x - $half, $track - $rule(pin_half)), $side)}]
    set x2 [expr {min(max($x + $half, $track + $rule(pin_half)), $cell(width) - $side)}]
    set landing [expr {$rule(via) / 2.0 + $rule(via_side)}]
    if {$track - $landing < $x1 - 1e-9 || $track + $landing > $x2 + 1e-9} {
        error "$cell(name): pin $name on the track at $track holds no Via1 inside the side clearance"
    }
    return [list $x1 $x2]
}

# Metal1 joining an NMOS and a PMOS contact on one column, for a net with no pin there
proc contact_bar {nmos pmos index} {
    lassign [contact $nmos $index] x1 y1
    lassign [contact $pmos $index] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
