# Runs after `signoff run signoff/hvlib.toml`, on the figures of that run
source [file join $root loop rerun.tcl]
source [file join $root char cells.tcl]
set run [file join $root build signoff hvlib]

foreach cell [cells_of [cells_load $root] {domino held}] {
    test rerun-$cell "$cell at tt_3p30V_25C in signoff agrees with the loop's chosen point within 1%" -body {
        set loop [loop_chosen [file join $root doc loop ${cell}_pareto.csv]]
        rerun_differences $loop [signoff_typical $run $cell tt_3p30V_25C]
    } -result {}
}
