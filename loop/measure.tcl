# MEASUREMENTS OF A POINT
set arc_windows {clk_rise_s 2.5e-9 clk_fall_s 2.5e-9 a_rise_s 2.3e-9 share_fall_s 2.5e-9}

proc paper_names {style sharing} {
    set names {clk_rise_s clk_fall_s a_rise_s supply_a clk_q1 clk_q2 clk_q3 clk_q4 a_q dyn_low precharge_s}
    if {$style ne "std"} {
        lappend names droop1_v droop3_v droop4_v droop5_v
    }
    if {$sharing} {
        lappend names share_fall_s droop6_v droop7_v glitch6_v glitch7_v
    }
    return $names
}

# An arc's delay in ps, or an empty string where Y did not cross inside its window
proc arc_ps {values name} {
    global arc_windows
    set delay [dict get $values $name]
    if {$delay <= 0 || $delay >= [dict get $arc_windows $name]} {
        return ""
    }
    return [expr {$delay * 1e12}]
}

# Figures of the paper deck: the worst of the arcs, the power with the pins' charge of
# rising edges, the droop of a held Y and the dip of the dynamic node. An arc with no event
# reads the run's length, and the point's missing list names it. A deck with the
# charge-sharing lanes adds their fall of Y to the arcs, their held Y to the droop, and the
# glitch of Y while the charge is shared.
proc paper_scores {path style vdd tstop {sharing 0}} {
    set values [figures_read $path [paper_names $style $sharing]]
    set rise [arc_ps $values clk_rise_s]
    set fall [arc_ps $values clk_fall_s]
    set late [arc_ps $values a_rise_s]
    set arcs [list clk_rise $rise clk_fall $fall a_rise $late]
    if {$sharing} {
        lappend arcs share_fall [arc_ps $values share_fall_s]
    }
    set missing {}
    set delays {}
    foreach {name delay} $arcs {
        if {$delay eq ""} {
            lappend missing $name
            set delay [expr {$tstop * 1e12}]
        }
        lappend delays $delay
    }
    lassign $delays rise fall late share

    set cycle 20e-9
    set clock [expr {[dict get $values clk_q1] + [dict get $values clk_q2] + [dict get $values clk_q3] + [dict get $values clk_q4]}]
    set power [expr {-$vdd * ([dict get $values supply_a] + ($clock + [dict get $values a_q]) / $cycle) * 1e6}]

    set precharge [dict get $values precharge_s]
    if {$precharge <= 0} {
        error "$path: precharge_s reads $precharge, not a time after the CLK fall"
    }

    set scores [dict create rise_ps $rise fall_ps $fall a_rise_ps $late \
        delay_ps [tcl::mathfunc::max {*}$delays] power_uw $power \
        dip_pct [expr {($vdd - [dict get $values dyn_low]) / $vdd * 100.0}] \
        precharge_ns [expr {$precharge * 1e9}] missing $missing]
    if {$style ne "std"} {
        set lanes [expr {$sharing ? {1 3 4 5 6 7} : {1 3 4 5}}]
        set droop 0.0
        foreach lane $lanes {
            set droop [expr {max($droop, [dict get $values droop${lane}_v])}]
        }
        dict set scores droop_pct [expr {$droop / $vdd * 100.0}]
    }
    if {$sharing} {
        set glitch [expr {max([dict get $values glitch6_v], [dict get $values glitch7_v])}]
        dict set scores share_fall_ps $share
        dict set scores glitch_pct [expr {$glitch / $vdd * 100.0}]
    }
    return $scores
}

# Worst state of the standby deck, in pW
proc standby_scores {path count} {
    set names {}
    for {set lane 1} {$lane <= $count} {incr lane} {
        lappend names state${lane}_pw
    }
    set values [figures_read $path $names]
    set worst ""
    foreach name $names {
        set value [dict get $values $name]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return [dict create leak_pw $worst]
}
