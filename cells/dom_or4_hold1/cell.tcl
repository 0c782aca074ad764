kind held
stage hold1
pins {A data B data C data D data CLK clock Y output}
function "A | B | C | D"
benches {paper standby retention}

# The held 1 survives local mismatch only with CLK edges up to 0.1 ns unless the cell's own mismatch row passes at 0.4 ns
clock_limit 0.1
load_limit 0.1
