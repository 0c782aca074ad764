# Usage: tclsh benches/report.tcl CONFIG OUT CORNER|all BENCH...
# Runs each bench with signoff sim at the corners and temperatures of its
# specification rows and writes one table of figures against their limits.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char limits.tcl]

# Specification rows of a configuration and the file that it includes
proc spec_rows {config} {
    if {![file readable $config]} {
        error "$config: file missing or unreadable"
    }
    set channel [open $config]
    set text [read $channel]
    close $channel
    set files [list $config]
    if {[regexp -line {^include\s*=\s*"([^"]+)"\s*$} $text -> included]} {
        lappend files $included
    }
    set rows {}
    foreach path $files {
        foreach block [toml_blocks $path spec] {
            lappend rows [spec_row $path $block]
        }
    }
    return $rows
}

proc spec_row {path block} {
    set row [dict create corners {} temps {} samples 0 unit ""]
    foreach key {name figure unit min max samples corners} {
        if {[dict exists $block $key]} {
            dict set row $key [dict get $block $key]
        }
    }
    set name [dict get $row name]
    if {[dict exists $block at]} {
        set at [dict get $block at]
        if {[dict keys $at] ne "temp"} {
            error "$path:[dict get $block line]: only temperatures are read from at, not '$at' of row $name"
        }
        foreach temp [dict get $at temp] {
            if {![string is double -strict $temp]} {
                error "$path:[dict get $block line]: temperature '$temp' of row $name is not a number"
            }
        }
        dict set row temps [dict get $at temp]
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$path: row $name has neither min nor max"
    }
    if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $row figure]]} {
        error "$path: row $name has no BENCH.NAME figure"
    }
    return $row
}

# Figures of one line that signoff sim prints, as a dict
proc sim_figures {line} {
    if {![regexp {^\S+ \S+( temp=\S+)?: (.+)$} $line -> - pairs]} {
        error "unreadable sim line '$line'"
    }
    set figures [dict create]
    foreach pair [split $pairs ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            error "unreadable figure '$pair'"
        }
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Margin in percent of the limit, negative where the row is missed. A row
# with both bounds takes the nearer one.
proc margin {row value} {
    set margins {}
    if {[dict exists $row max]} {
        set limit [dict get $row max]
        lappend margins [expr {($limit - $value) / abs($limit) * 100.0}]
    }
    if {[dict exists $row min]} {
        set limit [dict get $row min]
        lappend margins [expr {($value - $limit) / abs($limit) * 100.0}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return "[join $parts { and }] [dict get $row unit]"
}

# Rows of one bench that apply at one corner
proc bench_rows {rows bench corner} {
    set found {}
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 0] ne $bench} {
            continue
        }
        if {[llength [dict get $row corners]] && [lsearch -exact [dict get $row corners] $corner] < 0} {
            continue
        }
        lappend found $row
    }
    return $found
}

# Table lines for the figures of one bench run
proc report_lines {rows bench corner temp figures} {
    set lines {}
    set cell [regsub {_(paper|standby|retention|stopped)$} $bench ""]
    foreach row [bench_rows $rows $bench $corner] {
        if {[dict get $row samples] > 0} {
            continue
        }
        set temps [dict get $row temps]
        if {$temp ne "" && [lsearch -exact -real $temps $temp] < 0} {
            continue
        }
        if {$temp eq "" && [llength $temps]} {
            continue
        }
        set name [lindex [split [dict get $row figure] .] 1]
        if {![dict exists $figures $name]} {
            error "$bench at $corner printed no $name for row [dict get $row name]"
        }
        set value [dict get $figures $name]
        set where [expr {$temp eq "" ? $corner : "$corner, $temp C"}]
        lappend lines [format "| %s | %s | %s | %s %s | %s | %.1f%% |" $cell $where [dict get $row name] \
            [format %.4g $value] [dict get $row unit] [limit_text $row] [margin $row $value]]
    }
    return $lines
}

proc report {config out which benches} {
    set rows [spec_rows $config]
    regexp -line {^include\s*=\s*"([^"]+)"} [read [set channel [open $config]]] -> limits
    close $channel
    set corners {}
    foreach corner [corners_read $limits] {
        if {$which eq "all" || [dict get $corner name] eq $which} {
            lappend corners [dict get $corner name]
        }
    }
    if {[llength $corners] == 0} {
        error "no corner named $which"
    }
    set folder [file join [file dirname $out] runs]
    set lines [list "| cell | corner | row | figure | limit | margin |" "|---|---|---|---|---|---|"]
    foreach bench $benches {
        foreach corner $corners {
            set temps {}
            foreach row [bench_rows $rows $bench $corner] {
                if {[llength [dict get $row temps]] == 0} {
                    lappend temps ""
                }
                lappend temps {*}[dict get $row temps]
            }
            if {[llength $temps] == 0} {
                error "bench $bench has no row at $corner"
            }
            foreach temp [lsort -unique $temps] {
                set command [list signoff sim $config $bench --corner $corner --out [file join $folder $bench.$corner$temp]]
                if {$temp ne ""} {
                    lappend command --at temp=$temp
                }
                # signoff sim exits non-zero on any missed row, so only its figure line decides
                catch {exec {*}$command 2>@1} output
                set line [lsearch -inline -glob [split $output "\n"] "$bench $corner*"]
                if {$line eq ""} {
                    error "$bench at $corner: no figure line from signoff sim\n$output"
                }
                lappend lines {*}[report_lines $rows $bench $corner $temp [sim_figures $line]]
            }
        }
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "Generated by benches/report.tcl from signoff sim runs, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    puts $channel "Mismatch samples are not run here; signoff run runs them.\n"
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh benches/report.tcl CONFIG OUT CORNER|all BENCH..."
        exit 2
    }
    if {[catch {report {*}[lrange $argv 0 2] [lrange $argv 3 end]} message]} {
        puts stderr "report: $message"
        exit 1
    }
}
