source [file join $root char cells.tcl]
source [file join $root char figures.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests gate]
set clocked [cells_of [cells_load $root] {domino held}]
set vdd 3.3

# CLK rises at 2 ns and 12 ns and falls at 7 ns
set samples {3.25 4.25 6.75 8.25 11.75 13.75}
set evaluation_fall 2.8
set precharge_fall 7.8

# Levels of Y by time and the VIOLATION lines of one Verilog run. dom_or4_hold1 has a
# bench of its own, in which the given input falls and the others stay low, and so has
# dom_and2_hold1, in which the given input falls and may rise again and the other stays
# high. Its bench also gives the changes of Y.
proc gate_simulate {cell fall {pin A} {rise ""}} {
    global root cases scratch
    if {$rise ne "" && $cell ne "dom_and2_hold1"} {
        error "the bench of $cell raises no input again"
    }
    set folder [file join $scratch [join [list $cell $pin $fall {*}$rise] _]]
    file mkdir $folder
    set program [file join $folder bench.vvp]
    file delete $program
    set options {}
    if {$cell eq "dom_or4_hold1"} {
        set bench [list [file join $cases gate_bench_or4.v] -DFALLING=$pin]
    } elseif {$cell eq "dom_and2_hold1"} {
        set bench [list [file join $cases gate_bench_and2.v] -DFALLING=$pin]
        if {$rise ne ""} {
            lappend options -Pgate_bench.rise=$rise
        }
    } elseif {$pin eq "A"} {
        set bench [list [file join $cases gate_bench.v]]
    } else {
        error "the bench of $cell drops only A"
    }
    set sources [list {*}$bench [file join $root cells $cell $cell.v]]
    if {[catch {exec iverilog -gspecify -DCELL=$cell -Pgate_bench.fall=$fall {*}$options -o $program {*}$sources 2>@1} output]} {
        error "iverilog failed on $cell: $output"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        error "vvp failed on $cell: $output"
    }
    set levels {}
    set reports {}
    set changes {}
    foreach line [split $output "\n"] {
        if {[regexp {^Y (\S+) ([01xz])$} $line -> time level]} {
            dict set levels $time $level
        } elseif {[regexp {^CHANGE (\S+) ([01xz])$} $line -> time level]} {
            lappend changes $time $level
        } elseif {[string match "VIOLATION*" $line]} {
            lappend reports $line
        }
    }
    if {[dict size $levels] != 28 || "END" ni [split $output "\n"]} {
        error "the bench of $cell ended early: [string range $output end-300 end]"
    }
    return [dict create levels $levels reports $reports changes $changes]
}

proc gate_levels {run times} {
    lmap time $times {dict get $run levels [format %.2f $time]}
}

# Figures of one ngspice run of the extracted cell, with Y at each sample as sample_N. A deck
# with PORT places wires the given input to the falling net F and the others to VDD.
proc gate_spice {cell fall times {case gate_fall.sp} {pin A}} {
    global root cases scratch env
    set folder [file join $scratch ${cell}_[file rootname $case]_${pin}_${fall}_spice]
    file mkdir $folder
    set channel [open [file join $cases $case]]
    set text [read $channel]
    close $channel
    set measures {}
    foreach time $times {
        lappend measures ".meas tran sample_[llength $measures] FIND v(Y) AT=${time}n"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set text [string map [list {{MODELS}} $models {{NETLIST}} [file join $root build extracted $cell.spice] \
        {{OPTIONS}} [file join $root benches options.inc] {{CELL}} $cell {{FALL}} ${fall}n \
        {{SAMPLES}} [join $measures "\n"] {{PORT_A}} [expr {$pin eq "A" ? "F" : "VDD"}] \
        {{PORT_B}} [expr {$pin eq "B" ? "F" : "VDD"}]] $text]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]'"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set wanted [list evaluation_min precharge_min {*}[lmap measure $measures {lindex $measure 2}]]
    if {$status} {
        error "ngspice failed for $cell: [string range $output end-300 end]"
    }
    if {[catch {spice_figures $output $wanted} figures]} {
        error "$cell: $figures: [string range $output end-300 end]"
    }
    return $figures
}

# The model's levels against ngspice's, and the rail that Y must keep
proc gate_compare {cell held {pin A} {case gate_fall.sp}} {
    global samples evaluation_fall vdd
    set model [gate_levels [gate_simulate $cell $evaluation_fall $pin] $samples]
    set figures [gate_spice $cell $evaluation_fall $samples $case $pin]
    set problems {}
    set index 0
    foreach time $samples level $model {
        set volts [dict get $figures sample_$index]
        set spice [expr {$volts > 0.9 * $vdd ? 1 : $volts < 0.1 * $vdd ? 0 : "between"}]
        if {$spice ne $level} {
            lappend problems "at $time ns the model gives $level and ngspice [format %.3f $volts] V"
        }
        incr index
    }
    foreach window [expr {$held ? {evaluation precharge} : {evaluation}}] {
        set lowest [dict get $figures ${window}_min]
        if {$lowest <= 0.9 * $vdd} {
            lappend problems "Y fell to [format %.3f $lowest] V in $window"
        }
    }
    expr {[llength $problems] ? [join $problems "; "] : "agree"}
}

