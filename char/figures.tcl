# FIGURES PRINTED BY NGSPICE
# A figure is a line 'name = number', which a .meas line continues with targ= or from=. A
# measurement that ngspice could not make prints its .meas line ending in 'failed!', and a
# figure computed from it reads 'failed'.

# Figures of ngspice's output by name. With names, exactly those are read and each must be
# there as a number. Without, every figure but a failed one must be a number.
proc spice_figures {text {names {}}} {
    set figures [dict create]
    set failed {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$value eq "failed"} {
            lappend failed $name
            continue
        }
        if {[llength $names] > 0 && $name ni $names} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name reads '$value', not a number"
        }
        dict set figures $name $value
    }
    if {[llength $names] == 0} {
        return $figures
    }
    set found [dict create]
    foreach name $names {
        if {$name in $failed} {
            error "ngspice could not measure $name"
        }
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        dict set found $name [dict get $figures $name]
    }
    return $found
}

# The same from a log file, with its path in every error
proc figures_read {path {names {}}} {
    if {![file readable $path]} {
        error "$path: measurement file missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {spice_figures $text $names} figures]} {
        error "$path: $figures"
    }
    return $figures
}
