read_lef $tech_lef
read_lef $site_lef
foreach cell $library_cells {
    read_lef [file join $root build lef $cell.lef]
}
read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $sdc

set site_width [dict get $row site_width]
set height [dict get $row height]
set core_x [expr {$margin_sites * $site_width}]
set core_y $height
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
