source [file join $root block checks.tcl]
filler_placement $fill
check_placement -verbose

# ROW CHECK
set rows {}
foreach row_object [[ord::get_db_block] getRows] {
    set box [$row_object getBBox]
    lappend rows [list [$row_object getName] [$box xMin] [$box xMax] [$box yMin]]
}
set placed {}
foreach instance [[ord::get_db_block] getInsts] {
    set box [$instance getBBox]
    lappend placed [list [$box xMin] [$box xMax] [$box yMin]]
}
foreach gap [row_gaps $rows $placed] {
    lassign $gap name covered length
    puts "fill: row $name is [ord::dbu_to_microns $covered] um full of [ord::dbu_to_microns $length] um"
}
if {[llength [row_gaps $rows $placed]] > 0} {
    error "fill: rows left with gaps"
}
