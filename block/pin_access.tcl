# Usage: HVLIB_LEFS="TECH_LEF SITE_LEF CELL_LEF..." HVLIB_OUT=DIR openroad -no_init -exit block/pin_access.tcl
source [file join [file dirname [info script]] config.tcl]

foreach name {HVLIB_LEFS HVLIB_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "pin access: $name is not set"
        exit 2
    }
}
set out $env(HVLIB_OUT)
file mkdir $out

# VIEWS
foreach path $env(HVLIB_LEFS) {
    if {![file readable $path]} {
        puts "pin access: $path: no LEF"
        exit 2
    }
    if {[catch {read_lef $path} message]} {
        puts "pin access: $path: $message"
        exit 2
    }
}

# CELLS WITH SIGNAL PINS
set masters {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getType] ne "CORE"} {
            continue
        }
        set pins {}
        foreach term [$master getMTerms] {
            if {[$term getSigType] eq "SIGNAL"} {
                lappend pins [$term getName]
            }
        }
        if {[llength $pins] > 0} {
            lappend masters [list [$master getName] $pins [$master getWidth]]
        }
    }
}
if {[llength $masters] == 0} {
    puts "pin access: no cell with a signal pin"
    exit 1
}

# NETLIST
# Each row holds every cell side by side in one of the four orientations
# that a row cell can take. Every pin has a net of its own and the block has
# no ports, because unplaced ports crash the router's reader.
set orientations {R0 MX MY R180}
set channel [open [file join $out pin_access.v] w]
set nets {}
set instances {}
foreach orientation $orientations {
    foreach entry $masters {
        lassign $entry master pins
        set instance "${master}_$orientation"
        set connections {}
        foreach pin $pins {
            lappend nets "${instance}_$pin"
            lappend connections ".$pin\(${instance}_$pin\)"
        }
        lappend instances "  $master $instance ([join $connections {, }]);"
    }
}
puts $channel "module pin_access ();"
foreach net $nets {
    puts $channel "  wire $net;"
}
puts $channel [join $instances "\n"]
puts $channel "endmodule"
close $channel
read_verilog [file join $out pin_access.v]
link_design pin_access

# ROWS
set site_width [dict get $row site_width]
set height [dict get $row height]
set width 0
foreach entry $masters {
    incr width [lindex $entry 2]
}
set core_width [expr {[ord::dbu_to_microns $width] + 2 * $site_width}]
set core_height [expr {[llength $orientations] * $height}]
initialize_floorplan -site $site -die_area [list 0 0 [expr {$core_width + 20 * $site_width}] [expr {$core_height + 2 * $height}]] \
    -core_area [list [expr {10 * $site_width}] $height [expr {10 * $site_width + $core_width}] [expr {$height + $core_height}]]
source [file join $root block tracks.tcl]

set row_index 0
foreach orientation $orientations {
    set x [expr {11 * $site_width}]
    set y [expr {($row_index + 1) * $height}]
    foreach entry $masters {
        lassign $entry master pins cell_width
        place_inst -name "${master}_$orientation" -origin [list $x $y] -orientation $orientation -status FIRM
        set x [expr {$x + [ord::dbu_to_microns $cell_width]}]
    }
    incr row_index
}

# ACCESS POINTS
set_routing_layers -signal $bottom_layer-$top_layer
# The router stops at the first pin with no access point and names it in the log line above
if {[catch {pin_access} message]} {
    puts "pin access: stopped by $message"
    exit 1
}
set missing 0
set reached 0
foreach instance [[ord::get_db_block] getInsts] {
    foreach term [$instance getITerms] {
        if {[[$term getMTerm] getSigType] ne "SIGNAL"} {
            continue
        }
        set count [llength [$term getPrefAccessPoints]]
        if {$count == 0} {
            puts "pin access: no access point for [$instance getName]/[[$term getMTerm] getName]"
            incr missing
        } else {
            incr reached
        }
    }
}
puts "pin access: $reached pins reached, $missing without an access point"
exit [expr {$missing > 0}]
