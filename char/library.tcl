# Usage: tclsh char/library.tcl CORNER OUT_LIB FRAGMENT ...
# Writes one Liberty library from the cell groups that char/char.tcl wrote.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {tables limits liberty} {
    source [file join $root char $part.tcl]
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh char/library.tcl CORNER OUT_LIB FRAGMENT ..."
    exit 2
}
set fragments [lassign $argv corner_name out]
if {[catch {
    set corner [corner_find [corners_read [file join $root signoff hvlib.limits.toml]] $corner_name]
    set lines [liberty_header $corner]
    foreach fragment $fragments {
        if {![file readable $fragment]} {
            error "$fragment: no cell group"
        }
        set channel [open $fragment]
        lappend lines [string trimright [read $channel]]
        close $channel
    }
    lappend lines "\}"
    set channel [open $out w]
    puts $channel [join $lines "\n"]
    close $channel
} message]} {
    puts stderr "library $corner_name: $message"
    exit 1
}
