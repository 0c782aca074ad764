source [file join [file dirname [info script]] config.tcl]
file mkdir $out
set_thread_count 1

proc stage {name} {
    global root
    set start [clock milliseconds]
    uplevel #0 [list source [file join $root block $name.tcl]]
    puts [format "stage %s: %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

foreach name {floorplan tracks taps pdn place cts fill route} {
    stage $name
}

write_db [file join $out $design.odb]
write_def [file join $out $design.def]
write_verilog [file join $out $design.v]
