filler_placement $fill
check_placement -verbose

# Every row must be full from end to end
foreach row_object [[ord::get_db_block] getRows] {
    set box [$row_object getBBox]
    set length [expr {[$box xMax] - [$box xMin]}]
    set covered 0
    foreach instance [[ord::get_db_block] getInsts] {
        set bounds [$instance getBBox]
        if {[$bounds yMin] == [$box yMin] && [$bounds xMin] >= [$box xMin] && [$bounds xMax] <= [$box xMax]} {
            incr covered [expr {[$bounds xMax] - [$bounds xMin]}]
        }
    }
    if {$covered != $length} {
        error "fill: row [$row_object getName] is [ord::dbu_to_microns $covered] um full of [ord::dbu_to_microns $length] um"
    }
}
