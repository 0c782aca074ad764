kind held
stage hold1
pins {A data B data CLK clock Y output}
function "A | B"
benches {paper standby retention}

# The held 1 survives local mismatch only with CLK edges up to 0.1 ns
clock_limit 0.1
load_limit 0.1
