source [file join $root block checks.tcl]
set_routing_layers -signal $bottom_layer-$top_layer
global_route -verbose
set report [file join $out route_drc.rpt]
detailed_route -or_seed $seed -output_drc $report -verbose 1

# The router finishes with violations left, so they are counted here
set violations [route_violations $report]
if {$violations > 0} {
    error "route: $violations violations left, see $report"
}
