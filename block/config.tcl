set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root template numbers.tcl]
set row [template_read [file join $root template row.tcl]]

# DESIGN
set design ctrl_block
set netlist [file join $root block ctrl_block.v]
set sdc [file join $root block ctrl_block.sdc]
set out [file join $root build block]

# VIEWS
set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set site_lef [file join $root build lef hv_site.lef]
source [file join $root char cells.tcl]
set library_cells [cells_load $root]
set liberty [file join $root build lib hvlib_tt_3p30V_25C.lib]
set slow_library hvlib_ss_3p00V_125C
set slow_liberty [file join $root build lib $slow_library.lib]

# CLOCK TREE
set clock_buffer hv_buf_x2
source [file join $root char tables.tcl]
source [file join $root char liberty.tcl]
set clock_slew [tcl::mathfunc::min {*}[lmap cell [cells_of $library_cells {domino held}] {input_limit $cell CLK}]]

# FLOORPLAN
# Five rows of 60 sites, with the core 10 sites in from each side
set site HvCoreSite
set rows 5
set row_sites 60
set margin_sites 10
set tap [lindex [cells_of $library_cells tap] 0]
set fill [cells_of $library_cells fill]

# POWER
set rail_width [dict get $row rail_width]
set strap_layer Metal4
set strap_width 0.44
set strap_spacing 0.36

# ROUTING
set bottom_layer Metal2
set top_layer Metal5
set seed 42
