# Waveforms that ngspice writes with wrdata and wr_singlescale: time, then one column a vector
proc waves_read {path names} {
    if {![file readable $path]} {
        error "$path: no waveform file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set columns [expr {[llength $names] + 1}]
    set times {}
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$number: expected $columns numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        lappend times [lindex $fields 0]
        foreach name $names field [lrange $fields 1 end] {
            dict lappend data $name $field
        }
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two time points"
    }
    dict set data time $times
    return $data
}

# First time after 'after' that the wave crosses level going up (rise) or down (fall)
proc wave_crossing {waves name level direction after} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $after} {
            set crossed [expr {$direction eq "rise"
                ? ($last_value < $level && $value >= $level)
                : ($last_value > $level && $value <= $level)}]
            if {$crossed} {
                set share [expr {($level - $last_value) / double($value - $last_value)}]
                return [expr {max($after, $last_time + $share * ($time - $last_time))}]
            }
        }
        set last_time $time
        set last_value $value
    }
    return ""
}

proc wave_at {waves name at} {
    set last_time ""
    foreach time [dict get $waves time] value [dict get $waves $name] {
        if {$time >= $at} {
            if {$last_time eq "" || $time == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    error "wave $name ends before $at"
}

# Largest and smallest value between two times
proc wave_range {waves name from to} {
    set low ""
    set high ""
    foreach time [dict get $waves time] value [dict get $waves $name] {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "wave $name has no point between $from and $to"
    }
    return [list $low $high]
}

# Largest rise of a wave above its lowest value so far, between two times
proc wave_rebound {waves name from to} {
    set lowest ""
    set rebound 0.0
    foreach time [dict get $waves time] value [dict get $waves $name] {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
        set rebound [expr {max($rebound, $value - $lowest)}]
    }
    if {$lowest eq ""} {
        error "wave $name has no point between $from and $to"
    }
    return $rebound
}

# Trapezoid integral between two times
proc wave_integral {waves name from to} {
    set sum 0.0
    set last_time ""
    foreach time [dict get $waves time] value [dict get $waves $name] {
        if {$last_time ne "" && $time > $from && $last_time < $to} {
            set t1 [expr {max($last_time, $from)}]
            set t2 [expr {min($time, $to)}]
            set v1 [expr {$last_value + ($value - $last_value) * ($t1 - $last_time) / ($time - $last_time)}]
            set v2 [expr {$last_value + ($value - $last_value) * ($t2 - $last_time) / ($time - $last_time)}]
            set sum [expr {$sum + ($v1 + $v2) / 2.0 * ($t2 - $t1)}]
        }
        set last_time $time
        set last_value $value
    }
    return $sum
}
