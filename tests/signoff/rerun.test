# Runs after `signoff run signoff/hvlib.toml`, on the figures of that run
source [file join $root loop rerun.tcl]
set run [file join $root build signoff hvlib]

foreach cell {dom_or2_std dom_or2_hold1 dom_or2_hold2} {
    test rerun-$cell "$cell at tt_3p30V_25C in signoff agrees with the loop's chosen point within 1%" -body {
        set loop [loop_chosen [file join $root doc loop ${cell}_pareto.csv]]
        rerun_differences $loop [signoff_typical $run $cell tt_3p30V_25C]
    } -result {}
}
