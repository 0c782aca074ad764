kind held
stage hold2
pins {A data B data CLK clock Y output}
function "A | B"
benches {paper standby retention stopped}
load_limit 0.1

# Inputs must stay high after CLK falls until the foot node has charged
hold_falling 1
