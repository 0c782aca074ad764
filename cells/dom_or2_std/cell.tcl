kind domino
stage std
pins {A data B data CLK clock Y output}
function "CLK & (A | B)"
benches {paper standby}

# The constraints, judged at max_capacitance, grow with the time Y takes to rise, so Y drives at
# most the 100 fF that the loop sizes the cell for.
load_limit 0.1
