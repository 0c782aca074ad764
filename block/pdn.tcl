add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# RAILS AND STRAPS
# The straps stand over the tap columns at both ends of the rows, so that no
# Metal2 or Metal3 of a via stack lies over a logic cell's pin tracks.
set tap_width [ord::dbu_to_microns [[[ord::get_db] findMaster $tap] getWidth]]
set strap_pitch [expr {$row_sites * [dict get $row site_width] - $tap_width}]
define_pdn_grid -name core -voltage_domains CORE -pins $strap_layer
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset 0.10 -number_of_straps 2 -starts_with POWER
add_pdn_connect -grid core -layers [list Metal1 $strap_layer]
pdngen
