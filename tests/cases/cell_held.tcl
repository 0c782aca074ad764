# A held cell with a limit
kind held
stage hold1
pins {A data B data CLK clock Y output}
function "A | B"
benches {paper standby retention}
clock_limit 0.1