proc gate_report {cell fall {pin A}} {
    set reports [dict get [gate_simulate $cell $fall $pin] reports]
    set wanted [format "VIOLATION gate_bench.device: %s fell at %.3f ns while CLK was high" $pin $fall]
    if {$reports eq [list $wanted]} {
        return reported
    }
    return "no VIOLATION line for $pin at $fall ns, only: $reports"
}

# A FALLING WHILE CLK IS HIGH
test gate-dom_or2_std-held "dom_or2_std keeps Y at 1 until CLK falls" -body {
    gate_levels [gate_simulate dom_or2_std $evaluation_fall] $samples
} -result {1 1 1 0 0 0}

test gate-dom_or2_hold1-held "dom_or2_hold1 keeps Y at 1 until the next evaluation" -body {
    gate_levels [gate_simulate dom_or2_hold1 $evaluation_fall] $samples
} -result {1 1 1 1 1 0}

# C FALLING 800 PS AFTER CLK RISES
test gate-dom_or4_hold1-held "dom_or4_hold1 keeps Y at 1 with C falling in evaluation until the next evaluation" -body {
    gate_levels [gate_simulate dom_or4_hold1 $evaluation_fall C] $samples
} -result {1 1 1 1 1 0}

test gate-dom_or4_hold1-report-c "dom_or4_hold1 reports C falling while CLK is high" -body {
    gate_report dom_or4_hold1 $evaluation_fall C
} -result reported

foreach cell $clocked {
    test gate-$cell-report "$cell reports A falling while CLK is high" -body {
        gate_report $cell $evaluation_fall
    } -result reported
}

# DOM_AND2_HOLD1 WITH THE OTHER INPUT HIGH
# Each input falls 800 ps after CLK rises, or in precharge and rises again 1 ns after the
# next CLK rise
foreach pin {A B} {
    test gate-dom_and2_hold1-held-[string tolower $pin] "dom_and2_hold1 keeps Y at 1 with $pin falling in evaluation until the next evaluation" -body {
        gate_levels [gate_simulate dom_and2_hold1 $evaluation_fall $pin] $samples
    } -result {1 1 1 1 1 0}

    test gate-dom_and2_hold1-report-[string tolower $pin] "dom_and2_hold1 reports $pin falling while CLK is high" -body {
        gate_report dom_and2_hold1 $evaluation_fall $pin
    } -result reported

    test gate-dom_and2_hold1-quiet-[string tolower $pin] "dom_and2_hold1 holds its 1 and reports nothing when $pin falls in precharge" -body {
        set run [gate_simulate dom_and2_hold1 $precharge_fall $pin]
        list [gate_levels $run $samples] [dict get $run reports]
    } -result {{1 1 1 1 1 0} {}}

    test gate-dom_and2_hold1-late-[string tolower $pin] "dom_and2_hold1 evaluates a 0 with $pin low at the CLK rise and rises when $pin rises while CLK is high" -body {
        set run [gate_simulate dom_and2_hold1 $precharge_fall $pin 13.0]
        list [gate_levels $run {11.75 12.75 13.75}] [dict get $run reports]
    } -result {{1 0 1} {}}
}

# Y changes once, after the first CLK rise, and keeps its 1 through precharge and the next
# CLK rise with no zero-width 0
test gate-dom_and2_hold1-glitch-free "dom_and2_hold1 with A and B high keeps its 1 without a glitch" -body {
    lmap {time level} [dict get [gate_simulate dom_and2_hold1 20.0 A] changes] {set level}
} -result 1

test gate-dom_and2_hold1-no-rise "the benches of the other cells raise no input again" -body {
    gate_simulate dom_or2_hold1 $precharge_fall A 13.0
} -returnCodes error -result "the bench of dom_or2_hold1 raises no input again"

# EXTRACTED NETLISTS
test gate-dom_or2_std-spice "dom_or2_std in ngspice agrees with its model" -body {
    gate_compare dom_or2_std 0
} -result agree

test gate-dom_or2_hold1-spice "dom_or2_hold1 in ngspice agrees with its model" -body {
    gate_compare dom_or2_hold1 1
} -result agree

test gate-dom_or4_hold1-spice "dom_or4_hold1 with C falling in evaluation agrees with its model in ngspice" -body {
    gate_compare dom_or4_hold1 1 C gate_fall_or4.sp
} -result agree

foreach pin {A B} {
    test gate-dom_and2_hold1-spice-[string tolower $pin] "dom_and2_hold1 with $pin falling in evaluation and the other high agrees with its model in ngspice" -body {
        gate_compare dom_and2_hold1 1 $pin gate_fall_and2.sp
    } -result agree
}

# A FALLING IN PRECHARGE
foreach cell $clocked {
    test gate-$cell-quiet "$cell reports nothing when A falls after CLK falls" -body {
        dict get [gate_simulate $cell $precharge_fall] reports
    } -result {}
}
